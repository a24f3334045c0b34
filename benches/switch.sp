Boosted switch drive with the parent's loads on its lines, range from range_l
.include cells/caparrays.spice
.include benches/phases.inc

.param range_l = 0
.param channel = 0.5
.csparam stop_time = {3*period}
.csparam period_time = {period}
.csparam threshold = 0.4
.csparam on_overdrive = 1.0

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* CHANNELS
* Every switch channel is held at the lowest signal level, where the boosted gate stands furthest above it.
Vlow low 0 {channel}
Rinp low inp 500
Rinn low inn 500
Rvcm low vcm 500
Rv1p low v1p 500
Rv1n low v1n 500
Routp low outp 500
Routn low outn 500
Rvcmi low vcmi 500
Rsum1p low sum1p 500
Rsum1n low sum1n 500
Rsum2p low sum2p 500
Rsum2n low sum2n 500
Rvcmfb0 low vcmfb0 500
Rcmc1 low cmc1 500
Rcmc2 low cmc2 500

* POWER-UP HELD LOW
Vpu pu_drive 0 0
Rpu pu_drive pu 100

* PHASE BUFFERS AND BOOSTED LINES
Xbuf1 vdd vss p1 p1q p1qb clkbuf drive=6
Xbuf1d vdd vss p1d p1dq p1dqb clkbuf drive=8
Xbuf2 vdd vss p2 p2q p2qb clkbuf drive=6
Xbuf2d vdd vss p2d p2dq p2dqb clkbuf drive=8
Xbufpu vdd vss pu puq puqb clkbuf drive=6
Xbst1d vdd vss p1d p1g clkboost side=7
Xbst2d vdd vss p2d p2g clkboost side=7

* CMFB
Xcmfb1 vdd vss v1p v1n cmc1 vcm vcmfb0 p1g p1dqb p2g p2dqb puq puqb cmfb
Xcmfb2 vdd vss outp outn cmc2 vcm vcmfb0 p2g p2dqb p1g p1dqb puq puqb cmfb

* INTEGRATOR 1 BRANCHES
XC1p top1p c1p vss cap_c1
XC1n top1n c1n vss cap_c1
XC2p top1p fbp vss cap_c2
XC2n top1n fbn vss cap_c2
XS1p c1p inp p1g p1dqb vdd vss tgate wn=24 wp=48 l=0.15
XS1n c1n inn p1g p1dqb vdd vss tgate wn=24 wp=48 l=0.15
XS2p c1p vcm p2g p2dqb vdd vss tgate wn=24 wp=48 l=0.15
XS2n c1n vcm p2g p2dqb vdd vss tgate wn=24 wp=48 l=0.15
XM1p top1p p1q sum1p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1n top1n p1q sum1n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2p top1p p2q vcmi vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2n top1n p2q vcmi vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* INTEGRATOR 2 BRANCHES
XC3p top2p c3p vss cap_c3
XC3n top2n c3n vss cap_c3
XC4p top2p fbp vss cap_c4
XC4n top2n fbn vss cap_c4
XS3p c3p v1p p2g p2dqb vdd vss tgate wn=32 wp=64 l=0.15
XS3n c3n v1n p2g p2dqb vdd vss tgate wn=32 wp=64 l=0.15
XS4p c3p vcm p1g p1dqb vdd vss tgate wn=32 wp=64 l=0.15
XS4n c3n vcm p1g p1dqb vdd vss tgate wn=32 wp=64 l=0.15
XS5p fbp outp p2g p2dqb vdd vss tgate wn=54 wp=108 l=0.15
XS5n fbn outn p2g p2dqb vdd vss tgate wn=54 wp=108 l=0.15
XS6p fbp vcm p1g p1dqb vdd vss tgate wn=54 wp=108 l=0.15
XS6n fbn vcm p1g p1dqb vdd vss tgate wn=54 wp=108 l=0.15
XM3p top2p p2q sum2p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3n top2n p2q sum2n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4p top2p p1q vcmi vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4n top2n p1q vcmi vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* WIRE LOAD
* The parent's estimates on the switched nodes.
Cw_top1p top1p vss 3f
Cw_top1n top1n vss 3f
Cw_top2p top2p vss 3f
Cw_top2n top2n vss 3f
Cw_c1p c1p vss 3f
Cw_c1n c1n vss 3f
Cw_c3p c3p vss 3f
Cw_c3n c3n vss 3f
Cw_fbp fbp vss 5f
Cw_fbn fbn vss 5f
Cw_vcm vcm vss 15f
Cw_vcmi vcmi vss 15f

