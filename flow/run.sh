#!/usr/bin/env bash
# ==============================================================================
# run.sh  encoder through the stock OpenROAD flow
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
work=${SIGNOFF_DIR:-$root/build/flow}

mkdir -p "$work"
work=$(cd "$work" && pwd)

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
# Make starts in the work folder, so that nothing the tools leave in their
# current folder lands in the flow's installation.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
log=$work/flow.log
start=$(date +%s)

if ! make -C "$work" -f "$FLOW_HOME/Makefile" \
        FLOW_HOME="$FLOW_HOME" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        NUM_CORES=2 \
        finish > "$log" 2>&1; then
    tail -n 40 "$log" >&2
    echo "run.sh: the flow failed, see $log" >&2
    exit 1
fi

echo "run.sh: flow done in $(( $(date +%s) - start )) s" >&2

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
design=ihp-sg13g2/ache_gauge_encoder/base

python3 "$root/python/flow_report.py" \
    --corners "$work/reports/$design/6_corner_slack.rpt" \
    --finish  "$work/logs/$design/6_report.json" \
    --route   "$work/logs/$design/5_2_route.json"
