#!/usr/bin/env bash
# Sign off every configuration
set -uo pipefail

requested=$1
main=$2
shift 2

# Largest single run of each configuration beside the main one, in MB, read with /usr/bin/time -v
# (doc/runtime.rst). A side configuration runs one simulation at a time, so its peak is its largest
# bench. Measure a new configuration before you list it here.
declare -A side_peak_mb=(
    [core]=3570      # core_write_search on the flat core at tt_027C_1v80
    [ml_row]=463     # ml_row_alone at ss_n40C_1v62
)

# Each run of the main configuration holds up to 3.6 GB, and 4 GB stays back for signoff, the post
# scripts and the system
main_run_mb=3600
reserve_mb=4000
cores=$(nproc)
available_mb=$(awk '/^MemAvailable:/ { print int($2 / 1000) }' /proc/meminfo)

side=()
side_mb=0
for config in "$@"; do
    [ "$config" = "$main" ] && continue
    name=$(basename "$config" .toml)
    if [ -z "${side_peak_mb[$name]:-}" ]; then
        echo "signoff: $config has no measured peak memory in scripts/signoff_all.sh" >&2
        exit 1
    fi
    side+=("$config")
    side_mb=$((side_mb + side_peak_mb[$name]))
done

# On fewer than 4 cores the side configurations wait for the main one, because beside it they would
# take a whole core each from the whole-macro runs. Otherwise their peaks come off the memory first.
beside=1
if [ "$cores" -lt 4 ]; then
    beside=0
    side_mb=0
fi
jobs=$(( (available_mb - reserve_mb - side_mb) / main_run_mb ))
[ "$jobs" -gt "$cores" ] && jobs=$cores
if [ -n "$requested" ] && [ "$requested" -lt "$jobs" ]; then
    jobs=$requested
fi
[ "$jobs" -lt 1 ] && jobs=1
echo "signoff: $cores cores, $available_mb MB available, $side_mb MB for the side configurations beside the main one, $jobs runs at once for $main"

mkdir -p build/signoff
start_side() {
    local config=$1 name
    name=$(basename "$config" .toml)
    echo "signoff: $config started, log in build/signoff/$name.log"
    signoff run -j 1 "$config" > "build/signoff/$name.log" 2>&1 &
    pids+=($!)
}

# Start the side configurations beside the main one where the cores allow
pids=()
if [ "$beside" = 1 ]; then
    for config in "${side[@]}"; do
        start_side "$config"
    done
fi

status=0
signoff run -j "$jobs" "$main" || status=1

# Start them now on a small machine
if [ "$beside" = 0 ]; then
    for config in "${side[@]}"; do
        start_side "$config"
    done
fi

# Collect the side configurations and print their reports
for index in "${!side[@]}"; do
    name=$(basename "${side[$index]}" .toml)
    if ! wait "${pids[$index]}"; then
        status=1
    fi
    echo "signoff: ${side[$index]}"
    cat "build/signoff/$name.log"
done
exit $status
