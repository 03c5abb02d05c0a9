#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
build=build/logic
mkdir -p "$build"

model_sources="model/cavpa_model_pkg.sv model/cavpa_rf_model.sv model/cavpa_det_model.sv
    model/cavpa_cmp_model.sv model/cavpa_model.sv"

fail() {
    echo "run_logic: $1" >&2
    exit 1
}

# Compiles and runs one bench, and prints the value of its figure.
run_bench() {
    local bench=$1 figure=$2 sources=$3 plusargs=$4
    local log=$build/$bench.log
    rm -f "$build/$bench.vvp" "$log"
    iverilog -g2012 -Wall -Wno-timescale -I tests/logic -s "$bench" -o "$build/$bench.vvp" \
        $sources tests/logic/$bench.sv > "$build/$bench.compile.log" 2>&1 \
        || { cat "$build/$bench.compile.log" >&2; fail "$bench does not compile"; }
    local status=0
    vvp -n "$build/$bench.vvp" $plusargs > "$log" 2>&1 || status=$?
    [ $status -eq 0 ] || { tail -n 20 "$log" >&2; fail "$bench stopped with status $status, see $log"; }

    local value
    value=$(tail -n 1 "$log" | sed -n -E "s/^$figure = ([0-9]+)$/\1/p")
    [ -n "$value" ] || { tail -n 20 "$log" >&2; fail "$bench printed no $figure as its last line, see $log"; }
    grep '^FAIL' "$log" | head -n 20 >&2 || true
    echo "$value"
}

failures=$(run_bench logic_tb failures "$model_sources rtl/cavpa_sar.sv" \
    "+params=tests/cases/model_tt.par +cases=tests/cases")
checks=$(sed -n -E 's/^checks = ([0-9]+)$/\1/p' "$build/logic_tb.log")
[ -n "$checks" ] && [ "$checks" -gt 0 ] || fail "logic_tb made no checks"
echo "logic_tb: $checks checks, $failures failed" >&2

unknowns=$(run_bench reset_x_tb reset_unknowns "rtl/cavpa_sar.sv" "")
samples=$(sed -n -E 's/^samples = ([0-9]+)$/\1/p' "$build/reset_x_tb.log")
[ -n "$samples" ] && [ "$samples" -gt 0 ] || fail "reset_x_tb took no samples"
echo "reset_x_tb: $samples samples of CODE and DONE" >&2

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
