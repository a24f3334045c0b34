# Controller bridges at their threshold during the supply ramp

## What failed

The start bench voided itself at three corners. ngspice logged "time reversal in Icarus Shim VPI" from d_cosim once, between 5.0002 us and 5.0004 us, and signoff treats any ngspice error as a void run. Of the review runs of `signoff sim signoff/biquad.toml start` (schematic), ss_hot in range H and ff_hot in both ranges were voided, and tt in both ranges was voided with the boosted switch drivers of the note on mid-rail transmission gates in the parent.

## Cause

The bench scales the phases with the ramping supply, so no pin is driven above the rail, and the controller's clock was taken from the scaled p1. The input bridges switch at a fixed 0.9 V, half of the final supply. At 5 us the ramp passes 0.9 V, so for several clock periods the top of every p1 pulse sat at the bridge threshold. The bridge then toggled on small ripples, each toggle is a controller event, and a time step rejected right after one of them asks the Icarus shim to step back in time, which it cannot.

## Fix

The logic switches at half of its own supply, and a phase scaled by v(vdd)/vdd crosses half of v(vdd) exactly when the unscaled phase crosses half of vdd. The bridges therefore read the unscaled p1, rst_n and rng_in, which gives the same edges without a pulse top at the threshold. The controller's outputs were at first scaled with the supply in the same way before they reached pu and rng through 100 ohm. They now pass the kit's buf_2 cells on the filter's ramping supply (benches/ctrl_gates.inc), so real devices set their levels, and the start bench gates its reference mode with XSPICE gates in front of those cells.

At tt in range H the bench prints the same figures as before the change (cm_error_mv 13.6, gate_error_mv 6.6), and ss_hot in range H now runs to the end. The review figures for every corner are in the design review table.
