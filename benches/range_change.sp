Biquad range change with the clock slowed 1 us after rng_in, starting range from range_l
.include cells/biquad.spice
.include benches/ctrl_gates.inc

.param range_l = 0
.param period_start = {range_l > 0.5 ? 200n : 50n}
.param period_end = {range_l > 0.5 ? 50n : 200n}
.param release = 112.4n
.param change = 3.0124u
.param slow = 4u
.param read = 6u
.param edge = 200p
.csparam change = {change}
.csparam slow = {slow}
.csparam read = {read}
.csparam period_end = {period_end}
.csparam start_range = {range_l}
.csparam supply = {vdd}

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vvcm vcm_drive 0 0.9
Rvcm vcm_drive vcm 10
Rinp vcm_drive inp 500
Rinn vcm_drive inn 500

* PHASES
* Two sets of phases, one at each period, and a select that hands over 0.3 ns before the second
* set starts. Every phase is low there in both ranges, so no pulse is cut short. p1 and p1d start
* high, which closes a switch on every capacitor plate at the operating point (see the phases of
* the other whole-filter benches).
.param width_start = {period_start/2 - 1.5n - edge}
.param width_d_start = {period_start/2 - 1n - edge}
.param width_end = {period_end/2 - 1.5n - edge}
.param width_d_end = {period_end/2 - 1n - edge}
Vp1a p1a 0 pulse({vdd} 0 {edge + width_start} {edge} {edge} {period_start - width_start - 2*edge} {period_start})
Vp1da p1da 0 pulse({vdd} 0 {edge + width_d_start} {edge} {edge} {period_start - width_d_start - 2*edge} {period_start})
Vp2a p2a 0 pulse(0 {vdd} {period_start/2} {edge} {edge} {width_start} {period_start})
Vp2da p2da 0 pulse(0 {vdd} {period_start/2} {edge} {edge} {width_d_start} {period_start})
Vp1b p1b 0 pulse(0 {vdd} {slow} {edge} {edge} {width_end} {period_end})
Vp1db p1db 0 pulse(0 {vdd} {slow} {edge} {edge} {width_d_end} {period_end})
Vp2b p2b 0 pulse(0 {vdd} {slow + period_end/2} {edge} {edge} {width_end} {period_end})
Vp2db p2db 0 pulse(0 {vdd} {slow + period_end/2} {edge} {edge} {width_d_end} {period_end})
Bp1 p1_drive 0 V = time < {slow - 0.3n} ? v(p1a) : v(p1b)
Bp1d p1d_drive 0 V = time < {slow - 0.3n} ? v(p1da) : v(p1db)
Bp2 p2_drive 0 V = time < {slow - 0.3n} ? v(p2a) : v(p2b)
Bp2d p2d_drive 0 V = time < {slow - 0.3n} ? v(p2da) : v(p2db)
Rp1 p1_drive p1 100
Rp1d p1d_drive p1d 100
Rp2 p2_drive p2 100
Rp2d p2d_drive p2d 100

* CONTROLLER
* rst_n and rng_in move 12.4 ns after a p1 edge, away from every clock edge.
Vrst rst_drive 0 pwl(0 0 {release} 0 {release + edge} {vdd})
Vrngin rng_in_drive 0 pwl(0 {range_l*vdd} {change} {range_l*vdd} {change + edge} {(1 - range_l)*vdd})
Rrst rst_drive rst_n 100
Rrngin rng_in_drive rng_in 100
Xctrl vdd 0 p1 rst_n rng_in pu pug rng controller

* FILTER AND LOAD
Xdut vdd 0 inp inn outp outn vcm p1 p1d p2 p2d pu pug rng biquad
Cloadp outp 0 1p
Cloadn outn 0 1p

* MEASURE
.control
set num_threads=1
set xtrtol=7
save v(pu) v(pug) v(rng) v(outp) v(outn) v(xdut.vbn) v(xdut.vbp)
foreach ota xota1 xota2
  foreach gate gn_outn gn_outp gp_outn gp_outp
    save v(xdut.{$ota}.{$gate})
  end
end
* The run ends 1 ns after the read, because a find at the last time point can miss it by rounding.
let stop = read + 1n
tran 0.2n $&stop 0 2n

let window = read - period_end

* pu after the change
let pu_rise = 99
let pu_fall = 99
meas tran pu_rise when v(pu)=0.9 rise=1 td=$&change
meas tran pu_fall when v(pu)=0.9 fall=1 td=$&change
let pu_ok = 0
if pu_rise < 90 & pu_fall < 90 & pu_fall > pu_rise
  let pu_ok = 1
  let pu_cycles = (pu_fall - pu_rise)/50n
end
let pug_fall = 99
meas tran pug_fall when v(pug)=0.9 fall=1 td=$&change

* rng in the new range at the read
let rng_end = 99
meas tran rng_end find v(rng) at=$&read
let rng_ok = 0
if abs(rng_end - (1 - start_range)*supply) < 0.2
  let rng_ok = 1
end

* output common mode over the last clock before the read
let cm_error = abs((v(outp) + v(outn))/2 - 0.9)
let cm_worst = 99
meas tran cm_worst max cm_error from=$&window to=$&read

* floating gates against this circuit's own lines
let gate_window = window
let gate_period = period_end
let gate_line_n = v(xdut.vbn)
let gate_line_p = v(xdut.vbp)
source $ROOT/benches/gate_read.ctl

if pu_ok = 1 & rng_ok = 1
  echo "pu_cycles = $&pu_cycles"
  if pug_fall < 90
    let pug_fall_us = pug_fall*1e6
    echo "pug_fall_us = $&pug_fall_us"
  end
  if cm_worst < 90
    let cm_error_mv = cm_worst*1e3
    echo "cm_error_mv = $&cm_error_mv"
  end
  if gate_missing = 0
    let gate_error_mv = gate_worst*1e3
    let gate_peak_mv = gate_peak*1e3
    echo "gate_error_mv = $&gate_error_mv"
    echo "gate_peak_mv = $&gate_peak_mv"
  end
end
.endc
.end
