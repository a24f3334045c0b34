# Noise estimate by the half-cycle charge recursion

ngspice has no periodic noise analysis, so the noise row is an estimate. Each OTA leaves one noise sample at the end of every half period: on its summing node while it integrates, because the top plates take that voltage away when they open, and on its output while it holds, because the next branch samples it. We take each sample's statistics from .noise of that OTA in the network it sees in that half period, propagate every sample through the charge recursion of the netlist's phasing to the filter output, and refer the result to the input by the filter's own gain at each frequency. The noise bench (`python3 model/bench.py noise`, a command bench) prints every term, and beside each one the figure that the model gets by injecting the same samples into its own charge equations.

## Networks

benches/noise.sp holds the four networks, each with its own bias, DC servos on the summing nodes and cmc, and the wire and bottom-plate estimates of the parent. The arrays come from cells/caparrays.spice, so their Cbottom lines load the same nodes as in the parent. Closed switches are shorts, so that their noise stays in the kT/C term, and the switches that are open in that half period are placed with their gates off, so that their junctions and overlaps load the nodes as in the parent.

| Network | Summing node | Output | CMFB | Sampled node |
|---|---|---|---|---|
| OTA 1 integrating (phase 1) | CA, C1 to the input, C2 to vcm, 50 fF and 3 fF of wire | CA's bottom plate, 8 fF | Cs open | summing node |
| OTA 1 holding (phase 2) | CA, 50 fF | CA's bottom plate, C3 to AC ground with its bottom plate, 11 fF | Cs joined | v1 |
| OTA 2 integrating (phase 2) | CB, C3 to v1 (AC ground), C4 to the output, 50 fF and 3 fF | CB and C4 bottom plates, C2 to vcmi, 1 pF, 15 fF | Cs open | summing node |
| OTA 2 holding (phase 1) | CB, 50 fF | CB's bottom plate, 1 pF, 10 fF | Cs joined | output |

For each network the deck writes the density from 1 kHz to fs/2, with the share of the four pseudo-resistors, and prints the total from fs/2 to 10 GHz. A 0 V source in series with each OTA's inp gives the transfer from the OTA's input to the sampled node, which the transient check below uses. The estimate reads the unit counts from cells/caparrays.spice, the unit and the OTA input capacitance Cp from the same deck, and the wire estimates from cells/biquad.spice, and fails if the networks carry other wire values than the parent.

## Recursion

Per half of the circuit, with differential voltages, let Q1 be the charge that summing node 1 keeps while OTA 1 holds, and Q2 the charge that summing node 2 keeps while OTA 2 holds. Period n is phase 1 then phase 2, and yh(n) is the output at the end of phase 1, when integrator 2 holds and the next stage samples it. The samples are e1 and e2 on the summing nodes at the ends of the integrating phases, and h1 and h2 on the outputs at the ends of the holding phases. q1 is the kT/C charge of the top plates of C1 and C2, and r2 and s2 those of C3 and C4 as they join summing node 2 and as they leave it. Ct is the top-plate wire and S2 = CB + C4 + C3 + Cp + Cw + Ct is everything on summing node 2 while OTA 2 integrates.

Phase 1, OTA 1 integrates and OTA 2 holds:

    Q1(n) = Q1(n-1) - C2 y2(n-1) + C1 vin(n) - (C1 + C2 + Ct) e1(n) + q1(n)
    yh(n) = -Q2(n)/CB + h2(n)

Phase 2, OTA 2 integrates and OTA 1 holds:

    v1(n) = -Q1(n)/CA + h1(n)
    y2(n) = [S2 e2(n) - C3 v1(n) - Q2(n) - r2(n)] / (CB + C4)
    Q2(n+1) = Q2(n) + r2(n) - (C3 + C4 + Ct) e2(n) + C3 v1(n) + C4 y2(n) + s2(n)

The first line is the charge that summing node 1 keeps when C1 and C2 leave it at the summing-node voltage e1. The third is what C3 samples, since the island's charge is fixed while OTA 1 holds and OTA 1 holds its summing node at its own noise. The fourth is OTA 2's output where C2 samples it, on the edge that ends OTA 2's integration, and the last is the charge that summing node 2 keeps as C3 and C4 leave. In the z domain these are five linear equations in Q1, Q2, y2, v1 and yh, which model/noise.py solves at every frequency for a unit of each source. With no noise they give the filter's z-domain response, one clock late.

Three results follow that a list of terms gets wrong:

