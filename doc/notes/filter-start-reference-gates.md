# Start bench reference mode through kit logic cells

## What failed

When the controller's outputs moved to the kit's sky130_fd_sc_hd__buf_2 cells, the start bench's reference mode (pug held low and rng taken from rng_in for the separate operating point of the bias) was first gated with the kit's and2_1 and mux2_1 cells ahead of those buffers. At ss_cold in range H, `signoff sim signoff/biquad.toml start --corner ss_cold --at range_l=0` printed no start figure: gmin and source stepping both failed, and the operating point fell back to the ramp's 0 V (reference_nr_v 1.07e-7 V), so the bench read a bias that never started.

## Cause

Operating-point runs of the same deck with the gating made ideal in front of buf_2 converged (nr 53.24 mV and vbn 0.806 V in H, vbn 0.730 V in L at ss_cold), so buf_2 alone does not stop the operating point. The added and2 and mux2 cells, on the ramping supply that is at its final value only for the operating point, were what broke the stepping.

## Fix

The reference-mode gating is made by XSPICE gates in front of the same buf_2 drivers that the transient uses, so the IP pins still see only the kit's cells on the filter's supply. With it, the start bench printed every figure at tt, ss_cold and ff_hot in both ranges (bias_us 0.45 us at worst, cm_error_mv 34.3 mV and gate_error_mv 4.44 mV at worst), on the extracted OTA as drawn before its redraw, the other blocks on their schematics.
