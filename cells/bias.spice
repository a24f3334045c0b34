.subckt bias vdd vss rng pug vtail1 vtail2 vbn vbp vcn vcp vcmfb0 vprn vprp vcmi

* BETA MULTIPLIER
XMN1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA, gm/ID 13, nfet L 2 tt
XMN2 pb nb nr vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 4
XMP1 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4.35 l=2 m=4 mult=4 ad=1.262 as=1.262 pd=9.28 ps=9.28 $ 10 uA, gm/ID 10, pfet L 2 tt
XMP2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4.35 l=2 m=4 mult=4 ad=1.262 as=1.262 pd=9.28 ps=9.28 $ copy of XMP1
XRCORE nr vss vss sky130_fd_pr__res_high_po w=1.41 l=30 $ 7.3 kohm sets gm of XMN1 near 1/R

* START-UP
* XSTART pulls pb to vss only while nb is low. Once the core runs, XSD holds its gate near vss.
* It must not join pb to nb, because the two diodes in series then form a stable state at 1.62 V.
XSU sx vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, well under 1 uA
XSD sx nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overpowers XSU once nb is up
XSTART pb sx vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the PMOS mirror into XMN1

* RANGE SELECT
XMI1 rngb rng vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ inverter
XMI2 rngb rng vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ inverter
XTPN pbs rngb pb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ passes pb to slices 2 to 4 in H
XTPP pbs rng pb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ passes pb to slices 2 to 4 in H
XTPOFF pbs rngb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ turns slices 2 to 4 off in L
XTNN nbs rngb nb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ passes nb to slices 2 to 4 in H
XTNP nbs rng nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ passes nb to slices 2 to 4 in H
XTNOFF nbs rng vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ turns slices 2 to 4 off in L

* GATE LINE DRIVE DURING PUG
* In L while pug is high, vbn and vbp get their H current into four replica fingers, which gives the
* L voltage from a quarter of the impedance. It follows pug and not pu, because the floating gates take
* the line's value when pug falls, and the summing nodes kick them through Cb until then. Current and
* fingers leave together, so the line does not step apart from finger mismatch.
XGI1 pugb pug vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ inverter
XGI2 pugb pug vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ inverter
XGA1 lineon rng gx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nand, twice the inverter nfet for the series pair
XGA2 gx pugb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nand, as XGA1
XGA3 lineon rng vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nand, as XMI2
XGA4 lineon pugb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nand, as XMI2
XGA5 lineonb lineon vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ inverter
XGA6 lineonb lineon vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ inverter
XGO1 boost rngb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nor, high in L during pug
XGO2 boost pugb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nor, as XGO1
XGO3 gy rngb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ nor, twice the inverter pfet for the series pair
XGO4 boost pugb gy vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ nor, as XGO3
XGO5 boostb boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ inverter
XGO6 boostb boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ inverter
XLPN pbl lineon pb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ passes pb to slices 2 to 4 of vbn in H or during pug
XLPP pbl lineonb pb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XLPN
XLPOFF pbl lineon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ turns them off otherwise
XLNN nbl lineon nb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ passes nb to slices 2 to 4 of vbp in H or during pug
XLNP nbl lineonb nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XLNN
XLNOFF nbl lineonb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ turns them off otherwise
XLCN vcnx boost vcn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ passes vcn to the extra vbn cascodes in L during pug
XLCNP vcnx boostb vcn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XLCN
XLCNOFF vcnx boostb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ cuts the extra vbn fingers otherwise
XLCP vcpx boost vcp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ passes vcp to the extra vbp cascodes in L during pug
XLCPP vcpx boostb vcp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XLCP
XLCPOFF vcpx boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ cuts the extra vbp fingers otherwise

* TAIL LINES
* Each tail replica sits under a pair replica whose gate is vcmi, so its VSD is the OTA tail drop.
XRT1 tail1 vtail1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger of XMT, 10 uA
XRT1P vtail1 vcmi tail1 tail1 sky130_fd_pr__pfet_01v8 w=6.5 l=0.3 m=2 mult=2 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ two pair fingers at the full replica current, at the current density of XM1
XST1A vtail1 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slice 1, 2.5 uA
XST1B vtail1 nbs vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slice 2
XST1C vtail1 nbs vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slice 3
XST1D vtail1 nbs vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slice 4
XRT2 tail2 vtail2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of XRT1
XRT2P vtail2 vcmi tail2 tail2 sky130_fd_pr__pfet_01v8 w=6.5 l=0.3 m=2 mult=2 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ copy of XRT1P
XST2A vtail2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slice 1, 2.5 uA
XST2B vtail2 nbs vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slice 2
XST2C vtail2 nbs vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slice 3
XST2D vtail2 nbs vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slice 4

