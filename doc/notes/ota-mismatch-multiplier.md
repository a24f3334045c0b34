# Mismatch of multi-finger devices

## What failed

Every multi-finger device in the OTA and the bias was written with m=N alone. The kit scales each mismatch term by 1/sqrt(l·w·mult), and ngspice's m= on an instance leaves mult at 1. A device of N fingers therefore drew the mismatch of a single finger, and the ota_gain_mismatch and offset rows would have read a spread several times too wide.

A check at tt (20 seeds, an nfet_01v8 of w=1 l=0.5 at VGS 0.7 V) showed the effect on the drain current.

| Instance | Relative current sigma |
|---|---|
| one instance, m=16 | 11.5% |
| 16 separate instances | 2.7% |
| one instance, m=16 mult=16 | 2.7% |

## Fix

Every kit MOS with m=N in cells/ota.spice and cells/bias.spice now also carries mult=N. The capacitors and the single devices are unchanged. mult enters only the mismatch terms of the kit models, so the nominal operating point does not move.

## Result

`signoff sim signoff/biquad.toml ota_ac loop --corner tt --at range_l=0,1` on the schematic, with the pair at L 0.35 um:

| Range | Nominal dc_gain_db | 8 samples, dc_gain_db | Sigma | gain_0hz_db, 8 samples |
|---|---|---|---|---|
| H | 72.3 | 72.0 to 73.0 | 0.31 dB | 64.7 to 65.8 |
| L | 75.0 | 74.1 to 75.3 | 0.37 dB | 65.8 to 67.2 |

gate_offset_mv stays below 0.0001 in every sample.
