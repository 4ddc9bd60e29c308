#!/usr/bin/env bash
# Whole-macro demo run
set -euo pipefail

config=$1
corner=$2
folder=build/signoff/rufous_match.sim.macro_write_search
log=$folder/spec/macro_write_search/$corner/run.log

# Describe the sequence from its plan
summary=$(python3 - <<'PLAN'
import json
plan = json.load(open("tests/cases/macro_write_search.json"))
kinds = [entry["kind"] for entry in plan["cycles"]]
masked = sum(entry["kind"] == "search" and entry["mask"] != 0 for entry in plan["cycles"])
print(f"{kinds.count('write')} writes, {kinds.count('search')} searches ({masked} masked), "
      f"{kinds.count('idle')} idle cycles, {len(kinds)} cycles of {plan['period_ns']:g} ns")
PLAN
)

# Start the transistor-level run
echo "demo: simulating the whole macro at $corner in ngspice: reset, $summary"
echo "demo: every row and the replica come from the extracted ml_row, so this takes about 12 minutes on one core"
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

# Print the output slots: hit, addr and the match_out vector, expected against seen
echo "demo: output slots, expected against seen"
python3 benches/macro.py macro_write_search --table --folder "$folder/spec/macro_write_search/$corner"
