# Filter offset spread grew with the two-step release

## What failed

The offset stretch row (untrimmed output offset within 10 mV at 3 sigma of 12 fixed-seed samples, tt, range H) was met by the first cut and is missed by the second. Each line below is `signoff sim signoff/biquad.toml offset --corner tt --samples 12 --at range_l=0` on the schematic, except the last, which is the offset row of a `signoff run`:

| Design | 3 sigma band |
|---|---|
| First cut (one pu) | -5.8 mV to 6.1 mV |
| Boosted drive of the mid-rail switches alone, one pu | -6.3 mV to 5.6 mV |
| Two-step release alone (pug 8 clocks after pu in H), plain switches | -14.3 mV to 14.0 mV |
| Both, as now in the parent | -18.7 mV to 19.4 mV |

The two middle lines were run on two separate branches that each held one of the changes, with the controller in d_cosim. The spread comes with the two-step release.

## Cause

While pug holds the floating gates on their lines, the loop already runs and the class-AB sources carry fixed currents. Each OTA then settles its summing nodes at the offset of its pair alone, with the mismatch of the folded sources referred through gm1. When pug falls the gates leave the lines at the voltage they already have, so nothing moves and the OTA keeps that offset. With one pu, the summing nodes were released from vcmi with no difference between the halves, so the move to the final offset coupled through Cb onto the gates, and the sources' mismatch was referred through gm1 + gm3 + gm9.

Probe runs confirm this reading. The offset bench was run with the extracted OTA (`signoff sim signoff/biquad.toml offset --corner tt --samples 12 --at range_l=0 --out build/run/off_base -j 2`), which gave the band of signoff/pending again, -14.0 mV to 15.3 mV (mean 0.64 mV, sigma 4.89 mV, samples from -6.54 mV to 8.61 mV). We then ran ngspice on copies of that run's run.sp with the summing nodes, the floating gates, vbn and vcmi saved. Only the measurements were added, so the copy of sample 3 gives the same output_mv as the signoff run (8.608 mV). Differences are p minus n for the summing nodes and the OTA's n minus p for the gates, averaged over the last two clocks before pug falls (1.30 us to 1.40 us) and over the bench's window (4 us to 5 us).

| Sample 3, tt, range H, extracted OTA | As built | pug tied to pu |
|---|---|---|
| sum1 difference, before pug falls / at the read (mV) | -4.24 / -4.21 | -1.68 / -1.68 |
| sum2 difference, before pug falls / at the read (mV) | 4.43 / 4.49 | 1.73 / 1.74 |
| gn_out difference at the read, integrator 1 / 2 (mV) | -0.01 / -0.05 | 1.42 / -1.59 |
| gn_out common mode of integrator 2 from vbn at the read (mV) | -1.56 | -5.29 |
| output_mv | 8.61 | 3.46 |

As built, the summing-node difference is already at its final value before pug falls and the gates carry no difference at all, so the gates never share the offset. With pug tied to pu in a scratch copy (the filter's pug pin on pu, the single release of the first cut), the gates take 0.85 of the summing-node difference, the input offset drops by a factor of 2.5, and the output offset drops with it. The last but one line shows why pug was added. With one release, the common-mode move of the summing nodes after pu leaves the gates 5.3 mV from vbn even at tt.

A run with another pug count was not made.

## Attempt

The probes point at a release that keeps pug for the common mode but lets the difference reach the gates. While pug is high, a switch joins the two summing nodes of each integrator, and a transmission gate joins the two outputs of each integrator. The common mode settles as it does now, and the difference is held at zero until the gates are released, so the offset reaches the gates as with one pu. The trial added these lines to the power-up hold of a scratch copy of the filter, and nothing else:

```
XM7d sum1p pugq sum1n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8d sum2p pugq sum2n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS9d v1p v1n pugq pugqb vdd vss tgate wn=20 wp=40 l=0.15
XS10d outp outn pugq pugqb vdd vss tgate wn=20 wp=40 l=0.15
```

The offset figures come from the same copies of the 12 run.sp files of build/run/off_base with these lines added. The band falls from -14.0 mV to 15.3 mV to -5.5 mV to 6.0 mV (mean 0.24 mV, sigma 1.92 mV, samples from -2.65 mV to 3.44 mV), which meets the 10 mV of the stretch row. `signoff sim signoff/biquad.toml offset --corner tt --samples 12 --at range_l=0` on the changed copy of the project gave the same band, -5.508 mV to 5.985 mV. In sample 3 the summing nodes differ by 0.02 mV just before pug falls and by -1.67 mV at the read, the gates take 1.44 mV and -1.65 mV, and the gate common mode of integrator 2 stays 1.55 mV from vbn as built. That is the offset of one pu with the common mode of the two-step release.

The start and range_change benches were run with the extracted OTA on a copy of the project whose cells/biquad.spice held the four lines, at tt and ss_cold in both ranges (`signoff sim signoff/biquad.toml start --corner tt,ss_cold --at range_l=0,1`, the same for range_change), and on the project as built for comparison. The start figures are cm_error_mv and gate_error_mv, and bias_us is the same in both (0.39 us and 0.45 us in H, 0 in L). pu and pug fall at the same instants in both.

| Bench, corner, range | As built | With the shorts |
|---|---|---|
| start, tt, H | 22.8, 1.23 | 22.5, 1.22 |
| start, tt, L | 29.6, 1.34 | 29.2, 1.30 |
| start, ss_cold, H | 14.1, 4.54 | 14.0, 4.53 |
| start, ss_cold, L | 29.8, 2.04 | 29.4, 2.02 |
| range_change, tt, from H | 27.9, 1.78 | 27.4, 1.74 |
| range_change, tt, from L | 23.0, 1.22 | 22.7, 1.22 |
| range_change, ss_cold, from H | 26.9, 1.08 | 26.4, 1.01 |
| range_change, ss_cold, from L | 20.5, 1.93 | 20.3, 1.92 |

Without mismatch, the start and range-change figures do not get worse.

Under mismatch the floating gates now hold their share of each OTA's offset, about 0.85 of the summing-node difference, and the start bench reads every gate against the lines of its reference bias. The eight-sample start at ss_cold in range L (`signoff sim review/review.toml start --corner ss_cold --samples 8 --at range_l=1`, extracted OTA) shows the cost in gate_error_mv.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| As built | 7.07 | none | 10.9 | 6.33 | 8.39 | none | 3.81 | 8.67 |
| With the shorts | 11.0 | 5.81 | 13.3 | 11.4 | 10.3 | 12.9 | 1.75 | 8.95 |

As built, samples 2 and 6 print no figure, as the start_mismatch row of signoff/pending records. With the shorts every sample prints, but 5 of 8 are over the 10 mV of startup_gates against 1 of 6 as built. cm_error_mv stays within 0.5 mV of the figures as built (21.6 mV to 48.2 mV with the shorts). The attempt therefore trades the offset stretch row for the gate row under mismatch, and it is not in cells/biquad.spice.

The following were not run with it: the ss_hot and ff_hot corners, and tone, settle, noise and power, which see the added junctions of two transmission gates on v1 and on the outputs.

## What is left

A shorter pug in H is no way out either, because it left the floating gates 23 mV from their lines at ss_cold (note on the gate release). The gate figure under mismatch must first be separated from the mismatch of the bench's reference bias (start_mismatch in signoff/pending). Only then can we tell how much of the 0.85 share is a real error of the operating point, and whether the shorts can be adopted.
