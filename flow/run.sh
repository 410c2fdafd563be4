#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  place and route and timing of the VCO counter
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
# Start from an empty folder, so no figure comes from an earlier run.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Yosys's abc hangs with a long TMPDIR.
export TMPDIR=/tmp

# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    NUM_CORES="$(nproc)" finish > flow.log 2>&1 || {
    tail -n 40 flow.log
    echo "flow failed, see $work/flow.log"
    exit 1
}

results=$work/results/ihp-sg13g2/vco_counter/base
reports=$work/reports/ihp-sg13g2/vco_counter/base
platform=$FLOW_HOME/platforms/ihp-sg13g2

# ------------------------------------------------------------------------------
# Sign-off timing, one corner loaded at a time
# ------------------------------------------------------------------------------
for corner in slow fast; do
    case $corner in
        slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    report=$reports/sta_$corner.rpt
    rm -f "$report"
    cat > sta_$corner.tcl <<TCL
read_liberty $lib
read_verilog $results/6_final.v
link_design vco_counter
read_sdc $root/flow/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set out [open $report w]
puts \$out "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts \$out "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
close \$out
report_checks -path_delay min_max -digits 4 > $reports/sta_${corner}_paths.rpt
TCL
    sta -no_init -exit sta_$corner.tcl > sta_$corner.log 2>&1 || {
        cat sta_$corner.log
        exit 1
    }
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
number='^-?[0-9]+(\.[0-9]+)?$'

drc=$reports/5_route_drc.rpt
metrics=$work/logs/ihp-sg13g2/vco_counter/base/5_2_route.json
[ -f "$drc" ] && [ -f "$metrics" ] || { echo "no routing report"; exit 1; }
violations=$(python3 -c "import json,sys; print(json.load(open(sys.argv[1]))['detailedroute__route__drc_errors'])" "$metrics")
[[ $violations =~ $number ]] || { echo "unparsed route violations"; exit 1; }
echo "route_violations = $violations"

for corner in slow fast; do
    report=$reports/sta_$corner.rpt
    [ -f "$report" ] || { echo "no timing report at $corner"; exit 1; }
    setup=$(awk '$1 == "setup_slack_ns" {print $2}' "$report")
    hold=$(awk '$1 == "hold_slack_ns" {print $2}' "$report")
    [[ $setup =~ $number && $hold =~ $number ]] || { echo "unparsed slack at $corner"; exit 1; }
    worst=$(python3 -c "import sys; print(min(float(sys.argv[1]), float(sys.argv[2])))" "$setup" "$hold")
    echo "slack_${corner}_ns = $worst"
done
