#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
flow_home=${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}
platform=$flow_home/platforms/ihp-sg13g2
stage=ihp-sg13g2/chasp_ctrl/base

fail() {
    echo "flow: $*" >&2
    exit 1
}

# The flow starts from nothing, and the project's make would otherwise hand its own variables to the flow's.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
unset MAKEFLAGS MFLAGS MAKELEVEL

# stock flow through the final report
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
    > "$work/flow.log" 2>&1 || fail "the flow stopped, see $work/flow.log"

results=$work/results/$stage
for product in 6_final.v 6_final.spef 6_final.odb 6_final.gds 1_2_yosys.v; do
    [[ -s $results/$product ]] || fail "the flow left no $product"
done
cp "$results/6_final.v" "$work/chasp_ctrl.final.v"

# routed timing, one corner at a time
for corner in slow fast; do
    case $corner in
        slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    (cd "$root" && TIMING_LIB=$lib TIMING_RESULTS=$results sta -no_init -no_splash -exit /dev/stdin) \
        > "$work/timing_$corner.log" 2>&1 <<'EOF' || fail "the $corner timing stopped, see $work/timing_$corner.log"
read_liberty $::env(TIMING_LIB)
read_verilog $::env(TIMING_RESULTS)/6_final.v
link_design chasp_ctrl
read_sdc flow/constraint.sdc

# the 5% derate, whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_propagated_clock [all_clocks]
read_spef $::env(TIMING_RESULTS)/6_final.spef

# a driver that reaches no net needs no parasitics
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set unannotated 0
foreach line [split $annotation "\n"] {
    if {[regexp {^\s+(\S+)$} $line -> name] && [get_nets -quiet -of_objects [get_pins $name]] ni {"" NULL}} {
        puts "unannotated $name"
        incr unannotated
    }
}

check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3
puts "unannotated_drivers $unannotated"
puts "setup_slack [worst_slack -max]"
puts "hold_slack [worst_slack -min]"
EOF
done

python3 "$root/flow/figures.py" \
    --drc "$work/reports/$stage/5_route_drc.rpt" \
    --route-log "$work/logs/$stage/5_2_route.log" \
    --timing "$work/timing_slow.log" "$work/timing_fast.log"
