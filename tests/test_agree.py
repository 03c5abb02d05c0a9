import numpy as np
import pytest

from cavpa_meas import MeasurementError
from cavpa_meas.agree import measure_loop, subcircuit
from cavpa_meas.model import read_figures

F0 = 2.44e9
VCORE = 1.2


def write_loop(path, amplitude=1.148, code=17, done_at=1.07e-6, stop=1.15e-6, middle_bit=None):
    time = np.arange(0.95e-6, stop, 4e-12)
    columns = {"time": time, "rfout": amplitude * np.sin(2 * np.pi * F0 * time),
               "done": np.where(time > done_at, VCORE, 0.0), "vcore": np.full_like(time, VCORE)}
    for bit, name in enumerate(("code4", "code3", "code2", "code1", "code0")):
        level = VCORE * ((code >> (4 - bit)) & 1)
        columns[name] = np.full_like(time, VCORE / 2 if name == middle_bit else level)
    names = list(columns)
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.column_stack([columns[name] for name in names]))
    return path


def test_loop_output_and_code(tmp_path):
    pout, code = measure_loop(write_loop(tmp_path / "loop.dat"))
    assert pout == pytest.approx(10 * np.log10(1.148**2 / 100 / 1e-3), abs=0.01)
    assert code == 17


def test_loop_output_doubles_with_amplitude(tmp_path):
    low, _ = measure_loop(write_loop(tmp_path / "low.dat", amplitude=0.5))
    high, _ = measure_loop(write_loop(tmp_path / "high.dat", amplitude=1.0))
    assert high - low == pytest.approx(6.02, abs=0.01)


def test_loop_code_bit_order(tmp_path):
    _, code = measure_loop(write_loop(tmp_path / "loop.dat", code=0b00110))
    assert code == 6


def test_loop_without_done_fails(tmp_path):
    with pytest.raises(MeasurementError, match="DONE"):
        measure_loop(write_loop(tmp_path / "loop.dat", done_at=2e-6))


def test_loop_window_past_data_fails(tmp_path):
    with pytest.raises(MeasurementError, match="before the calibrated window ends"):
        measure_loop(write_loop(tmp_path / "loop.dat", done_at=1.14e-6))


def test_loop_undecided_bit_fails(tmp_path):
    with pytest.raises(MeasurementError, match="code2"):
        measure_loop(write_loop(tmp_path / "loop.dat", middle_bit="code2"))


def test_loop_missing_column_fails(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text("time rfout\n0 0\n1 1\n")
    with pytest.raises(MeasurementError, match="missing column"):
        measure_loop(path)


def test_figures_read():
    figures = read_figures("code = 17\nnoise line\npout_cal_dbm = 11.12\n", "model")
    assert figures == {"code": 17.0, "pout_cal_dbm": 11.12}


def test_figures_garbled_fail():
    with pytest.raises(MeasurementError, match="not a number"):
        read_figures("pout_cal_dbm = nan-ish\n", "model")


def test_figures_repeated_fail():
    with pytest.raises(MeasurementError, match="twice"):
        read_figures("code = 17\ncode = 18\n", "model")


def test_subcircuit_taken_whole(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt sg13g2_buf_1 X A VDD VSS\nXN0 X A VSS VSS n\n.ends\n"
                       ".subckt sg13g2_buf_2 X A VDD VSS\nXN1 X A VSS VSS n\n.ends\n")
    text = subcircuit(library, "sg13g2_buf_2")
    assert text.startswith(".subckt sg13g2_buf_2") and "XN1" in text and "XN0" not in text


def test_subcircuit_missing_fails(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
    with pytest.raises(MeasurementError, match="no subcircuit"):
        subcircuit(library, "sg13g2_buf_2")
