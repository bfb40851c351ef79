#!/usr/bin/env bash
# ============================================================================
# simulate.sh  Compile and run one controller testbench in Icarus
# ============================================================================
set -euo pipefail

bench=$1
figure=$2
root=$(cd "$(dirname "$0")/../.." && pwd)

if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

# The bench goes first, so its timescale covers the controller as well
iverilog -g2012 -Wall -Wno-timescale -I "$root/benches/logic" -o "$work/$bench.vvp" \
    "$root/benches/logic/$bench.sv" "$root/rtl/hailux_ctrl.sv"
vvp -n "$work/$bench.vvp" | tee "$work/$bench.log"

# A run that stopped early has no figure line
count=$(grep -c "^$figure = [0-9][0-9]*$" "$work/$bench.log" || true)
if [ "$count" != 1 ]; then
    echo "$bench printed $count lines of $figure" >&2
    exit 1
fi
