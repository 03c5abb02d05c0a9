#!/usr/bin/env bash
set -euo pipefail

FLOW_DIR=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
ROOT=$(cd "$FLOW_DIR/../.." && pwd)
WORK=$ROOT/build/flow
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
NUM_CORES=2

# Yosys's abc hangs where TERM is unset and TMPDIR is long.
export TMPDIR=/tmp

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

# Print the tail of a failed step's log and stop.
run_logged() {
  local log=$1
  shift
  if ! "$@" > "$log" 2>&1; then
    tail -n 30 "$log" >&2
    fail "failed: $* (log $log)"
  fi
}

for tool in make openroad yosys klayout; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done
[[ -f $FLOW_HOME/Makefile ]] || fail "no OpenROAD-flow-scripts in $FLOW_HOME"

# FLOW
rm -rf "$WORK"
mkdir -p "$WORK"
orfs=(make -C "$WORK" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$FLOW_DIR/config.mk"
      WORK_HOME="$WORK" NUM_CORES="$NUM_CORES")
run_logged "$WORK/flow.log" "${orfs[@]}" finish

flow_var() {
  local value
  value=$("${orfs[@]}" -s "print-$1" 2> /dev/null | sed -n "s/^$1: *//p")
  [[ -n ${value// /} ]] || fail "flow variable $1 is empty"
  echo "$value"
}

results=$(flow_var RESULTS_DIR)
odb=$results/6_final.odb
spef=$results/6_final.spef
for file in "$odb" "$spef"; do
  [[ -s $file ]] || fail "missing $file"
done

# VIOLATIONS
run_logged "$WORK/violations.log" env ODB="$odb" \
  DRC_REPORT="$WORK/final_drc.rpt" ANTENNA_REPORT="$WORK/final_antenna.rpt" \
  openroad -exit -no_init -threads "$NUM_CORES" "$FLOW_DIR/violations.tcl"
routing=$(sed -n 's/^routing = \([0-9]\+\)$/\1/p' "$WORK/violations.log")
antenna=$(sed -n 's/^antenna = \([0-9]\+\)$/\1/p' "$WORK/violations.log")
[[ $routing =~ ^[0-9]+$ && $antenna =~ ^[0-9]+$ ]] \
  || fail "no violation counts in $WORK/violations.log"

# SLACK
# Each corner is timed in its own session with only its own Liberty loaded.
declare -A slack
for corner in slow fast; do
  libs=$(flow_var "${corner^^}_LIB_FILES")
  run_logged "$WORK/slack_$corner.log" env CORNER="$corner" LIB_FILES="$libs" \
    ODB="$odb" SPEF="$spef" SDC="$FLOW_DIR/cavpa_sar.sdc" \
    openroad -exit -no_init -threads 1 "$FLOW_DIR/slack.tcl"
  slack[$corner]=$(sed -n "s/^slack_${corner}_ns = \(-\?[0-9]\+\.[0-9]\+\)$/\1/p" \
    "$WORK/slack_$corner.log")
  [[ -n ${slack[$corner]} ]] || fail "no slack in $WORK/slack_$corner.log"
done

echo "violations = $((routing + antenna))"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
