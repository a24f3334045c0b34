# Settling in range H with the first sizing

## What failed

With the first sizing (tail 240 uA, branches 120 uA, pair at gm/ID 13, folded sources at gm/ID 10) `signoff sim signoff/biquad.toml settle --corner tt` printed t_ns = 33.6 and tau_ns = 4.15 in range H against the 20 ns limit. That bench made the 0.8 V step with a 23-unit input branch and 0.4 V per side, which gives a feedback factor near 0.47.

## Cause

Two things added up. The bench's large input branch lowered the feedback factor well below that of either integrator (0.66 for OTA 1, about 0.7 for OTA 2) and added 2.5 pF of feedback loading. The OTA's effective transconductance was 3.7 mS (short-circuit output current at 1 MHz, tt), with alpha of 0.87 on the NMOS gates and 0.91 on the PMOS gates.

## Fix

- The step branch is now 12 units and swings its signal plate from one end of the signal range (0.9 V - 0.383 V) to the other, so the same 0.8 V output step comes with a feedback factor near 0.6. With the first sizing this gave t_ns = 23.9.
- The OTA was resized to a 300 uA tail and 150 uA branches, the pair at gm/ID 14 and the folded sources at gm/ID 12, with the NMOS floating-gate sources at L 0.5 um and 2 pF on the PMOS gates to hold alpha. The same run then printed t_ns = 17.3 (H) and 43.9 (L) at tt.

The extra current costs about 0.2 mW per OTA in range H.

## Still open

The resized OTA misses the 20 ns limit at both slow corners in range H. Range L meets its 80 ns limit at every corner.

| Corner | t_ns, H | tau_ns, H | t_ns, L |
|---|---|---|---|
| tt | 17.4 | 1.98 | 44.3 |
| ss_cold | 22.8 | 2.91 | 59.4 |
| ss_hot | 22.8 | 2.75 | 57.4 |
| ff_hot | 13.7 | 1.55 | 34.7 |

The figures are from `signoff sim signoff/biquad.toml settle --corner CORNER` on the schematic. At the slow corners the fitted time constant is 2.75 ns to 2.91 ns. Scaling from tt (17.4 ns with 1.98 ns) puts the limit near 2.3 ns, so about 25% more effective transconductance per unit of load is needed there.
