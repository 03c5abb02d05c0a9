import math

import numpy as np
import pytest

from cavpa_meas import MeasurementError
from cavpa_meas import model_params as mp

F0 = 2.44e9
PERIOD = 1 / F0


def uneven_time(stop, per_period=60, seed=5):
    rng = np.random.default_rng(seed)
    steps = PERIOD / per_period * (0.5 + rng.random(int(stop / PERIOD * per_period * 1.2) + 10))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.unique(np.concatenate((time[time < stop], [stop])))


def parameters(**changes):
    base = {
        "corner": "tt",
        "cal_drive_dbm": -16.0,
        "drive_dbm": [-40.0, -16.0, 0.0],
        "codes": [0, 16, 31],
        "pout_dbm": {0: [-14.0, 9.5, 14.0], 16: [-12.0, 11.2, 15.0], 31: [-10.5, 12.9, 15.8]},
        "vg_drv_v": list(0.52 + 0.004 * np.arange(32)),
        "vg_pa_v": [0.536] * 24 + list(0.536 + 0.003 * np.arange(1, 9)),
        "det_main_tap": 0.1423,
        "det_main_offset_v": 1.1,
        "det_main_gain_v_per_v2": 7.5,
        "ref_source_v": 0.2,
        "ref_pin_ratio": 0.9966,
        "det_replica_tap": 0.8237,
        "det_replica_offset_v": 1.098,
        "det_replica_gain_v_per_v2": 7.6,
        "cmp_offset_v": -2.5e-4,
    }
    base.update(changes)
    return base


# SQUARE LAW

def test_square_law_fit_recovers_offset_and_gain():
    amplitudes = np.array([0.115, 0.137, 0.163])
    volts = 1.104 - 6.25 * amplitudes**2
    offset, gain = mp.square_law_fit(amplitudes, volts)
    assert offset == pytest.approx(1.104, abs=1e-9)
    assert gain == pytest.approx(6.25, rel=1e-9)


def test_square_law_fit_is_not_linear_in_amplitude():
    # A fit in amplitude rather than its square would read a gain near 2 * 0.14 * 6.25.
    amplitudes = np.array([0.12, 0.16])
    offset, gain = mp.square_law_fit(amplitudes, 1.0 - 6.25 * amplitudes**2)
    assert gain == pytest.approx(6.25, rel=1e-6)
    assert offset == pytest.approx(1.0, abs=1e-9)


def test_square_law_fit_refuses_a_rising_output():
    amplitudes = np.array([0.12, 0.14, 0.16])
    with pytest.raises(MeasurementError, match="rises"):
        mp.square_law_fit(amplitudes, 1.0 + 6.25 * amplitudes**2)


@pytest.mark.parametrize("amplitudes, volts", [
    ([0.14, 0.14], [0.9, 0.9]),
    ([0.12, float("nan")], [0.9, 0.8]),
    ([0.12, 0.14], [0.9]),
])
def test_square_law_fit_refuses_bad_input(amplitudes, volts):
    with pytest.raises(MeasurementError):
        mp.square_law_fit(amplitudes, volts)


def test_open_circuit_amplitude_of_the_calibration_drive():
    assert mp.open_circuit_v(-16.0) == pytest.approx(0.1002, abs=5e-5)
    assert mp.amplitude_dbm(1.0) == pytest.approx(10.0, abs=1e-9)


# READING THE DECKS' OUTPUT

def held(time, hold, count):
    """Index of the level held at each time; a level still holds at its own end."""
    return np.clip(np.ceil(time / hold).astype(int) - 1, 0, count - 1)


def rf_columns(levels_dbm, gains_db, hold, overshoot=0.0, tau=0.2e-9, origin=0.0):
    stop = origin + len(levels_dbm) * hold + mp.EDGE
    time = np.union1d(uneven_time(stop), origin + hold * np.arange(len(levels_dbm) + 1))
    level = held(time - origin, hold, len(levels_dbm))
    source = np.array([mp.open_circuit_v(dbm) for dbm in levels_dbm])[level]
    since = np.clip(time - origin - level * hold, 0, None)
    settling = 1 + overshoot * np.exp(-since / tau)
    output = source / 2 * 10 ** (np.array(gains_db)[level] / 20) * settling
    phase = 2 * np.pi * F0 * time
    return {"time": time, "rfsrc": source * np.sin(phase),
            "rfout": 0.01 + output * np.sin(phase + 0.9) + 0.1 * output * np.sin(3 * phase)}


