#!/usr/bin/env bash
# ============================================================================
# run_flow.sh  Stock OpenROAD flow of hailux_ctrl, slack and violations
# ============================================================================
set -euo pipefail

cd "$(dirname "$0")/.."

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export NUM_CORES=${NUM_CORES:-2}

work=build/flow
rm -rf "$work"
mkdir -p "$work"

# Every output folder of the stock flow goes under build/, so FLOW_HOME stays
# as installed. The flow's log goes to a file, and stdout keeps the figures.
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" \
    NUM_CORES="$NUM_CORES" finish > "$work/flow.log" 2>&1 || {
    tail -40 "$work/flow.log" >&2
    echo "the flow failed, see $work/flow.log" >&2
    exit 1
}
echo "flow wall time: $(( $(date +%s) - start )) s" >&2

# figures
python3 flow/flow_figures.py "$work"
