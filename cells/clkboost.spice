.subckt clkboost vdd vss in gn
* INPUT
XAN a in vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fanout 5 into the precharge driver, the kick gate and the delay
XAP a in vdd vdd sky130_fd_pr__pfet_01v8 w=38 l=0.15 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ pfet 2.4 times nfet for equal edges

* PRECHARGE DRIVER
XQN q a vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ also discharges gn through XMP at turn-off
XQP q a vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ gn within 5% of vdd 0.63 ns after in at tt, 0.87 ns at ss_cold

* DELAY
* The kick must wait until the precharge is complete, or XMP cuts off early and the boost is lost.
XD1N d1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, a slow edge into XCD
XD1P d1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ratio as XAP
XCD d1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ kick 0.2 ns after the precharge ends at tt, 0.5 ns at ss_cold
XD2N d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds d2 against coupling from the kick gate
XD2P d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=19 l=0.15 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ ratio as XAP

* KICK
* k = in and its delayed copy, so the kick rises late and falls first.
XK1P k1 a vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ two in series, into XCB in series with the switch gates
XK2P k d2 k1 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as XK1P
XK1N k a vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ sinks the XCB current while gn falls, k undershoots by 0.07 V at ff_hot
XK2N k d2 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ holds k while gn rises in the precharge

* PULL-DOWN CONTROL
* pd = neither in nor k, so the pull-down waits until the kick has fallen.
XEN e a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 4
XEP e a vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ ratio as XAP
XP1P p1 e vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ two in series into the 40 um gate of XMD
XP2P pd k p1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XP1P
XP1N pd e vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ releases XMD before q rises
XP2N pd k vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XP1N

* BOOST
* XCB against the six switch gates of one phase lifts gn by 18% to 31% of vdd, so gn stays under 2.42 V at 1.98 V.
XCB gn k sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.30 pF, 2.00 V on the gates at ss_cold
* XMP has its well on q, not on gn. Its drain junction is then forward biased by the boost alone (under 0.45 V), and that leakage
* trims the boost at ff_hot instead of the source junction injecting into the substrate during the precharge.
XMP gn k q q sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ wider than XQP, so gn tracks q in the precharge
XMC gn vdd x vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode, keeps XMD drain below vdd while gn is boosted
XMD x pd vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ holds gn at 0 through the off phase

* WIRE LOAD
Cwgn gn vss 30f $ estimate, 300 um of met1 across both integrators; removed once drawn
Cwk k vss 3f $ estimate, 30 um of met1; removed once drawn
.ends
