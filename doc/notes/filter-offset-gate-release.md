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

## Attempt 1, shorts while pug is high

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

Under mismatch the floating gates now hold their share of each OTA's offset, about 0.85 of the summing-node difference, and the start bench reads every gate against the lines of its reference bias. The eight-sample start at ss_cold in range L (`signoff sim review/review.toml start --corner ss_cold --samples 8 --at range_l=1`, extracted OTA), on the earlier start bench whose reference came from a second bias, showed the cost in gate_error_mv.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| As built | 7.07 | none | 10.9 | 6.33 | 8.39 | none | 3.81 | 8.67 |
| With the shorts | 11.0 | 5.81 | 13.3 | 11.4 | 10.3 | 12.9 | 1.75 | 8.95 |

As built, samples 2 and 6 print no figure, as the start_mismatch row of signoff/pending records. With the shorts every sample prints, but 5 of 8 are over the 10 mV of startup_gates against 1 of 6 as built. cm_error_mv stays within 0.5 mV of the figures as built (21.6 mV to 48.2 mV with the shorts). The attempt therefore trades the offset stretch row for the gate row under mismatch, and it is not in cells/biquad.spice.

The following were not run with it: the ss_hot and ff_hot corners, and tone, settle, noise and power, which see the added junctions of two transmission gates on v1 and on the outputs.

## Attempt 1 on the shared reference

The start bench now reads the gates against the lines of the filter's own bias, which shares the device's mismatch draw (note on the start reference point). Attempt 1 was judged again on a scratch copy of the project with the same four lines in the power-up hold and nothing else (`signoff sim review/review.toml start --corner ss_cold --samples 8 --at range_l=1 --out build/run/a1_startmm -j 2`, extracted OTA). The as-built figures beside it are those of the start_mismatch record (3.6 mV to 11.4 mV, with samples 1, 2 and 4 at 10.3 mV, 11.4 mV and 10.3 mV). The figures of the other five samples as built were not kept, and that run was not repeated here.

| gate_error_mv, ss_cold, L | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| As built | 10.3 | 11.4 | | 10.3 | | | | |
| Attempt 1 | 10.36 | 11.24 | 5.21 | 10.97 | 6.47 | 4.12 | 8.74 | 8.10 |

With attempt 1 the band is 4.12 mV to 11.24 mV, and 3 of 8 samples are over 10 mV, the same three as built. cm_error_mv is 21.6 mV to 48.4 mV (sample 3), and the run without mismatch gives gate_error_mv 2.02 mV and cm_error_mv 29.4 mV. Against the shared reference, most of the rise seen on the earlier bench is gone. In the three samples whose figure as built is known, the shorts move it by -0.2 mV to +0.7 mV, and those samples fail as built too, by the common-mode offset of one gate pair that the start_mismatch record describes. The offset stretch row with attempt 1 stays at -5.5 mV to 6.0 mV, since the offset bench has not changed.

## Attempts 2 and 3

Both attempts keep the gates' common mode on their lines through pug as built and change only how the offset difference is held before the gates are released. Each was made on its own scratch copy of the project with the extracted OTA.

- Attempt 2 keeps the two summing-node shorts of attempt 1 (XM7d and XM8d on pugq) and leaves out the transmission gates across v1 and the outputs.
- Attempt 3 keeps all four devices of attempt 1 but drives them from a new controller output, pus, which follows pug and falls one clock earlier (`pus <= (remaining > 5'd2)` in the count, set with pug on reset and on a range change). The filter buffers it like pug (clkbuf, drive 6), and the offset, start and range-change benches pass it from the controller to the filter, in start scaled and held low in the reference operating point like pug.

The offset runs were `signoff sim signoff/biquad.toml offset --corner tt --samples 12 --at range_l=0 --out build/run/NAME -j 1` at tt in range H.

| Offset, tt, H, 12 samples | Mean | Sigma | Samples | 3 sigma band |
|---|---|---|---|---|
| As built | 0.64 mV | 4.89 mV | -6.54 mV to 8.61 mV | -14.0 mV to 15.3 mV |
| Attempt 1 | 0.24 mV | 1.92 mV | -2.65 mV to 3.44 mV | -5.5 mV to 6.0 mV |
| Attempt 2, summing-node shorts alone | 0.48 mV | 3.28 mV | -4.28 mV to 5.98 mV | -9.38 mV to 10.33 mV |
| Attempt 3, shorts released a clock before pug | 0.32 mV | 5.92 mV | -7.60 mV to 12.34 mV | -17.45 mV to 18.10 mV |

The start runs under mismatch were `signoff sim review/review.toml start --corner ss_cold --samples 8 --at range_l=1 --out build/run/NAME -j 1`.

| gate_error_mv, ss_cold, L | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | Over 10 mV |
|---|---|---|---|---|---|---|---|---|---|
| Attempt 2 | 10.37 | 11.18 | 5.13 | 10.79 | 6.42 | 4.06 | 8.68 | 8.04 | 3 |
| Attempt 3 | 7.60 | 10.40 | 5.95 | 6.37 | 10.65 | 3.04 | 5.42 | 5.24 | 2 |

| cm_error_mv, ss_cold, L | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Attempt 2 | 40.0 | 40.3 | 48.7 | 29.6 | 41.1 | 27.6 | 28.6 | 22.1 |
| Attempt 3 | 23.8 | 36.2 | 28.6 | 26.5 | 31.8 | 20.3 | 35.1 | 50.5 |

