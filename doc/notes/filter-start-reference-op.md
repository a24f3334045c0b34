# Start reference point lost at ss_cold

## What failed

The start bench now takes its reference current and gate lines from an operating point of the whole deck at the steady supply, with the filter's own bias on its running branch, so that the reference shares the device's mismatch draw. In its first form this operating point used ngspice's default stepping. At tt in range L it converged and the figures matched those of the earlier bench with a second bias. At ss_cold in range L, Newton, dynamic gmin, true gmin and source stepping all failed, and the transient fallback returned the state at the start of the ramp (vdd at 0 V, nr at -0.35 uV). The floor check then rejected the reference, so the run printed no start figure.

The runs were with the OTA extracted and the other blocks on their schematics (`signoff sim signoff/biquad.toml start --corner tt,ss_cold --at range_l=1 --samples 0`).

## Cause

The transient fallback ramps from the sources' values at time zero, and the supply ramp starts at 0 V there, so the fallback cannot reach the steady supply. The same deck with pug held high failed in the same way, so the floating gates were not the cause. The [spice] init sets gmin to 1e-15, and with the default step counts the continuation does not reach the running point at -40 C.

## Fix

The bench sets itl1=1000, gminsteps=200 and srcsteps=200 before the operating point. spice3 gmin stepping then converges at ss_cold to nr = 53.24 mV (floor 27.85 mV), vbn = 0.7300 V and vbp = 0.4979 V in range L, with rng at L and pug low. gmin stays at 1e-15, so the answer is not shifted. At tt, ss_cold, ss_hot and ff_hot in both ranges the reference current is the same as that of the second bias, and six of the eight runs print the same figures. At ss_cold and ff_hot in range H the transient takes a slightly different path from its new starting point, which moves cm_error_mv by up to 0.04 mV and gate_error_mv by up to 0.013 mV (`signoff sim signoff/biquad.toml start --corner tt,ss_cold,ss_hot,ff_hot --at range_l=0,1 --samples 0`). The same bench with the unused second bias put back moves them by a similar amount, so we read this as solver noise.
