OTA settling of a 0.8 V differential step in its integrator, range from range_l
.param range_l = 0
.param period = {range_l > 0.5 ? 200n : 50n}
.param hold = {range_l > 0.5 ? 1200n : 300n}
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
.control
set num_threads=1
option gmin=1e-15 reltol=1e-4
save outp outn vbn vbp xota.gn_outp xota.gn_outn xota.gp_outp xota.gp_outn
tran 50p $&stop_time 0 50p

let offsets = abs(vector(4))
meas tran gate_np find v(xota.gn_outp) at=$&start_time
meas tran gate_nn find v(xota.gn_outn) at=$&start_time
meas tran gate_pp find v(xota.gp_outp) at=$&start_time
meas tran gate_pn find v(xota.gp_outn) at=$&start_time
meas tran line_n find v(vbn) at=$&start_time
meas tran line_p find v(vbp) at=$&start_time
let offsets[0] = abs(gate_np - line_n)
let offsets[1] = abs(gate_nn - line_n)
let offsets[2] = abs(gate_pp - line_p)
let offsets[3] = abs(gate_pn - line_p)
let gate_offset_mv = 1000*vecmax(offsets)
echo "gate_offset_mv = $&gate_offset_mv"

let vod = v(outp) - v(outn)
let final_from = stop_time - 10n
meas tran final avg vod from=$&final_from to=$&stop_time
meas tran initial find vod at=$&p2_edge
let step_v = final - initial
let error = abs(vod - final)
let t_band = -1
let t_decade = -1
meas tran t_band when error=0.8m fall=last
meas tran t_decade when error=8m fall=last
let t_ns = (t_band - p2_edge)*1e9
let tau_ns = (t_band - t_decade)*1e9/ln(10)
let outside_ns = t_ns - ln(1000)*tau_ns
echo "step_v = $&step_v"
if gate_offset_mv < 1
  if t_band > p2_edge
    echo "t_ns = $&t_ns"
    echo "tau_ns = $&tau_ns"
    echo "outside_ns = $&outside_ns"
  end
end
.endc
.end
