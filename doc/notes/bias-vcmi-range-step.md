# Output common mode drifting after a change to range L

## What failed

After a change from range H to range L the output common mode did not settle. With the clock slowed to 5 MHz at 4 us, it read -48 mV at 4.8 us, crossed zero near 6 us and reached +173 mV at 12 us, still rising. Integrator 1 was worse: the common mode of v1 fell to -723 mV (v1 near 0.18 V) with cmc1 at 0 V, so its CMFB slice was cut off and had no range left.

The run was benches/range_change.sp at tt, starting in H (range_l=0), extended to 12 us in a scratch copy of the signoff deck (plain ngspice, schematic). The same bench at 6 us printed cm_error_mv = 38.4 and gate_error_mv = 29.4.

## Cause

vcmi moved by 0.19 V with the range and was far from settled when pu fell.

- The vcmi replica (XRCM under XRD) took its current from the range slices, so vcmi went from 0.46 V in H to 0.65 V in L. In L the replica runs at 2.5 uA behind a 15 kohm drop and charges XCCM together with the summing nodes held through the pu switches, so vcmi rose at about 0.1 V/us. It read 0.540 V when pu fell at 3.9 us.
- After pu the sampling plates reset to vcmi every clock, so the summing-node common mode must follow vcmi. The floating gates follow the summing nodes through Cb, and their pseudo-resistors need milliseconds to restore them. Every millivolt that vcmi moves after pu therefore shifts the currents of the floating-gate sources, and the CMFB slice has to absorb about four times that at cmc.
- The common-mode loop through CA pins the summing node where the OTA is balanced, so the sampling plates dragged vcmi down instead, and vcmi was still at 0.644 V at 12 us. By then cmc1 had run out of range.

The bias lines vbn and vbp were a smaller part. They were 7 mV and 10 mV short of their final values when pu fell, and they settled within about 0.2 us after it.

## Fix

The vcmi replica (XSCM, 10 uA) and XRD now carry their range-H current in both ranges, so vcmi does not depend on rng. In L the pair runs at a quarter of its H current, so its VSG is lower and the tail gets more drop than in H (the tail replica on vcmi follows it). Bias current rises by 7.5 uA in L.

The same scratch run now holds the output common mode at -15.3 mV to -16.1 mV from 4 us to 12 us and v1 within 18 mV, with no drift. What is left is a gate error of about -17 mV that appears at the release of pu and then holds. Under clocking the summing nodes settle about 9 mV below the level the pu switches held them at, and vbp was still 6 mV short of its final value when pu fell. Both are frozen onto the floating gates until the pseudo-resistors restore them.

| Bench (tt, schematic) | cm_error_mv | gate_error_mv |
|---|---|---|
| range_change, range_l=0, before | 38.4 | 29.4 |
| range_change, range_l=0, after | 18.2 | 19.8 |
| start, range_l=1, after | 29.4 | 9.6 |

The figures after the change are from `signoff sim signoff/biquad.toml range_change --corner tt --at range_l=0` and `signoff sim signoff/biquad.toml start --corner tt --at range_l=1`.

## Start in range L

The start bench in range L (a scratch copy of benches/start.sp run to 26 us, tt, schematic) showed the same mechanism after the supply ramp. vcmi lagged the ramp and was still 30 mV below its final value when pu fell at 10.8 us, so the common mode of v1 settled at -167 mV and the output common mode at +20 mV by 20 us. It did not run away, but the figures read at 24 us (cm_error_mv = 53.7, gate_error_mv = 16.4) were worse than those at the bench's own read at 12 us (29.4 and 9.6). The cause was the output resistance of the vcmi replica, about 22 kohm with XRD.

vcmi is now driven by an NMOS follower (XFOL, 30 uA) from a level-shifted copy of the replica (XLSN at 5 uA), which lowers the output resistance to about 2 kohm. With it, `signoff sim signoff/biquad.toml start --corner tt --at range_l=1` prints cm_error_mv = 18.5 and gate_error_mv = 1.2, and power in L at tt stays at 0.79 mW (power bench). The longer scratch run to 24 us was not repeated with the follower.

## Charge dumped on vcmi at the release of pu

At ss_cold the start bench still read startup_gates 45.5 mV in range H with the 30 uA follower. All switches are open in the operating point, so the summing nodes start where leakage puts them, and when pu rises the pu switches dump that charge onto vcmi. A 30 uA sink could not take it away within pu at ss_cold: a probed tone run there showed vcmi 146 mV above its final value at the release (the note on mid-rail switches at ss_cold).

The follower (XFOL) and its sink (XFSNK) now run at 60 uA, which brings vcmi within 14 mV of its final value at the release in the same probe and lowers the follower's output resistance to about 1 kohm. `make review` on the schematic gave startup_gates at ss_cold of 19.8 mV in H (45.5 mV before) and 27.8 mV in L (30.4 mV), 4.0 mV at ss_hot in H (23.3 mV), and range_change gate_error_mv of at most 8.5 mV at the four corners (16.0 mV at ss_cold before). Power in L at tt rose from 0.79 mW to 0.84 mW against 0.9 mW (power bench). startup_cm at ss_cold in L moved from 51.0 mV to 53.8 mV and still misses; the cause there is vbn, which the sink does not touch.
