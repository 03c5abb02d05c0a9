import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cavpa_meas import MeasurementError
from cavpa_meas.kick import CASES, CODES, MODES, PERIOD, case_name, read_case, ringing

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = Path(__file__).resolve().parent / "cases" / "make_kick_cases.py"

spec = importlib.util.spec_from_file_location("make_kick_cases", GENERATOR)
made = importlib.util.module_from_spec(spec)
spec.loader.exec_module(made)

DECAY_LIMIT = 0.01
GROWTH_LIMIT = 1.0


@pytest.fixture(scope="session")
def records(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kick_cases")
    made.write_cases(folder)
    return folder


def place(folder, records, kind, leave_out=()):
    for code in CODES:
        name = f"floor_code{code}"
        if name not in leave_out:
            shutil.copy(records / f"kick_{name}.dat", folder / f"kick_{name}.dat")
    for node, code in CASES:
        name = case_name(node, code)
        if name not in leave_out:
            shutil.copy(records / f"kick_{kind}.dat", folder / f"kick_{name}.dat")
    return folder


def run_module(folder):
    return subprocess.run([sys.executable, "-m", "cavpa_meas.kick", "--dir", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}


def not_excited(result):
    return [line for line in result.stdout.splitlines() if line.startswith("not excited: ")]


def expected(mode):
    # Equal windows of an exponential envelope differ by exp(-delay / tau) in RMS
    frequency, q = made.RINGS[mode]
    tau = q / (np.pi * frequency)
    return np.exp(-38e-9 / tau), np.exp(-18e-9 / tau)


# KNOWN ANSWERS

def test_decaying_ring_passes(tmp_path, records):
    result = run_module(place(tmp_path, records, "decaying"))
    figures = figures_of(result)
    assert not not_excited(result)
    for node, code in CASES:
        for mode in made.RINGS:
            decay, growth = expected(mode)
            name = f"{case_name(node, code)}_{mode}"
            assert figures[f"{name}_decay"] == pytest.approx(decay, rel=0.03)
            assert figures[f"{name}_growth"] == pytest.approx(growth, rel=0.03)
    assert figures["decay_max"] == pytest.approx(max(expected(mode)[0] for mode in made.RINGS),
                                                 rel=0.03)
    assert figures["decay_max"] <= DECAY_LIMIT
    assert figures["growth_max"] <= GROWTH_LIMIT


def test_growing_ring_fails_decay_and_growth(tmp_path, records):
    place(tmp_path, records, "decaying")
    shutil.copy(records / "kick_growing.dat", tmp_path / "kick_d1p_code31.dat")
    figures = figures_of(run_module(tmp_path))
    assert figures["growth_max"] > GROWTH_LIMIT
    assert figures["growth_max"] == figures["d1p_code31_differential_growth"]
    assert figures["decay_max"] > DECAY_LIMIT
    assert figures["decay_max"] == figures["d1p_code31_differential_decay"]
    assert figures["gp_code31_differential_growth"] == pytest.approx(
        expected("differential")[1], rel=0.03)


def test_growth_from_far_below_the_reference_fails(tmp_path, records):
    place(tmp_path, records, "settled")
    shutil.copy(records / "kick_creeping.dat", tmp_path / "kick_gp_code0.dat")
    figures = figures_of(run_module(tmp_path))
    assert figures["growth_max"] == figures["gp_code0_differential_growth"]
    assert figures["growth_max"] == pytest.approx(np.exp(18e-9 * np.pi * 2.3e9 / 200), rel=0.05)
    assert figures["decay_max"] <= DECAY_LIMIT


def test_noise_in_the_late_and_middle_windows_passes(tmp_path, records):
    result = run_module(place(tmp_path, records, "settled"))
    figures = figures_of(result)
    assert not not_excited(result)
    for node, code in CASES:
        for mode in MODES:
            name = f"{case_name(node, code)}_{mode}"
            # Late against middle alone would fail here
            assert figures[f"{name}_late_uv"] > 1.5 * figures[f"{name}_middle_uv"]
    assert figures["growth_max"] < 0.5
    assert figures["decay_max"] < 1e-4


def test_mode_excited_by_the_other_case_passes(tmp_path, records):
    place(tmp_path, records, "decaying")
    for code in CODES:
        shutil.copy(records / "kick_symmetric.dat", tmp_path / f"kick_gp_code{code}.dat")
    result = run_module(tmp_path)
    figures = figures_of(result)
    lines = not_excited(result)
    assert [line.split(",")[0] for line in lines] == [
        "not excited: gp_code0 odd mode", "not excited: gp_code31 odd mode"]
    for code in CODES:
        assert figures[f"gp_code{code}_odd_excitation"] < 10
        assert f"gp_code{code}_odd_decay" not in figures
        assert f"gp_code{code}_odd_growth" not in figures
        assert f"d1p_code{code}_odd_decay" in figures
    assert figures["decay_max"] <= DECAY_LIMIT
    assert figures["growth_max"] <= GROWTH_LIMIT


def test_slow_settle_is_removed(tmp_path, records):
    figures = figures_of(run_module(place(tmp_path, records, "settling")))
    for mode in made.RINGS:
        decay, growth = expected(mode)
        assert figures[f"gp_code0_{mode}_decay"] == pytest.approx(decay, rel=0.05)
        assert figures[f"gp_code0_{mode}_growth"] == pytest.approx(growth, rel=0.05)
    assert figures["decay_max"] <= DECAY_LIMIT
    assert figures["growth_max"] <= GROWTH_LIMIT


def test_moving_average_keeps_the_carrier_and_drops_a_settle():
    time = np.arange(0, 56e-9, 5e-12)
    carrier = 1e-3 * np.sin(2 * np.pi * time / PERIOD)
    settle = 20e-3 * np.exp(-time / 15e-9)
    after, residual = ringing(time, carrier)
    assert np.max(np.abs(residual - 1e-3 * np.sin(2 * np.pi * (after + 5e-9) / PERIOD))) < 2e-6
    after, residual = ringing(time, settle)
    assert np.max(np.abs(residual)) < 20e-3 * 1e-4


# FAILURES

def test_mode_excited_by_no_case_fails(tmp_path, records):
    result = run_module(place(tmp_path, records, "symmetric"))
    assert result.returncode == 1
    assert "odd mode: no case excites it at code 0" in result.stderr
    assert " = " not in result.stdout


def test_missing_floor_fails(tmp_path, records):
    place(tmp_path, records, "decaying", leave_out=("floor_code31",))
    result = run_module(tmp_path)
    assert result.returncode == 1
    assert "kick_floor_code31.dat: no such file" in result.stderr
    assert " = " not in result.stdout


def test_zero_floor_fails(tmp_path, records):
    place(tmp_path, records, "decaying")
    time = np.arange(0, made.END, made.STEP)
    made.write_record(tmp_path / "kick_floor_code0.dat", time,
                      made.drains(0 * time, 0 * time, 0 * time))
    result = run_module(tmp_path)
    assert result.returncode == 1
    assert "floor_code0, differential mode: the floor is exactly zero" in result.stderr


def test_missing_file_fails(tmp_path, records):
    place(tmp_path, records, "decaying", leave_out=("gp_code31",))
    result = run_module(tmp_path)
    assert result.returncode == 1
    assert "kick_gp_code31.dat: no such file" in result.stderr
    assert " = " not in result.stdout


def test_short_record_fails(tmp_path, records):
    place(tmp_path, records, "decaying")
    shutil.copy(records / "kick_short.dat", tmp_path / "kick_d1p_code0.dat")
    result = run_module(tmp_path)
    assert result.returncode == 1
    assert "kick_d1p_code0.dat: the record spans 0 to 45 ns" in result.stderr
    assert " = " not in result.stdout


def test_garbled_line_fails(tmp_path, records):
    place(tmp_path, records, "decaying")
    lines = (records / "kick_decaying.dat").read_text().splitlines()
    lines[3000] = lines[3000][:30] + " x" + lines[3000][32:]
    (tmp_path / "kick_gp_code0.dat").write_text("\n".join(lines) + "\n")
    result = run_module(tmp_path)
    assert result.returncode == 1
    assert "unreadable row" in result.stderr


def test_coarse_step_fails(tmp_path, records):
    columns = read_case(records / "kick_decaying.dat")
    coarse = slice(None, None, 4)
    made.write_record(tmp_path / "coarse.dat", columns["time"][coarse],
                      {name: columns[name][coarse] for name in ("d1p", "d1n", "d2p", "d2n")})
    with pytest.raises(MeasurementError, match="time step of 32.0 ps"):
        read_case(tmp_path / "coarse.dat")


def test_drift_before_the_kick_fails(tmp_path, records):
    columns = read_case(records / "kick_decaying.dat")
    drains = {name: columns[name] for name in ("d1p", "d1n", "d2p", "d2n")}
    drains["d2n"] = drains["d2n"] + 1e-3 * np.exp(-columns["time"] / 1e-9)
    made.write_record(tmp_path / "drift.dat", columns["time"], drains)
    with pytest.raises(MeasurementError, match="d2n moves by 0.993 mV before the kick"):
        read_case(tmp_path / "drift.dat")


def test_mode_without_ringing_fails(tmp_path, records):
    place(tmp_path, records, "decaying")
    time = np.arange(0, made.END, made.STEP)
    flat = made.drains(made.ring(time, *made.RINGS["differential"]), 0 * time, 0 * time)
    for node, code in CASES:
        made.write_record(tmp_path / f"kick_{case_name(node, code)}.dat", time, flat)
    result = run_module(tmp_path)
    assert result.returncode == 1
    assert "gp_code0, odd mode: no ringing" in result.stderr
