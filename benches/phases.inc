* PHASES
* Non-overlapping phases with delayed copies for bottom-plate sampling, through 100 ohm, 200 ps edges.
* p1 falls 0.5 ns before p1d, and p2 rises 1 ns after p1d falls.
* p1 and p1d start high, so with pu held high by the controller's reset every capacitor plate has a
* closed switch at the operating point. With all phases low the plates float on leakage, and at
* ss_cold ngspice then finds the operating point only by its transient fallback.
.param period = {range_l > 0.5 ? 200n : 50n}
.param edge = 200p
.param width = {period/2 - 1.5n - edge}
.param width_d = {period/2 - 1n - edge}
Vp1 p1_drive 0 pulse({vdd} 0 {edge + width} {edge} {edge} {period - width - 2*edge} {period})
Vp1d p1d_drive 0 pulse({vdd} 0 {edge + width_d} {edge} {edge} {period - width_d - 2*edge} {period})
Vp2 p2_drive 0 pulse(0 {vdd} {period/2} {edge} {edge} {width} {period})
Vp2d p2d_drive 0 pulse(0 {vdd} {period/2} {edge} {edge} {width_d} {period})
Rp1 p1_drive p1 100
Rp1d p1d_drive p1d 100
Rp2 p2_drive p2 100
Rp2d p2d_drive p2d 100
