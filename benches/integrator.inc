* INTEGRATOR 2 FIXTURE
* One OTA with its CMFB, bias, phase buffers and boosted drivers as in the parent, its integrating
* capacitor, a 12-unit step branch in place of C3, the shared C2 and C4 plate and the next stage's load.
* Every MIM has its top plate on the OTA side, as in the parent.
* The including deck sets start, p1_fall, p1d_fall and p2_rise.
.include cells/caparrays.spice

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

* PHASE BUFFERS AND BOOSTED LINES
Xbufpu vdd vss pu puq pub clkbuf drive=6
Xbufp1 vdd vss p1 p1q p1b clkbuf drive=6
Xbufp1d vdd vss p1d p1dq p1db clkbuf drive=8
Xbufp2 vdd vss p2 p2q p2b clkbuf drive=6
Xbufp2d vdd vss p2d p2dq p2db clkbuf drive=8
Xbst1d vdd vss p1d p1g clkboost side=7
Xbst2d vdd vss p2d p2g clkboost side=7

* DRIVER STATE AT THE OPERATING POINT
* With p1d high from the start, the phase-1 line, its driver's precharge well and its pull-down
* cascode node have no DC path, and at ss_cold the operating point then fails into the transient
* fallback. They start at their precharged state instead, which the first p1d edge sets anyway.
.ic v(p1g)={vdd} v(xbst1d.well)={vdd} v(xbst1d.x)={vdd - 0.5}

* BIAS, OTA AND CMFB
* The gates are released with pu, and the CMFB joins Cs to the outputs in phase 1, as in integrator 2.
Xbias vdd vss rng vss vtail1 vtail2 vbn vbp vcn vcp vcmfb0 vprn vprp vcmi bias
Xota vdd vss sump sumn outp outn cmc vtail1 vbn vbp vcn vcp vprn vprp puq ota
Xcmfb vdd vss outp outn cmc vcm vcmfb0 p2g p2db p1g p1db puq pub cmfb

* STEP BRANCH
* 12 units that sample one end of the signal range in phase 1 and take the other end in
* phase 2, so the output steps by 0.8 V in one phase with a feedback factor near 0.6.
XCSP otasp sigsp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=12 mult=12 mf=12
XCSN otasn sigsn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=12 mult=12 mf=12
XTSP1 sigsp lowp p1g p1db vdd vss tgate wn=54 wp=108
XTSN1 sigsn lown p1g p1db vdd vss tgate wn=54 wp=108
XTSP2 sigsp highp p2g p2db vdd vss tgate wn=54 wp=108
XTSN2 sigsn highn p2g p2db vdd vss tgate wn=54 wp=108
XMSP1 otasp p1q vcmi vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSN1 otasn p1q vcmi vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSP2 otasp p2q sumn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSN2 otasn p2q sump vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* DAMPING C4 AND OUTPUT SAMPLING C2
* One signal plate, as in the parent. C2 samples the output against vcmi in phase 2.
XC4P ota4p fbp vss cap_c4
XC4N ota4n fbn vss cap_c4
XC2P vcmi fbp vss cap_c2
XC2N vcmi fbn vss cap_c2
XTFP1 fbp vcm p1g p1db vdd vss tgate wn=54 wp=108
XTFN1 fbn vcm p1g p1db vdd vss tgate wn=54 wp=108
XTFP2 fbp outp p2g p2db vdd vss tgate wn=54 wp=108
XTFN2 fbn outn p2g p2db vdd vss tgate wn=54 wp=108
XM4P1 ota4p p1q vcmi vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4N1 ota4n p1q vcmi vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4P2 ota4p p2q sumn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4N2 ota4n p2q sump vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* INTEGRATING CAPACITOR CB AND LOAD
XCBP sumn outp vss cap_cb
XCBN sump outn vss cap_cb
Cloadp outp vss 1p
Cloadn outn vss 1p

* POWER-UP HOLD
XMPUP sump puq vcmi vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPUN sumn puq vcmi vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTPUP outp vcm puq pub vdd vss tgate wn=20 wp=40
XTPUN outn vcm puq pub vdd vss tgate wn=20 wp=40

* WIRE LOAD
* As in the parent. The step branch's bottom plates are 12 units of the arrays' estimate.
Cw_sump sump vss 50f $ estimate, top-plate wiring of the array; removed once drawn
Cw_sumn sumn vss 50f $ estimate, top-plate wiring of the array; removed once drawn
Cw_ota4p ota4p vss 3f $ estimate, 30 um of met1; removed once drawn
Cw_ota4n ota4n vss 3f $ estimate, 30 um of met1; removed once drawn
Cw_otasp otasp vss 3f $ estimate, 30 um of met1; removed once drawn
Cw_otasn otasn vss 3f $ estimate, 30 um of met1; removed once drawn
Cw_sigsp sigsp vss 34.5f $ estimate, 12 bottom plates; removed once drawn
Cw_sigsn sigsn vss 34.5f $ estimate, 12 bottom plates; removed once drawn
Cw_fbp fbp vss 5f $ estimate, 50 um of met1; removed once drawn
Cw_fbn fbn vss 5f $ estimate, 50 um of met1; removed once drawn
Cw_outp outp vss 10f $ estimate, 100 um of met1; removed once drawn
Cw_outn outn vss 10f $ estimate, 100 um of met1; removed once drawn
