Biquad supply power over settled clock cycles, range from range_l
.include cells/biquad.spice
.include benches/phases.inc

.param range_l = 0
.csparam range_l = {range_l}
.param release = {range_l > 0.5 ? 3012.4n : 112.4n}

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vvcm vcm_drive 0 0.9
Rvcm vcm_drive vcm 10

* INPUTS AT THE COMMON MODE
Rinp vcm_drive inp 500
Rinn vcm_drive inn 500

* CONTROLLER
.include benches/ctrl_gates.inc
Vrst rst_drive 0 pwl(0 0 {release} 0 {release + 200p} {vdd})
Vrngin rng_in_drive 0 {range_l*vdd}
Rrst rst_drive rst_n 100
Rrngin rng_in_drive rng_in 100
Xctrl vdd 0 p1 rst_n rng_in pu pug rng controller

* FILTER AND LOAD
Xdut vdd 0 inp inn outp outn vcm p1 p1d p2 p2d pu pug rng biquad
Cloadp outp 0 1p
Cloadn outn 0 1p

* MEASURE
* The controller's flops are in reset at the operating point, so pu is high and rng selects L from the
* start. rst_n is released 12.4 ns into a p1 pulse, at 112.4 ns in H and at 3.0124 us in L.
* pu then falls at 1 us (H) or 3.8 us (L), and the average runs over whole clock periods from 2 us
* after that. The split comes from the drain currents of every PMOS on vdd in the OTAs, the phase
* buffers and the boosted drivers, and the bias is the remainder, so it also holds the leakage of the switches. The kit's pfet
* reports a positive id for current from source to drain.
.options klu
.control
set num_threads=1
set xtrtol=7
save v(vdd) i(vdd) v(pu)
foreach ota xota1 xota2
  foreach device xmt xm9 xm10
    save @m.xdut.{$ota}.{$device}.msky130_fd_pr__pfet_01v8[id]
  end
end
foreach buffer xbuf1 xbuf1d xbuf2 xbuf2d xbufpu xbufpug xbufrng
  foreach device xa1p xb1p xb2p xc1p xc2p xqp xqbp
    save @m.xdut.{$buffer}.{$device}.msky130_fd_pr__pfet_01v8[id]
  end
end
foreach driver xbst1d xbst2d
  foreach device xap xqp xd1p xd2p xk1p xep xp1p xwv
    save @m.xdut.{$driver}.{$device}.msky130_fd_pr__pfet_01v8[id]
  end
end
if range_l > 0.5
  let start = 5.8u
  let stop = 7.8u
else
  let start = 3u
  let stop = 4u
end
tran 0.2n $&stop 0 2n

let pu_fall = 99
meas tran pu_fall when v(pu)=0.9 fall=last

let supply = -i(vdd)*v(vdd)
let ota1 = 0*supply
let ota2 = 0*supply
let clocks = 0*supply
let boost = 0*supply
foreach device xmt xm9 xm10
  let ota1 = ota1 + @m.xdut.xota1.{$device}.msky130_fd_pr__pfet_01v8[id]*v(vdd)
  let ota2 = ota2 + @m.xdut.xota2.{$device}.msky130_fd_pr__pfet_01v8[id]*v(vdd)
end
foreach buffer xbuf1 xbuf1d xbuf2 xbuf2d xbufpu xbufpug xbufrng
  foreach device xa1p xb1p xb2p xc1p xc2p xqp xqbp
    let clocks = clocks + @m.xdut.{$buffer}.{$device}.msky130_fd_pr__pfet_01v8[id]*v(vdd)
  end
end
foreach driver xbst1d xbst2d
  foreach device xap xqp xd1p xd2p xk1p xep xp1p xwv
    let boost = boost + @m.xdut.{$driver}.{$device}.msky130_fd_pr__pfet_01v8[id]*v(vdd)
  end
end
let rest = supply - ota1 - ota2 - clocks - boost

let total_avg = 99
let ota1_avg = 99
let ota2_avg = 99
let clocks_avg = 99
let boost_avg = 99
let rest_avg = 99
meas tran total_avg avg supply from=$&start to=$&stop
meas tran ota1_avg avg ota1 from=$&start to=$&stop
meas tran ota2_avg avg ota2 from=$&start to=$&stop
meas tran clocks_avg avg clocks from=$&start to=$&stop
meas tran boost_avg avg boost from=$&start to=$&stop
meas tran rest_avg avg rest from=$&start to=$&stop

if pu_fall < start - 1.5u & total_avg < 90 & boost_avg < 90
  let total_mw = total_avg*1e3
  let ota1_mw = ota1_avg*1e3
  let ota2_mw = ota2_avg*1e3
  let clocks_mw = clocks_avg*1e3
  let boost_mw = boost_avg*1e3
  let bias_mw = rest_avg*1e3
  echo "total_mw = $&total_mw"
  echo "ota1_mw = $&ota1_mw"
  echo "ota2_mw = $&ota2_mw"
  echo "clocks_mw = $&clocks_mw"
  echo "boost_mw = $&boost_mw"
  echo "bias_mw = $&bias_mw"
end
.endc
.end
