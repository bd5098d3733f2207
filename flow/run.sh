#!/usr/bin/env bash
# usage: flow/run.sh [WORK_DIR]   routes corr_trim and prints its violations and slack
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(realpath -m "${1:-$root/build/flow}")"
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
platform="$FLOW_HOME/platforms/ihp-sg13g2"
results="$work/results/ihp-sg13g2/corr_trim/base"
reports="$work/reports/ihp-sg13g2/corr_trim/base"

# a stale report must never stand in for this run's
rm -rf "$work"
mkdir -p "$work"

# a fixed thread count, so the route and its slack are the same on every machine
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
  > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; exit 1; }

# The deck's global density rules are left out because they judge a whole die's fill,
# which the chip gets at its top level. Activ and GatPoly density can't be met in a block.
klayout -b -rd in_gds="$results/6_final.gds" -rd report_file="$reports/6_drc.lyrdb" \
  -rd densityRules=false -r "$platform/drc/sg13g2_minimal.lydrc" \
  > "$work/drc.log" 2>&1 || { tail -n 40 "$work/drc.log" >&2; exit 1; }

cd "$root"
python3 -m measure.flow_reports "$work"
