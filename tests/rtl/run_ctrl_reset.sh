#!/bin/sh
# Run the cam_ctrl reset testbench in Icarus
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
build=${SIGNOFF_DIR:-$root/build/rtl}
seed=1
mkdir -p "$build"

# Compile
echo "compiling ctrl_reset"
iverilog -g2012 -Wall -s ctrl_reset_tb -o "$build/ctrl_reset.vvp" \
    "$root/tests/rtl/ctrl_reset_tb.sv" "$root/rtl/cam_ctrl.sv"

# Run, and fail when the run stopped early or left no summary
echo "running ctrl_reset with seed $seed"
rm -f "$build/ctrl_reset.status"
{ vvp -n "$build/ctrl_reset.vvp" "+seed=$seed"; echo $? > "$build/ctrl_reset.status"; } | tee "$build/ctrl_reset.log"
status=$(cat "$build/ctrl_reset.status" 2>/dev/null || echo missing)
if [ "$status" != 0 ]; then
    echo "ctrl_reset did not run to its end (vvp exit $status)"
    exit 1
fi
for figure in unknown_outputs reset_clear_errors; do
    if ! grep -Eq "^$figure = [0-9]+\$" "$build/ctrl_reset.log"; then
        echo "ctrl_reset printed no $figure summary"
        exit 1
    fi
done
echo "ctrl_reset finished"
