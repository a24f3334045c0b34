# Open-loop benches railed at 85 C

## What failed

At ss_hot and ff_hot, `signoff sim signoff/biquad.toml ota_ac loop --corner ss_hot,ff_hot` printed dc_gain_db near 0 dB and found no loop crossover, while the transient settle bench worked at the same corners. The operating point had both outputs near 0.08 V.

## Cause

In the small-signal benches the switched CMFB has no DC path, so an ideal common-mode servo sets cmc through a large resistor. With 1e13 ohm, the junction leakage of the CMFB switches on cmc at 85 C moved cmc by volts and the servo lost control of the output common mode.

## Fix

The servo now reaches cmc through 1e9 ohm. That is still far above the impedance of cmc at the loop's crossover, and the outputs sit at 0.90 V at every corner. The same runs on the schematic then printed dc_gain_db = 71.2 (ss_hot) and 69.1 (ff_hot) in range H.
