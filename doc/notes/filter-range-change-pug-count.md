# pug released too early after a change to range L

## What failed

The first version of the two-step release picked the pug count from the new range: 2 clocks after pu in L and 8 in H, about 400 ns in both. A change from H to L is made while the clock still runs at 20 MHz, so after such a change pug fell 2 clocks of 50 ns after pu, at 4.0 us in the range_change bench. The summing nodes need about 400 ns to reach their clocked operating point after pu falls, so the floating gates were released a quarter of the way there. The case was found by reading the controller against the range_change bench's timing. The range_change bench at the four corners still met its rows with the first version (gate_error_mv 1.24 mV to 2.87 mV and cm_error_mv 24.8 mV to 40.1 mV in a `signoff run` of the schematic with the boosted drive), so the figures hid the race.

## Fix

The controller keeps the pug count of the running sequence in a register. The count after reset, which always runs in L at 5 MHz, keeps 2 clocks, and every count started by a range change holds pug for 8 clocks. After H to L at 20 MHz pug now falls at 5.2 us, two clock periods of 200 ns after the clock slows and a full clock before the read window.

`signoff sim signoff/biquad.toml range_change --corner tt,ss_cold,ss_hot,ff_hot --at range_l=0` (schematic) with the fix:

| Corner | pu falls | pug falls | cm_error_mv | gate_error_mv |
|---|---|---|---|---|
| tt | 3.90 us | 5.20 us | 30.2 | 1.96 |
| ss_cold | 3.90 us | 5.20 us | 29.1 | 1.14 |
| ss_hot | 3.90 us | 5.20 us | 25.1 | 1.41 |
| ff_hot | 3.90 us | 5.20 us | 35.8 | 2.86 |