* INPUT COMMON MODE
* The vcmi replica runs at its range-H current in both ranges, so vcmi does not step on a range change.
* The summing nodes follow vcmi through the sampling plates and carry the floating gates with them, so a
* vcmi step that outlasts pu would shift the OTA currents until the pseudo-resistors catch up (ms).
XRD vdd xcm vss sky130_fd_pr__res_high_po w=1.41 l=64 $ 15 kohm, 0.3 V tail drop at 20 uA in both ranges
XRCM xcm cmref cmref xcm sky130_fd_pr__pfet_01v8 w=6.5 l=0.3 m=2 mult=2 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ two pair fingers at 10 uA, at the current density of XM1
XSDROP xcm nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed 10 uA
XSCM cmref nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA for XRCM and 5 uA from the level shift

* VCMI FOLLOWER
* The replica alone has about 22 kohm behind it, too slow for the summing nodes held on vcmi during pu.
* An NMOS follower at twelve times the density-matched current of the shift diode drives vcmi instead.
XLSP cmshift pb vdd vdd sky130_fd_pr__pfet_01v8 w=4.35 l=2 m=2 mult=2 ad=1.262 as=1.262 pd=9.28 ps=9.28 $ 5 uA, not sliced
XLSN cmshift cmshift cmref vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level shift, gm/ID 17, nfet L 1 tt
XFOL vdd cmshift vcmi vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twelve fingers of XLSN at 60 uA, about 1 kohm
XFSNK vcmi nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=24 mult=24 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 60 uA, not sliced, sinks the charge that pu dumps on vcmi within pu at ss_cold
XCCM vcmi vss sky130_fd_pr__cap_mim_m3_1 w=76 l=76 $ at least 10 pF at the low capacitor corner

* NMOS SOURCE LINES
* The replicas of the folded sources sit under a cascode replica on vcn, so their VDS is the OTA's.
XRBN sbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 ad=0.479 as=0.479 pd=3.88 ps=3.88 $ one finger of XM3, 10 uA
XRBNC vbn vcn sbn vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 ad=0.479 as=0.479 pd=3.88 ps=3.88 $ one finger of XM7
XSBNA vbn pb vdd vdd sky130_fd_pr__pfet_01v8 w=4.35 l=2 ad=1.262 as=1.262 pd=9.28 ps=9.28 $ slice 1, 2.5 uA
XSBNB vbn pbl vdd vdd sky130_fd_pr__pfet_01v8 w=4.35 l=2 ad=1.262 as=1.262 pd=9.28 ps=9.28 $ slice 2
XSBNC vbn pbl vdd vdd sky130_fd_pr__pfet_01v8 w=4.35 l=2 ad=1.262 as=1.262 pd=9.28 ps=9.28 $ slice 3
XSBND vbn pbl vdd vdd sky130_fd_pr__pfet_01v8 w=4.35 l=2 ad=1.262 as=1.262 pd=9.28 ps=9.28 $ slice 4
XRBN2 sbn2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 ad=0.479 as=0.479 pd=3.88 ps=3.88 $ copy of XRBN, on during pug in L
XRBNC2 vbn vcnx sbn2 vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 ad=0.479 as=0.479 pd=3.88 ps=3.88 $ copy of XRBNC, cut off by vcnx
XRBN3 sbn3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 ad=0.479 as=0.479 pd=3.88 ps=3.88 $ copy of XRBN, on during pug in L
XRBNC3 vbn vcnx sbn3 vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 ad=0.479 as=0.479 pd=3.88 ps=3.88 $ copy of XRBNC, cut off by vcnx
XRBN4 sbn4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 ad=0.479 as=0.479 pd=3.88 ps=3.88 $ copy of XRBN, on during pug in L
XRBNC4 vbn vcnx sbn4 vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 ad=0.479 as=0.479 pd=3.88 ps=3.88 $ copy of XRBNC, cut off by vcnx
XRCF scf vcmfb0 vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 ad=0.479 as=0.479 pd=3.88 ps=3.88 $ one finger of XM5, 10 uA
XRCFC vcmfb0 vcn scf vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 ad=0.479 as=0.479 pd=3.88 ps=3.88 $ one finger of XM7
XSCFA vcmfb0 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4.35 l=2 ad=1.262 as=1.262 pd=9.28 ps=9.28 $ slice 1, 2.5 uA
XSCFB vcmfb0 pbs vdd vdd sky130_fd_pr__pfet_01v8 w=4.35 l=2 ad=1.262 as=1.262 pd=9.28 ps=9.28 $ slice 2
XSCFC vcmfb0 pbs vdd vdd sky130_fd_pr__pfet_01v8 w=4.35 l=2 ad=1.262 as=1.262 pd=9.28 ps=9.28 $ slice 3
XSCFD vcmfb0 pbs vdd vdd sky130_fd_pr__pfet_01v8 w=4.35 l=2 ad=1.262 as=1.262 pd=9.28 ps=9.28 $ slice 4

