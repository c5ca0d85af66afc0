#!/usr/bin/env bash
# =============================================================================
# pnr.sh   Readout through the kit's stock OpenROAD flow
# =============================================================================
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/pnr.sh WORK_FOLDER" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

# Fresh run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# make runs from the work folder, so that nothing lands in FLOW_HOME.
cd "$work"
/usr/bin/time -f "flow_user_s = %U
flow_system_s = %S
flow_wall_s = %e" -o "$work/time.txt" \
    make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        finish > "$work/flow.log" 2>&1 \
    || { tail -n 40 "$work/flow.log" >&2; exit 1; }
cat "$work/time.txt"
