#!/usr/bin/env bash
# Sign off every configuration at once
set -uo pipefail

jobs=$1
main=$2
shift 2

# Start the small configurations beside the main one, one run at a time each. Their runs hold a
# single row, about 0.5 GB, which the memory that JOBS keeps back covers.
mkdir -p build/signoff
side=()
pids=()
for config in "$@"; do
    [ "$config" = "$main" ] && continue
    name=$(basename "$config" .toml)
    echo "signoff: $config started beside $main, log in build/signoff/$name.log"
    signoff run -j 1 "$config" > "build/signoff/$name.log" 2>&1 &
    side+=("$config")
    pids+=($!)
done

# Run the main configuration with every slot that JOBS allows
status=0
signoff run -j "$jobs" "$main" || status=1

# Collect the others and print their reports
for index in "${!side[@]}"; do
    name=$(basename "${side[$index]}" .toml)
    if ! wait "${pids[$index]}"; then
        status=1
    fi
    echo "signoff: ${side[$index]}"
    cat "build/signoff/$name.log"
done
exit $status