* NMOS CASCODE LINE
* The resistor carries a fixed current beside the sliced one, so the fold node keeps its headroom in L.
XRCN vcn vcn scn vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.5 ad=0.479 as=0.479 pd=3.88 ps=3.88 $ one finger of XM7, 10 uA
XRSCN scn vss vss sky130_fd_pr__res_high_po w=1.41 l=86 $ 20 kohm, sets the fold node near 0.4 V for gds of XM3
XFCN scn pb vdd vdd sky130_fd_pr__pfet_01v8 w=4.35 l=2 m=4 mult=4 ad=1.262 as=1.262 pd=9.28 ps=9.28 $ fixed 10 uA, keeps the fold node near 0.25 V in L
XSCNA vcn pb vdd vdd sky130_fd_pr__pfet_01v8 w=4.35 l=2 ad=1.262 as=1.262 pd=9.28 ps=9.28 $ slice 1, 2.5 uA
XSCNB vcn pbs vdd vdd sky130_fd_pr__pfet_01v8 w=4.35 l=2 ad=1.262 as=1.262 pd=9.28 ps=9.28 $ slice 2
XSCNC vcn pbs vdd vdd sky130_fd_pr__pfet_01v8 w=4.35 l=2 ad=1.262 as=1.262 pd=9.28 ps=9.28 $ slice 3
XSCND vcn pbs vdd vdd sky130_fd_pr__pfet_01v8 w=4.35 l=2 ad=1.262 as=1.262 pd=9.28 ps=9.28 $ slice 4

* PMOS SOURCE LINE
XRBP sbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7.35 l=0.5 ad=2.132 as=2.132 pd=15.28 ps=15.28 $ one finger of XM9, 10 uA
XRBPC vbp vcp sbp vdd sky130_fd_pr__pfet_01v8 w=7.35 l=0.5 ad=2.132 as=2.132 pd=15.28 ps=15.28 $ one finger of XM11
XSBPA vbp nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slice 1, 2.5 uA
XSBPB vbp nbl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slice 2
XSBPC vbp nbl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slice 3
XSBPD vbp nbl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slice 4
XRBP2 sbp2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7.35 l=0.5 ad=2.132 as=2.132 pd=15.28 ps=15.28 $ copy of XRBP, on during pug in L
XRBPC2 vbp vcpx sbp2 vdd sky130_fd_pr__pfet_01v8 w=7.35 l=0.5 ad=2.132 as=2.132 pd=15.28 ps=15.28 $ copy of XRBPC, cut off by vcpx
XRBP3 sbp3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7.35 l=0.5 ad=2.132 as=2.132 pd=15.28 ps=15.28 $ copy of XRBP, on during pug in L
XRBPC3 vbp vcpx sbp3 vdd sky130_fd_pr__pfet_01v8 w=7.35 l=0.5 ad=2.132 as=2.132 pd=15.28 ps=15.28 $ copy of XRBPC, cut off by vcpx
XRBP4 sbp4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7.35 l=0.5 ad=2.132 as=2.132 pd=15.28 ps=15.28 $ copy of XRBP, on during pug in L
XRBPC4 vbp vcpx sbp4 vdd sky130_fd_pr__pfet_01v8 w=7.35 l=0.5 ad=2.132 as=2.132 pd=15.28 ps=15.28 $ copy of XRBPC, cut off by vcpx

* PMOS CASCODE LINE
* The resistor carries a fixed current beside the sliced one, as on the NMOS side.
XRSCP vdd scp vss sky130_fd_pr__res_high_po w=1.41 l=75 $ 17.5 kohm, sets the top drain near VDD - 0.35 V
XFCP scp nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed 10 uA, keeps the top drain near VDD - 0.22 V in L
XRCP vcp vcp scp vdd sky130_fd_pr__pfet_01v8 w=7.35 l=0.5 ad=2.132 as=2.132 pd=15.28 ps=15.28 $ one finger of XM11, 10 uA
XSCPA vcp nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slice 1, 2.5 uA
XSCPB vcp nbs vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slice 2
XSCPC vcp nbs vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slice 3
XSCPD vcp nbs vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slice 4

* PSEUDO-RESISTOR LINES
* About 0.45 nA from the core, independent of range, so the pseudo-resistors keep their value in L.
* No device in the chain or in the replicas is narrower than 1 um, because narrow-width threshold
* shifts would otherwise change the mirror ratios with temperature.
XPR1 prd nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/40 of XMN1, about 250 nA
XPR2 prd prd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 m=11 mult=11 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode for the nA mirror
XPR3 vprn prd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/550 of XPR2, about 0.45 nA
XPR4 vprp prd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XPR3
XRPRN vprn vprn vbn vbn sky130_fd_pr__nfet_01v8 w=1 l=2 m=200 mult=200 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 200 fingers of XMR1, body on its source as in the OTA
XRPRP vprp vprp vbp vbp sky130_fd_pr__nfet_01v8 w=1 l=2 m=200 mult=200 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 200 fingers of XMR3, body on its source as in the OTA

* DECOUPLING
XCBN vbn vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF against kickback from the floating gates
XCBP vdd vbp sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF against kickback from the floating gates
XCCN vcn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
XCCP vdd vcp sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
XCCF vcmfb0 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
XCT1 vdd vtail1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
XCT2 vdd vtail2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
.ends
