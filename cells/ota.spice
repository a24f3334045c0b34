.subckt ota vdd vss inp inn outp outn cmc vtail vbn vbp vcn vcp vprn vprp pug

* TAIL AND INPUT PAIR
XMT tail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=30 mult=30 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 300 uA, gm/ID 8, pfet L 1 tt, vdsat 0.22 V under a 0.3 V drop
XM1 foldn inp tail tail sky130_fd_pr__pfet_01v8 w=6.1 l=0.3 m=32 mult=32 ad=1.769 as=1.769 pd=12.78 ps=12.78 $ 150 uA, pfet L 0.3, short L for a small gate area, since the input capacitance sets the noise gain; 16 two-finger units for the ABBA array
XM2 foldp inn tail tail sky130_fd_pr__pfet_01v8 w=6.1 l=0.3 m=32 mult=32 ad=1.769 as=1.769 pd=12.78 ps=12.78 $ copy of XM1

* NMOS FOLDED SOURCES
XM3 foldn gn_outn vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 m=22 mult=22 ad=0.479 as=0.479 pd=3.88 ps=3.88 $ 220 uA, 22 fingers at the bias replica's 10 uA (215 uA, gm/ID 11.4 at tt in ota_op, extracted); floating-gated for class-AB drive; short L keeps Cgg low for alpha
XM4 foldp gn_outp vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 m=22 mult=22 ad=0.479 as=0.479 pd=3.88 ps=3.88 $ copy of XM3
XM5 foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 m=8 mult=8 ad=0.479 as=0.479 pd=3.88 ps=3.88 $ CMFB slice, 80 uA; fewer fingers leave cmc out of range in mismatch samples in L (note on the settling margin)
XM6 foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 m=8 mult=8 ad=0.479 as=0.479 pd=3.88 ps=3.88 $ copy of XM5

* CASCODES
XM7 outn vcn foldn vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.5 m=32 mult=32 ad=0.45 as=0.45 pd=3.68 ps=3.68 $ doubled to 32 fingers for a lower gate-source drop and less Cgs-limited settling; 146 uA, gm/ID 14.8 at tt in ota_op, extracted; 16 two-finger units
XM8 outp vcn foldp vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.5 m=32 mult=32 ad=0.45 as=0.45 pd=3.68 ps=3.68 $ copy of XM7
XM11 outn vcp topn vdd sky130_fd_pr__pfet_01v8 w=7.35 l=0.5 m=30 mult=30 ad=2.132 as=2.132 pd=15.28 ps=15.28 $ doubled to 30 fingers for a lower gate-source drop and less Cgs-limited settling; 146 uA, gm/ID 14.7 at tt in ota_op, extracted; two fingers on each XM9 finger
XM12 outp vcp topp vdd sky130_fd_pr__pfet_01v8 w=7.35 l=0.5 m=30 mult=30 ad=2.132 as=2.132 pd=15.28 ps=15.28 $ copy of XM11

* PMOS TOP SOURCES
XM9 topn gp_outn vdd vdd sky130_fd_pr__pfet_01v8 w=7.35 l=0.5 m=15 mult=15 ad=2.132 as=2.132 pd=15.28 ps=15.28 $ 150 uA, gm/ID 12, pfet L 0.5 tt
XM10 topp gp_outp vdd vdd sky130_fd_pr__pfet_01v8 w=7.35 l=0.5 m=15 mult=15 ad=2.132 as=2.132 pd=15.28 ps=15.28 $ copy of XM9

* FLOATING GATE COUPLING
XCB1 gn_outn inp sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95 m=16 mult=16 mf=16 $ 3.26 pF, bottom plate (met3) on inp; alpha 0.94 on XM3 at tt (Cgg 0.10 pF in ota_op, 0.20 pF of extracted wiring); 16 unit cells, eight in each inp quadrant
XCB2 gp_outn inp sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95 m=22 mult=22 mf=22 $ 4.49 pF, bottom plate (met3) on inp; alpha 0.93 on XM9 at tt (Cgg 0.28 pF in ota_op, 0.21 pF of extracted wiring); 22 unit cells, eleven in each inp quadrant
XCB3 gn_outp inn sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95 m=16 mult=16 mf=16 $ copy of XCB1, bottom plate on inn
XCB4 gp_outp inn sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95 m=22 mult=22 mf=22 $ copy of XCB2, bottom plate on inn

* PSEUDO-RESISTORS
* Bodies sit on the bias line in their own p-well (deep n-well), so the junctions on a floating gate
* see no reverse bias and cannot walk it at 85 C. The bias replica of vprn and vprp is built the same way.
XMR1 gn_outn vprn vbn vbn sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak inversion, one of the 200 fingers of the vprn replica, 4 to 6 Gohm
XMR2 gn_outp vprn vbn vbn sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XMR1
XMR3 gp_outn vprp vbp vbp sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak inversion, one of the 200 fingers of the vprp replica, 4 to 6 Gohm
XMR4 gp_outp vprp vbp vbp sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XMR3

* POWER-UP SWITCHES
XMS1 gn_outn pug vbn vbn sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length, low Ron onto up to 2.5 pF of gate during pug
XMS2 gn_outp pug vbn vbn sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XMS1
XMS3 gp_outn pug vbp vbp sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XMS1
XMS4 gp_outp pug vbp vbp sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XMS1

.ends
