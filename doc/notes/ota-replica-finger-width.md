# OTA currents off by the replica finger width

## What failed

With the first bias, the OTA at tt in range H ran its PMOS top sources at 92 uA instead of 120 uA and its NMOS floating-gate sources at 172 uA instead of 160 uA. The CMFB slice, which takes up the difference, fell to 28 uA of its 80 uA, so it had little range left in one direction. The run was an operating point of the bias and one OTA with an ideal common-mode servo on cmc (plain ngspice, tt, 27 C).

## Cause

Each line replica was a single device whose width was the OTA device divided by 16, so the replicas fell into other model bins than the OTA fingers (for example a 3.25 um replica against 6.5 um fingers). Narrow-width effects and the bin change moved the current density by up to 25%. The mirror slices in the bias also had widths that were not multiples of the core unit.

## Fix

Every OTA device is now built of fingers that carry 10 uA each, and each replica is exactly one such finger at 10 uA (two pair fingers at 5 uA each under the tail replica). Every slice is one core unit (2.5 uA) of the same width and length as XMN1 or XMP1. After the change the tail, top and folded sources sit within the core current error (about 3% low) and the slice carries close to its nominal current.
