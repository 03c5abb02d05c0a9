import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cavpa_meas import MeasurementError
from cavpa_meas.pa_cal import measure

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1 / 2.44e9

# Known answers of the made-up run (see conftest.py)
KNOWN = {
    "pout_uncal_dbm": (10 * np.log10(0.5**2 / 100 * 1e3), 0.03),   # 0.5 V into 50 ohm
    "pout_dbm": (10.0, 0.03),                                       # 1.0 V into 50 ohm
    "gain_db": (20 * np.log10(0.2 / 0.01) + 10 * np.log10(400 / 100), 0.03),
    "pae_pct": (100 * (10.0 - 0.025) / 62.5, 0.1),
    "pdc_mw": (62.5, 0.05),
    "vds_lv_peak_v": (1.1, 0.005),
    "vds_hv_peak_v": (2.5, 0.005),
    "h2_dbc": (-40.0, 0.15),
    "expansion_db": (26.02 - 32.04, 0.05),                          # compresses 6 dB
}


def check_known(figures, done_ns):
    for name, (value, tolerance) in KNOWN.items():
        assert figures[name] == pytest.approx(value, abs=tolerance), name
    assert figures["code"] == 22
    assert figures["done_ns"] == pytest.approx(done_ns, abs=0.01)


def run_module(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "cavpa_meas.pa_cal", *arguments], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=120)


def parse(stdout):
    figures = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = int(value) if name == "code" else float(value)
    return figures


# KNOWN ANSWERS

def test_known_answers(short_run, wrdata):
    figures, notes = measure(wrdata(short_run.columns()), **short_run.options())
    check_known(figures, 52.7)
    assert "worst vds_lv_peak from column vds_lv_xpa_m1" in notes
    assert "worst vds_hv_peak from column vds_hv_xdrv_m7" in notes


def test_command_with_default_options(default_run, wrdata):
    path = wrdata(default_run.columns())
    env = dict(os.environ, SIGNOFF_DIR=str(path.parent))
    result = run_module(env=env)
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    check_known(figures, 190.7)
    assert set(figures) == set(KNOWN) | {"code", "done_ns"}


def test_column_order_does_not_matter(short_run, wrdata):
    columns = short_run.columns()
    shuffled = dict(reversed(list(columns.items())))
    shuffled = {"time": shuffled.pop("time"), **shuffled}
    figures, _notes = measure(wrdata(shuffled), **short_run.options())
    check_known(figures, 52.7)


def test_done_edge_moves_the_window(make_run, wrdata):
    run = make_run(done=58.1)
    figures, _notes = measure(wrdata(run.columns()), **run.options())
    check_known(figures, 58.1)


# WORST DEVICE

@pytest.mark.parametrize("reverse", [False, True])
def test_vds_peaks_in_both_orders(short_run, wrdata, reverse):
    columns = short_run.columns()
    columns["vds_lv_xdrv_m3"] = columns["vds_lv_xdrv_m3"] * 2.0    # 0.8 + 0.6 cos: 1.4 V
    columns["vds_hv_xdrv_m7"] = columns["vds_hv_xdrv_m7"] * 0.5    # down to -1.25 V
    if reverse:
        columns = {"time": columns.pop("time"), **dict(reversed(list(columns.items())))}
    figures, notes = measure(wrdata(columns), **short_run.options())
    assert figures["vds_lv_peak_v"] == pytest.approx(1.4, abs=0.005)
    assert figures["vds_hv_peak_v"] == pytest.approx(2.2, abs=0.005)
    assert "worst vds_lv_peak from column vds_lv_xdrv_m3" in notes
    assert "worst vds_hv_peak from column vds_hv_xpa_m5" in notes


# EDGES AND SIGNS

def test_swapped_rstn_and_done_fails(short_run, wrdata):
    columns = short_run.columns()
    columns["rstn"], columns["done"] = columns["done"], columns["rstn"]
    with pytest.raises(MeasurementError, match="DONE never rises"):
        measure(wrdata(columns), **short_run.options())


@pytest.mark.parametrize("name", ["rstn", "done"])
def test_falling_edge_is_not_taken(short_run, wrdata, name):
    columns = short_run.columns()
    columns[name] = columns["vcore"] - columns[name]
    with pytest.raises(MeasurementError, match="never rises"):
        measure(wrdata(columns), **short_run.options())


def test_negative_supply_current_fails(short_run, wrdata):
    columns = short_run.columns()
    columns["ipa"] = -columns["ipa"]
    with pytest.raises(MeasurementError, match="DC power"):
        measure(wrdata(columns), **short_run.options())


def test_core_current_adds_to_dc_power(short_run, wrdata):
    columns = short_run.columns()
    columns["icore"] = -columns["icore"]
    figures, _notes = measure(wrdata(columns), **short_run.options())
    assert figures["pdc_mw"] == pytest.approx(62.5 - 2 * 2.4, abs=0.05)


def test_code_change_inside_window_fails(short_run, wrdata):
    columns = short_run.columns()
    timeline = short_run.timeline
    middle = (timeline["done"] + timeline["settle"]) * 1e-9 + 10 * PERIOD
    columns["code1"] = np.where(columns["time"] > middle, 0.0, columns["code1"])
    with pytest.raises(MeasurementError, match="code changes after the calibration"):
        measure(wrdata(columns), **short_run.options())


