#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/flow
results=$work/results/sky130hd/biquad_ctrl/base
rules=$PDK_ROOT/sky130A/libs.tech/openlane

# FLOW
rm -rf "$work"
mkdir -p "$work"
cd "$work"
export TMPDIR=/tmp
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="$(nproc)")
if ! "${flow[@]}" > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    echo "flow failed, see $work/flow.log" >&2
    exit 1
fi

# TIMING
# One corner in each session. extract_parasitics alone leaves OpenSTA's nets without wires, so each
# session writes its corner's SPEF and reads it back before any report.
cat > timing.tcl <<'EOF'
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RULES)
write_spef $::env(REPORT).spef
read_spef $::env(REPORT).spef

# ANNOTATION
# An output pin with no net or no load has nothing to annotate (a dummy load of the clock tree, an
# unused half-adder sum), so it is listed apart. Every other driver in the report counts.
report_parasitic_annotation -report_unannotated > $::env(REPORT).annotation
set counts 0
set expected 0
set listed {}
set report [open $::env(REPORT).annotation]
foreach line [split [read $report] "\n"] {
    if {[regexp {^Found ([0-9]+) (unannotated|partially unannotated) drivers\.$} $line -> count]} {
        incr expected $count
        incr counts
    } elseif {[string trim $line] ne ""} {
        lappend listed [string trim $line]
    }
}
close $report
if {$counts != 2 || [llength $listed] != $expected} {
    error "unread annotation report: $counts counts of $expected drivers, [llength $listed] listed"
}

set summary [open $::env(REPORT).drivers w]
foreach name $listed {
    set pin [get_pins -quiet $name]
    if {$pin eq ""} {
        if {[get_ports -quiet $name] eq ""} {
            error "unread line in the annotation report: $name"
        }
        puts $summary "unannotated $name"
        continue
    }
    set loads 0
    set net [$pin net]
    if {$net ne "NULL"} {
        set pins [$net connected_pin_iterator]
        while {[$pins has_next]} {
            if {[[$pins next] is_load]} {
                incr loads
            }
        }
        $pins finish
    }
    puts $summary "[expr {$loads == 0 ? "unloaded" : "unannotated"}] $name"
}
puts $summary "end"
close $summary

# REPORTS
report_net -digits 4 clk > $::env(REPORT).clk
report_checks -path_delay min_max -format full_clock_expanded > $::env(REPORT).paths
report_worst_slack -max -digits 4 > $::env(REPORT).slack
report_worst_slack -min -digits 4 >> $::env(REPORT).slack
EOF

time_corner() {
    CORNER_LIB=$("${flow[@]}" -s "print-$2" | sed -n "s/^$2: //p") CORNER_RULES=$rules/$3 RESULTS=$results SDC=$root/flow/biquad_ctrl.sdc REPORT=$work/$1 \
        openroad -no_init -no_splash -exit timing.tcl > "$1.log" 2>&1 || {
        echo "timing at the $1 corner failed, see $work/$1.log" >&2
        exit 1
    }
}
time_corner slow SLOW_LIB_FILES rules.openrcx.sky130A.max.calibre
time_corner fast FAST_LIB_FILES rules.openrcx.sky130A.min.calibre

# FIGURES
# A slack missing from its report, or reported as infinite, means an unconstrained path or a failed session.
slack() {
    local value
    value=$(awk -v kind="$2" '$1 == "worst" && $2 == "slack" && $3 == kind { print $4 }' "$1.slack")
    if ! [[ $value =~ ^-?[0-9]+\.[0-9]+$ ]]; then
        echo "no $2 slack in $work/$1.slack" >&2
        exit 1
    fi
    echo "$value"
}
setup_slow=$(slack slow max)
hold_slow=$(slack slow min)
setup_fast=$(slack fast max)
hold_fast=$(slack fast min)

# Drivers without parasitics, counted once over both corners
drivers() {
    local corner
    for corner in slow fast; do
        if [ "$(tail -n 1 "$corner.drivers")" != end ]; then
            echo "no driver list in $work/$corner.drivers" >&2
            exit 1
        fi
    done
    awk -v kind="$1" '$1 == kind { print $2 }' slow.drivers fast.drivers | sort -u | wc -l
}
unannotated=$(drivers unannotated)
unloaded=$(drivers unloaded)

violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1])).get("detailedroute__route__drc_errors", ""))' \
    "$work/logs/sky130hd/biquad_ctrl/base/5_2_route.json")
if ! [[ $violations =~ ^[0-9]+$ ]]; then
    echo "no violation count in the route metrics" >&2
    exit 1
fi

echo "setup_slow_ns = $setup_slow"
echo "hold_slow_ns = $hold_slow"
echo "setup_fast_ns = $setup_fast"
echo "hold_fast_ns = $hold_fast"
echo "unannotated_drivers = $unannotated"
echo "unloaded_drivers = $unloaded"
echo "route_violations = $violations"
if [ "$unannotated" != 0 ]; then
    echo "drivers without parasitics, see $work/slow.drivers and $work/fast.drivers" >&2
    exit 1
fi
