OTA loop gain in its integrator network, differential and common mode, range from range_l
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
Vinp v1p 0 0.9
Vinn v1n 0 0.9

* BIAS AND OTA
Xbias vdd vss rng pu vtail1 vtail2 vbn vbp vcn vcp vcmfb0 vprn vprp vcmi bias
Xota vdd vss sump sumn outp outn cmcota vtail1 vbn vbp vcn vcp vprn vprp pu ota
Xcmfb vdd vss bp bn cmcfb vcm vcmfb0 p1 p1b p2 p2b pu pub cmfb

* OUTPUT PROBES
* Middlebrook double injection. Each probe has an ammeter on the OTA side, a voltage injection
* toward the network and a current injection at the junction; runs set one of them at a time.
Vmap outp jp 0
Vzp bp jp dc 0 ac 0
Izp 0 jp dc 0 ac 0
Vman outn jn 0
Vzn bn jn dc 0 ac 0
Izn 0 jn dc 0 ac 0

* CMC PROBE
Vmac cmcfb jc 0
Vzc cmcota jc dc 0 ac 0
Izc 0 jc dc 0 ac 0

* INTEGRATING PHASE NETWORK
* OTA 2 in phase 2: C3 from v1, C4 and CB from the output, C2 sampling the output against vcmi.
XC3P v1p sumn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=7 mult=7 mf=7
XC3N v1n sump sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=7 mult=7 mf=7
XCFP bp sumn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=23 mult=23 mf=23
XCFN bn sump sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=23 mult=23 mf=23
XC2P bp vcmi sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=5 mult=5 mf=5
XC2N bn vcmi sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=5 mult=5 mf=5
Cloadp bp vss 1p
Cloadn bn vss 1p

* DC SERVO
* As in the open-loop bench: ideal servos through 1e15 ohm and 1e9 ohm set the operating point
* and are open at the crossover frequencies.
Edmp sdp 0 vol='v(vcmi) - 10*(v(outp) - v(outn))'
Edmn sdn 0 vol='v(vcmi) + 10*(v(outp) - v(outn))'
Rdmp sdp sump 1e15
Rdmn sdn sumn 1e15
Ecm scm 0 vol='v(vcmfb0) + 10*((v(outp) + v(outn))/2 - v(vcm))'
Rcm scm cmcfb 1e9

* MEASURE
.control
set num_threads=1
option gmin=1e-15
save outp outn bp bn cmcfb cmcota vmap#branch vman#branch vzp#branch vzn#branch vmac#branch vzc#branch

* DIFFERENTIAL LOOP
alter @vzp[acmag] = 0.5
alter @vzn[acmag] = 0.5
alter @vzn[acphase] = 180
ac dec 20 1e3 1e10
let tv = -(v(outp) - v(outn))/(v(bp) - v(bn))
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 0.5
alter @izn[acmag] = 0.5
alter @izn[acphase] = 180
ac dec 20 1e3 1e10
let ti = -(vmap#branch - vman#branch)/(vzn#branch - vzp#branch)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let fc = -1
let crossing_phase = -999
meas ac fc when tdb=0 fall=1
meas ac crossing_phase find tph at=$&fc
let pm_diff = 180 + crossing_phase
if fc < 0
  let pm_diff = -999
end
echo "pm_diff_deg = $&pm_diff"
let fc_diff_mhz = fc/1e6
echo "fc_diff_mhz = $&fc_diff_mhz"
alter @izp[acmag] = 0
alter @izn[acmag] = 0

* COMMON-MODE LOOP AT THE OUTPUTS
alter @vzn[acphase] = 0
alter @izn[acphase] = 0
alter @vzp[acmag] = 0.5
alter @vzn[acmag] = 0.5
ac dec 20 1e3 1e10
let tv = -(v(outp) + v(outn))/(v(bp) + v(bn))
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 0.5
alter @izn[acmag] = 0.5
ac dec 20 1e3 1e10
let ti = -(vmap#branch + vman#branch)/(-vzn#branch - vzp#branch)
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let fc = -1
let crossing_phase = -999
meas ac fc when tdb=0 fall=1
meas ac crossing_phase find tph at=$&fc
let pm_cmfb = 180 + crossing_phase
if fc < 0
  let pm_cmfb = -999
end
echo "pm_cmfb_deg = $&pm_cmfb"
alter @izp[acmag] = 0
alter @izn[acmag] = 0

* COMMON-MODE LOOP AT CMC
alter @vzc[acmag] = 1
ac dec 20 1e3 1e10
let tv = -v(cmcfb)/v(cmcota)
alter @vzc[acmag] = 0
alter @izc[acmag] = 1
ac dec 20 1e3 1e10
let ti = vmac#branch/vzc#branch
let t = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
* The inner loop through the summing nodes can hold this loop gain below 0 dB at every
* frequency, so the crossing is searched only when one exists.
let pm_cmc = -999
let peak_cmc_db = vecmax(tdb)
if peak_cmc_db > 0
  meas ac fc when tdb=0 fall=1
  meas ac crossing_phase find tph at=$&fc
  let pm_cmc = 180 + crossing_phase
end
echo "pm_cmfb_cmc_deg = $&pm_cmc"
echo "peak_cmc_db = $&peak_cmc_db"
.endc
.end