* MEASURE
.control
set num_threads=1
tran 10p $&stop_time 0 20p

* BOOSTED LEVEL
* Every figure is read from the second period on, after the sampling capacitors have left the
* levels of the operating point. The held level is the lowest over the later half of the second
* boosted phase of each line.
let boost_high = 99
let boost_high_2 = 99
let held_1 = 99
let held_2 = 99
meas tran boost_high max v(p1g) from=$&period_time to=$&stop_time
meas tran boost_high_2 max v(p2g) from=$&period_time to=$&stop_time
let held_from_1 = period_time + period_time/4
let held_to_1 = period_time + period_time/2 - 2n
let held_from_2 = held_from_1 + period_time/2
let held_to_2 = held_to_1 + period_time/2
meas tran held_1 min v(p1g) from=$&held_from_1 to=$&held_to_1
meas tran held_2 min v(p2g) from=$&held_from_2 to=$&held_to_2
if boost_high_2 > boost_high
  let boost_high = boost_high_2
end
let boost_held = held_1
if held_2 < boost_held
  let boost_held = held_2
end
if boost_high < 90 & boost_high_2 < 90 & held_1 < 90 & held_2 < 90
  echo "boost_high_v = $&boost_high"
  echo "boost_held_v = $&boost_held"
end

* DEVICE TABLE
* Kind, drain, gate, source and body of every device in the two drivers and of every switch. The
* phase buffers are ordinary logic and stay out of it.
set drivers = ( )
set switches = ( )
set boosted = ( )
set drivers = ( $drivers n xbst1d.a p1d vss vss )
set drivers = ( $drivers p xbst1d.a p1d vdd vdd )
set drivers = ( $drivers n xbst1d.q xbst1d.a vss vss )
set drivers = ( $drivers p xbst1d.q xbst1d.a vdd vdd )
set drivers = ( $drivers n xbst1d.d1 xbst1d.a vss vss )
set drivers = ( $drivers p xbst1d.d1 xbst1d.a vdd vdd )
set drivers = ( $drivers n xbst1d.d2 xbst1d.d1 vss vss )
set drivers = ( $drivers p xbst1d.d2 xbst1d.d1 vdd vdd )
set drivers = ( $drivers p xbst1d.k1 xbst1d.a vdd vdd )
set drivers = ( $drivers p xbst1d.k xbst1d.d2 xbst1d.k1 vdd )
set drivers = ( $drivers n xbst1d.k xbst1d.a vss vss )
set drivers = ( $drivers n xbst1d.k xbst1d.d2 vss vss )
set drivers = ( $drivers n xbst1d.e xbst1d.a vss vss )
set drivers = ( $drivers p xbst1d.e xbst1d.a vdd vdd )
set drivers = ( $drivers p xbst1d.p1 xbst1d.e vdd vdd )
set drivers = ( $drivers p xbst1d.pd xbst1d.k xbst1d.p1 vdd )
set drivers = ( $drivers n xbst1d.pd xbst1d.e vss vss )
set drivers = ( $drivers n xbst1d.pd xbst1d.k vss vss )
set drivers = ( $drivers p p1g xbst1d.k xbst1d.q xbst1d.well )
set drivers = ( $drivers p xbst1d.well p1g vdd xbst1d.well )
set drivers = ( $drivers p xbst1d.well vdd p1g xbst1d.well )
set drivers = ( $drivers n p1g vdd xbst1d.x xbst1d.x )
set drivers = ( $drivers n xbst1d.x xbst1d.pd vss vss )
set drivers = ( $drivers n xbst2d.a p2d vss vss )
set drivers = ( $drivers p xbst2d.a p2d vdd vdd )
set drivers = ( $drivers n xbst2d.q xbst2d.a vss vss )
set drivers = ( $drivers p xbst2d.q xbst2d.a vdd vdd )
set drivers = ( $drivers n xbst2d.d1 xbst2d.a vss vss )
set drivers = ( $drivers p xbst2d.d1 xbst2d.a vdd vdd )
set drivers = ( $drivers n xbst2d.d2 xbst2d.d1 vss vss )
set drivers = ( $drivers p xbst2d.d2 xbst2d.d1 vdd vdd )
set drivers = ( $drivers p xbst2d.k1 xbst2d.a vdd vdd )
set drivers = ( $drivers p xbst2d.k xbst2d.d2 xbst2d.k1 vdd )
set drivers = ( $drivers n xbst2d.k xbst2d.a vss vss )
set drivers = ( $drivers n xbst2d.k xbst2d.d2 vss vss )
set drivers = ( $drivers n xbst2d.e xbst2d.a vss vss )
set drivers = ( $drivers p xbst2d.e xbst2d.a vdd vdd )
set drivers = ( $drivers p xbst2d.p1 xbst2d.e vdd vdd )
set drivers = ( $drivers p xbst2d.pd xbst2d.k xbst2d.p1 vdd )
set drivers = ( $drivers n xbst2d.pd xbst2d.e vss vss )
set drivers = ( $drivers n xbst2d.pd xbst2d.k vss vss )
set drivers = ( $drivers p p2g xbst2d.k xbst2d.q xbst2d.well )
set drivers = ( $drivers p xbst2d.well p2g vdd xbst2d.well )
set drivers = ( $drivers p xbst2d.well vdd p2g xbst2d.well )
set drivers = ( $drivers n p2g vdd xbst2d.x xbst2d.x )
set drivers = ( $drivers n xbst2d.x xbst2d.pd vss vss )

