# Boosted drive of the mid-rail switches

## Design

Every switch that passes a signal or vcm near mid-rail takes its nfet gate from one of two boosted lines and its pfet gate from the plain complement of its delayed phase (p1dqb, p2dqb). The lines are p1g and p2g, each driven by one clkboost on p1d or p2d in the parent. They carry the nfet gates of XS1 to XS6 of both halves and the eight mid-rail switches of both CMFBs, whose phases moved from p1 and p2 to p1d and p2d. The second CMFB keeps its swapped phases. The top-plate switches at vcmi and at the summing nodes stay plain on p1q and p2q, and the power-up hold switches stay on puq.

clkboost first charges its line to vdd through a pfet (XMP) from its own precharge inverter. A delayed kick then lifts the bottom plate of a MIM capacitor (XCB), which raises the line above vdd by charge sharing with the gates on it. At turn-off the kick falls first, and a cascoded pull-down (XMC, XMD) then holds the line at 0. XCB is a square MIM whose side is the subcircuit parameter `side`.

`python3 sizing/tgate_ron.py` drives one clkboost with the gates of one line (switch channels at 0.9 V) and sweeps `side`. We take the largest side that keeps the line at or under 2.40 V at 1.98 V and -40 C:

| side (um) | Line at ss_cold | Line at ff, 1.98 V, -40 C |
|---|---|---|
| 6 | 1.925 V | 2.304 V |
| 7 | 1.980 V | 2.365 V |
| 8 | 2.035 V | 2.424 V |
| 9 | 2.089 V | 2.481 V |

The parent uses side 7 on both lines, which carry 0.23 mm of nfet gates each. The script stops if the parent's side differs from the one it derives.

## Switch sizes

The transmission gates are sized so that Ron·C stays under a tenth of the 2.5 ns settling time constant at ss_hot over the whole swing of 0.5 V to 1.3 V, with the capacitor at its high corner. The figures are from `python3 sizing/tgate_ron.py` (build/sizing/ron_summary.csv, schematic).

| Switches | Capacitor | wn/wp (um) | Peak Ron, ss_hot | Ron·C, ss_hot | Peak Ron, ss_cold | Ron·C, ss_cold |
|---|---|---|---|---|---|---|
| XS1, XS2 | C1, 5 units, 1.17 pF | 24/48 | 195 Ω | 0.23 ns | 653 Ω | 0.76 ns |
| XS3, XS4 | C3, 7 units, 1.64 pF | 32/64 | 146 Ω | 0.24 ns | 490 Ω | 0.80 ns |
| XS5, XS6 | C2 with C4, 12 units, 2.81 pF | 54/108 | 86 Ω | 0.24 ns | 290 Ω | 0.82 ns |

At ss_cold the same gates give about three times the tenth of the time constant, because the nfet sees 1.98 V on its gate against a threshold near 0.8 V and the pfet is barely on at 1.1 V, where the peak sits. Meeting 0.25 ns there would take about three times the width, and with it about three times the charge that the switches inject and couple into the OTA outputs, so we did not widen them. The whole-filter tone at ss_cold meets its rows with these sizes (below).

The qb buffers of p1d and p2d now drive 0.45 mm of pfet gates instead of 1.12 mm, so their drive went from 18 to 8. Their q outputs drive only their wire.

## Switch bench

benches/switch.sp holds the four phase buffers, both drivers, all switches of both lines with their capacitor arrays, and both CMFBs wired as in the parent. Every switch channel is held at 0.5 V through 500 Ω, where the lifted gate stands furthest above it. The CMFB's own reference vcmfb0 sits at 0.75 V to 0.82 V at the corners (operating point of the bias alone, schematic), so 0.5 V covers it. The bench runs three clock periods and reads every figure from the second period on.

A device counts as off while its gate overdrives neither channel end by 1.0 V, which lies above the nfet_01v8 threshold at every corner, so a doubtful device is held to the off rule. The non-overlap threshold is 0.4 V, below the nfet threshold at every corner.

`signoff sim signoff/biquad.toml switch --corner C --at range_l=0` (schematic) gave:

