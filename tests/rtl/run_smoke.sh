#!/bin/sh
# Run the cam_ctrl smoke testbench in Icarus
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
build="$root/build/rtl"
mkdir -p "$build"

# Compile
echo "compiling cam_ctrl smoke testbench"
iverilog -g2012 -Wall -o "$build/cam_ctrl_smoke.vvp" \
    "$root/tests/rtl/cam_ctrl_smoke_tb.sv" "$root/rtl/cam_ctrl.sv"

# Run, and fail unless the summary line reports no failure
echo "running"
rm -f "$build/cam_ctrl_smoke.status"
{ vvp -n "$build/cam_ctrl_smoke.vvp"; echo $? > "$build/cam_ctrl_smoke.status"; } | tee "$build/cam_ctrl_smoke.log"
status=$(cat "$build/cam_ctrl_smoke.status" 2>/dev/null || echo missing)
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$build/cam_ctrl_smoke.log" | tail -n 1 || true)
if [ "$status" != 0 ] || [ -z "$summary" ] || [ "${summary#* passed, }" != "0 failed" ]; then
    echo "cam_ctrl smoke test FAILED (exit $status)"
    exit 1
fi
echo "cam_ctrl smoke test passed"