* SWITCH DEVICES
set switches = ( $switches n c1p p1g inp vss )
set switches = ( $switches p c1p p1dqb inp vdd )
set switches = ( $switches n c1n p1g inn vss )
set switches = ( $switches p c1n p1dqb inn vdd )
set switches = ( $switches n c1p p2g vcm vss )
set switches = ( $switches p c1p p2dqb vcm vdd )
set switches = ( $switches n c1n p2g vcm vss )
set switches = ( $switches p c1n p2dqb vcm vdd )
set switches = ( $switches n c3p p2g v1p vss )
set switches = ( $switches p c3p p2dqb v1p vdd )
set switches = ( $switches n c3n p2g v1n vss )
set switches = ( $switches p c3n p2dqb v1n vdd )
set switches = ( $switches n c3p p1g vcm vss )
set switches = ( $switches p c3p p1dqb vcm vdd )
set switches = ( $switches n c3n p1g vcm vss )
set switches = ( $switches p c3n p1dqb vcm vdd )
set switches = ( $switches n fbp p2g outp vss )
set switches = ( $switches p fbp p2dqb outp vdd )
set switches = ( $switches n fbn p2g outn vss )
set switches = ( $switches p fbn p2dqb outn vdd )
set switches = ( $switches n fbp p1g vcm vss )
set switches = ( $switches p fbp p1dqb vcm vdd )
set switches = ( $switches n fbn p1g vcm vss )
set switches = ( $switches p fbn p1dqb vcm vdd )
set switches = ( $switches n xcmfb1.sap p1g vcm vss )
set switches = ( $switches p xcmfb1.sap p1dqb vcm vdd )
set switches = ( $switches n xcmfb1.san p1g vcm vss )
set switches = ( $switches p xcmfb1.san p1dqb vcm vdd )
set switches = ( $switches n xcmfb1.sbp p1g vcmfb0 vss )
set switches = ( $switches p xcmfb1.sbp p1dqb vcmfb0 vdd )
set switches = ( $switches n xcmfb1.sbn p1g vcmfb0 vss )
set switches = ( $switches p xcmfb1.sbn p1dqb vcmfb0 vdd )
set switches = ( $switches n xcmfb1.sap p2g v1p vss )
set switches = ( $switches p xcmfb1.sap p2dqb v1p vdd )
set switches = ( $switches n xcmfb1.san p2g v1n vss )
set switches = ( $switches p xcmfb1.san p2dqb v1n vdd )
set switches = ( $switches n xcmfb1.sbp p2g cmc1 vss )
set switches = ( $switches p xcmfb1.sbp p2dqb cmc1 vdd )
set switches = ( $switches n xcmfb1.sbn p2g cmc1 vss )
set switches = ( $switches p xcmfb1.sbn p2dqb cmc1 vdd )
set switches = ( $switches n cmc1 puq vcmfb0 vss )
set switches = ( $switches p cmc1 puqb vcmfb0 vdd )
set switches = ( $switches n xcmfb2.sap p2g vcm vss )
set switches = ( $switches p xcmfb2.sap p2dqb vcm vdd )
set switches = ( $switches n xcmfb2.san p2g vcm vss )
set switches = ( $switches p xcmfb2.san p2dqb vcm vdd )
set switches = ( $switches n xcmfb2.sbp p2g vcmfb0 vss )
set switches = ( $switches p xcmfb2.sbp p2dqb vcmfb0 vdd )
set switches = ( $switches n xcmfb2.sbn p2g vcmfb0 vss )
set switches = ( $switches p xcmfb2.sbn p2dqb vcmfb0 vdd )
set switches = ( $switches n xcmfb2.sap p1g outp vss )
set switches = ( $switches p xcmfb2.sap p1dqb outp vdd )
set switches = ( $switches n xcmfb2.san p1g outn vss )
set switches = ( $switches p xcmfb2.san p1dqb outn vdd )
set switches = ( $switches n xcmfb2.sbp p1g cmc2 vss )
set switches = ( $switches p xcmfb2.sbp p1dqb cmc2 vdd )
set switches = ( $switches n xcmfb2.sbn p1g cmc2 vss )
set switches = ( $switches p xcmfb2.sbn p1dqb cmc2 vdd )
set switches = ( $switches n cmc2 puq vcmfb0 vss )
set switches = ( $switches p cmc2 puqb vcmfb0 vdd )
set switches = ( $switches n top1p p1q sum1p vss )
set switches = ( $switches n top1n p1q sum1n vss )
set switches = ( $switches n top1p p2q vcmi vss )
set switches = ( $switches n top1n p2q vcmi vss )
set switches = ( $switches n top2p p2q sum2p vss )
set switches = ( $switches n top2n p2q sum2n vss )
set switches = ( $switches n top2p p1q vcmi vss )
set switches = ( $switches n top2n p1q vcmi vss )

