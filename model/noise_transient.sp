Biquad with seeded white noise at each OTA input and no signal, range H
.include cells/biquad.spice
.include benches/phases.inc

.param range_l = 0
.param clocks = 100
.param start = 3u
.param stop = {start + clocks*period}
.csparam stop = {stop}

* SUPPLY, REFERENCE AND INPUT
Vdd vdd 0 {vdd}
Vvcm vcm_drive 0 0.9
Rvcm vcm_drive vcm 10
Vinp src 0 0.9
Rinp src inp 500
Rinn src inn 500

* CONTROLLER
* rst_n is released 12.4 ns into a p1 pulse, as in the tone bench.
.include benches/ctrl_gates.inc
Vrst rst_drive 0 pwl(0 0 112.4n 0 112.6n {vdd})
Vrngin rng_in_drive 0 0
Rrst rst_drive rst_n 100
Rrngin rng_in_drive rng_in 100
Xctrl p1 rst_n rng_in pu pug rng biquad_ctrl

* FILTER AND LOAD
Xdut vdd 0 inp inn outp outn vcm p1 p1d p2 p2d pu pug rng biquad
Cloadp outp 0 1p
Cloadn outn 0 1p

* RUN
.options klu
.control
set num_threads=1
set xtrtol=7
save v(outp) v(outn) v(xdut.v1p) v(xdut.v1n) v(pu) v(pug)
tran 0.2n $&stop 0 2n
write noise_transient.raw v(outp) v(outn) v(xdut.v1p) v(xdut.v1n) v(pu) v(pug)
.endc
.end
