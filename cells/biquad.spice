.include cells/caparrays.spice

.subckt biquad vdd vss inp inn outp outn vcm p1 p1d p2 p2d pu pug rng

* PHASE BUFFERS
Xbuf1 vdd vss p1 p1q p1qb clkbuf drive=6 $ four top-plate NMOS of w=20
Xbuf1d vdd vss p1d p1dq p1dqb clkbuf drive=8 $ qb drives 0.45 mm of pfet gates, q only its wire
Xbuf2 vdd vss p2 p2q p2qb clkbuf drive=6 $ as Xbuf1
Xbuf2d vdd vss p2d p2dq p2dqb clkbuf drive=8 $ as Xbuf1d
Xbufpu vdd vss pu puq puqb clkbuf drive=6 $ power-up switches of both OTAs and CMFBs
Xbufpug vdd vss pug pugq pugqb clkbuf drive=6 $ gate power-up switches of both OTAs and the bias line drive
Xbufrng vdd vss rng rngq rngqb clkbuf drive=6 $ static, but drive 2 would put its smallest nfet below the 0.42 um minimum width

* BOOSTED LINES
* The nfet gates of every mid-rail switch, about VDD plus a fifth of VDD while their phase is high.
Xbst1d vdd vss p1d p1g clkboost side=7 $ 0.23 mm of nfet gates, 1.98 V at ss_cold and 2.37 V at 1.98 V and -40 C
Xbst2d vdd vss p2d p2g clkboost side=7 $ as Xbst1d

* BIAS
Xbias vdd vss rngq pugq vtail1 vtail2 vbn vbp vcn vcp vcmfb0 vprn vprp vcmi bias

* INTEGRATOR 1
* Each half keeps its own summing node and output, so no branch crosses the halves.
Xota1 vdd vss sum1n sum1p v1p v1n cmc1 vtail1 vbn vbp vcn vcp vprn vprp pugq ota
Xcmfb1 vdd vss v1p v1n cmc1 vcm vcmfb0 p1g p1dqb p2g p2dqb puq puqb cmfb

* INTEGRATOR 2
* The CMFB phases are swapped here, so each CMFB joins Cs to its outputs while its own OTA holds.
Xota2 vdd vss sum2n sum2p outp outn cmc2 vtail2 vbn vbp vcn vcp vprn vprp pugq ota
Xcmfb2 vdd vss outp outn cmc2 vcm vcmfb0 p2g p2dqb p1g p1dqb puq puqb cmfb

* INTEGRATING CAPACITORS
XCAp sum1p v1p vss cap_ca
XCAn sum1n v1n vss cap_ca
XCBp sum2p outp vss cap_cb
XCBn sum2n outn vss cap_cb

* INPUT AND FEEDBACK BRANCHES OF INTEGRATOR 1
* C1 and C2 share their OTA plate (top1), which sees the same phasing for both.
XC1p top1p c1p vss cap_c1
XC1n top1n c1n vss cap_c1
XC2p top1p fbp vss cap_c2
XC2n top1n fbn vss cap_c2
XS1p c1p inp p1g p1dqb vdd vss tgate wn=24 wp=48 l=0.15 $ 195 ohm peak at ss_hot with the boost, Ron*C1 0.23 ns
XS1n c1n inn p1g p1dqb vdd vss tgate wn=24 wp=48 l=0.15 $ as XS1p
XS2p c1p vcm p2g p2dqb vdd vss tgate wn=24 wp=48 l=0.15 $ as XS1p
XS2n c1n vcm p2g p2dqb vdd vss tgate wn=24 wp=48 l=0.15 $ as XS1p
XM1p top1p p1q sum1p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 115 ohm at 0.5 V ss_hot, 2.1 pF plate
XM1n top1n p1q sum1n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XM1p
XM2p top1p p2q vcmi vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XM1p
XM2n top1n p2q vcmi vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XM1p