def test_rf_table_reads_each_level_at_its_end():
    # Available power is a quarter of the open-circuit amplitude squared over 50 ohm,
    # so an output of half the source amplitude times g is the drive plus g in dBm.
    levels = (-40.0, -16.0, -6.0)
    gains = (28.0, 27.0, 22.0)
    pout = mp.read_rf_table(rf_columns(levels, gains, 8e-9), levels, 8e-9)
    assert pout == pytest.approx([level + gain for level, gain in zip(levels, gains)], abs=5e-3)


def test_rf_table_reads_levels_from_an_origin():
    levels = (-40.0, -12.0)
    columns = rf_columns(levels, (27.0, 26.0), 8e-9, origin=30e-9)
    pout = mp.read_rf_table(columns, levels, 8e-9, origin=30e-9)
    assert pout == pytest.approx([-13.0, 14.0], abs=2e-3)


@pytest.mark.parametrize("overshoot", [0.5, -0.5])
def test_rf_table_reads_the_settled_end_of_a_level(overshoot):
    levels = (-40.0, -16.0)
    pout = mp.read_rf_table(rf_columns(levels, (28.0, 27.0), 8e-9, overshoot), levels, 8e-9)
    assert pout == pytest.approx([-12.0, 11.0], abs=5e-3)


@pytest.mark.parametrize("overshoot", [0.05, -0.05])
def test_rf_table_refuses_a_level_still_moving(overshoot):
    # 5% of the amplitude behind a 5 ns time constant moves the output about 0.05 dB
    # over the last 5 ns of a 10 ns level.
    levels = (-40.0, -16.0, -12.0)
    columns = rf_columns(levels, (28.0, 27.0, 26.0), 10e-9, overshoot, tau=5e-9)
    with pytest.raises(MeasurementError, match="-40 dBm level has not settled"):
        mp.read_rf_table(columns, levels, 10e-9, where="rf_table_code16 (code 16)")


def test_rf_table_passes_a_level_that_has_settled_to_the_bound():
    levels = (-40.0, -16.0)
    columns = rf_columns(levels, (28.0, 27.0), 10e-9, 0.05, tau=2e-9)
    pout = mp.read_rf_table(columns, levels, 10e-9)
    assert pout == pytest.approx([-12.0, 11.0], abs=0.01)


def test_rf_table_names_the_code_and_level():
    levels = (-16.0, -12.0)
    columns = rf_columns(levels, (27.0, 26.0), 10e-9, 0.3, tau=5e-9)
    with pytest.raises(MeasurementError, match=r"code 31.*-16 dBm level"):
        mp.read_rf_table(columns, levels, 10e-9, where="rf_table_code31 (code 31)")


def test_rf_table_refuses_a_level_too_short_to_check():
    levels = (-40.0, -16.0)
    with pytest.raises(MeasurementError, match="do not fit"):
        mp.read_rf_table(rf_columns(levels, (28.0, 27.0), 4e-9), levels, 4e-9)


def test_rf_table_refuses_a_drive_at_the_wrong_level():
    levels = (-40.0, -16.0, -6.0)
    columns = rf_columns(levels, (28.0, 27.0, 22.0), 8e-9)
    with pytest.raises(MeasurementError, match="source"):
        mp.read_rf_table(columns, (-40.0, -14.0, -6.0), 8e-9)


def test_rf_table_refuses_a_missing_column():
    columns = rf_columns((-16.0,), (27.0,), 8e-9)
    del columns["rfsrc"]
    with pytest.raises(MeasurementError, match="rfsrc"):
        mp.read_rf_table(columns, (-16.0,), 8e-9)


def bias_columns(hold, vg_drv, vg_pa, vcore=1.2, late=None):
    time = np.union1d(np.linspace(0, 32 * hold + mp.EDGE, 32 * 200 + 2), hold * np.arange(33))
    code = held(time, hold, 32)
    columns = {"time": time, "vg_drv": np.asarray(vg_drv)[code],
               "vg_pa": np.asarray(vg_pa)[code], "vddc": np.full_like(time, vcore)}
    if late is not None:
        early = np.where(time - code * hold > hold - 5e-9, code, late)
        columns["vg_drv"] = np.asarray(vg_drv)[early]
    for bit in range(5):
        columns[f"code{bit}"] = vcore * ((code >> bit) & 1)
    return columns