@pytest.mark.parametrize("name", ["code0", "done"])
def test_change_after_the_window_fails(short_run, wrdata, name):
    # Code and DONE must hold through the small-signal window too
    columns = short_run.columns()
    late = (short_run.timeline["step"] + 25) * 1e-9
    flipped = columns["vcore"] - columns[name]
    columns[name] = np.where(columns["time"] > late, flipped, columns[name])
    with pytest.raises(MeasurementError, match="after the calibration"):
        measure(wrdata(columns), **short_run.options())


# PLACEMENT OF THE WINDOWS

def test_drive_step_before_window_end_fails(make_run, wrdata):
    run = make_run(step=78.0)
    with pytest.raises(MeasurementError, match="before the calibrated window ends"):
        measure(wrdata(run.columns()), **run.options())


def test_missing_drive_step_fails(short_run, wrdata):
    columns = short_run.columns()
    columns["rfsrc"] = 0.1 * np.cos(2 * np.pi * columns["time"] / PERIOD)
    with pytest.raises(MeasurementError, match="no drive step"):
        measure(wrdata(columns), **short_run.options())


def test_rstn_before_start_up_fails(make_run, wrdata):
    run = make_run(rstn=25.0)
    with pytest.raises(MeasurementError, match="too early"):
        measure(wrdata(run.columns()), **run.options())


@pytest.mark.parametrize("end_ns", [78.0, 115.0])
def test_data_ending_inside_a_window_fails(short_run, wrdata, end_ns):
    keep = short_run.time <= end_ns * 1e-9
    columns = {name: values[keep] for name, values in short_run.columns().items()}
    with pytest.raises(MeasurementError, match="before the .* window ends"):
        measure(wrdata(columns), **short_run.options())


# BAD INPUT

@pytest.mark.parametrize("name", ["rfout", "rfsrc", "done", "code2", "ipa", "vcore"])
def test_missing_column_fails(short_run, wrdata, name):
    columns = short_run.columns()
    del columns[name]
    with pytest.raises(MeasurementError, match=f"missing column.*{name}"):
        measure(wrdata(columns), **short_run.options())


@pytest.mark.parametrize("family", ["vds_lv_", "vds_hv_"])
def test_missing_vds_family_fails(short_run, wrdata, family):
    columns = {name: values for name, values in short_run.columns().items()
               if not name.startswith(family)}
    with pytest.raises(MeasurementError, match=f"no {family}"):
        measure(wrdata(columns), **short_run.options())


def garble(path, how):
    lines = path.read_text().splitlines()
    if how == "word":
        lines[100] = lines[100].replace("e-", "x-", 1)
    elif how == "short row":
        lines[100] = " ".join(lines[100].split()[:-1])
    elif how == "nan":
        fields = lines[100].split()
        fields[1] = "nan"
        lines[100] = " ".join(fields)
    elif how == "no header":
        lines = lines[1:]
    elif how == "header only":
        lines = lines[:1]
    elif how == "empty":
        lines = []
    elif how == "time backwards":
        lines[100], lines[101] = lines[101], lines[100]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("how", ["word", "short row", "nan", "no header", "header only",
                                 "empty", "time backwards"])
def test_garbled_file_fails(short_run, wrdata, how):
    path = garble(wrdata(short_run.columns()), how)
    with pytest.raises(MeasurementError):
        measure(path, **short_run.options())


def test_missing_file_exits_non_zero(tmp_path):
    result = run_module("--dir", str(tmp_path))
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert " = " not in result.stdout


def test_garbled_file_exits_non_zero(short_run, wrdata):
    path = garble(wrdata(short_run.columns()), "word")
    result = run_module("--dir", str(path.parent), "--periods", "20")
    assert result.returncode != 0
    assert "unreadable row" in result.stderr


def test_node_voltage_headers_are_read_by_node_name(short_run, wrdata):
    # wrdata heads a node voltage v(name) unless the deck renames it with let
    columns = {f"v({name})" if name in ("rfout", "rstn", "done", "code3") else name: values
               for name, values in short_run.columns().items()}
    figures, _notes = measure(wrdata(columns), **short_run.options())
    check_known(figures, 52.7)


# POWER-STAGE HEADROOM

def test_power_stage_lv_drain_minimum(short_run, wrdata):
    columns = short_run.columns()
    columns["vds_lv_pa_1p"] = columns.pop("vds_lv_xpa_m1")      # 0.6 + 0.5 cos: down to 0.1 V
    columns["vds_lv_pa_1n"] = columns["vds_lv_pa_1p"] + 0.05
    figures, _notes = measure(wrdata(columns), **short_run.options())
    assert figures["pa_lv_drain_min_v"] == pytest.approx(0.1, abs=0.005)


def test_no_power_stage_column_gives_no_headroom(short_run, wrdata):
    figures, notes = measure(wrdata(short_run.columns()), **short_run.options())
    assert "pa_lv_drain_min_v" not in figures
    assert "no vds_lv_pa_* column, so pa_lv_drain_min_v is not measured" in notes