* INPUT AND DAMPING BRANCHES OF INTEGRATOR 2
* C4 and C2 both sample the output in p2d, so they share their signal plate (fb).
XC3p top2p c3p vss cap_c3
XC3n top2n c3n vss cap_c3
XC4p top2p fbp vss cap_c4
XC4n top2n fbn vss cap_c4
XS3p c3p v1p p2g p2dqb vdd vss tgate wn=32 wp=64 l=0.15 $ 146 ohm peak at ss_hot with the boost, Ron*C3 0.24 ns
XS3n c3n v1n p2g p2dqb vdd vss tgate wn=32 wp=64 l=0.15 $ as XS3p
XS4p c3p vcm p1g p1dqb vdd vss tgate wn=32 wp=64 l=0.15 $ as XS3p
XS4n c3n vcm p1g p1dqb vdd vss tgate wn=32 wp=64 l=0.15 $ as XS3p
XS5p fbp outp p2g p2dqb vdd vss tgate wn=54 wp=108 l=0.15 $ C2 and C4 together, 86 ohm peak at ss_hot with the boost, 0.24 ns
XS5n fbn outn p2g p2dqb vdd vss tgate wn=54 wp=108 l=0.15 $ as XS5p
XS6p fbp vcm p1g p1dqb vdd vss tgate wn=54 wp=108 l=0.15 $ as XS5p
XS6n fbn vcm p1g p1dqb vdd vss tgate wn=54 wp=108 l=0.15 $ as XS5p
XM3p top2p p2q sum2p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 115 ohm at 0.5 V ss_hot, 2.9 pF plate
XM3n top2n p2q sum2n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XM3p
XM4p top2p p1q vcmi vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XM3p
XM4n top2n p1q vcmi vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XM3p

* POWER-UP HOLD
* Summing nodes at vcmi and outputs at vcm keep the operating charge on CA and CB.
XM5p sum1p puq vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds only, small for leakage
XM5n sum1n puq vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM5p
XM6p sum2p puq vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM5p
XM6n sum2n puq vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM5p
XS7p v1p vcm puq puqb vdd vss tgate wn=20 wp=40 l=0.15 $ about 350 ohm at tt, so the OTA output cannot pull v1 far from vcm during pu
XS7n v1n vcm puq puqb vdd vss tgate wn=20 wp=40 l=0.15 $ as XS7p
XS8p outp vcm puq puqb vdd vss tgate wn=20 wp=40 l=0.15 $ as XS7p
XS8n outn vcm puq puqb vdd vss tgate wn=20 wp=40 l=0.15 $ as XS7p

* DIFFERENCE HOLD
* While pug holds the floating gates, each integrator's summing nodes and outputs are joined, so
* no difference is frozen onto the gates at the release. The OTA's own offset then reaches its
* gates after pug falls, and a signal present through power-up leaves no charge behind.
XM7 sum1p pugq sum1n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 250 ohm, so the input charge of each clock leaves no difference behind
XM8 sum2p pugq sum2n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XM7
XS9 v1p v1n pugq pugqb vdd vss tgate wn=20 wp=40 l=0.15 $ as XS7p, about 350 ohm across the outputs at tt
XS10 outp outn pugq pugqb vdd vss tgate wn=20 wp=40 l=0.15 $ as XS9

* WIRE LOAD
Cw_sum1p sum1p vss 50f $ estimate, top-plate wiring of the array; removed once drawn
Cw_sum1n sum1n vss 50f $ estimate, top-plate wiring of the array; removed once drawn
Cw_sum2p sum2p vss 50f $ estimate, top-plate wiring of the array; removed once drawn
Cw_sum2n sum2n vss 50f $ estimate, top-plate wiring of the array; removed once drawn
Cw_top1p top1p vss 3f $ estimate, 30 um of met1; removed once drawn
Cw_top1n top1n vss 3f $ estimate, 30 um of met1; removed once drawn
Cw_top2p top2p vss 3f $ estimate, 30 um of met1; removed once drawn
Cw_top2n top2n vss 3f $ estimate, 30 um of met1; removed once drawn
Cw_v1p v1p vss 8f $ estimate, 80 um of met1; removed once drawn
Cw_v1n v1n vss 8f $ estimate, 80 um of met1; removed once drawn
Cw_outp outp vss 10f $ estimate, 100 um of met1; removed once drawn
Cw_outn outn vss 10f $ estimate, 100 um of met1; removed once drawn
Cw_c1p c1p vss 3f $ estimate, 30 um of met1; removed once drawn
Cw_c1n c1n vss 3f $ estimate, 30 um of met1; removed once drawn
Cw_c3p c3p vss 3f $ estimate, 30 um of met1; removed once drawn
Cw_c3n c3n vss 3f $ estimate, 30 um of met1; removed once drawn
Cw_fbp fbp vss 5f $ estimate, 50 um of met1; removed once drawn
Cw_fbn fbn vss 5f $ estimate, 50 um of met1; removed once drawn
Cw_vcmi vcmi vss 15f $ estimate, 150 um of met1; removed once drawn
Cw_vcm vcm vss 15f $ estimate, 150 um of met1; removed once drawn
.ends
