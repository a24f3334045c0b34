# OTA gain lost in range L

## What failed

`signoff sim signoff/biquad.toml ota_ac --corner tt` on the schematic printed dc_gain_db = 52.6 and gain_0hz_db = 45.1 in range L (range_l=1), against 71.4 dB and 64.6 dB in range H.

## Cause

The cascode lines vcn and vcp were made by a resistor in series with a cascode replica, all fed from the four sliced currents. In range L the resistor drop fell to a quarter, so the folded-source drains sat near 0.1 V and the bottom devices left saturation.

## Fix

Each cascode resistor now also carries a fixed 10 uA from the core (XFCN, XFCP) beside the sliced current. The drain of the folded sources sits at 0.38 V in H and 0.24 V in L at tt, and the same run printed 75.2 dB (L) and 72.2 dB (H). The vcmi resistor XRD was built the same way from the start.
