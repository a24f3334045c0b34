OTA step in its integrator for the model, time constant and slew rate, range from range_l
.param range_l = 0
.param period = {range_l > 0.5 ? 200n : 50n}
.param hold = {range_l > 0.5 ? 1200n : 300n}
.param edge = 200p
.param start = 1u
.param p1_fall = {start + period/2 - 1.5n}
.param p1d_fall = {p1_fall + 0.5n}
.param p2_rise = {p1d_fall + 1n}
.param stop = {p2_rise + hold}
.csparam p2_edge = {p2_rise + edge/2}
.csparam stop_time = {stop}

.include benches/integrator.inc

* MEASURE
* The time constant is read from the last decade of the error, as in the settle bench, and the
* slew rate is the steepest slope per side in the direction of the step, as in the slew bench.
.control
set num_threads=1
option gmin=1e-15 reltol=1e-4
save outp outn
tran 50p $&stop_time 0 50p

let vod = v(outp) - v(outn)
let final_from = stop_time - 10n
meas tran final avg vod from=$&final_from to=$&stop_time
meas tran initial find vod at=$&p2_edge
let step_v = final - initial
let error = abs(vod - final)
let t_band = -1
let t_decade = -1
meas tran t_band when error=0.8m fall=last
meas tran t_decade when error=8m fall=last
let tau_ns = (t_band - t_decade)*1e9/ln(10)

let step_sign = step_v/abs(step_v)
let slope = step_sign*deriv(vod)
let window_end = p2_edge + 30n
let max_slope = -1
meas tran max_slope max slope from=$&p2_edge to=$&window_end
let slew_v_per_us = max_slope/2/1e6
echo "step_v = $&step_v"
if t_band > p2_edge & t_decade > p2_edge & max_slope > 0
  echo "tau_ns = $&tau_ns"
  echo "slew_v_per_us = $&slew_v_per_us"
end
.endc
.end
