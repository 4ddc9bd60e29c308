#!/usr/bin/env bash
# Whole-macro demo run
set -euo pipefail

config=$1
corner=$2
folder=build/signoff/rufous_match.sim.macro_write_search
log=$folder/spec/macro_write_search/$corner/run.log

# Start the transistor-level run
echo "demo: simulating the whole macro at $corner in ngspice: reset, 12 writes, 24 searches, 36 cycles of 10 ns"
echo "demo: every row and the replica come from the extracted ml_row, so this takes about 17 minutes on one core"
signoff sim -j 1 "$config" macro_write_search --corner "$corner" --samples 0 > build/demo.log 2>&1 &
run=$!

# Report the controller's clock edges as the run reaches them
start=$SECONDS
while kill -0 "$run" 2>/dev/null; do
    sleep 30
    edge=$(grep -ao 'rising edge at [0-9.]* ns' "$log" 2>/dev/null | tail -n 1 || true)
    echo "demo: $(( (SECONDS - start) / 60 )) min, ${edge:-starting up}"
done
if ! wait "$run"; then
    echo "demo: the simulation failed; see build/demo.log"
    exit 1
fi

# Print the output slots
echo "demo: output slots, expected against seen"
python3 benches/macro.py macro_write_search --table --folder "$folder/spec/macro_write_search/$corner"