* SWITCHES ON THE BOOSTED LINES
set boosted = ( $boosted c1p p1g inp )
set boosted = ( $boosted c1n p1g inn )
set boosted = ( $boosted c1p p2g vcm )
set boosted = ( $boosted c1n p2g vcm )
set boosted = ( $boosted c3p p2g v1p )
set boosted = ( $boosted c3n p2g v1n )
set boosted = ( $boosted c3p p1g vcm )
set boosted = ( $boosted c3n p1g vcm )
set boosted = ( $boosted fbp p2g outp )
set boosted = ( $boosted fbn p2g outn )
set boosted = ( $boosted fbp p1g vcm )
set boosted = ( $boosted fbn p1g vcm )
set boosted = ( $boosted xcmfb1.sap p1g vcm )
set boosted = ( $boosted xcmfb1.san p1g vcm )
set boosted = ( $boosted xcmfb1.sbp p1g vcmfb0 )
set boosted = ( $boosted xcmfb1.sbn p1g vcmfb0 )
set boosted = ( $boosted xcmfb1.sap p2g v1p )
set boosted = ( $boosted xcmfb1.san p2g v1n )
set boosted = ( $boosted xcmfb1.sbp p2g cmc1 )
set boosted = ( $boosted xcmfb1.sbn p2g cmc1 )
set boosted = ( $boosted xcmfb2.sap p2g vcm )
set boosted = ( $boosted xcmfb2.san p2g vcm )
set boosted = ( $boosted xcmfb2.sbp p2g vcmfb0 )
set boosted = ( $boosted xcmfb2.sbn p2g vcmfb0 )
set boosted = ( $boosted xcmfb2.sap p1g outp )
set boosted = ( $boosted xcmfb2.san p1g outn )
set boosted = ( $boosted xcmfb2.sbp p1g cmc2 )
set boosted = ( $boosted xcmfb2.sbn p1g cmc2 )

