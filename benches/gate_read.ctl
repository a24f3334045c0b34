Floating gates at the settled instants of the last clock before the read
.control
* The calling deck sets gate_window, gate_period, gate_line_n and gate_line_p before it sources this.
* The summing-node steps at the phase edges reach the gates through Cb, so the operating point is
* read 1.7 ns before p1 and p2 fall, when both integrators are settled. The peak over the whole
* period is kept beside it.
let settled_1 = gate_window + gate_period/2 - 1.7n
let settled_2 = gate_window + gate_period - 1.7n
let gate_end = gate_window + gate_period
let gate_worst = 0
let gate_peak = 0
let gate_missing = 0
foreach ota xota1 xota2
  foreach gate gn_outn gn_outp
    let error_{$ota}_{$gate} = abs(v(xdut.{$ota}.{$gate}) - gate_line_n)
  end
  foreach gate gp_outn gp_outp
    let error_{$ota}_{$gate} = abs(v(xdut.{$ota}.{$gate}) - gate_line_p)
  end
end
foreach ota xota1 xota2
  foreach gate gn_outn gn_outp gp_outn gp_outp
    let gate_1 = 99
    let gate_2 = 99
    let gate_max = 99
    meas tran gate_1 find error_{$ota}_{$gate} at=$&settled_1
    meas tran gate_2 find error_{$ota}_{$gate} at=$&settled_2
    meas tran gate_max max error_{$ota}_{$gate} from=$&gate_window to=$&gate_end
    if gate_1 > 90 | gate_2 > 90 | gate_max > 90
      let gate_missing = 1
    end
    if gate_1 > gate_worst
      let gate_worst = gate_1
    end
    if gate_2 > gate_worst
      let gate_worst = gate_2
    end
    if gate_max > gate_peak
      let gate_peak = gate_max
    end
  end
end
.endc
