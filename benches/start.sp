Biquad start-up through a 10 us supply ramp, range from range_l
.include cells/biquad.spice
.include benches/phases.inc

.param range_l = 0
.csparam range_l = {range_l}
.param ramp = 10u
.param release = {ramp + 112.4n}

* SUPPLY RAMP
* The DC value is the steady supply of the reference operating point. The transient starts from the
* ramp at 0 V.
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* REFERENCE MODE
* mode is 0 in the reference operating point and 1 through the transient. The controller sits in its
* reset there, with pug high and rng at L, so digital gates ahead of its output drivers hold pug low
* and pass rng_in instead, which puts the bias on its running lines in the deck's range. pu stays with
* the controller, which keeps a closed switch on every capacitor plate.
Vmode mode 0 dc 0 pwl(0 1 1 1)

* SOURCES THAT FOLLOW THE SUPPLY
* The phases and vcm scale with v(vdd), so nothing drives a pin above the rail.
Bp1 p1_scaled 0 V = v(p1)*v(vdd)/{vdd}
Bp1d p1d_scaled 0 V = v(p1d)*v(vdd)/{vdd}
Bp2 p2_scaled 0 V = v(p2)*v(vdd)/{vdd}
Bp2d p2d_scaled 0 V = v(p2d)*v(vdd)/{vdd}
Rp1s p1_scaled p1s 100
Rp1ds p1d_scaled p1ds 100
Rp2s p2_scaled p2s 100
Rp2ds p2d_scaled p2ds 100
Bvcm vcm_drive 0 V = 0.9*v(vdd)/{vdd}
Rvcm vcm_drive vcm 10
Rinp vcm_drive inp 500
Rinn vcm_drive inn 500

* CONTROLLER
* The logic switches at half of its own ramping supply. The bridges switch at half of the final
* supply, so they read the phases and rst_n before scaling, which gives the same edges. A bridge on
* a scaled phase would sit at its threshold on every pulse top while the ramp passes 0.9 V. The
* output drivers run on the ramping supply, so pu, pug and rng follow it.
.include benches/ctrl_gates.inc
Vrst rst_drive 0 pwl(0 0 {release} 0 {release + 200p} {vdd})
Vrngin rng_in_drive 0 {range_l*vdd}
Rrst rst_drive rst_n 100
Rrngin rng_in_drive rng_in 100
Xlogic p1 rst_n rng_in pu_logic pug_logic rng_logic biquad_ctrl
Xdrivers vdd 0 pu_logic pug_run rng_run pu pug rng controller_drivers

* The mode gates are XSPICE gates. With the kit's and2 and mux2 in their place, gmin and source
* stepping failed at ss_cold and the operating point fell back to the ramp's 0 V.
Amodein [mode pug_logic rng_logic rng_in] [mode_d pug_d rng_d rng_in_d] mode_in
Amodenot mode_d reference_d mode_not
Apugrun [mode_d pug_d] pug_run_d mode_and
Arngrun [mode_d rng_d] rng_run_d mode_and
Arngref [reference_d rng_in_d] rng_ref_d mode_and
Arngsel [rng_run_d rng_ref_d] rng_sel_d mode_or
Amodeout [pug_run_d rng_sel_d] [pug_run rng_run] mode_out
.model mode_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model mode_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=200p t_fall=200p
.model mode_not d_inverter rise_delay=10p fall_delay=10p
.model mode_and d_and rise_delay=10p fall_delay=10p
.model mode_or d_or rise_delay=10p fall_delay=10p

* FILTER AND LOAD
Xdut vdd 0 inp inn outp outn vcm p1s p1ds p2s p2ds pu pug rng biquad
Cloadp outp 0 1p
Cloadn outn 0 1p

* REFERENCE BIAS
* The filter's own bias, in an operating point of the whole deck at the steady supply, gives the lines
* and the reference current that the ramped circuit must reach. It shares the mismatch draw of the
* device. The nodesets start it on its running branch.
.nodeset v(xdut.xbias.nb)=0.7 v(xdut.xbias.pb)=0.6 v(xdut.xbias.nr)=0.07

* Weak-inversion floor of the beta multiplier (K = 4), UT ln K across the core resistor. A core on
* its running branch sits above it, and the zero-current state sits at 0 V.
Bfloor floor 0 V = 8.617e-5*(temper + 273.15)*ln(4)
Rfloor floor 0 1Meg

* MEASURE
.options klu
.control
set num_threads=1
set xtrtol=7
save v(vdd) v(pu) v(pug) v(outp) v(outn) v(xdut.v1p) v(xdut.sum1p) v(xdut.sum2p) v(floor)
save v(xdut.xbias.nr) v(xdut.vbn) v(xdut.vbp)
foreach ota xota1 xota2
  foreach gate gn_outn gn_outp gp_outn gp_outp
    save v(xdut.{$ota}.{$gate})
  end
end
foreach device xm2p xm2n xm4p xm4n xm5p xm5n xm6p xm6n
  save @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[id]