* TERMINAL VOLTAGES
* A device counts as off while its gate overdrives neither channel end by on_overdrive, which lies
* above the nfet_01v8 threshold at every corner, so a doubtful device is held to the off rule.
define larger(x, y) (x + y + abs(x - y))/2
define smaller(x, y) (x + y - abs(x - y))/2
let none = 0*time - 9
let off_worst = none
let forward_worst = none
let driver_channel = none
set devices = ( $drivers $switches )
let driver_words = $#drivers
let words = $#devices
let index = 1
while index lt words
  let word = index
  set kind = $devices[$&word]
  let word = index + 1
  set drain = $devices[$&word]
  let word = index + 2
  set gate = $devices[$&word]
  let word = index + 3
  set source = $devices[$&word]
  let word = index + 4
  set body = $devices[$&word]
  let vd = v($drain)
  let vg = v($gate)
  let vs = v($source)
  let vb = v($body)
  strcmp pfet "$kind" "p"
  let sign = 1
  if $pfet = 0
    let sign = -1
  end
  let overdrive = larger(sign*(vg - vd), sign*(vg - vs))
  let forward = larger(sign*(vb - vd), sign*(vb - vs))
  let pairs = larger(larger(abs(vd - vg), abs(vd - vs)), larger(abs(vd - vb), abs(vg - vs)))
  let pairs = larger(pairs, larger(abs(vg - vb), abs(vs - vb)))
  let off = overdrive lt on_overdrive
  let off_worst = larger(off_worst, off*pairs + (1 - off)*none)
  let forward_worst = larger(forward_worst, forward)
  if index lt driver_words
    let driver_channel = larger(driver_channel, overdrive)
  end
  let index = index + 5
end

let gate_channel = none
let words = $#boosted
let index = 1
while index lt words
  let word = index
  set drain = $boosted[$&word]
  let word = index + 1
  set gate = $boosted[$&word]
  let word = index + 2
  set source = $boosted[$&word]
  let gate_channel = larger(gate_channel, v($gate) - smaller(v($drain), v($source)))
  let index = index + 3
end

let settled = time gt period_time
let gate_channel_v = vecmax(gate_channel*settled + none*(1 - settled))
let off_terminal_v = vecmax(off_worst*settled + none*(1 - settled))
let junction_forward_v = vecmax(forward_worst*settled + none*(1 - settled))
let driver_gate_channel_v = vecmax(driver_channel*settled + none*(1 - settled))
echo "gate_channel_v = $&gate_channel_v"
echo "driver_gate_channel_v = $&driver_gate_channel_v"
echo "off_terminal_v = $&off_terminal_v"
echo "junction_forward_v = $&junction_forward_v"

* NON-OVERLAP
* A boosted line is off once below threshold. The other phase conducts from the first of its plain
* phase or boosted line rising through threshold, or its complement falling to threshold below vdd.
* p1 and p1d start high, so their second rise is the one at the end of the second period.
let complement_level = v(vdd)[0] - threshold
let p1_off = -1
let p2_off = -1
let p2_plain = -1
let p2_boosted = -1
let p2_complement = -1
let p1_plain = -1
let p1_boosted = -1
let p1_complement = -1
meas tran p1_off when v(p1g)=$&threshold fall=2
meas tran p2_plain when v(p2q)=$&threshold rise=2
meas tran p2_boosted when v(p2g)=$&threshold rise=2
meas tran p2_complement when v(p2dqb)=$&complement_level fall=2
meas tran p2_off when v(p2g)=$&threshold fall=2
meas tran p1_plain when v(p1q)=$&threshold rise=2
meas tran p1_boosted when v(p1g)=$&threshold rise=2
meas tran p1_complement when v(p1dqb)=$&complement_level fall=2
let p2_on = smaller(smaller(p2_plain, p2_boosted), p2_complement)
let p1_on = smaller(smaller(p1_plain, p1_boosted), p1_complement)
let nonoverlap_ns = smaller(p2_on - p1_off, p1_on - p2_off)*1e9
let found = p1_off gt 0 & p2_off gt 0 & p2_plain gt 0 & p2_boosted gt 0 & p2_complement gt 0
let found = found & p1_plain gt 0 & p1_boosted gt 0 & p1_complement gt 0
if found
  echo "nonoverlap_ns = $&nonoverlap_ns"
end
.endc
.end
