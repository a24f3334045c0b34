# Settle bench refused at ss_hot by the gate check

## What failed

`signoff sim signoff/biquad.toml settle --corner ss_hot` on the schematic printed gate_offset_mv = 1.09 (H) and 1.18 (L) and therefore no t_ns. At ss_cold the transient's operating point failed outright.

## Cause

Phase 1 started low at t = 0, so in the operating point the OTA plates of the step branch and of C4 were floating. When phase 1 closed 0.2 ns later, about 8 pF at the wrong voltage was dumped onto vcmi, which fell from 0.34 V to 0.10 V and took about 1 us to recover through the bias. The bias lines were still moving at the end of pu.

## Fix

Phase 1 is now high from t = 0, so the operating point holds every sampling capacitor on vcm and vcmi. vcmi stays at its operating value through pu, the gate offsets read 0.000 mV at the end of pu at every corner, and t_ns is printed at all four corners.

Note that vcmi recovers slowly from a charge kick of this size, because its replica is fed through the 15 kohm drop resistor. The filter should not dump charge onto vcmi at release.
