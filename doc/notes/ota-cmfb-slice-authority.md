# CMFB slice too small for the mismatch samples

## What failed

With the settling sizes (XM3 and XM4 at 27 fingers, the CMFB slices XM5 and XM6 at 3), the
ota_gain_mismatch row fails on the extracted OTA. `signoff sim signoff/biquad.toml ota_ac --corner tt
--samples 8 --at range_l=0,1` gave these dc_gain_db figures:

| Range | Nominal | 8 samples | Samples under 55 dB |
|---|---|---|---|
| H | 73.76 | 36.77 to 74.27 | 1 (sample 1) |
| L | 75.66 | 26.08 to 76.09 | 3 (samples 1, 6, 8) |

## Cause

The slice is the only part of the sink that the CMFB moves, and at 3 of 30 fingers it carries 27 uA in
H and about 7 uA in L. The slice can only take the sink current down by that much. In sample 1 of
range L the operating point of that sample's deck has XM3 at 69.2 uA against 33.1 uA in XM1 and
36.1 uA in XM9, so the sink alone already matches the pair and the top source. The cmc servo drives
cmc to -0.31 V, XM5 and XM6 carry no current, the output common mode falls to 0.13 V and the NMOS
cascodes leave saturation. Part of the imbalance is the tail, which gives the pair 67.0 uA there
against 75 uA nominal. Three of the four failing samples are in L, where every current is a quarter.

## Trial

The four failing sample decks were rerun with the finger counts changed in the merged extraction
alone, so the wiring is that of the 27 and 3 drawing (dc_gain_db):

| XM3, XM5 | H sample 1 | L sample 1 | L sample 6 | L sample 8 |
|---|---|---|---|---|
| 27, 3 (as drawn) | 36.77 | 26.08 | 36.53 | 40.43 |
| 26, 4 | 73.82 | 31.97 | 75.83 | 75.86 |
| 25, 5 | 73.77 | 47.11 | 75.74 | 75.78 |
| 24, 6 | 73.70 | 75.73 | 75.63 | 75.68 |

A slice of 6 fingers clears all eight samples in both ranges at tt, at the cost of three floating-gated
fingers in the sink. At ss_cold in L a slice of 7 still left one sample at 46.8 dB (note on the settling
margin), so the cell takes 22 and 8, which held every sample at ss_cold, ss_hot and ff_hot in both ranges
and gave 73.2 dB to 75.6 dB at tt on the redrawn, extracted OTA (`signoff sim signoff/biquad.toml ota_ac --corner tt --samples 8 --at range_l=0,1`).

The slice does not set the offset spread. The worst offset sample at tt in H (sample 8 of 12, -10.70 mV
as drawn) reads -11.34 mV with 24 and 6 in the same way.
