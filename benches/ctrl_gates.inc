* CONTROLLER
* biquad_ctrl mapped by Yosys to generic gates and typed out as XSPICE digital models (make gates).
* Unlike d_cosim, these gates back up with ngspice on a rejected step, so each deck can keep trtol
* at its default with set xtrtol=7. Bridges and gates switch with explicit delays, because XSPICE
* defaults to 1 ns.
.include build/ctrl/biquad_ctrl.spice