Without mismatch these runs give gate_error_mv 2.03 mV and 2.05 mV and cm_error_mv 30.0 mV and 29.5 mV for attempts 2 and 3. Attempt 3 misses the start common-mode row under mismatch in sample 8 (50.5 mV against 50 mV).

The start and range_change benches were run on each copy at tt and ss_cold in both ranges (`signoff sim signoff/biquad.toml start --corner tt,ss_cold --at range_l=0,1 --out build/run/NAME -j 1`, the same for range_change). The figures are cm_error_mv and gate_error_mv. The column as built is that of attempt 1 above, from the earlier start bench, which differs from the current one by at most 0.04 mV without mismatch (note on the start reference point). bias_us is 0.39 us and 0.45 us in H and 0 in L in both copies, and pug falls at the same instants as built, so the added pus leaves the gate release where it was.

| Bench, corner, range | As built | Attempt 2 | Attempt 3 |
|---|---|---|---|
| start, tt, H | 22.8, 1.23 | 22.8, 1.23 | 22.5, 1.23 |
| start, tt, L | 29.6, 1.34 | 29.6, 1.31 | 29.2, 1.35 |
| start, ss_cold, H | 14.1, 4.54 | 14.0, 4.53 | 14.0, 4.53 |
| start, ss_cold, L | 29.8, 2.04 | 30.0, 2.03 | 29.5, 2.05 |
| range_change, tt, from H | 27.9, 1.78 | 27.9, 1.75 | 27.5, 1.79 |
| range_change, tt, from L | 23.0, 1.22 | 23.0, 1.22 | 22.6, 1.23 |
| range_change, ss_cold, from H | 26.9, 1.08 | 26.9, 1.08 | 26.9, 1.09 |
| range_change, ss_cold, from L | 20.5, 1.93 | 20.5, 1.92 | 20.3, 1.93 |

Every start and range-change row is met in both copies without mismatch.

Attempt 2 halves the gain of attempt 1 on the offset, and its start figures under mismatch are those of attempt 1 within 0.2 mV. We read this as the outputs being free between pu and pug without the output gates, so the difference is not held at zero there and only part of it reaches the gates. No probe run was made for it. Attempt 3 gains nothing on the offset. Its gates are released a clock after the difference, and by our reading the difference has mostly settled on the summing nodes within that clock, so the gates keep little of it, as built. Its sigma (5.92 mV against 4.89 mV) is wider, but with 12 samples that step lies within the uncertainty of the estimate, and we did not probe it. Attempt 3 lowers gate_error_mv under mismatch (2 of 8 over 10 mV), which fits the same reading, because gates that take no share of the offset stay nearer their lines.

## What is left

The best offset of the three attempts is that of attempt 1, -5.5 mV to 6.0 mV, which meets the 10 mV of the stretch row. Attempt 2 misses it by 0.33 mV (-9.38 mV to 10.33 mV), and attempt 3 misses it by more than the circuit as built. On the shared reference, attempt 1 leaves the start figure under mismatch where it is as built (3 of 8 over 10 mV, the same samples), so it no longer trades one row for the other. Those three samples fail with or without the shorts, and their cause, a common-mode offset of one gate pair from its line, is still to be found.

Attempt 1 is not in the filter cell. Before it can be, it must still be run at ss_hot and ff_hot, and with tone, settle, noise and power, which see the junctions of the two added transmission gates on v1 and on the outputs. A shorter pug in H is no way out, because it left the floating gates 23 mV from their lines at ss_cold (note on the gate release).

## Adopted: the difference hold, with wider summing-node shorts

The difference hold of attempt 1 is now in cells/biquad.spice (XM7, XM8, XS9 and XS10, gated by pugq). The tone bench prints the output's DC over its four measured tone periods (output_dc_mv), and the project rows tone_output_dc and tone_output_dc_90 hold it within ±1 mV at every corner, with the tone started at 0° and at 90°, so that pu and pug fall at two different points of the tone.

With attempt 1's summing-node shorts of w=1 um, `signoff sim signoff/biquad.toml tone --corner tt --at range_l=0 --at phase=0,90` (on a scratch copy whose OTA is the extraction of the earlier drawing with the counts of run b of the note on the settling margin, the other blocks on their schematics) gave -1.68 mV and +1.21 mV. A 1 um switch has about 2.5 kohm, and with the summing node's several picofarads its time constant is a large part of a half period, so the input charge of the last clock before pug falls is still being shared between the halves when the gates are released. With XM7 and XM8 at w=10 um the same run gave -0.009 mV and +0.027 mV. The same copy at the other corners (`--corner ss_cold,ss_hot,ff_hot`) gave -0.31 mV and +0.17 mV at ss_cold, -0.38 mV and +0.25 mV at ss_hot, and +0.005 mV and +0.040 mV at ff_hot, against -5.66 mV and +2.46 mV at tt without the hold.

On the redrawn OTA, `signoff run signoff/biquad.toml` (extracted OTA, clean clone) gives tone_output_dc -0.39 mV to -0.09 mV and tone_output_dc_90 0.04 mV to 0.24 mV over the four corners, and the offset row -6.29 mV to 6.38 mV at 3 sigma of its 12 samples.
