#!/usr/bin/env bash
# Trim search at typical, with each step shown as it is decided
set -uo pipefail
out=build/run
mkdir -p build

# start the search
signoff sim signoff/trimosc.toml trim --corner tt --samples 0 --out "$out" > build/run.log 2>&1 &
sim=$!
echo "run: trim search at tt started (about six minutes); the full output goes to build/run.log"

# follow its log until the run ends
tail --pid="$sim" -n +1 -F "$out/spec/trim/tt/command.log" 2>/dev/null \
  | grep --line-buffered -E '^trim_search: (step|probe)' &
follow=$!

wait "$sim"
status=$?
wait "$follow" 2>/dev/null
cat build/run.log
exit "$status"
