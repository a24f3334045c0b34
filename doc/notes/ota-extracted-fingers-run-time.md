# Extracted OTA doubled the whole-filter run time

## What failed

The first whole-filter run on the drawn OTA took the netlist that Magic extracts, which lists every finger as an instance of its own: 260 transistors for the five device rows of each OTA, dummies included, in place of the schematic's 13 instances. The 250 kHz tone at tt in range H took 676 s of wall time on one core (`signoff sim` on a scratch copy of signoff/biquad.toml whose OTA was the extracted device rows with the schematic's capacitors and gate bias), against about 300 s on the schematic. Every whole-filter bench grows alike, which would have taken CI past its 30 minutes on 8 cores and close to its CPU budget.

## Fix

layout/merge_fingers.py folds the extracted netlist's parallel fingers and unit capacitors into one instance each with `m` and `mult`, names each after the schematic device on the same nets (XMT, XM1, XCB1 and so on, with XD for the dummies), and keeps every extracted capacitor unchanged. The result is the netlist that signoff simulates (`extracted` in both configurations), and signoff's pex check matches it against the schematic and compares its capacitance with Magic's. `make extract` writes both netlists into build/extracted/. The junction areas of the merged fingers are their mean, so `m` gives back the extracted totals. Parallel fingers that share one instance also share one mismatch draw, with `mult` scaling it as on the schematic.

With the merged netlist of the same drawing the same tone took 334 s of wall time and 301 s of CPU while a whole `signoff run` shared the machine. The first merge numbered its instances, and the whole `signoff run` on it gave no value for noise_h, power_h, power_l and the slew stretch row, whose benches read OTA devices by name (XMT, XM9, XMR1 and so on). Naming each merged instance after its schematic device mended those benches without a change to them.
