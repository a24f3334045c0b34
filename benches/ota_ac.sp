OTA open-loop gain in its integrator feedback and load, range from range_l
.include cells/ota.spice
.include cells/cmfb.spice
.include cells/bias.spice
.param range_l = 0

* SOURCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrng rng 0 {range_l > 0.5 ? vdd : 0}
Vcm vcm 0 0.9
Vpu pu 0 0
Vpub pub 0 {vdd}
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0
Vinp v1p 0 dc 0.9 ac 0.5
Vinn v1n 0 dc 0.9 ac -0.5

* BIAS AND OTA
Xbias vdd vss rng pu vtail1 vtail2 vbn vbp vcn vcp vcmfb0 vprn vprp vcmi bias
Xota vdd vss sump sumn outp outn cmc vtail1 vbn vbp vcn vcp vprn vprp pu ota
Xcmfb vdd vss outp outn cmc vcm vcmfb0 p1 p1b p2 p2b pu pub cmfb

* INTEGRATING PHASE NETWORK
* OTA 2 in phase 2: C3 from v1, C4 and CB from the output, C2 sampling the output against vcmi.
XC3P v1p sumn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=7 mult=7 mf=7
XC3N v1n sump sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=7 mult=7 mf=7
XCFP outp sumn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=23 mult=23 mf=23
XCFN outn sump sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=23 mult=23 mf=23
XC2P outp vcmi sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=5 mult=5 mf=5
XC2N outn vcmi sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=5 mult=5 mf=5
Cloadp outp vss 1p
Cloadn outn vss 1p

* DC SERVO
* The summing nodes take their DC from ideal servos through 1e15 ohm, which is open above 1 mHz.
* The differential servo cancels any offset, and the common-mode servo stands in for the
* switched CMFB, which has no DC path in a small-signal run. The cmc servo uses 1e9 ohm because
* switch junction leakage on cmc at 85 C would move it by volts through anything larger.
Edmp sdp 0 vol='v(vcmi) - 10*(v(outp) - v(outn))'
Edmn sdn 0 vol='v(vcmi) + 10*(v(outp) - v(outn))'
Rdmp sdp sump 1e15
Rdmn sdn sumn 1e15
Ecm scm 0 vol='v(vcmfb0) + 10*((v(outp) + v(outn))/2 - v(vcm))'
Rcm scm cmc 1e9

* MEASURE
.control
set num_threads=1
option gmin=1e-15
save outp outn sump sumn vbn vbp xota.gn_outp xota.gn_outn xota.gp_outp xota.gp_outn
op
let offsets = abs(vector(4))
let offsets[0] = abs(v(xota.gn_outp) - v(vbn))
let offsets[1] = abs(v(xota.gn_outn) - v(vbn))
let offsets[2] = abs(v(xota.gp_outp) - v(vbp))
let offsets[3] = abs(v(xota.gp_outn) - v(vbp))
let gate_offset_mv = 1000*vecmax(offsets)
echo "gate_offset_mv = $&gate_offset_mv"
set gates_settled = 0
if gate_offset_mv < 1
  set gates_settled = 1
end

ac dec 20 0.1 1e9
let gain_db = db((v(outp) - v(outn))/(v(sump) - v(sumn)))
let dc_gain = -999
let gain_0hz = -999
let fp = -1
meas ac dc_gain find gain_db at=1e3
meas ac gain_0hz find gain_db at=0.1
let threshold = dc_gain - 3
meas ac fp when gain_db=$&threshold rise=1
if $gates_settled > 0
  echo "dc_gain_db = $&dc_gain"
end
echo "gain_0hz_db = $&gain_0hz"
echo "fp_hz = $&fp"
.endc
.end