| Corner | boost_high_v | gate_channel_v | off_terminal_v | junction_forward_v | nonoverlap_ns |
|---|---|---|---|---|---|
| tt | 2.144 | 1.651 | 1.882 | 0.107 | 0.887 |
| ss_cold | 1.990 | 1.494 | 1.751 | 0.131 | 0.816 |
| ss_hot | 1.957 | 1.463 | 1.730 | 0.110 | 0.866 |
| ff_hot | 2.302 | 1.814 | **2.057** | 0.148 | 0.908 |
| ff_hot at -40 C (`--at temp=-40`) | 2.321 | 1.832 | **2.044** | 0.080 | 0.909 |
| Limit | | 1.98 | 1.98 | 0.3 | 0 |

## What failed

### Precharge well forward biased

The first cut had XMP's well on q, so its drain junction was forward biased by the whole lift. We first gave the well a cross-coupled pair between q and gn. A scratch run of the switch bench at tt (ngspice on a copy of the run folder's run.sp, schematic) read 0.39 V of forward bias on XMP's source junction at the start of each precharge, 0.56 V with the first edge included. q leads gn there, and the pair needs a threshold of difference before it conducts, so the well lags q. While gn is lifted the pair does not conduct either, since the lift (about 0.4 V) is below the pfet threshold.

A pair between vdd and gn alone was worse (0.94 V, `signoff sim` of the switch bench at tt). The well then has almost no capacitance of its own, so the junction coupling of q and gn pumped it to 2.78 V in the precharge and dragged it to 1.0 V at turn-off (scratch run), which forward biased the source junction of the device that ties it to vdd.

The fix keeps the well at vdd while gn is low (XWV, gate on gn), anchors it with 0.3 pF of MIM to vss (XCW), and lifts it with its own small kick from k (XCK, 36 um² of MIM), so it rises with gn by about the same fraction of vdd. XWG ties it to gn if gn ever runs a threshold above vdd. The bench now reads 0.08 V to 0.15 V at every corner.

### Pull-down cascode off with the whole lift on its drain

XMC has its drain on gn. With its body on vss, its drain-to-body pair would carry the whole line (2.37 V at 1.98 V and -40 C) while it is off. XMC now sits in its own p-well on deep n-well with its body on its source x, which follows gn to about vdd minus a threshold, so the pair is about 1 V. The layout needs the deep n-well that the OTA's pseudo-resistors already use.

### Off-state terminal pairs at 1.98 V

off_terminal_v misses at ff_hot (2.057 V) and at ff_hot at -40 C (2.044 V). Neither comes from the lifted line. At 1.98 V every rail-to-rail node that overshoots vdd or dips below vss by a few millivolts during an edge puts a pair of some off device above 1.98 V. A scratch listing of the ff_hot run by device gave:

| Node | Excursion at ff_hot | Pair it sets |
|---|---|---|
| d2 of clkboost, coupled down by the falling kick through XK2P and XK2N | -77 mV | 2.057 V on XD2P |
| q of clkboost, lifted as gn charges back into it through XMP | +70 mV | 2.051 V on XQN |
| pd of clkboost, coupled down as e and k fall | -65 mV | 2.045 V on XP2P |
| p1dqb and p2dqb from clkbuf | -26 mV | 2.006 V on every switch pfet |

Holders two to two and a half times wider on d2, pd and q (XD2N, XP1N, XP2N, XQN, scratch run at ff_hot) only brought the figure to 2.048 V, and the phase buffers' own dip already sets 2.006 V on every switch pfet. The row cannot be met without a change to the buffers or to how the row reads edge excursions, so we list it with the driver unchanged. A third attempt (scratch copy, `signoff sim signoff/biquad.toml switch --corner ff_hot,tt`, schematic) made XQN, XD2N, XP1N and XP2N four times wider and gave the delayed-phase buffers drive 16 in place of 8: off_terminal_v rose to 2.143 V at ff_hot and 2.108 V at tt, because the faster edges kick the other rail-held nodes harder than the wider holders hold them. Three attempts (as built 2.057 V, wider holders 2.048 V, wider holders with stronger buffers 2.143 V) leave the row unmet, with 2.048 V as its best figure. driver_gate_channel_v, which the bench prints beside the rows for the driver's own devices while they conduct, reads 2.04 V at ff_hot for the same excursions.

