#!/usr/bin/env bash
# Tool set-up
set -euo pipefail

# Install Debian packages that are missing
missing=()
command -v iverilog >/dev/null || missing+=(iverilog)
command -v stdbuf >/dev/null || missing+=(coreutils)
if [ ${#missing[@]} -gt 0 ]; then
    echo "setup: installing ${missing[*]}"
    apt-get update -qq
    apt-get install -y -qq "${missing[@]}"
fi

# Check the tools that no package here provides
for tool in ngspice iverilog vvp signoff python3 magic; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not installed"; exit 1; }
done
vpi=$(dirname "$(command -v ngspice)")/../lib/ngspice/ivlng.vpi
[ -f "$vpi" ] || { echo "setup: ngspice has no ivlng.vpi for d_cosim ($vpi)"; exit 1; }

# Install the Python packages the project imports
if ! python3 -c "import pytest, numpy" 2>/dev/null; then
    echo "setup: installing pytest and numpy"
    python3 -m pip install --no-cache-dir --quiet pytest numpy
fi
echo "setup: tools ready"
