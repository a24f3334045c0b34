# Settling margin with the capacitor arrays' bottom plates

settle_h is met at every corner, but the design target of at most 18 ns at ss_hot in range H, which leaves room for the wiring of the networks still to be drawn, is missed by sizing alone. The best adopted figure is 18.54 ns.

## What changed the starting point

The typed-out capacitor arrays now carry about 2.88 fF to vss on every unit's bottom plate, and each summing node 50 fF of top-plate wiring, both as labelled estimates (cells/caparrays.py, cells/biquad.spice). The settle fixture takes the parent's arrays. With the landed OTA the step at ss_hot went from 19.32 ns to 19.71 ns (tau 2.23 ns, 4.31 ns outside the exponential part), and 15.19 ns at tt.

## Attempts

Every attempt was a detached worktree of the project with `make caparrays rtl gates layout extract`, the counts changed in its cells/ota.spice and in its build/extracted/ota_merged.spice, and `signoff sim signoff/biquad.toml settle --corner ss_hot -j 1` (extracted OTA, range H). The drawn OTA was not changed, so the added units carry no wiring of their own. Where a line says "+109 fF", each input also carries 109 fF to vss for the bottom plates of the larger Cb (38 units a side at 2.88 fF).

| Run | Cb n/p units | XM3, XM5 | Cascodes XM7, XM11 | Other | t_ns | tau_ns | outside_ns |
|---|---|---|---|---|---|---|---|
| landed | 7 / 10 | 20, 10 | 16, 15 | | 19.71 | 2.23 | 4.31 |
| slew-ratio attempt 5 | 12 / 17 | 25, 5 | 32, 30 | | 18.00 | 2.01 | 4.09 |
| a | 16 / 22 | 27, 3 | 32, 30 | | 17.53 | 1.96 | 4.01 |
| b | 16 / 22 | 27, 3 | 32, 30 | +109 fF | 17.73 | 1.98 | 4.05 |
| c | 16 / 22 | 27, 3 | 32, 30 | Cb bottom plates on the floating gates (46 fF and 63 fF there) | 17.83 | 1.99 | 4.08 |
| d | 18 / 25 | 27, 3 | 32, 30 | +125 fF | 17.70 | 1.98 | 4.02 |
| e | 16 / 22 | 20, 10 | 32, 30 | +109 fF | 18.91 | 2.17 | 3.96 |
| f | 16 / 22 | 23, 7 | 32, 30 | +109 fF | 18.37 | 2.08 | 4.01 |
| g, adopted | 16 / 22 | 22, 8 | 32, 30 | +109 fF | 18.54 | 2.11 | 3.99 |

Run b meets 18 ns, but it fails ota_gain_mismatch, so it cannot be adopted. `signoff sim signoff/biquad.toml loop cm_step ota_ac --corner tt,ss_cold,ss_hot,ff_hot -j 3` on its copy, which runs the row's 8 samples in both ranges, gave 24.8 dB in sample 1 at tt in L and 18.0 dB at ss_cold in L, 19 of 64 values under 55 dB. The CMFB slice runs out of range. An operating point of that sample (ngspice on a copy of its run.sp, with the run folder's .spiceinit, which the mismatch draws need) shows XM5 and XM6 cut off with cmc at -0.32 V against the bench's ideal servo, and both outputs at 0.12 V. In range L the slice carries a quarter of its 30 uA, 7.5 uA, while the sample's tail gives the pair 66.5 uA in place of 75 uA and XM3 and XM4 draw 67.2 uA and 71.0 uA. The sink then takes more than the pair and the top source deliver, which only a larger slice can absorb.

The other lines are `signoff sim signoff/biquad.toml ota_ac --samples 8` on copies with only the counts of XM3 to XM6 changed, at the corners and ranges given.

| Run | XM5 | Samples below 55 dB | Worst |
|---|---|---|---|
| b | 3 | 19 of 64, four corners, both ranges | 18.0 dB, ss_cold, L |
| XM3 26, XM5 4 | 4 | 6 of 32, tt and ss_cold | 21.1 dB, ss_cold, L |
| XM3 25, XM5 5 | 5 | 5 of 32, tt and ss_cold | 25.4 dB, ss_cold, L (38.3 dB at tt) |
| f | 7 | 1 of 32, tt and ss_cold | 46.8 dB, ss_cold, L (73.4 dB or more at tt) |
| g | 8 | none of 48, ss_cold, ss_hot and ff_hot | 69.5 dB |
| e | 10 | none of 16, tt and ss_cold in L | 74.6 dB |

Run c decided the orientation of Cb in the redrawn OTA. Bottom plates on the summing node cost less than bottom plates on the floating gates, whose added capacitance lowers alpha, so the bottom plates stay on inp and inn.

Run g is the smallest CMFB slice that holds every mismatch sample at the three corners run. Its other corners, from `signoff sim signoff/biquad.toml settle --corner tt,ss_cold,ff_hot -j 3` on the same copy, are 13.88 ns at tt, 17.08 ns at ss_cold and 10.87 ns at ff_hot, and in range L 25.6 ns, 31.1 ns and 23.9 ns.

A run with XM9 and XM10 at 20 fingers in place of 15 settled in 16.42 ns, but the top sources copy their line, so that is 50 uA more in each top source and about 0.36 mW more at tt, against 0.08 mW left under the power target.

## What remains

Sizing alone leaves 0.54 ns above the target at ss_hot. The route the plan keeps for this is a bias core whose resistor is a switched MIM unit clocked from the phases, so that gm tracks fs·C and both passive corners leave the time constant. It is not built.

## On the redrawn OTA

The OTA was redrawn for these counts (README, Layout). With XM3 at 22 and XM5 at 8 on its extraction, `signoff sim signoff/biquad.toml settle --corner ss_hot,tt,ss_cold,ff_hot -j 2` gave 18.70 ns at ss_hot (tau 2.15 ns, 3.87 ns outside), 13.94 ns at tt, 17.26 ns at ss_cold and 10.91 ns at ff_hot in range H, and 43.8 ns at worst in L. The drawn Cb arrays and their wiring cost 0.16 ns against run g, which carried 109 fF per input as their estimate. `signoff sim signoff/biquad.toml ota_ac --corner tt --samples 8 --at range_l=0,1` on the same extraction gave 73.2 dB to 75.6 dB over the 16 samples. The drawing with XM3 at 27 and XM5 at 3 had read 17.90 ns at ss_hot, with 4 of 16 samples under 55 dB at tt (note on the CMFB slice).

## Start-up gates at ss_cold

startup_gates at ss_cold in range H reads 8.25 mV on the redrawn OTA (`signoff run signoff/biquad.toml`), against 4.54 mV at the last landing, and the per-clock mean of the output common mode sits 15.8 mV from 0.9 V at the read. A scratch copy without the summing-node and output hold gave 8.31 mV and 16.0 mV (`signoff sim signoff/biquad.toml start --corner ss_cold --at range_l=0`), so the rise comes with the new counts, not with the hold. The row is met with 1.75 mV to spare. Which of the counts moves it (the smaller CMFB slice, the wider cascodes or the larger Cb) was not run.