### Whole-filter tone voided at ss_cold

The first tone at ss_cold with the drivers in the parent (`signoff sim signoff/biquad.toml tone --corner ss_cold`) was voided at 200.12 ns by "time reversal in Icarus Shim VPI": a time step rejected right after a controller event. A 400 ns cut of the same deck in plain ngspice showed the error come and go with small changes anywhere near the clock edge. It appeared at the first edge with clkboost's input inverter at 6/14 um or 8/19 um, and also with plain gates in place of the drivers, and not at 12/29 um. We took 12/29 um, with which the whole tone ran at the four corners. The controller's bench setup stays sensitive to rejected steps, as the tone bench's own comment on reltol says. Note also that the operating point fails at the cold corners (gmin and source stepping) in the switch bench with or without the drivers, because the switched nodes float between open switches, so these runs start from ngspice's transient operating point.

## Whole filter

`signoff sim signoff/biquad.toml tone --corner C --at range_l=0 -j 1` (schematic, 250 kHz, 800 mVpp, range H):

| Corner | gain_db | thd_dbc | v1 crest | Least top-stack VSD of OTA 1 |
|---|---|---|---|---|
| tt | 0.092 | -96.6 | 1.133 V | 0.305 V |
| ss_cold | 0.095 | -86.6 | 1.198 V | 0.181 V |
| ss_hot | 0.090 | -81.8 | 1.133 V | 0.132 V |
| ff_hot | 0.087 | -75.4 | 1.145 V | 0.386 V |

filter_gain and filter_thd are met at the four corners. With plain gates, the last review had +1.04 dB and -23.8 dBc at ss_cold.

The switches also kick the output common mode less than the first cut's boosted 80/160 um gates did. `signoff sim signoff/biquad.toml range_change --corner tt --at range_l=0` (schematic) gives cm_error_mv 32.4 and gate_error_mv 3.6, against 46.4 mV with the first cut's boosted gates and 18.2 mV with plain gates (both from the note on mid-rail transmission gates at ss_cold). The start bench in range H (`signoff sim signoff/biquad.toml start --corner C --at range_l=0`, schematic) gives:

| Corner | cm_error_mv | gate_error_mv | Plain gates (review runs) |
|---|---|---|---|
| tt | 25.2 | 1.1 | 13.6 mV with the first cut (45.0 mV with its boosted gates) |
| ss_cold | 19.7 | 18.4 | 21.0 mV and 19.8 mV |

startup_gates still misses at ss_cold, for the bias-line cause of the note on mid-rail transmission gates at ss_cold. The start bench in range L and at ss_hot and ff_hot has not been run with the new drive.

`signoff sim signoff/biquad.toml power --corner tt --at range_l=0` and `--at range_l=1` (schematic) give 2.69 mW in H and 0.85 mW in L, the same as with plain gates (2.69 mW and 0.84 mW in the review runs), against 2.87 mW and 0.85 mW for the first cut's boosted 80/160 um gates. In H the phase buffers now take 0.13 mW instead of 0.30 mW, and the two drivers fall in the bench's remainder with the bias (0.50 mW against 0.33 mW). The power bench does not yet report the drivers as a branch of their own.

Both sensitivities have since gone. The benches run the controller as XSPICE gates, which step back with ngspice on a rejected step (note on the time step of the whole-filter benches), and p1 and p1d start high, so every plate has a closed switch at the operating point. The switch bench at the four corners now converges without the transient fallback, and its second p1 edge is the one at the end of the second period.

### Switch bench without figures after the phases changed

Once the benches' phases started with p1 and p1d high, the bench's third p1 rise fell on the last time point of its three-period run, so the non-overlap measures found nothing and the bench printed no figure at all. `signoff run signoff/biquad.toml` on the schematic reported the four switch rows as not measured at every corner. The bench now reads the second p1 rise, which closes the second period, and `signoff sim signoff/biquad.toml switch --corner tt,ss_cold,ss_hot,ff_hot --at range_l=0` printed every figure again (nonoverlap_ns 0.82 ns to 0.91 ns).
