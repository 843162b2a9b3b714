#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  sequencer through the stock ORFS flow
# ------------------------------------------------------------------------------
# Usage: flow/run.sh [WORK_DIR]    (default build/flow)

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"

# Yosys's abc hangs where TMPDIR is long and there is no terminal.
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}

# fresh work area
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/flow.log"

# Synthesis to routed GDS and the final report. The flow's make lvs fails
# with the kit as installed, so it is left out.
start=$(date +%s)
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" finish >"$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: make finish failed, log in $work/flow.log" >&2
    exit 1
fi
seconds=$(( $(date +%s) - start ))

# figures
python3 "$root/flow/reports.py" "$work"
echo "flow_seconds = $seconds"
