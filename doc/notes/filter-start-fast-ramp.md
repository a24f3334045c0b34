# Start-up after a fast supply ramp

## What failed

The start rows are met after the 10 us supply ramp of the start bench. We ran a copy of the deck that `signoff sim signoff/biquad.toml start --corner ss_cold --at range_l=0` writes with a 100 ns ramp, rst_n released 112.4 ns after it as in the bench, and the read 2 us after the ramp (ss_cold, range H, OTA extracted, other blocks on their schematics, outside CI).

| Ramp | bias_us | cm_error_mv | gate_error_mv |
|---|---|---|---|
| 10 us (the bench) | 0.45 | 21.7 | 8.25 |
| 100 ns | 0.45 | 83.4 | 55.5 |

The bias starts, but the gate and common-mode rows fail.

## Cause

pug falls 1.29 us after the release in both runs. After a 10 us ramp the floating gates are already close to their lines when rst_n is released, while a 100 ns ramp leaves them far off, and the power-up switches, nfets with little gate drive at 1.62 V and -40 C, do not pull them in before pug falls. After that only the pseudo-resistors pull them in, over milliseconds by estimate. This reading comes from the circuit and was not separated by a run.

## Fix

None in the circuit or the controller. The start rows in the README and the datasheet name their ramp, and both state that a 100 ns ramp at ss_cold in H fails the gate and common-mode rows.
