#!/usr/bin/env bash
# Controller place and route
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/cam_ctrl/base
logs=$work/logs/sky130hd/cam_ctrl/base
reports=$work/reports/sky130hd/cam_ctrl/base
timing=$work/timing

# Use the installed flow where the environment names none
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] || { echo "ctrl_flow: no OpenROAD-flow-scripts at $FLOW_HOME"; exit 1; }

# Yosys's abc hangs under a long TMPDIR
export TMPDIR=/tmp

orfs() {
    make --no-print-directory --directory "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" "$@"
}

fail() {
    echo "ctrl_flow: $*" >&2
    exit 1
}

# Start from an empty work area
rm -rf "$work"
mkdir -p "$work" "$timing"

# Run the stock flow one stage at a time
for stage in synth floorplan place cts route finish; do
    echo "ctrl_flow: $stage"
    start=$SECONDS
    if ! orfs "$stage" >"$work/$stage.log" 2>&1; then
        tail -n 30 "$work/$stage.log" >&2
        fail "$stage failed, see $work/$stage.log"
    fi
    echo "ctrl_flow: $stage done in $((SECONDS - start)) s"
done

# Count the detailed router's violations
# The report is empty when the last iteration is clean, so its count must agree with the
# router's own metric before it is believed.
drc_report=$reports/5_route_drc.rpt
drc_metric=$logs/5_2_route.json
[ -f "$drc_report" ] || fail "no detailed-route report $drc_report"
route_violations=$(grep -c '^violation type' "$drc_report" || true)
router_count=$(sed -n 's/^[[:space:]]*"detailedroute__route__drc_errors": *\([0-9][0-9]*\),\{0,1\}$/\1/p' \
    "$drc_metric" 2>/dev/null)
[ -n "$router_count" ] || fail "no violation count in $drc_metric"
[ "$router_count" = "$route_violations" ] ||
    fail "$drc_report lists $route_violations violations and the router counted $router_count"

# Time the routed design one corner at a time
for corner in slow fast; do
    variable=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    lib=$(orfs "print-$variable" | sed -n "s/^$variable: *//p")
    [ -f "$lib" ] || fail "no Liberty file for the $corner corner ($lib)"
    echo "ctrl_flow: timing at the $corner corner with $(basename "$lib")"
    if ! CTRL_CORNER=$corner CTRL_LIB=$lib CTRL_RESULTS=$results CTRL_REPORTS=$timing \
        CTRL_SDC=$root/flow/cam_ctrl.sdc \
        sta -no_splash -exit "$root/flow/ctrl_sta.tcl" >"$timing/sta_$corner.log" 2>&1; then
        tail -n 30 "$timing/sta_$corner.log" >&2
        fail "timing at the $corner corner failed"
    fi

    # Write the port table of the datasheet
    if ! CTRL_CORNER=$corner CTRL_LIB=$lib CTRL_RESULTS=$results CTRL_SDC=$root/flow/cam_ctrl.sdc \
        sta -no_splash -exit "$root/flow/ctrl_timing.tcl" >"$timing/ports_$corner.rpt" 2>"$timing/ports_$corner.log"; then
        tail -n 30 "$timing/ports_$corner.log" >&2
        fail "port timing at the $corner corner failed"
    fi
done

# Read each figure back
figure() {
    local value
    value=$(sed -n "s/^$1 = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p" "$timing/figures_$2.txt" 2>/dev/null)
    [ -n "$value" ] || fail "no figure $1 at the $2 corner"
    echo "$value"
}
setup_slow=$(figure setup_slack_slow_ns slow)
hold_slow=$(figure hold_slack_slow_ns slow)
setup_fast=$(figure setup_slack_fast_ns fast)
hold_fast=$(figure hold_slack_fast_ns fast)
clock_to_output=$(figure clock_to_output_fast_ns fast)

# Keep the timing reports with the bench run
if [ -n "${SIGNOFF_DIR:-}" ]; then
    cp "$timing"/*.rpt "$timing"/figures_*.txt "$drc_report" "$SIGNOFF_DIR"/
fi

echo "route_violations = $route_violations"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
echo "min_clock_to_output_fast_ns = $clock_to_output"
