.subckt clkboost vdd vss in gn side=7
* INPUT
XAN a in vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fanout 2.5 into the precharge driver, the kick and the delay
XAP a in vdd vdd sky130_fd_pr__pfet_01v8 w=29 l=0.15 ad=8.41 as=8.41 pd=58.58 ps=58.58 $ pfet 2.4 times nfet for equal edges

* PRECHARGE DRIVER
XQN q a vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ also discharges gn through XMP at turn-off
XQP q a vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ charges about 0.3 pF of switch gates and wire through XMP

* DELAY
* The kick must wait until the precharge is complete, or XMP cuts off early and the boost is lost.
XD1N d1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, a slow edge into XCD
XD1P d1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ratio as XAP
XCD d1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ kick after the precharge at every corner
XD2N d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ holds d2 while the falling kick couples into it
XD2P d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=29 l=0.15 ad=8.41 as=8.41 pd=58.58 ps=58.58 $ ratio as XAP

* KICK
* k = in and its delayed copy, so the kick rises late and falls first.
XK1P k1 a vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ two in series, into XCB in series with the switch gates
XK2P k d2 k1 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as XK1P
XK1N k a vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ sinks the XCB current while gn falls, so k stays near vss
XK2N k d2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ holds k while gn rises in the precharge

* PULL-DOWN CONTROL
* pd = neither in nor k, so the pull-down waits until the kick has fallen.
XEN e a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 4
XEP e a vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ ratio as XAP
XP1P p1 e vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ two in series into the 24 um gate of XMD
XP2P pd k p1 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XP1P
XP1N pd e vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ releases XMD before q rises
XP2N pd k vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XP1N

* BOOST
* side sets XCB against the gate load of the line, for a lift of about a fifth of vdd.
XCB gn k sky130_fd_pr__cap_mim_m3_1 w={side} l={side} $ top plate on gn
XMP gn k q well sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wider than XQP, so gn tracks q in the precharge

* PRECHARGE WELL
* The n-well of XMP rests at vdd and is lifted with gn by its own small kick (XCK against XCW), so
* neither junction of XMP is forward biased in the precharge or in the boost. XCW holds the well
* against the junction coupling of q and gn when both fall.
XWV well gn vdd well sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ well to vdd while gn is low
XWG well vdd gn well sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ well to gn if gn runs a threshold above vdd
XCK well k sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ lifts the well by about a fifth of vdd, as XCB lifts gn
XCW well vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ keeps the well within 0.15 V of vdd while q and gn fall

* PULL-DOWN
* XMC sits in its own p-well on deep n-well with its body on x, so no terminal pair of it sees the
* whole lifted level while it is off.
XMC gn vdd x x sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ cascode, keeps XMD drain below vdd while gn is lifted
XMD x pd vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ holds gn at 0 through the off phase

* WIRE LOAD
Cwgn gn vss 30f $ estimate, 300 um of met1 across both integrators; removed once drawn
Cwk k vss 3f $ estimate, 30 um of met1; removed once drawn
.ends
