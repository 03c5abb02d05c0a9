import numpy as np
import pytest

from cavpa_meas import MeasurementError
from cavpa_meas.agree import SWEEP_DBM, loop_op1db, measure_loop, subcircuit
from cavpa_meas.model import ngspice_seconds, read_figures, read_sweeps, simulate
from cavpa_meas.model_params import open_circuit_v

F0 = 2.44e9
VCORE = 1.2
GAIN_DB = {-40.0: 27.0, -20.0: 27.0, -16.0: 27.2, -12.0: 26.5, -9.0: 24.5, -6.0: 22.0}


def output_v(drive_dbm, gain_db):
    return np.sqrt(2 * 50 * 10 ** ((drive_dbm + gain_db - 30) / 10))


def write_loop(path, amplitude=1.148, code=17, done_at=0.6205e-6, stop=0.761e-6, middle_bit=None,
               gains=GAIN_DB, slow_level=None, code_late=None):
    """A loop run from 580 ns: the calibration drive, then the sweep from 690 ns in 14 ns levels."""
    time = np.arange(0.58e-6, stop, 4e-12)
    source = np.full_like(time, open_circuit_v(-16.0))
    load = np.full_like(time, amplitude)
    for index, level in enumerate(SWEEP_DBM):
        start = 0.69e-6 + index * 14e-9
        inside = (time > start + 0.1e-9) & (time <= start + 14.1e-9)
        source[inside] = open_circuit_v(level)
        load[inside] = output_v(level, gains[level])
        if level == slow_level:
            # 1 dB still to come, with a 10 ns time constant
            load[inside] *= 10 ** (-1.0 / 20 * np.exp(-(time[inside] - start) / 10e-9))
    phase = 2 * np.pi * F0 * time
    columns = {"time": time, "rfout": load * np.sin(phase + 0.4), "rfsrc": source * np.sin(phase),
               "done": np.where(time > done_at, VCORE, 0.0), "vcore": np.full_like(time, VCORE)}
    for bit, name in enumerate(("code4", "code3", "code2", "code1", "code0")):
        level = VCORE * ((code >> (4 - bit)) & 1)
        columns[name] = np.full_like(time, VCORE / 2 if name == middle_bit else level)
        if code_late is not None:
            late = VCORE * ((code_late >> (4 - bit)) & 1)
            columns[name] = np.where(time > 0.72e-6, late, columns[name])
    names = list(columns)
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.column_stack([columns[name] for name in names]))
    return path


def test_loop_output_and_code(tmp_path):
    pout, code, _sweep = measure_loop(write_loop(tmp_path / "loop.dat"))
    assert pout == pytest.approx(10 * np.log10(1.148**2 / 100 / 1e-3), abs=0.01)
    assert code == 17


def test_loop_output_doubles_with_amplitude(tmp_path):
    low, _, _ = measure_loop(write_loop(tmp_path / "low.dat", amplitude=0.5))
    high, _, _ = measure_loop(write_loop(tmp_path / "high.dat", amplitude=1.0))
    assert high - low == pytest.approx(6.02, abs=0.01)


def test_loop_code_bit_order(tmp_path):
    _, code, _ = measure_loop(write_loop(tmp_path / "loop.dat", code=0b00110))
    assert code == 6


def test_loop_sweep_reads_each_level(tmp_path):
    amplitude = output_v(-16.0, GAIN_DB[-16.0])
    _, _, sweep = measure_loop(write_loop(tmp_path / "loop.dat", amplitude=amplitude))
    assert [drive for drive, _ in sweep] == sorted(GAIN_DB)
    for drive, output in sweep:
        assert output == pytest.approx(drive + GAIN_DB[drive], abs=0.005)


def test_loop_op1db_known_answer(tmp_path):
    # 26 dB is crossed a quarter of the way from -12 to -9 dBm: 14.5 + 0.25 * 1.0 dBm.
    amplitude = output_v(-16.0, GAIN_DB[-16.0])
    _, _, sweep = measure_loop(write_loop(tmp_path / "loop.dat", amplitude=amplitude))
    assert loop_op1db(sweep) == pytest.approx(14.75, abs=0.01)


def test_loop_unsettled_level_fails(tmp_path):
    with pytest.raises(MeasurementError, match="-9 dBm level has not settled"):
        measure_loop(write_loop(tmp_path / "loop.dat", slow_level=-9.0))


