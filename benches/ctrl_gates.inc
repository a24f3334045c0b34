* CONTROLLER
* biquad_ctrl mapped by Yosys to generic gates and typed out as XSPICE digital models (make gates).
* Unlike d_cosim, these gates back up with ngspice on a rejected step, so each deck can keep trtol
* at its default with set xtrtol=7. Bridges and gates switch with explicit delays, because XSPICE
* defaults to 1 ns. The same file holds a copy of the kit's buf_2 netlist, because the model bench
* (model/blocks.py) resolves every include under the project's root.
.include build/ctrl/biquad_ctrl.spice

* OUTPUT DRIVERS
* The bridges drive only the kit's standard cells, which run on the filter's supply, so every IP pin
* sees real devices. Each output loads one clkbuf input of drive 6 (about 10 fF at ss_cold), which
* buf_2 raises in 150 ps there and buf_1's hvt pull-up in 360 ps. The kit's netlists carry no
* junction areas, so the drain capacitance of these cells is missing.
.subckt controller_drivers vdd vss pu_logic pug_logic rng_logic pu pug rng
Xpu pu_logic vss vss vdd vdd pu sky130_fd_sc_hd__buf_2
Xpug pug_logic vss vss vdd vdd pug sky130_fd_sc_hd__buf_2
Xrng rng_logic vss vss vdd vdd rng sky130_fd_sc_hd__buf_2
.ends

.subckt controller vdd vss clk rst_n rng_in pu pug rng
Xlogic clk rst_n rng_in pu_logic pug_logic rng_logic biquad_ctrl
Xdrivers vdd vss pu_logic pug_logic rng_logic pu pug rng controller_drivers
.ends