- Slow noise on summing node 1 does not move between phases, so Cp takes no charge and OTA 1 refers to the input by (C1 + C2 + Ct)/C1 at low frequencies, not (C1 + C2 + Cp)/C1.
- OTA 1's integrating sample is already on v1 through Q1 when OTA 1 holds, so the hold adds only h1, which is (1 + Cp/CA) times the hold sample of the summing node. The holding network's .noise at v1 carries that factor itself.
- OTA 2's integrating sample reaches the loop twice on the same edge, through C2's sample of y2 and through the charge that C4 leaves. Its hold sample h2 reaches the output alone.

## Folding and the band

A sample taken once a clock from a node of density S(f) has, below fs/2, the density S(f) itself plus every band above fs/2 folded down. The closed-loop densities are smooth above fs/2, so the folded part is flat, with W/(fs/2) for W the node's variance from fs/2 to 10 GHz. The estimate therefore counts the in-band white and flicker noise once, from the density, and adds each sample's W as white noise. The two samples of one OTA carry the same in-band noise, half a period apart, so they are added as amplitudes with that delay. Their folded parts are taken as independent.

Each term's output density is divided by the squared signal response at the same frequency and integrated from 1 kHz to fs/20. kT/C is a white charge of variance 2kT(C1 + C2) at each of the two openings of integrator 1's top plates and 2kT(C3 + C4) at each of integrator 2's, through the same recursion. The pseudo-resistors' share of both OTAs is the gates term and is taken out of the OTA terms.

| Term | Sample | Part of the spectrum |
|---|---|---|
| ota1_integrating, ota2_integrating | summing node at the end of the integrating phase | above fs/2, folded |
| ota1_holding, ota2_holding | output at the end of the holding phase | above fs/2, folded |
| ota1_band, ota2_band | both samples of the OTA, half a period apart | in band, white and flicker |
| gates | both samples of both OTAs | in band, pseudo-resistors alone |
| ktc | top-plate charge at each opening | white |

ota1_uv and ota2_uv are the sums of each OTA's three terms, and input_uv is the sum of all terms.

## Model

The model (model/ldi.py) takes the same samples at the same points of its own charge equations: e1 on summing node 1 before C1 and C2 leave it, h1 on the v1 that C3 takes, e2 on summing node 2 with the output that C2 takes moved by S2/(CB + C4) times it, h2 on the output record, and the kT/C charges as the top plates join and leave. For the noise bench each independent part of a term drives its own record of 80,000 clocks with periodic samples of exactly the estimate's spectrum, one more record gives the model's gain, and the band is summed over whole bins (model/noise.py, model_terms). The model's OTAs settle fully with infinite gain there. With the gain, gm and slew current of the model bench at tt (69.8 dB, 9.9 mS, 239 uA) no term moved by more than 0.0098 dB. The model bench reads the same networks for its parameters and draws the same samples for its long spectrum, whose in-band noise is now the band power itself (it was halved a second time, so a 100 uV white record read 22.5 uV instead of 31.6 uV over fs/20).

## Results

`signoff sim signoff/biquad.toml noise --corner CORNER --at range_l=R -j 1` at each corner in both ranges (extracted OTA, the rest on the schematic, networks with their open switches). The band is 1 kHz to 1 MHz in range H and 1 kHz to 250 kHz in range L. Every figure is input-referred, in uV rms.

