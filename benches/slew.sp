OTA slew rate on a large differential step in its integrator, range from range_l
.param range_l = 0
.param period = {range_l > 0.5 ? 200n : 50n}
.param hold = {range_l > 0.5 ? 400n : 100n}
.param edge = 200p
.param start = 1u
.param p1_fall = {start + period/2 - 1.5n}
.param p1d_fall = {p1_fall + 0.5n}
.param p2_rise = {p1d_fall + 1n}
.param stop = {p2_rise + hold}
.csparam start_time = {start}
.csparam p2_edge = {p2_rise + edge/2}
.csparam stop_time = {stop}

* SOURCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrng rng_drive 0 {range_l > 0.5 ? vdd : 0}
Vcm vcm 0 0.9
Vlowp lowp_drive 0 {0.9 - 0.383}
Vlown lown_drive 0 {0.9 + 0.383}
Vhighp highp_drive 0 {0.9 + 0.383}
Vhighn highn_drive 0 {0.9 - 0.383}
Rlowp lowp_drive lowp 100
Rlown lown_drive lown 100
Rhighp highp_drive highp 100
Rhighn highn_drive highn 100
Rrng rng_drive rng 100

* PHASES
* One sampling phase after pu, then phase 2 is held for the final value. Edges and source
* impedance are those of the filter's phases. Phase 1 is high from the start, so that the
* operating point holds every sampling capacitor on vcm and vcmi instead of leaving it floating.
Vpu pu_drive 0 pwl(0 {vdd} {start} {vdd} {start + edge} 0)
Vp1 p1_drive 0 pwl(0 {vdd} {p1_fall} {vdd} {p1_fall + edge} 0)
Vp1d p1d_drive 0 pwl(0 {vdd} {p1d_fall} {vdd} {p1d_fall + edge} 0)
Vp2 p2_drive 0 pwl(0 0 {p2_rise} 0 {p2_rise + edge} {vdd})
Vp2d p2d_drive 0 pwl(0 0 {p2_rise} 0 {p2_rise + edge} {vdd})
Rpu pu_drive pu 100
Rp1 p1_drive p1 100
Rp1d p1d_drive p1d 100
Rp2 p2_drive p2 100
Rp2d p2d_drive p2d 100

* PHASE BUFFERS
Xbufpu vdd vss pu puq pub clkbuf drive=6
Xbufp1 vdd vss p1 p1q p1b clkbuf drive=6
Xbufp1d vdd vss p1d p1dq p1db clkbuf drive=18
Xbufp2 vdd vss p2 p2q p2b clkbuf drive=6
Xbufp2d vdd vss p2d p2dq p2db clkbuf drive=18

* BIAS, OTA AND CMFB
Xbias vdd vss rng vss vtail1 vtail2 vbn vbp vcn vcp vcmfb0 vprn vprp vcmi bias
Xota vdd vss sump sumn outp outn cmc vtail1 vbn vbp vcn vcp vprn vprp puq ota
Xcmfb vdd vss outp outn cmc vcm vcmfb0 p1q p1b p2q p2b puq pub cmfb

* STEP BRANCH
* 12 units that sample one end of the signal range in phase 1 and take the other end in
* phase 2, so the output steps by 0.8 V in one phase with a feedback factor near 0.6.
XCSP sigsp otasp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=12
XCSN sigsn otasn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=12
XTSP1 sigsp lowp p1dq p1db vdd vss tgate wn=100 wp=200
XTSN1 sigsn lown p1dq p1db vdd vss tgate wn=100 wp=200
XTSP2 sigsp highp p2dq p2db vdd vss tgate wn=100 wp=200
XTSN2 sigsn highn p2dq p2db vdd vss tgate wn=100 wp=200
XMSP1 otasp p1q vcmi vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSN1 otasn p1q vcmi vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSP2 otasp p2q sumn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSN2 otasn p2q sump vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* DAMPING BRANCH C4
XC4P sig4p ota4p sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=7
XC4N sig4n ota4n sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=7
XT4P1 sig4p vcm p1dq p1db vdd vss tgate wn=100 wp=200
XT4N1 sig4n vcm p1dq p1db vdd vss tgate wn=100 wp=200
XT4P2 sig4p outp p2dq p2db vdd vss tgate wn=100 wp=200
XT4N2 sig4n outn p2dq p2db vdd vss tgate wn=100 wp=200
XM4P1 ota4p p1q vcmi vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4N1 ota4n p1q vcmi vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4P2 ota4p p2q sumn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4N2 ota4n p2q sump vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* INTEGRATING CAPACITOR CB
XCBP outp sumn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=16
XCBN outn sump sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=16

* OUTPUT LOAD
* C2 samples the output in phase 2, and the next stage presents 1 pF.
XC2P sig2p vcmi sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=5
XC2N sig2n vcmi sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=5
XT2P1 sig2p vcm p1dq p1db vdd vss tgate wn=80 wp=160
XT2N1 sig2n vcm p1dq p1db vdd vss tgate wn=80 wp=160
XT2P2 sig2p outp p2dq p2db vdd vss tgate wn=80 wp=160
XT2N2 sig2n outn p2dq p2db vdd vss tgate wn=80 wp=160
Cloadp outp vss 1p
Cloadn outn vss 1p

* POWER-UP HOLD
XMPUP sump puq vcmi vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPUN sumn puq vcmi vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTPUP outp vcm puq pub vdd vss tgate wn=20 wp=40
XTPUN outn vcm puq pub vdd vss tgate wn=20 wp=40

* MEASURE
* The slew rate is the steepest slope per side in the direction of the step, which leaves out
* the opposite kick that the summing node couples through CB at the switch edge.
* The load per side is the sum of the bench's capacitors at typical: CB and C4 in series with the
* step branch and the OTA input (1.94 pF), C2 (1.03 pF), the next stage (1 pF) and the CMFB (0.4 pF).
* The tail current is read from the device, so this bench runs on the schematic only.
.control
set num_threads=1
option gmin=1e-15
save outp outn @m.xota.xmt.msky130_fd_pr__pfet_01v8[id]
tran 20p $&stop_time 0 20p
let load_f = 4.37e-12
let vod = v(outp) - v(outn)
let final_from = stop_time - 10n
meas tran final avg vod from=$&final_from to=$&stop_time
meas tran initial find vod at=$&p2_edge
meas tran tail_a find @m.xota.xmt.msky130_fd_pr__pfet_01v8[id] at=$&start_time
let step_v = final - initial
let step_sign = step_v/abs(step_v)
let slope = step_sign*deriv(vod)
let window_end = p2_edge + 30n
let max_slope = -1
meas tran max_slope max slope from=$&p2_edge to=$&window_end
let slew_v_per_us = max_slope/2/1e6
let ratio = slew_v_per_us*1e6*load_f/abs(tail_a)
echo "step_v = $&step_v"
if max_slope > 0
  echo "slew_v_per_us = $&slew_v_per_us"
  echo "ratio = $&ratio"
end
.endc
.end
