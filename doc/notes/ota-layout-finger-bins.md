# OTA top sources drawn in another model bin than their replica

## What failed

The first drawing of the OTA core gave the stacked PMOS row (XM9 to XM12) 16 fingers of 6.9 um in place of 15 fingers of 7.35 um, so that each side closed in two-finger units. The kit's pfet_01v8 model is binned in width at 5 um and 7 um, so the 6.9 um fingers fall in another bin than the 7.35 um finger of the bias replica (XRBP, XRBPC). The bias sets these devices at 10 uA per replica finger, and a bin change had already moved a current density by up to 25% once (note on the replica finger width). This was found by reading the model bins of the kit before any run was made on that drawing.

## Fix

XM9 to XM12 keep 15 fingers of 7.35 um. The row is drawn as two-finger stacks (vdd, XM9, top, XM11, out and back) that alternate between the two sides, with one single unit of each side at the row's ends, so the row stays interdigitated and the two sides' centroids differ by 0.13 finger pitch. The other devices whose finger count changed stay in their bins at the same total width within 0.2%:

| Device | Schematic before | Drawn | Replica finger, same current density |
|---|---|---|---|
| XM1, XM2 | 30 x 6.5 um | 32 x 6.1 um, 16 two-finger units for the ABBA array | XRT1P, XRCM, 6.5 um |
| XM7, XM8 | 15 x 1.65 um | 16 x 1.55 um, eight two-finger units | XRCN, 1.65 um |
| XCB1 to XCB4 | one 26.3 um and one 31.5 um square | 7 and 10 unit cells of 9.95 um | none |

The replicas were left as they were, because their density already equals that of the drawn devices.