| Corner | Range | ota1_integrating | ota1_holding | ota1_band | ota2_integrating | ota2_holding | ota2_band | gates | ktc | input_uv | Cp (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | H | 42.5 | 22.9 | 34.1 | 23.8 | 34.2 | 18.4 | 3.5 | 75.9 | 106.5 | 921 |
| ss_cold | H | 34.6 | 18.6 | 32.3 | 19.4 | 28.6 | 17.3 | 2.7 | 62.8 | 89.6 | 940 |
| ss_hot | H | 44.4 | 23.7 | 35.3 | 24.8 | 36.5 | 19.2 | 2.7 | 77.8 | 110.3 | 902 |
| ff_hot | H | 49.7 | 27.0 | 34.9 | 27.8 | 38.9 | 18.9 | 5.1 | 88.8 | 122.3 | 911 |
| tt | L | 41.2 | 22.0 | 31.9 | 23.1 | 32.6 | 18.1 | 3.9 | 75.9 | 104.4 | 849 |
| ss_cold | L | 32.7 | 17.4 | 30.5 | 18.4 | 26.6 | 17.2 | 2.9 | 62.7 | 87.1 | 873 |
| ss_hot | L | 43.0 | 22.8 | 33.0 | 24.1 | 34.8 | 18.8 | 2.9 | 77.8 | 108.0 | 826 |
| ff_hot | L | 49.1 | 26.4 | 32.4 | 27.4 | 37.9 | 18.4 | 5.6 | 88.7 | 120.7 | 838 |

The worst corner is ff_hot in both ranges. In range H the complete estimate is 122.3 uV against the 150 uV limit, so the 5% target (142.5 uV) is met with 20 uV to spare. At ff_hot kT/C is the largest term (88.8 uV), followed by OTA 1's integrating sample (49.7 uV), whose folded variance on the summing node is 78.4 uV and which refers to the input by (C1 + C2 + Ct)/C1. The earlier bench, which listed its terms, read 127.8 uV at tt on the same netlist.

The model's figure for each term agrees with the recursion within 0.044 dB at every corner in range H and within 0.003 dB in range L. The largest difference is on the gates term, whose density falls as 1/f² from 1 kHz, where the model's 250 Hz bins sample it coarsely.

## Transient check

`make noise-transient` runs the whole transistor filter (biquad.spice with the extracted OTA, its controller as XSPICE gates, 1 pF loads, no input signal) at tt in range H, with a seeded trrandom source in series with the inp of each OTA (model/noise_transient.py). ngspice's devices are silent in a transient, so these sources are the only noise. Each holds a Gaussian value for 1 ns, so its density is white to about 440 MHz, and its level is the OTA's input-referred white density from the noise bench at the same corner: the least of the integrating network's density over its transfer from the OTA input, above fs/2 and while that transfer stays above 0.7 (3.43 nV/√Hz for OTA 1 and 3.42 nV/√Hz for OTA 2). The output is read 0.2 ns before each p2 edge from 3 us on, and its periodogram is referred to the input bin by bin through the recursion's signal response. The script prints the recursion's terms for the same sources beside it. A source in series with the OTA's input leaves the OTA's own input capacitance out of the summing-node island, so that estimate takes the wiring alone as Cp, and it has no kT/C and no flicker.

The length is a count of clocks. The in-band figure is a sum of periodogram bins, each of which scatters as chi-squared with two degrees of freedom, so its standard error is about 4.3/√N dB for N bins. 4,800 clocks give 240 bins in the band and a standard error of 0.28 dB, and the two halves of the record then agree within 0.5 dB.

| Run (tt, range H, extracted OTA) | Clocks | In band (uV) | Standard error (dB) | Halves (uV) | Output rms (uV) | v1 rms (uV) | y2 rms (uV) |
|---|---|---|---|---|---|---|---|
| Recursion for the same sources | | 47.1 | | | 78.9 | 82.8 | 77.5 |
| Transient, seed 1 | 4,800 | 39.8 | 0.28 | 40.0, 39.1 | 68.4 | 81.4 | 72.0 |
| Transient, seed 2 | 2,400 | 36.2 | 0.40 | 35.6, 36.6 | 65.9 | 77.9 | 70.1 |

The rms columns are each sampled node's variance over the whole Nyquist band: the output while OTA 2 holds, v1 while OTA 1 holds, and OTA 2's output as C2 takes it. The seed-1 run took 96 minutes of one core, with a second run beside it. The same deck with both sources at zero read 0.07 uV in band over 400 clocks, so the transient's own numerical noise is 55 dB below these figures.

The transient reads 1.5 dB (seed 1) and 2.3 dB (seed 2) below the recursion, against the 1 dB that we would accept. The node variances say where. v1 agrees within 0.2 dB and 0.5 dB, so OTA 1's samples and the charge that integrator 1 passes on are as the recursion has them. The output while OTA 2 holds, where 56% of the predicted variance is OTA 2's hold sample, reads 1.2 dB and 1.6 dB low, and y2, where 64% is OTA 2's integrating sample, 0.6 dB and 0.9 dB low. The difference is therefore in OTA 2's two samples, mostly the hold sample, which alone would have to be about 2.5 dB lower than the holding network gives.

It is not the sources or ngspice's time step. OTA 2's holding network alone, from benches/noise.sp with the same source, in a 2 us transient, gave 59.6 uV at its output against 59.8 uV from its .ac transfer. Nor is it the open switches on the output (XS5 and XS8), which the networks now carry and which moved the estimate by 0.1 dB. What is left is OTA 2 in the switched filter itself, whose output noise at the end of its hold is lower than in its static network. We have not isolated the cause. On the white OTA terms that the transient covers, the estimate is the higher figure by 1.5 dB to 2.3 dB, and it stays the row's figure.
