#!/usr/bin/env bash
# Trim logic through the stock flow
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
log=$work/flow.log
results=$work/results/ihp-sg13g2/trimosc_trim/base

# check the tools and inputs
for tool in make openroad yosys klayout python3; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME does not hold the stock flow" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "flow: PDK_ROOT does not hold ihp-sg13g2" >&2; exit 1; }
[ -f "$root/rtl/trimosc_trim.sv" ] || { echo "flow: rtl/trimosc_trim.sv is missing" >&2; exit 1; }

# start from an empty work folder
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/timing.log"
: > "$log"

# Run each stage from the work folder, because some steps write into the current folder.
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" TRIMOSC_ROOT="$root" \
        NUM_CORES=2 "$stage") >>"$log" 2>&1; then
    tail -n 30 "$log" >&2
    echo "flow: $stage failed, see $log" >&2
    exit 1
  fi
done

# time the routed layout at each corner
echo "flow: timing"
if ! TRIMOSC_RESULTS="$results" TRIMOSC_SDC="$root/flow/constraint.sdc" \
     openroad -no_init -no_splash -threads 2 -exit "$root/flow/timing.tcl" >"$work/timing.log" 2>&1; then
  tail -n 30 "$work/timing.log" >&2
  echo "flow: timing failed, see $work/timing.log" >&2
  exit 1
fi

python3 "$root/flow/figures.py" "$work/timing.log" "$work"