def test_bias_law_reads_every_code():
    vg_drv = 0.52 + 0.004 * np.arange(32)
    vg_pa = 0.54 + 0.001 * np.arange(32)[::-1]
    drv, pa = mp.read_bias_law(bias_columns(60e-9, vg_drv, vg_pa), 60e-9)
    assert drv == pytest.approx(vg_drv, abs=1e-9)
    assert pa == pytest.approx(vg_pa, abs=1e-9)


def test_bias_law_refuses_a_law_still_moving():
    vg_drv = 0.52 + 0.004 * np.arange(32)
    columns = bias_columns(60e-9, vg_drv, np.full(32, 0.54), late=0)
    with pytest.raises(MeasurementError, match="still moves"):
        mp.read_bias_law(columns, 60e-9)


def test_bias_law_refuses_bits_that_do_not_count():
    columns = bias_columns(60e-9, 0.52 + 0.004 * np.arange(32), np.full(32, 0.54))
    columns["code3"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasurementError, match="bits read"):
        mp.read_bias_law(columns, 60e-9)


def det_columns(levels, first, level, taps, offsets, gains, pin=(0.998, 0.9966)):
    stop = first + (len(levels) - 1) * level
    time = uneven_time(stop, per_period=50)
    index = np.clip(((time - first) // level + 1).astype(int), 0, len(levels) - 1)
    rf = np.array([rf for rf, _ in levels])[index]
    ref = np.array([ref for _, ref in levels])[index]
    phase = 2 * np.pi * F0 * time
    gm = taps[0] * pin[0] * rf
    gr = taps[1] * pin[1] * ref
    clock_phase = (time - (first - 0.1e-9)) % 50e-9
    return {"time": time, "rfsrc": rf * np.sin(phase), "rfout": pin[0] * rf * np.sin(phase - 0.05),
            "refsrc": -ref * np.sin(phase), "refin": -pin[1] * ref * np.sin(phase - 0.05),
            "xdet.gm": 0.55 + gm * np.sin(phase), "xdet.gr": 0.55 - gr * np.sin(phase),
            "detm": offsets[0] - gains[0] * gm**2 + 2e-3 * np.sin(2 * phase),
            "detr": offsets[1] - gains[1] * gr**2 + 2e-3 * np.sin(2 * phase + 1),
            "clk": np.where(clock_phase < 25e-9, 1.2, 0.0), "vddc": np.full_like(time, 1.2)}


def test_det_law_recovers_taps_laws_and_pin_ratio():
    levels = mp.det_levels()
    columns = det_columns(levels, 75e-9, 50e-9, (0.1423, 0.8237), (1.10, 1.09), (7.5, 7.7))
    law = mp.read_det_law(columns, levels, 75e-9, 50e-9)
    assert law.main_tap == pytest.approx(0.1423, rel=1e-4)
    assert law.replica_tap == pytest.approx(0.8237, rel=1e-4)
    assert law.main_offset == pytest.approx(1.10, abs=1e-5)
    assert law.replica_offset == pytest.approx(1.09, abs=1e-5)
    assert law.main_gain == pytest.approx(7.5, rel=1e-3)
    assert law.replica_gain == pytest.approx(7.7, rel=1e-3)
    assert law.ref_pin_ratio == pytest.approx(0.9966, rel=1e-5)
    gr = 0.8237 * 0.9966 * 0.2
    assert law.common_mode == pytest.approx(1.09 - 7.7 * gr**2, abs=1e-5)


def test_det_law_refuses_a_window_without_its_strobe():
    levels = mp.det_levels()
    columns = det_columns(levels, 75e-9, 50e-9, (0.1423, 0.8237), (1.10, 1.09), (7.5, 7.7))
    columns["clk"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasurementError, match="strobe"):
        mp.read_det_law(columns, levels, 75e-9, 50e-9)


# NGSPICE OUTPUT

def test_printed_value_is_read_once():
    text = "Circuit: cmp\nflip_v = -2.5e-04\nflip_source_v = -2.4e-04\n"
    assert mp.printed(text, ["flip_v"], "cmp_law") == {"flip_v": -2.5e-04}


@pytest.mark.parametrize("text", [
    "Circuit: cmp\n",
    "flip_v = -2.5e-04\nflip_v = -2.6e-04\n",
    "flip_v = nan\n",
    "flip_v = 1.2.3\n",
])
def test_printed_value_missing_or_garbled_fails(text):
    with pytest.raises(MeasurementError):
        mp.printed(text, ["flip_v"], "cmp_law")


@pytest.mark.parametrize("line", [
    "Error: no such vector v(detm)",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-22: trouble with node",
    "error: OUT stays high at +10 mV",
    "Unable to find definition of model xdet.xmdm:sg13_lv_nmos",
])
def test_log_with_an_ngspice_error_fails(line):
    with pytest.raises(MeasurementError):
        mp.check_log(f"Circuit: rf table\n{line}\nNote: done\n", "rf_table")


def test_clean_log_passes():
    mp.check_log("Circuit: rf table\nWarning: vsupply is not used\nNote: done\n", "rf_table")


def test_wrdata_output_garbled_fails(tmp_path):
    path = tmp_path / "rf_table.dat"
    path.write_text(" time v(rfout) v(rfsrc)\n 0 0 0\n 1e-12 0.1 nan\n")
    from cavpa_meas.wrdata import read_wrdata
    with pytest.raises(MeasurementError):
        mp.read_rf_table(read_wrdata(path), (-16.0,), 8e-9)


def test_runner_fails_without_the_output(tmp_path, monkeypatch):
    template = tmp_path / "templates"
    template.mkdir()
    (template / "quiet.sp").write_text("quiet deck\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n")
    monkeypatch.setattr(mp, "TEMPLATES", template)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    runner = mp.Runner(tmp_path, header, header)
    with pytest.raises(MeasurementError):
        runner.run("quiet", "quiet", outputs=("quiet.dat",))


# DECK TEMPLATES

def test_render_puts_includes_after_the_title_and_sets_values():
    template = ("rf table\n.param code=16 stop=52n\nVamp amp 0 PWL(0 0.1 52n 0.1)\n"
                "+ 53n 0.1)\nR1 amp 0 50\n.end\n")
    card = mp.pwl_card("Vamp", "amp", [(0.0, 0.2), (4e-9, 0.2)])
    deck = mp.render(template, ["/h.spice", "/n.spice"], {"code": 24, "stop": 4.1e-9},
                     {"Vamp": card})
    lines = deck.splitlines()
    assert lines[:3] == ["rf table", '.include "/h.spice"', '.include "/n.spice"']
    assert ".param code=24 stop=4.1e-09" in lines
    assert "Vamp amp 0 PWL(0 0.2 4e-09 0.2)" in lines
    assert "+ 53n 0.1)" not in lines and "R1 amp 0 50" in lines


@pytest.mark.parametrize("params, cards", [({"hold": 1e-9}, None), (None, {"Vref": "Vref a 0 0"})])
def test_render_refuses_what_the_template_lacks(params, cards):
    with pytest.raises(MeasurementError):
        mp.render("deck\n.param code=16\nVamp amp 0 0\n.end\n", [], params, cards)


def test_every_template_takes_its_values():
    levels = mp.det_levels()
    values = {
        "bias_law": ({"hold": 60e-9}, None),
        "rf_table": ({"code": 8, "stop": 10e-9},
                     {"Vamp": mp.pwl_card("Vamp", "amp", mp.drive_points((-16.0,), 8e-9))}),
        "det_law": ({"rf_low": levels[0][0], "rf_mid": levels[1][0], "rf_high": levels[2][0],
                     "ref_low": levels[0][1], "ref_mid": levels[1][1], "ref_high": levels[2][1],
                     "first": 75e-9, "level": 50e-9}, None),
        "cmp_law": ({"vcm": 0.9}, None),
    }
    for name, (params, cards) in values.items():
        deck = mp.render((mp.TEMPLATES / f"{name}.sp").read_text(), ["/h"], params, cards)
        assert "set num_threads=1" in deck
        if name == "rf_table":
            assert ".option reltol=1e-4 klu" in deck and "\noption method=trap\n" in deck
        else:
            assert ".option method=gear reltol=1e-4" in deck


def test_drive_points_step_between_levels():
    points = mp.drive_points((-40.0, -16.0), 4e-9)
    assert [time for time, _ in points] == pytest.approx([0.0, 4e-9, 4.1e-9, 8e-9])
    assert points[2][1] == pytest.approx(0.1002, abs=5e-5)


# PARAMETER FILE

def test_parameter_file_reads_back(tmp_path):
    path = tmp_path / "model.par"
    mp.write_parameters(path, parameters(), vcore=1.2)
    back = mp.read_parameters(path, vcore=1.2)
    expected = parameters()
    assert back["corner"] == "tt"
    assert back["codes"] == [0, 16, 31]
    assert back["drive_dbm"] == pytest.approx(expected["drive_dbm"])
    for code in expected["codes"]:
        assert back["pout_dbm"][code] == pytest.approx(expected["pout_dbm"][code])
    assert back["vg_drv_v"] == pytest.approx(expected["vg_drv_v"])
    for name in mp.SCALARS:
        assert back[name] == pytest.approx(expected[name], rel=1e-8)


def test_parameter_file_of_a_sample_holds_one_level(tmp_path):
    table = {0: [9.5], 8: [10.1], 16: [11.2], 24: [12.0], 31: [12.9]}
    path = tmp_path / "model.par"
    text = mp.write_parameters(path, parameters(corner="tt_sample_7", drive_dbm=[-16.0],
                                                codes=[0, 8, 16, 24, 31], pout_dbm=table))
    assert "drive_dbm 1 -16\n" in text and "corner tt_sample_7\n" in text
    assert mp.read_parameters(path)["pout_dbm"][24] == [12.0]


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("cmp_offset_v", "cmp_offset"),
    lambda text: text.replace("ref_pin_ratio 0.9966\n", ""),
    lambda text: text.replace("drive_dbm 3", "drive_dbm 4"),
    lambda text: text.replace("det_main_tap 0.1423", "det_main_tap 0.14x"),
    lambda text: text.replace("pout_dbm 16", "pout_dbm 0"),
    lambda text: text + "det_main_tap 0.15\n",
])
def test_garbled_parameter_file_fails(tmp_path, edit):
    path = tmp_path / "model.par"
    path.write_text(edit(mp.format_parameters(parameters())))
    with pytest.raises(MeasurementError):
        mp.read_parameters(path)


