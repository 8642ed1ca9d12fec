#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
work="$out/orfs"
corners="slow fast"

# Start from an empty folder, because make would reuse stale stages.
rm -rf "$work"
mkdir -p "$work"

start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
    > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "trim engine flow failed, log in $work/flow.log" >&2
  exit 1
fi
echo "trim engine flow took $(( $(date +%s) - start )) s" >&2

variant="ihp-sg13g2/trim_engine/base"
python3 "$root/measure/flow.py" "$work/reports/$variant" "$work/logs/$variant" $corners
