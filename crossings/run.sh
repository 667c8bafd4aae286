#!/usr/bin/env bash
# Corner crossings of the block benches
set -uo pipefail
cd "$(dirname "$0")/.."

config=crossings/trimosc_crossings.toml
logs=build/crossings
crossings="slow_cold fast_hot_low ss_low_rc ff_high_rc sf fs"
passive_crossings="ss_low_rc ff_high_rc"

mkdir -p "$logs"
rm -f "$logs"/*.log "$logs"/stopped
signoff validate "$config" || exit 1

# run one bench at one crossing and keep its output
simulate() {
  local bench=$1 corner=$2
  echo "crossings: $bench at $corner"
  local log="$logs/$bench.$corner.log"
  if signoff sim "$config" "$bench" --corner "$corner" > "$log" 2>&1; then
    return
  fi
  if grep -q "^row .*, missed " "$log"; then
    echo "crossings: $bench at $corner missed a row"
  else
    echo "crossings: $bench at $corner stopped, see $log"
    echo "$bench $corner" >> "$logs/stopped"
  fi
}

# Each bench keeps one run folder, so two runs of the same bench never overlap.
# The comparator bench alone takes about as long as all the others.
first_queue() {
  for corner in $crossings; do simulate comp_delay "$corner"; done
}
second_queue() {
  for bench in bias_startup dac phase_delay core_leak; do
    for corner in $crossings; do simulate "$bench" "$corner"; done
  done
  for corner in $passive_crossings; do simulate span "$corner"; done
  simulate line ff_high_rc
}

# run both queues, two simulations at a time
first_queue &
second_queue &
wait

# print every judged row, and fail on a stopped run or a missed row
echo "crossings: rows"
grep -h "^row " "$logs"/*.log | tee "$logs/rows.txt"
status=0
if [ -s "$logs/stopped" ]; then
  echo "crossings: runs that stopped:"
  cat "$logs/stopped"
  status=1
fi
if grep -v ", met " "$logs/rows.txt" | grep -q .; then
  echo "crossings: rows missed:"
  grep -v ", met " "$logs/rows.txt"
  status=1
fi
exit $status
