from pathlib import Path

import numpy as np
import pytest

from cavpa_meas import MeasurementError
from cavpa_meas.coupling import check, read_subcircuits, spice_number, winding_coupling

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def test_spice_numbers():
    assert spice_number("0.667n") == pytest.approx(0.667e-9)
    assert spice_number("2nH") == pytest.approx(2e-9)
    assert spice_number("1.5e-9") == pytest.approx(1.5e-9)
    assert spice_number("1MEG") == pytest.approx(1e6)
    assert spice_number("1m") == pytest.approx(1e-3)
    assert spice_number("0.75") == pytest.approx(0.75)
    for text in ("{lp}", "0,75", "n1", ""):
        with pytest.raises(ValueError):
            spice_number(text)


def test_uncoupled_primaries_are_not_passive():
    # Unit windings: the least eigenvalue is 1 - 0.75 sqrt(2) nH
    (verdict,) = check(CASES / "three_winding_k000.sp")
    assert verdict.windings == 3
    assert not verdict.passive
    assert verdict.least_eigenvalue == pytest.approx((1 - 0.75 * np.sqrt(2)) * 1e-9, rel=1e-9)


def test_primaries_coupled_half_are_passive():
    # Symmetric part [[1.5, 0.75 sqrt(2)], [0.75 sqrt(2), 1]] gives (2.5 - sqrt(4.75)) / 2 nH
    (verdict,) = check(CASES / "three_winding_k050.sp")
    assert verdict.passive
    assert verdict.least_eigenvalue == pytest.approx((2.5 - np.sqrt(4.75)) / 2 * 1e-9, rel=1e-9)


def test_garbled_coupling_fails():
    with pytest.raises(MeasurementError, match="not a number: 0,75"):
        check(CASES / "three_winding_garbled.sp")


@pytest.mark.parametrize("card, message", [
    ("K3 L2 LS", "expected"),
    ("K3 L2 LX 0.75", "not defined"),
    ("K3 L1 LS 0.75 extra", "expected"),
    ("K3 L2 L2 0.75", "self-couples"),
    ("K3 L2 LS 0.5", "repeats"),
    ("L3 P3 VSS {lp}", "not a number"),
    ("L3 P3 VSS -1n", "not a positive"),
])
def test_unreadable_card_fails(tmp_path, card, message):
    text = (CASES / "three_winding_k050.sp").read_text()
    text = text.replace(".ends", card + "\n.ends")
    (tmp_path / "case.sp").write_text(text)
    with pytest.raises(MeasurementError, match=message):
        check(tmp_path / "case.sp")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        check(tmp_path / "none.sp")


@pytest.mark.parametrize("name", ["cavpa_comb.sp", "cavpa_balun.sp", "cavpa_drv.sp"])
def test_project_transformers_are_passive(name):
    verdicts = check(ROOT / "spice" / name)
    assert verdicts
    for verdict in verdicts:
        assert verdict.passive, (verdict.subcircuit, verdict.least_eigenvalue)


# WHOLE-WINDING COUPLING OF THE PROJECT'S TRANSFORMERS
TRANSFORMERS = [
    ("cavpa_balun.sp", {"primary": ["LP"], "secondary": ["LSA", "LSB"]},
     {("primary", "secondary"): 0.75}),
    ("cavpa_drv.sp", {"primary": ["LPA", "LPB"], "secondary": ["LSA", "LSB"]},
     {("primary", "secondary"): 0.75}),
    ("cavpa_comb.sp", {"primary 1": ["L1A", "L1B"], "primary 2": ["L2A", "L2B"], "secondary": ["LS"]},
     {("primary 1", "primary 2"): 0.5, ("primary 1", "secondary"): 0.75,
      ("primary 2", "secondary"): 0.75}),
]


@pytest.mark.parametrize("name, groups, expected", TRANSFORMERS, ids=[entry[0] for entry in TRANSFORMERS])
def test_whole_winding_coupling(name, groups, expected):
    (windings,) = read_subcircuits(ROOT / "spice" / name).values()
    coupling = winding_coupling(windings, groups)
    assert set(coupling) == set(expected)
    for pair, k in expected.items():
        assert abs(coupling[pair] - k) <= 0.01, f"{name}: {pair} couple {coupling[pair]:.4f}, not {k}"


def test_whole_winding_coupling_of_split_halves():
    # two halves coupled 0.5 and each 0.65 to the other winding's halves: 4 x 0.65 / 3
    text = (".subckt split A B C D\nL1 A X 1n\nL2 X B 1n\nL3 C Y 1n\nL4 Y D 1n\n"
            "K12 L1 L2 0.5\nK34 L3 L4 0.5\nK13 L1 L3 0.65\nK14 L1 L4 0.65\nK23 L2 L3 0.65\n"
            "K24 L2 L4 0.65\n.ends\n")
    path = CASES / "split_halves_k065.sp"
    assert path.read_text() == text
    (windings,) = read_subcircuits(path).values()
    coupling = winding_coupling(windings, {"one": ["L1", "L2"], "two": ["L3", "L4"]})
    assert coupling[("one", "two")] == pytest.approx(4 * 0.65 / 3)
