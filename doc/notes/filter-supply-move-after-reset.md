# Supply moved after the reset

## What failed

The filter holds its figures only for a supply that stays where it was when the floating gates were released. We ran copies of the tone deck that `signoff sim signoff/biquad.toml tone --corner tt --at range_l=0` writes, with the supply moved over 2 us starting 4 us after power-up, the phases and rst_n scaled to the moving supply, and every other part of the deck unchanged (tt, range H, OTA extracted, other blocks on their schematics, outside CI). Gain and THD are taken over one tone period after the move, with the samples of the tone bench.

| Supply at the release, then | Gain | THD | v1 common mode against a steady supply |
|---|---|---|---|
| 1.62 V, held | 0.093 dB | -96.0 dBc | |
| 1.98 V, held | 0.093 dB | -99.5 dBc | |
| 1.62 V, raised to 1.98 V | -3.63 dB | -33.8 dBc | 654 mV lower |
| 1.98 V, lowered to 1.62 V | 0.074 dB | -63.9 dBc | 157 mV higher |

The raised supply fails the main figure and stays failed through 18 us (-3.87 dB, -40.1 dBc over the last tone period). The lowered supply passes in our deck, 35 dB worse in THD than a steady one. An earlier deck of the same case read +0.86 dB and -30.1 dBc, and we did not find the difference between the two decks.

## Cause

The floating gates keep the charge that pug leaves on them for the pseudo-resistors' time constant, milliseconds by an estimate from their resistance and the gate capacitance. vcmi follows the supply while vbn does not, so after a move the summing nodes follow vcmi and carry the floating gates with them through Cb, and both folded current sources leave their operating point. This reading comes from the circuit and was not separated by a run.

## Fix

None in the circuit. The README and the datasheet give the supply as 1.62 V to 1.98 V, steady from the last reset. No remedy, such as a second reset after a supply change, was run, so none is named.
