OTA slew rate on a large differential step in its integrator, range from range_l
.param range_l = 0
.param period = {range_l > 0.5 ? 200n : 50n}
.param hold = {range_l > 0.5 ? 400n : 100n}
.param edge = 200p
.param start = 1u
.param p1_fall = {start + period/2 - 1.5n}
.param p1d_fall = {p1_fall + 0.5n}
.param p2_rise = {p1d_fall + 1n}
.param stop = {p2_rise + hold}
.csparam start_time = {start}
.csparam p2_edge = {p2_rise + edge/2}
.csparam stop_time = {stop}

.include benches/integrator.inc

* MEASURE
* The slew rate is the steepest slope per side in the direction of the step, which leaves out
* the opposite kick that the summing node couples through CB at the switch edge.
* The load per side is the sum of the bench's capacitors at typical: CB and C4 in series with the
* step branch and the OTA input (1.94 pF), C2 (1.03 pF), the next stage (1 pF) and the CMFB's Cc (0.3 pF),
* because the CMFB joins Cs to the outputs only in phase 1.
* The tail current is read from XMT by name, which the merged extracted netlist keeps.
.control
set num_threads=1
option gmin=1e-15
save outp outn @m.xota.xmt.msky130_fd_pr__pfet_01v8[id]
tran 20p $&stop_time 0 20p
let load_f = 4.27e-12
let vod = v(outp) - v(outn)
let final_from = stop_time - 10n
meas tran final avg vod from=$&final_from to=$&stop_time
meas tran initial find vod at=$&p2_edge
meas tran tail_a find @m.xota.xmt.msky130_fd_pr__pfet_01v8[id] at=$&start_time
let step_v = final - initial
let step_sign = step_v/abs(step_v)
let slope = step_sign*deriv(vod)
let window_end = p2_edge + 30n
let max_slope = -1
meas tran max_slope max slope from=$&p2_edge to=$&window_end
let slew_v_per_us = max_slope/2/1e6
let ratio = slew_v_per_us*1e6*load_f/abs(tail_a)
echo "step_v = $&step_v"
if max_slope > 0
  echo "slew_v_per_us = $&slew_v_per_us"
  echo "ratio = $&ratio"
end
.endc
.end
