# Settle fixture loaded the OTA more than the parent does

## What failed

settle_h missed at the slow corners through two recorded attempts (22.5 ns at ss_hot and 22.4 ns at ss_cold against 20 ns), and the note on settling at the slow corners put the cause in the bias. When the parent moved to the boosted switch drive, the settle and slew benches still carried their own copy of integrator 2, and that copy no longer matched the parent in three ways:

- C2 sat on a signal plate of its own with its own 80/160 um transmission gates, and C4 on another with 100/200 um gates. In the parent C2 and C4 share one plate (fbp, fbn) with one pair of 54/108 um gates (XS5, XS6), so the copy hung two extra sets of wide switches on the output.
- The CMFB joined Cs to the outputs in phase 2, while the OTA integrates. In the parent the second CMFB has its phases swapped and joins Cs while its OTA holds.
- The delayed-phase switches were plain gates on p1dq and p2dq, without the boosted lines.

## Fix

settle.sp and slew.sp now include one fixture, benches/integrator.inc, which copies integrator 2 of the parent: the boosted lines from two clkboost drivers, the shared C2 and C4 plate on 54/108 um gates, the CMFB on the swapped delayed phases, and every MIM with its top plate on the OTA side. The 12-unit step branch takes the 54/108 um gates that the parent gives its 12-unit plate. The OTA and the bias did not change. With p1d high from the start, the phase-1 driver's line, its precharge well and its pull-down cascode node have no DC path, and at ss_cold the operating point fell into ngspice's transient fallback, so the fixture starts them at their precharged state with .ic. The slew bench's load figure drops from 4.37 pF to 4.27 pF, because Cs no longer loads the output while it integrates.

## Runs

`signoff sim signoff/biquad.toml settle --corner tt,ss_cold,ss_hot,ff_hot --at range_l=0,1` on the schematic:

| Corner | t_ns, H | tau_ns, H | outside_ns, H | t_ns, L |
|---|---|---|---|---|
| tt | 14.6 | 1.66 | 3.21 | 36.6 |
| ss_cold | 18.5 | 2.06 | 4.22 | 46.8 |
| ss_hot | 19.0 | 2.13 | 4.23 | 47.4 |
| ff_hot | 11.4 | 1.27 | 2.66 | 28.0 |

The old fixture gave 22.5 ns with tau 2.70 ns at ss_hot. Two scratch variants of the new fixture at ss_hot (ngspice on a copy of the run folder's deck, schematic) separate the causes. With the CMFB unswapped the step took 19.4 ns (tau 2.18 ns), and with plain 100/200 um gates on p1dq and p2dq it took 19.8 ns (tau 2.22 ns), so most of the gain comes from the second switch set that the old copy hung on the output.

outside_ns is t_ns less 6.91 tau_ns, the time outside the exponential part. It is still 4.2 ns at the slow corners against the 2 ns of the plan's budget, and the row is met through a time constant of 2.13 ns, under the 2.5 ns budget. The margin at ss_hot is 1 ns.
