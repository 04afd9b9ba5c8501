#!/usr/bin/env bash
# ============================================================================
# run.sh   Counter through the stock flow, then corner timing
# ============================================================================
# Usage: flow/run.sh [work folder], default build/flow. The folder is emptied
# first, so every run starts from the RTL.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")

for tool in make yosys openroad klayout; do
    command -v "$tool" >/dev/null || { echo "error: $tool not found" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "error: FLOW_HOME is not set to the flow" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "error: PDK_ROOT is not set" >&2; exit 1; }

case "$work" in
    / | "$root" | "$root/flow" | "$HOME") echo "error: refusing to empty $work" >&2; exit 1 ;;
esac
rm -rf "$work"
mkdir -p "$work"

# Stock flow, RTL to routed and filled layout
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        MINROC_ROOT="$root" finish >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "error: flow failed, see $work/flow.log" >&2
    exit 1
fi

# Sign-off timing at both corners
export MINROC_ROOT="$root"
export MINROC_RESULTS="$work/results/sky130hd/minroc_counter/base"
export MINROC_REPORTS="$work/reports/sky130hd/minroc_counter/base"
export MINROC_LOGS="$work/logs/sky130hd/minroc_counter/base"
openroad -no_init -no_splash -threads 2 -exit "$root/flow/sta.tcl" 2>&1 | tee "$work/sta.log"
