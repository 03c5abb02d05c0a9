#!/usr/bin/env bash
set -euo pipefail

if [ $# -lt 1 ] || [ $# -gt 2 ]; then
    echo "usage: $0 PARAMS [CODE]" >&2
    exit 2
fi
params=$(realpath -e "$1") || { echo "run_model: no parameter file $1" >&2; exit 1; }
forced=${2:-}
plusargs=()
if [ -n "$forced" ]; then
    [[ "$forced" =~ ^[0-9]+$ ]] && [ "$forced" -le 31 ] \
        || { echo "run_model: code $forced is not a whole number from 0 to 31" >&2; exit 1; }
    plusargs=("+code=$forced")
fi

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
vvp -n "$work/model_tb.vvp" "+params=$params" "${plusargs[@]}" > "$work/model.log" 2>&1 || status=$?
if [ $status -ne 0 ]; then
    cat "$work/model.log" >&2
    echo "run_model: simulation failed with status $status, see $work" >&2
    exit 1
fi

# FIGURES
# The table has compression levels when it holds more than one drive level.
levels=$(awk '$1 == "drive_dbm" { print $2 }' "$params")
expected="code pout_cal_dbm"
sweeps=""
if [ -n "$forced" ]; then
    expected="$expected fixed_code fixed_pout_cal_dbm"
fi
if [ "${levels:-0}" -gt 1 ]; then
    sweeps="calibrated"
    [ -z "$forced" ] || sweeps="$sweeps fixed"
fi
for name in $expected; do
    if ! grep -Eq "^$name = [-+0-9.eE]+$" "$work/model.log"; then
        cat "$work/model.log" >&2
        echo "run_model: the model printed no $name, see $work" >&2
        exit 1
    fi
done
for name in $sweeps; do
    count=$(grep -Ec "^sweep $name " "$work/model.log" || true)
    if [ "$count" -ne "$levels" ]; then
        cat "$work/model.log" >&2
        echo "run_model: the model printed $count levels of its $name sweep, not $levels, see $work" >&2
        exit 1
    fi
done

kept='^((code|pout_cal_dbm|fixed_code|fixed_pout_cal_dbm) = |sweep )'
grep -v -E "$kept" "$work/model.log" >&2 || true
grep -E "$kept" "$work/model.log"
rm -rf "$work"
