#!/bin/bash
# Controller bench and reset tests, as the command of the ctrl bench or by hand through make ctrl.
set -eo pipefail

work=${SIGNOFF_DIR:-build/tb}
header=${SIGNOFF_HEADER:-}
netlist=${SIGNOFF_NETLIST:-}
mkdir -p "$work"

# Each figure line must be printed exactly once, or the run is void.
figure() {
    local name=$1 log=$2
    local lines
    lines=$(grep -c "^$name = [0-9]*$" "$log" || true)
    if [ "$lines" != 1 ]; then
        echo "ctrl: $log ended without its $name line" >&2
        exit 1
    fi
    sed -n "s/^$name = \([0-9]*\)$/\1/p" "$log"
}

# BENCH AND RESET TEST ON THE RTL
iverilog -g2012 -o "$work/ctrl_bench.vvp" tb/biquad_ctrl_tb.sv rtl/biquad_ctrl.sv
iverilog -g2012 -o "$work/ctrl_reset.vvp" tb/biquad_ctrl_reset_tb.sv rtl/biquad_ctrl.sv
vvp -n "$work/ctrl_bench.vvp" > "$work/ctrl_bench.log"
vvp -n "$work/ctrl_reset.vvp" > "$work/ctrl_reset.log"

# BENCH AND RESET TEST ON THE GATES
# The whole-filter benches simulate the Yosys mapping of the RTL, so both tests run on it too.
yosys -q -p "read_json build/ctrl/biquad_ctrl.json; write_verilog -noattr $work/biquad_ctrl_gates.v"
iverilog -g2012 -o "$work/ctrl_bench_gates.vvp" tb/biquad_ctrl_tb.sv "$work/biquad_ctrl_gates.v"
iverilog -g2012 -o "$work/ctrl_reset_gates.vvp" tb/biquad_ctrl_reset_tb.sv "$work/biquad_ctrl_gates.v"
vvp -n "$work/ctrl_bench_gates.vvp" > "$work/ctrl_bench_gates.log"
vvp -n "$work/ctrl_reset_gates.vvp" > "$work/ctrl_reset_gates.log"

failures=$(( $(figure failures "$work/ctrl_bench.log") + $(figure failures "$work/ctrl_bench_gates.log") ))
unknown=$(( $(figure unknown_outputs "$work/ctrl_reset.log") + $(figure unknown_outputs "$work/ctrl_reset_gates.log") ))

# GATES AND OUTPUT BUFFERS IN NGSPICE
# The filter benches' controller, the mapped gates with their kit output drivers, drives the IP's
# input buffers through one reset in L, a change to H, and a second reset in the middle of that
# change count with rng_in at H. Clock edges fall at 105 ns plus multiples of 200 ns, so every
# sample on the 10 ns grid lies 5 ns clear of an edge. A buffered output more than 10% of the supply
# from its expected rail is a failure, and one between 10% and 90% (where XSPICE puts an unknown
# state) is also an unknown output. Note that an XSPICE flop starts at 0 rather than unknown, so a
# flop without reset shows here only as a failure.
if [ -n "$netlist" ]; then
    cat > "$work/ctrl_gates.sp" <<DECK
Controller gates and their output buffers through two resets
.include $header
.include $netlist
.include $PWD/benches/ctrl_gates.inc
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 105n 200p 200p 99.8n 200n)
Vrst rst_n 0 pwl(0 0 1.01u 0 1.0102u {vdd} 6.01u {vdd} 6.0102u 0 6.51u 0 6.5102u {vdd})
Vrng rng_in 0 pwl(0 {vdd} 3.01u {vdd} 3.0102u 0)
Xctrl vdd 0 clk rst_n rng_in pu pug rng controller
Xbufpu vdd 0 pu puq puqb clkbuf drive=6
Xbufpug vdd 0 pug pugq pugqb clkbuf drive=6
Xbufrng vdd 0 rng rngq rngqb clkbuf drive=6
.control
set num_threads=1
option interp
tran 10n 13u
wrdata $work/ctrl_gates.txt v(puq) v(pugq) v(rngq)
.endc
.end
DECK
    ngspice -b "$work/ctrl_gates.sp" > "$work/ctrl_gates.log" 2>&1
    if grep -qi "error" "$work/ctrl_gates.log" || [ ! -s "$work/ctrl_gates.txt" ]; then
        echo "ctrl: ngspice failed, see $work/ctrl_gates.log" >&2
        exit 1
    fi

    # Expected rails, times in us. pu falls 4 edges after the first release (1.705) and 16 after
    # the edge that moves rng to H after the second release (6.905), pug 2 and 8 edges later.
    read -r gate_failures gate_unknown < <(awk -v vdd="${SIGNOFF_VDD:-1.8}" '
        function wrong(volts, high) { return high ? volts < 0.9 * vdd : volts > 0.1 * vdd }
        function mid(volts) { return volts > 0.1 * vdd && volts < 0.9 * vdd }
        $1 ~ /^[-+0-9.eE]+$/ {
            t = $1 * 1e6
            pu = t < 1.705 || (t > 3.305 && t < 10.105)
            pug = t < 2.105 || (t > 3.305 && t < 11.705)
            rng = t < 3.305 || (t > 6.01 && t < 6.905)
            failures += wrong($2, pu) || wrong($4, pug) || wrong($6, rng)
            unknown += mid($2) || mid($4) || mid($6)
        }
        END { print failures + 0, unknown + 0 }' "$work/ctrl_gates.txt")
    failures=$(( failures + gate_failures ))
    unknown=$(( unknown + gate_unknown ))
fi

echo "failures = $failures"
echo "unknown_outputs = $unknown"
