Biquad output offset with the inputs at the common mode, range H
.include cells/biquad.spice
.include benches/phases.inc

.param range_l = 0

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vvcm vcm_drive 0 0.9
Rvcm vcm_drive vcm 10

* INPUTS AT THE COMMON MODE
Rinp vcm_drive inp 500
Rinn vcm_drive inn 500

* CONTROLLER
.include benches/ctrl_gates.inc
Vrst rst_drive 0 pwl(0 0 112.4n 0 112.6n {vdd})
Vrngin rng_in_drive 0 {range_l*vdd}
Rrst rst_drive rst_n 100
Rrngin rng_in_drive rng_in 100
Xctrl vdd 0 p1 rst_n rng_in pu pug rng controller

* FILTER AND LOAD
Xdut vdd 0 inp inn outp outn vcm p1 p1d p2 p2d pu pug rng biquad
Cloadp outp 0 1p
Cloadn outn 0 1p

* MEASURE
* The filter settles within 3 us of the pu release near 1 us (H), so the last 20 clocks are averaged.
.options klu
.control
set num_threads=1
set xtrtol=7
save v(outp) v(outn) v(pu)
tran 0.2n 5u 0 2n
let pu_fall = 99
meas tran pu_fall when v(pu)=0.9 fall=last
let offset = 99
let diff = v(outp) - v(outn)
meas tran offset avg diff from=4u to=5u
if pu_fall < 3u
  if offset < 90
    let output = offset*1e3
    echo "output_mv = $&output"
  end
end
.endc
.end
