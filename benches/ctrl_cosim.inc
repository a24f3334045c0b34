* CONTROLLER
* biquad_ctrl compiled by Icarus (build/rtl/biquad_ctrl.vvp) and run through d_cosim.
* Bridges switch at half the supply with explicit delays, because XSPICE defaults to 1 ns.
.subckt ctrl_cosim clk rst_n rng_in pu pug rng
Ainputs [clk rst_n rng_in] [clk_d rst_n_d rng_in_d] ctrl_inputs
Actrl [clk_d rst_n_d rng_in_d] [pu_d pug_d rng_d] ctrl_rtl
Aoutputs [pu_d pug_d rng_d] [pu pug rng] ctrl_outputs
.model ctrl_inputs adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/biquad_ctrl.vvp"] delay=10p
.model ctrl_outputs dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=200p t_fall=200p
.ends
