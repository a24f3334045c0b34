Biquad 250 kHz tone for the model agreement, one settling and one measured period, range H
.include cells/biquad.spice
.include benches/phases.inc

.param range_l = 0
.param tone = 250k
.param amplitude = 0.2

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vvcm vcm_drive 0 0.9
Rvcm vcm_drive vcm 10

* INPUT TONE
Vinp srcp 0 sin(0.9 {amplitude} {tone} 0 0 0)
Vinn srcn 0 sin(0.9 {amplitude} {tone} 0 0 180)
Rinp srcp inp 500
Rinn srcn inn 500

* CONTROLLER
* rst_n is released 12.4 ns into a p1 pulse, well away from the clock edges.
.include benches/ctrl_gates.inc
Vrst rst_drive 0 pwl(0 0 112.4n 0 112.6n {vdd})
Vrngin rng_in_drive 0 0
Rrst rst_drive rst_n 100
Rrngin rng_in_drive rng_in 100
Xctrl vdd 0 p1 rst_n rng_in pu pug rng controller

* FILTER AND LOAD
Xdut vdd 0 inp inn outp outn vcm p1 p1d p2 p2d pu pug rng biquad
Cloadp outp 0 1p
Cloadn outn 0 1p

* MEASURE
* KLU saves about a sixth of the run time.
.options klu
.control
set num_threads=1
set xtrtol=7
save v(outp) v(outn) v(srcp) v(srcn) v(pu)
tran 0.2n 8.1u 0 2n
write agree.raw v(outp) v(outn) v(srcp) v(srcn) v(pu)
.endc
.end
