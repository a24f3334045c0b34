# Common mode of integrator 1 lost after power-up in range L

## What failed

In range L the common mode of v1 ran to the negative rail after pu fell and stayed there. The per-clock table of the cm_step bench read -240 mV one clock after the release and -880 mV after 20 clocks, and the output common mode settled 165 mV high.

The run was benches/cm_step.sp at tt in range L on the schematic, started with plain ngspice from a scratch folder on the project cells. In that first version rst_n was released at 112 ns, so pu fell at 0.8 us, and the output hold gates (XS7, XS8) were 2/4 um.

## Cause

Two things added up:

- The operating point is solved before the controller's first event, while its outputs still read 0, so the bias starts in its range H state and has to move to L. In L the bias lines settle slowly (vcmi takes about 2.2 us to come within 1 mV when rng steps from H to L on a lone bias cell, and vbp moved 90 mV after pu fell because it also charges the gate capacitance behind the pseudo-resistors). When pu fell at 0.8 us the floating gates kept the charge of lines that were still moving.
- The 2/4 um hold gates could not hold the OTA outputs at vcm during pu. v1 sat at 0.79 V instead of 0.9 V, so CA was released with the wrong charge.

## Fix

- In range L the benches now release rst_n at 3.0 us, and pu falls at 3.8 us once the lines have settled.
- The output hold gates are 20/40 um (about 350 ohm at tt), which keeps v1 at 0.899 V during pu.

After both changes the same bench (schematic) keeps v1 within 125 mV and the outputs within 36 mV over the last microsecond, with no runaway. The remaining offset comes from OTA 1 needing cmc 85 mV below vcmfb0 in L. The switched-capacitor CMFB is proportional, so that shift appears one for one as the v1 error.

A range change made while the clock still runs at 20 MHz gave only 4 cycles of pu in the plan's controller, which is shorter than the L settling of vcmi. The range_change bench now runs that case, and its figures are in the design review table (second review, case 3).

The bias has since been changed so that vcmi no longer depends on rng (see the note on the output common mode drifting after a change to range L).