def test_loop_code_moving_in_the_sweep_fails(tmp_path):
    with pytest.raises(MeasurementError, match="changes between"):
        measure_loop(write_loop(tmp_path / "loop.dat", code=17, code_late=18))


def test_loop_without_done_fails(tmp_path):
    with pytest.raises(MeasurementError, match="DONE"):
        measure_loop(write_loop(tmp_path / "loop.dat", done_at=2e-6))


def test_loop_window_past_data_fails(tmp_path):
    with pytest.raises(MeasurementError, match="before the calibrated window ends"):
        measure_loop(write_loop(tmp_path / "loop.dat", done_at=0.72e-6))


def test_loop_sweep_inside_the_window_fails(tmp_path):
    with pytest.raises(MeasurementError, match="inside the calibrated window"):
        measure_loop(write_loop(tmp_path / "loop.dat", done_at=0.63e-6))


def test_loop_sweep_past_data_fails(tmp_path):
    with pytest.raises(MeasurementError, match="before the drive sweep ends"):
        measure_loop(write_loop(tmp_path / "loop.dat", stop=0.755e-6))


def test_loop_undecided_bit_fails(tmp_path):
    with pytest.raises(MeasurementError, match="code2"):
        measure_loop(write_loop(tmp_path / "loop.dat", middle_bit="code2"))


def test_loop_missing_column_fails(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text("time rfout done vcore code4 code3 code2 code1 code0\n0 0 0 0 0 0 0 0 0\n"
                    "1 1 1 1 1 1 1 1 1\n")
    with pytest.raises(MeasurementError, match="missing column.*rfsrc"):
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


def test_sweeps_read():
    text = ("code = 17\nsweep calibrated -40.0000 -13.0000\nsweep fixed -40.0000 -12.5000\n"
            "sweep calibrated -16.0000 11.2000\n")
    sweeps = read_sweeps(text, "model")
    assert sweeps == {"calibrated": ([-40.0, -16.0], [-13.0, 11.2]), "fixed": ([-40.0], [-12.5])}


@pytest.mark.parametrize("text", [
    "sweep calibrated -40.0000\n",
    "sweep calibrated -40.0000 x13\n",
    "sweep calibrated -40.0000 -13.0000\nsweep calibrated -40.0000 -12.0000\n",
])
def test_sweeps_garbled_fail(text):
    with pytest.raises(MeasurementError):
        read_sweeps(text, "model")


def test_block_cpu_read():
    text = "model_params: rf_table took 150.2 s of CPU\nmodel_params: all steps took 201.5 s of CPU\n"
    assert ngspice_seconds(text, "model_params") == 201.5
    with pytest.raises(MeasurementError, match="CPU"):
        ngspice_seconds("model_params: rf_table took 150.2 s of CPU\n", "model_params")


# THE MODEL AT A FORCED CODE
# The logic bench's case at tt lands on code 17; its table holds codes 0, 8, 16,
# 24 and 31 from -40 to 0 dBm.

CASE = "tests/cases/model_tt.par"


@pytest.fixture(scope="module")
def landed(tmp_path_factory):
    return simulate(CASE, tmp_path_factory.mktemp("landed"), calibration_only=False, code=17)


def test_forced_at_the_landing_code_repeats_the_loop(landed):
    assert landed["code"] == 17
    assert landed["fixed_pout_cal_dbm"] == pytest.approx(landed["pout_cal_dbm"], abs=1e-4)
    assert landed["fixed_op1db_dbm"] == pytest.approx(landed["op1db_dbm"], abs=1e-4)


def test_forced_code_moves_the_output(tmp_path, landed):
    above = simulate(CASE, tmp_path, calibration_only=False, code=24)
    below = simulate(CASE, tmp_path, calibration_only=False, code=8)
    assert below["fixed_pout_cal_dbm"] < landed["pout_cal_dbm"] < above["fixed_pout_cal_dbm"]
    assert above["pout_cal_dbm"] == landed["pout_cal_dbm"]


def test_forced_code_out_of_range_fails(tmp_path):
    with pytest.raises(MeasurementError, match="model"):
        simulate(CASE, tmp_path, calibration_only=False, code=32)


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
