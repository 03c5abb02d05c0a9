#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: $0 PARAMS" >&2
    exit 2
fi
params=$(realpath -e "$1") || { echo "run_model: no parameter file $1" >&2; exit 1; }

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

# Every run builds in its own folder because corners and samples run at once.
mkdir -p build/model
work=$(mktemp -d build/model/run.XXXXXX)

iverilog -g2012 -Wall -Wno-timescale -s model_tb -o "$work/model_tb.vvp" \
    model/cavpa_model_pkg.sv model/cavpa_rf_model.sv model/cavpa_det_model.sv \
    model/cavpa_cmp_model.sv model/cavpa_model.sv model/model_tb.sv rtl/cavpa_sar.sv \
    > "$work/compile.log" 2>&1 || { cat "$work/compile.log" >&2; echo "run_model: compile failed, see $work" >&2; exit 1; }

status=0
vvp -n "$work/model_tb.vvp" "+params=$params" > "$work/model.log" 2>&1 || status=$?
if [ $status -ne 0 ]; then
    cat "$work/model.log" >&2
    echo "run_model: simulation failed with status $status, see $work" >&2
    exit 1
fi

# FIGURES
# The table has compression levels when it holds more than one drive level.
levels=$(awk '$1 == "drive_dbm" { print $2 }' "$params")
expected="code pout_cal_dbm"
if [ "${levels:-0}" -gt 1 ]; then
    expected="$expected op1db_dbm"
fi
for name in $expected; do
    if ! grep -Eq "^$name = [-+0-9.eE]+$" "$work/model.log"; then
        cat "$work/model.log" >&2
        echo "run_model: the model printed no $name, see $work" >&2
        exit 1
    fi
done

grep -v -E '^(code|pout_cal_dbm|op1db_dbm) = ' "$work/model.log" >&2 || true
grep -E '^(code|pout_cal_dbm|op1db_dbm) = ' "$work/model.log"
rm -rf "$work"
