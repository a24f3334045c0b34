# Unequal inputs and off-centre Cb in the first OTA layout

## What failed

The first drawing of the OTA core placed the capacitor array as four rows ordered inp, inn, inn, inp,
with both Cb of an input in each of its rows. `signoff extract signoff/ota.toml ota` (Magic, C only) of
that layout gave the inputs unequal loads, and a reading of its placement table put two of the
floating capacitors off the array's centre.

| Item | inp side | inn side |
|---|---|---|
| Wiring, all nets | 180.0 fF | 170.5 fF |
| Wiring to vss | 62.7 fF | 45.8 fF |
| Cb centroid above the array's centre (Cb1, Cb3) | 2.70 um | 0.82 um |

Both inp rows lay beside the dummy ring on vss, and inp had a met2 channel of its own under the lower
rows, so inp saw more of vss. The two spares stood at the centre column of the lower inp and inn rows,
which moved the units of Cb1 and Cb3 upward by different amounts. The same drawing also tied each
dummy gate to its row's end column, so outp, outn, foldn and foldp carried dummy devices, and it
labelled vbn, vbp, vprn, vprp and pug inside the gate bias block, which the floating-gate lines and
the array enclosed.

## Fix

The array is now four quadrants about one centre, one input's units of both Cb in each quadrant. The
inp quadrants sit upper left and lower right, the inn quadrants upper right and lower left, and the
right half is the mirror image of the left half with the two inputs and their floating gates
exchanged, so each input has the same ring edges, gaps, risers and exit. Each quadrant's spare sits at
its outer corner and is part of the ring. The two inputs join their quadrants at the centre, inp in
met2 and inn in met3, which is the only part that is not mirrored.

Every row now ends in a dummy whose gate, source and drain are on the row's rail, in a diffusion of its
own where the row does not already end on the rail. The gate bias block sits at the left edge above
the array, its floating-gate drains leave at the top, and its five ports leave at the bottom on met2
rails that end at the cell's left edge.

## Result

From `signoff extract signoff/ota.toml ota` of the redrawn layout (76 unit cells, Magic, C only):

| Item | inp side | inn side | Apart |
|---|---|---|---|
| Wiring, all nets | 337.7 fF | 342.6 fF | 1.4% |
| Wiring to vss | 85.5 fF | 86.4 fF | 1.0% |
| Cb centroids (Cb1, Cb2; Cb3, Cb4) | at the array's centre | at the array's centre | 0 um |

The centroids are read from the script's placement, in which each input's two quadrants are point
reflections of each other.

`signoff sim signoff/biquad.toml offset --corner tt --samples 12 --at range_l=0` on the redrawn
extraction, which also carries the settling sizes, gave a 3 sigma band of -13.8 mV to 10.0 mV (mean
-1.90 mV, sigma 3.96 mV, samples from -10.70 mV to 4.64 mV). The results table had -14.0 mV to
15.3 mV on the first drawing, so the stretch row of ±10 mV is still missed on its low side.
