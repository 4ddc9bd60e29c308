#!/bin/sh
# Run the controller bench around the macro model in Icarus
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
build=${SIGNOFF_DIR:-$root/build/rtl}
model="$root/model/rufous_match_model.sv"
params="$root/tests/cases/model_params/tt_027C_1v80"
seed=1
mkdir -p "$build"

# Check that the model and its parameters are there
for file in "$model" "$params/rufous_match_params.svh"; do
    if [ ! -f "$file" ]; then
        echo "ctrl_bench cannot run: $file is missing"
        exit 1
    fi
done

# Compile
echo "compiling ctrl_bench"
iverilog -g2012 -Wall -I "$params" -s ctrl_bench_tb -o "$build/ctrl_bench.vvp" \
    "$model" "$root/rtl/cam_ctrl.sv" "$root/tests/rtl/ctrl_bench_tb.sv"

# Run, and fail when the run stopped early or left no summary
echo "running ctrl_bench with seed $seed"
rm -f "$build/ctrl_bench.status"
{ vvp -n "$build/ctrl_bench.vvp" "+seed=$seed"; echo $? > "$build/ctrl_bench.status"; } | tee "$build/ctrl_bench.log"
status=$(cat "$build/ctrl_bench.status" 2>/dev/null || echo missing)
if [ "$status" != 0 ]; then
    echo "ctrl_bench did not run to its end (vvp exit $status)"
    exit 1
fi
if ! grep -Eq '^failures = [0-9]+$' "$build/ctrl_bench.log"; then
    echo "ctrl_bench printed no failures summary"
    exit 1
fi
echo "ctrl_bench finished"
