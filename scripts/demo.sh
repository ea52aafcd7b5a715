#!/usr/bin/env bash
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/signoff/demo
log=$out/spec/demo/tt/run.log
cd "$root"

# RUN
# signoff writes ngspice's output line by line, so the log is followed while the run goes on.
rm -rf "$out"
signoff sim signoff/sukdrive.toml demo --corner tt -j 1 --out "$out" > "$out.log" 2>&1 &
run=$!
while kill -0 "$run" 2>/dev/null && [ ! -f "$log" ]; do sleep 1; done
tail -n +1 -f --pid="$run" "$log" 2>/dev/null | grep --line-buffered '^access '
wait "$run"
status=$?

# RESULT
cat "$out.log"
exit $status
