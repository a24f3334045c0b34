OTA settling of a 0.8 V differential step in its integrator, range from range_l
.param range_l = 0
.param period = {range_l > 0.5 ? 200n : 50n}
.param hold = {range_l > 0.5 ? 1200n : 300n}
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
.control
set num_threads=1
option gmin=1e-15 reltol=1e-4
save outp outn vbn vbp xota.gn_outp xota.gn_outn xota.gp_outp xota.gp_outn
tran 50p $&stop_time 0 50p
write settle.raw v(outp) v(outn)

let offsets = abs(vector(4))
meas tran gate_np find v(xota.gn_outp) at=$&start_time
meas tran gate_nn find v(xota.gn_outn) at=$&start_time
meas tran gate_pp find v(xota.gp_outp) at=$&start_time
meas tran gate_pn find v(xota.gp_outn) at=$&start_time
meas tran line_n find v(vbn) at=$&start_time
meas tran line_p find v(vbp) at=$&start_time
let offsets[0] = abs(gate_np - line_n)
let offsets[1] = abs(gate_nn - line_n)
let offsets[2] = abs(gate_pp - line_p)
let offsets[3] = abs(gate_pn - line_p)
let gate_offset_mv = 1000*vecmax(offsets)
echo "gate_offset_mv = $&gate_offset_mv"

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
let t_ns = (t_band - p2_edge)*1e9
let tau_ns = (t_band - t_decade)*1e9/ln(10)
let outside_ns = t_ns - ln(1000)*tau_ns
echo "step_v = $&step_v"
if gate_offset_mv < 1
  if t_band > p2_edge
    echo "t_ns = $&t_ns"
    echo "tau_ns = $&tau_ns"
    echo "outside_ns = $&outside_ns"
  end
end
.endc
.end
