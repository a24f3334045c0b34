Biquad 250 kHz tone, 800 mVpp differential, range H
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
* phase sets where in the tone pu and pug fall (degrees at time 0).
.param phase = 0
Vinp srcp 0 sin(0.9 {amplitude} {tone} 0 0 {phase})
Vinn srcn 0 sin(0.9 {amplitude} {tone} 0 0 {phase + 180})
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
save v(vdd) v(outp) v(outn) v(srcp) v(srcn) v(pu) v(xdut.v1p) v(xdut.v1n) v(xdut.xota1.topp) v(xdut.xota1.topn)
tran 0.2n 20.1u 0 2n
write tone.raw v(outp) v(outn) v(srcp) v(srcn) v(pu)

* The post script takes gain and THD from the raw file.
let v1p_high = 99
let v1n_high = 99
meas tran v1p_high max v(xdut.v1p) from=4u to=20u
meas tran v1n_high max v(xdut.v1n) from=4u to=20u
if v1p_high < 90
  if v1n_high < 90
    let v1_crest = max(v1p_high, v1n_high)
    echo "v1_crest_v = $&v1_crest"
  end
end

* OTA 1 TOP STACK
* Both the top sources (XM9, XM10) and the cascodes (XM11, XM12) are included.
let source_p = v(vdd) - v(xdut.xota1.topp)
let source_n = v(vdd) - v(xdut.xota1.topn)
let cascode_p = v(xdut.xota1.topp) - v(xdut.v1p)
let cascode_n = v(xdut.xota1.topn) - v(xdut.v1n)
let vsd_1 = 99
let vsd_2 = 99
let vsd_3 = 99
let vsd_4 = 99
meas tran vsd_1 min source_p from=4u to=20u
meas tran vsd_2 min source_n from=4u to=20u
meas tran vsd_3 min cascode_p from=4u to=20u
meas tran vsd_4 min cascode_n from=4u to=20u
let top_vsd = vsd_1
if vsd_2 < top_vsd
  let top_vsd = vsd_2
end
if vsd_3 < top_vsd
  let top_vsd = vsd_3
end
if vsd_4 < top_vsd
  let top_vsd = vsd_4
end
if vsd_1 < 90 & vsd_2 < 90 & vsd_3 < 90 & vsd_4 < 90
  echo "top_vsd_min_v = $&top_vsd"
end
.endc
.end