end
if range_l > 0.5
  let period = 200n
else
  let period = 50n
end

* reference bias on its running branch
* At ss_cold plain Newton and the default stepping fail on the whole deck, and the transient fallback
* then returns the state at the ramp's 0 V. Longer gmin and source stepping find the running point.
option itl1=1000 gminsteps=200 srcsteps=200
let ref_current = 99
let floor_now = 99
let ref_vbn = 99
let ref_vbp = 99
op
let ref_current = v(xdut.xbias.nr)
let floor_now = v(floor)
let ref_vbn = v(xdut.vbn)
let ref_vbp = v(xdut.vbp)
set reference = $curplot

tran 0.2n 14u 0 2n
write start.raw v(vdd) v(pu) v(pug) v(outp) v(outn)

let read = 12u
let window = read - period
let ramp_end = 10u
let ref_current = {$reference}.ref_current
let floor_now = {$reference}.floor_now
let reference_ok = 0
if ref_current < 90 & ref_current > floor_now
  let reference_ok = 1
end

* pu and pug low for a full clock before the window
let pu_fall = 99
let pug_fall = 99
let pu_late = 99
let pug_late = 99
let low_from = window - period
meas tran pu_fall when v(pu)=0.9 fall=last
meas tran pug_fall when v(pug)=0.9 fall=last
meas tran pu_late max v(pu) from=$&low_from to=$&read
meas tran pug_late max v(pug) from=$&low_from to=$&read
let pu_ok = 0
if pu_fall < low_from & pug_fall < low_from & pu_late < 0.2 & pug_late < 0.2
  let pu_ok = 1
end

* bias start
let current_error = abs(v(xdut.xbias.nr)/(ref_current + 1e-12) - 1)
let error_at_read = 99
let inside_since = 99
meas tran error_at_read find current_error at=$&read
meas tran inside_since when current_error=0.05 fall=last
let bias_started = 0
if error_at_read < 0.05 & inside_since < 90
  let bias_started = 1
  let bias_us = (inside_since - ramp_end)*1e6
  if bias_us < 0
    let bias_us = 0
  end
end

* output common mode over the last clock before the read
let cm_error = abs((v(outp) + v(outn))/2 - 0.9)
let cm_worst = 99
meas tran cm_worst max cm_error from=$&window to=$&read

* its mean over the same clock, without the switching glitch that every clock has
let cm_offset = (v(outp) + v(outn))/2 - 0.9
let cm_mean = 99
meas tran cm_mean avg cm_offset from=$&window to=$&read

* floating gates against the reference lines
let gate_window = window
let gate_period = period
let gate_line_n = {$reference}.ref_vbn
let gate_line_p = {$reference}.ref_vbp
source $ROOT/benches/gate_read.ctl

* integrating capacitors at the release, and the charge drawn from vcmi in the microsecond after it
let ca_release = 99
let cb_release = 99
let ca_voltage = v(xdut.v1p) - v(xdut.sum1p)
let cb_voltage = v(outp) - v(xdut.sum2p)
meas tran ca_release find ca_voltage at=$&pu_fall
meas tran cb_release find cb_voltage at=$&pu_fall
let drawn = 0*v(vdd)
foreach device xm2p xm2n xm4p xm4n xm5p xm5n xm6p xm6n
  let drawn = drawn - @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[id]
end
let charge_end = pu_fall + 1u
let vcmi_charge = 99
meas tran vcmi_charge integ drawn from=$&pu_fall to=$&charge_end

echo "reference_nr_v = $&ref_current"
if pu_fall < 90
  let pu_fall_us = pu_fall*1e6
  echo "pu_fall_us = $&pu_fall_us"
end
if pug_fall < 90
  let pug_fall_us = pug_fall*1e6
  echo "pug_fall_us = $&pug_fall_us"
end
* A bias that is not within 5% at the read prints no start figure, so every start row fails.
if reference_ok = 1 & pu_ok = 1 & bias_started = 1
  echo "bias_us = $&bias_us"
  if cm_worst < 90
    let cm_error_mv = cm_worst*1e3
    echo "cm_error_mv = $&cm_error_mv"
  end
  if cm_mean < 90
    let cm_mean_error_mv = abs(cm_mean)*1e3
    echo "cm_mean_error_mv = $&cm_mean_error_mv"
  end
  if gate_missing = 0
    let gate_error_mv = gate_worst*1e3
    let gate_peak_mv = gate_peak*1e3
    echo "gate_error_mv = $&gate_error_mv"
    echo "gate_peak_mv = $&gate_peak_mv"
  end
end
if ca_release < 90 & cb_release < 90
  echo "ca_release_v = $&ca_release"
  echo "cb_release_v = $&cb_release"
end
if vcmi_charge < 90
  let vcmi_charge_pc = vcmi_charge*1e12
  echo "vcmi_charge_pc = $&vcmi_charge_pc"
end
.endc
.end
