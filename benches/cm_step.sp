Biquad common-mode recovery after a 10 mV input step, range from range_l
.include cells/biquad.spice
.include benches/phases.inc

.param range_l = 0
.csparam range_l = {range_l}

* The controller's flops are in reset at the operating point, so pu is high and rng selects L from the
* start. rst_n is released 12.4 ns into a p1 pulse, at 112.4 ns in H and at 3.0124 us in L.
* The controller then releases pu on the p1 edge at 1 us (H) or 3.8 us (L), and the step comes one
* clock later, 12.4 ns into a phase.
.param release = {range_l > 0.5 ? 3012.4n : 112.4n}
.param step_time = {range_l > 0.5 ? 4012.4n : 1062.4n}
.csparam step_time = {step_time}

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vvcm vcm_drive 0 0.9
Rvcm vcm_drive vcm 10

* INPUT COMMON-MODE STEP
Vincm incm 0 pwl(0 0.9 {step_time} 0.9 {step_time + 200p} 0.91)
Rinp incm inp 500
Rinn incm inn 500

* CONTROLLER
.include benches/ctrl_gates.inc
Vrst rst_drive 0 pwl(0 0 {release} 0 {release + 200p} {vdd})
Vrngin rng_in_drive 0 {range_l*vdd}
Rrst rst_drive rst_n 100
Rrngin rng_in_drive rng_in 100
Xctrl vdd 0 p1 rst_n rng_in pu pug rng controller

* FILTER AND LOAD
Xdut vdd 0 inp inn outp outn vcm p1 p1d p2 p2d pu pug rng biquad
Cloadp outp 0 1p
Cloadn outn 0 1p

* MEASURE
* Each row is read 0.2 ns before p2 rises, when both integrators hold settled outputs.
.options klu
.control
set num_threads=1
set xtrtol=7
save v(xdut.v1p) v(xdut.v1n) v(outp) v(outn) v(pu) v(incm)
if range_l > 0.5
  let period = 200n
else
  let period = 50n
end
let first = step_time - 12.4n
let stop = first + 10u + period
tran 0.2n $&stop 0 2n

let pu_fall = 99
let step_at = 99
meas tran pu_fall when v(pu)=0.9 fall=last
meas tran step_at when v(incm)=0.905 rise=1
let step_after_pu = (step_at - pu_fall)/period

let cm_v1 = (v(xdut.v1p) + v(xdut.v1n))/2 - 0.9
let cm_out = (v(outp) + v(outn))/2 - 0.9
let clocks = 10u/period
let v1_worst = 0
let out_worst = 0
let index = 0
let missing = 0
echo "clock  cm_v1_mv  cm_out_mv"
while index < clocks
  let instant = first + index*period + period/2 - 0.2n
  let cm_v1_now = 99
  let cm_out_now = 99
  meas tran cm_v1_now find cm_v1 at=$&instant
  meas tran cm_out_now find cm_out at=$&instant
  if cm_v1_now > 90 | cm_out_now > 90
    let missing = missing + 1
  end
  let cm_v1_mv = cm_v1_now*1e3
  let cm_out_mv = cm_out_now*1e3
  echo "$&index $&cm_v1_mv $&cm_out_mv"
  if index >= clocks - 1u/period
    if abs(cm_v1_mv) > v1_worst
      let v1_worst = abs(cm_v1_mv)
    end
    if abs(cm_out_mv) > out_worst
      let out_worst = abs(cm_out_mv)
    end
  end
  let index = index + 1
end

echo "step_after_pu_clocks = $&step_after_pu"
if step_after_pu > 0.5 & step_after_pu < 1.5 & missing = 0
  echo "cm_v1_max_mv = $&v1_worst"
  echo "cm_out_max_mv = $&out_worst"
end
.endc
.end
