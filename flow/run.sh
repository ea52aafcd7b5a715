#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long
export TMPDIR=/tmp
if [ "${TERM:-dumb}" = dumb ]; then export TERM=xterm; fi

rm -rf "$work"
mkdir -p "$work"
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES=1 finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the stock flow failed, its log is $work/flow.log" >&2
  exit 1
fi

cd "$root"
python3 -m measure.flow "$work" --design sequencer --corners slow,cold,fast
