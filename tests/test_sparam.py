import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cavpa_meas import MeasurementError
from cavpa_meas.sparam import load, stability

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# The made-up cases set S11 = a, S22 = 0 and S12 S21 = p, so K = (1 - a^2 + p^2) / (2 p)
# and |delta| = p. Both carry a worse point at 0.05 and 12 GHz, outside the band.
K_WORST = (1 - 0.6**2 + 0.5**2) / (2 * 0.5)     # 0.89 at 2.44 GHz, |delta| 0.5 there
DELTA_WORST = 0.7                               # at 5 GHz, K = 1.0 there


def place(folder, files):
    for code, name in files.items():
        shutil.copy(CASES / name, folder / f"sparam_code{code}.s2p")
    return folder


def run_module(*arguments):
    return subprocess.run([sys.executable, "-m", "cavpa_meas.sparam", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_ngspice_series_resistor():
    # A lone series element has K = 1 exactly, and 50 ohm in 50 ohm has |delta| = 1/3
    network = load(CASES / "wrs2p_series50.s2p")
    assert network.f[0] == pytest.approx(0.1e9)
    assert network.f[-1] == pytest.approx(10e9)
    figures = stability({0: network})
    assert figures["k_min"] == pytest.approx(1.0, abs=1e-5)
    assert figures["delta_max"] == pytest.approx(1 / 3, abs=1e-5)


@pytest.mark.parametrize("order", ["0,8", "8,0"])
@pytest.mark.parametrize("k_code, delta_code", [(0, 8), (8, 0)])
def test_worst_code_and_frequency(tmp_path, order, k_code, delta_code):
    place(tmp_path, {k_code: "sparam_k_worst.s2p", delta_code: "sparam_delta_worst.s2p"})
    result = run_module("--codes", order, "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["k_min"]) == pytest.approx(K_WORST, abs=1e-4)
    assert int(figures["k_min_code"]) == k_code
    assert float(figures["k_min_ghz"]) == pytest.approx(2.44)
    assert float(figures["delta_max"]) == pytest.approx(DELTA_WORST, abs=1e-4)
    assert int(figures["delta_max_code"]) == delta_code
    assert float(figures["delta_max_ghz"]) == pytest.approx(5.0)


def test_rollett_k_against_its_definition():
    network = load(CASES / "sparam_delta_worst.s2p")
    s = network.s
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    k = ((1 - abs(s[:, 0, 0])**2 - abs(s[:, 1, 1])**2 + abs(delta)**2)
         / (2 * abs(s[:, 0, 1] * s[:, 1, 0])))
    assert np.allclose(network.stability, k)
    assert stability({3: network})["k_min"] == pytest.approx(1.0, abs=1e-4)


def test_short_span_fails():
    with pytest.raises(MeasurementError, match="spans"):
        load(CASES / "sparam_short_span.s2p")


def test_garbled_file_fails():
    with pytest.raises(MeasurementError, match="unreadable"):
        load(CASES / "sparam_garbled.s2p")


def test_wrong_reference_impedance_fails(tmp_path):
    text = (CASES / "sparam_k_worst.s2p").read_text().replace("R 50", "R 75")
    (tmp_path / "sparam_code0.s2p").write_text(text)
    with pytest.raises(MeasurementError, match="reference impedance"):
        load(tmp_path / "sparam_code0.s2p")


def test_missing_code_exits_non_zero(tmp_path):
    place(tmp_path, {0: "sparam_k_worst.s2p", 8: "sparam_delta_worst.s2p"})
    result = run_module("--codes", "0,8,16", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "sparam_code16.s2p: no such file" in result.stderr
    assert " = " not in result.stdout


def test_garbled_code_exits_non_zero(tmp_path):
    place(tmp_path, {0: "sparam_k_worst.s2p", 8: "sparam_garbled.s2p"})
    result = run_module("--codes", "0,8", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "unreadable" in result.stderr