def test_comments_in_the_parameter_file_are_skipped(tmp_path):
    path = tmp_path / "model.par"
    path.write_text("# written at tt\n" + mp.format_parameters(parameters()))
    assert mp.read_parameters(path)["corner"] == "tt"


@pytest.mark.parametrize("changes", [
    {"det_main_gain_v_per_v2": -7.5},
    {"det_replica_tap": 1.3},
    {"vg_pa_v": [0.536] * 31 + [1.3]},
    {"pout_dbm": {0: [-14.0, 9.5, float("nan")], 16: [-12.0, 11.2, 15.0], 31: [-10.5, 12.9, 15.8]}},
    {"codes": [0, 31, 16]},
    {"drive_dbm": [-40.0, -14.0, 0.0]},
])
def test_figures_out_of_range_are_not_written(tmp_path, changes):
    path = tmp_path / "model.par"
    with pytest.raises(MeasurementError):
        mp.write_parameters(path, parameters(**changes), vcore=1.2)
    assert not path.exists()


@pytest.mark.parametrize("order", [(0.55, 0.60), (0.60, 0.55)])
def test_tabulated_codes_need_a_rising_driver_bias(order):
    vg_drv = list(0.52 + 0.004 * np.arange(32))
    vg_drv[16], vg_drv[31] = order
    if order[0] < order[1]:
        mp.check_parameters(parameters(vg_drv_v=vg_drv), vcore=1.2)
    else:
        with pytest.raises(MeasurementError, match="rise"):
            mp.check_parameters(parameters(vg_drv_v=vg_drv), vcore=1.2)


def test_missing_environment_fails(monkeypatch, tmp_path, capsys):
    for name in ("HEADER", "NETLIST", "DIR", "CORNER", "SEED", "VCORE"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert mp.main([str(tmp_path / "model.par")]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
    assert not (tmp_path / "model.par").exists()
