.subckt cmfb vdd vss outp outn cmc vcm vcmfb0 p1g p1b p2g p2b pu pub

* SENSE CAPACITORS
XCCP outp cmc sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 0.3 pF
XCCN outn cmc sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 0.3 pF

* SWITCHED CAPACITORS
XCSP sap sbp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 0.1 pF
XCSN san sbn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 0.1 pF

* CHARGE IN PHASE 1
XN1 sap p1g vcm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 0.1 pF settles in a few ns at tt
XP1 sap p1b vcm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice XN1 for the weaker pfet
XN2 san p1g vcm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ copy of XN1
XP2 san p1b vcm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ copy of XP1
XN3 sbp p1g vcmfb0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ copy of XN1
XP3 sbp p1b vcmfb0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ copy of XP1
XN4 sbn p1g vcmfb0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ copy of XN1
XP4 sbn p1b vcmfb0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ copy of XP1

* SHARE IN PHASE 2
XN5 sap p2g outp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ copy of XN1
XP5 sap p2b outp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ copy of XP1
XN6 san p2g outn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ copy of XN1
XP6 san p2b outn vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ copy of XP1
XN7 sbp p2g cmc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ copy of XN1
XP7 sbp p2b cmc vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ copy of XP1
XN8 sbn p2g cmc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ copy of XN1
XP8 sbn p2b cmc vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ copy of XP1

* POWER-UP HOLD
XN9 cmc pu vcmfb0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ copy of XN1
XP9 cmc pub vcmfb0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ copy of XP1

* WIRE LOAD
Cwcmc cmc vss 4f $ estimate, 80 um of met1; removed once drawn
.ends
