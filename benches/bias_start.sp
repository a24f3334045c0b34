Bias start-up through a 10 us supply ramp, range from range_l
.param range_l = 0
.param ramp = 10u
.param release = {ramp + 1u}

* SUPPLY RAMP
Vdd vdd 0 pwl(0 0 {ramp} {vdd})

* RANGE AND GATE RELEASE
* pug stays high through the ramp and falls about 1 us after it, as the controller gives it. Both
* levels pass the kit's buf_2 and the filter's own clkbuf on the ramping supply, as they do in the
* filter, so the bias pins see real drivers.
.include benches/ctrl_gates.inc
Vpug pug_logic 0 pwl(0 {vdd} {release} {vdd} {release + 0.2n} 0)
Vrng rng_logic 0 {range_l*vdd}
Vpu pu_logic 0 0
Xdrivers vdd 0 pu_logic pug_logic rng_logic pu pug_out rng_out controller_drivers
Xbufpug vdd 0 pug_out pug pugb clkbuf drive=6
Xbufrng vdd 0 rng_out rng rngb clkbuf drive=6

* BIAS
Xbias vdd 0 rng pug vtail1 vtail2 vbn vbp vcn vcp vcmfb0 vprn vprp vcmi bias

* REFERENCE BIAS
* A second bias on a steady supply, started on its running branch, gives the reference current.
Vddref vddref 0 {vdd}
Vrngref rngref 0 {range_l*vdd}
Xref vddref 0 rngref 0 ref_vtail1 ref_vtail2 ref_vbn ref_vbp ref_vcn ref_vcp ref_vcmfb0 ref_vprn ref_vprp ref_vcmi bias
.nodeset v(xref.nb)=0.7 v(xref.pb)=0.6 v(xref.nr)=0.07

* Weak-inversion floor of the beta multiplier (K = 4), UT ln K across the core resistor. A core on
* its running branch sits above it, and the zero-current state sits at 0 V.
Bfloor floor 0 V = 8.617e-5*(temper + 273.15)*ln(4)
Rfloor floor 0 1Meg

* MEASURE
.options klu
.control
set num_threads=1
save v(xbias.nr) v(xref.nr) v(floor)
tran 2n 14u 0 20n

let read = 12u
let ramp_end = 10u

* reference bias on its running branch
let reference_ok = 0
let ref_current = 99
let floor_now = 99
meas tran ref_current find v(xref.nr) at=11u
meas tran floor_now find v(floor) at=11u
if ref_current < 90 & ref_current > floor_now
  let reference_ok = 1
end

* time from the end of the ramp until the core current stays within 5%
let current_error = abs(v(xbias.nr)/(v(xref.nr) + 1e-12) - 1)
let error_at_read = 99
let inside_since = 99
meas tran error_at_read find current_error at=$&read
meas tran inside_since when current_error=0.05 fall=last

echo "reference_nr_v = $&ref_current"
if reference_ok = 1 & error_at_read < 0.05 & inside_since < 90
  let bias_us = (inside_since - ramp_end)*1e6
  if bias_us < 0
    let bias_us = 0
  end
  echo "bias_us = $&bias_us"
end
.endc
.end
