import numpy as np
import pytest

from cavpa_meas import MeasurementError
from cavpa_meas.compression import compression, plateaus, sweep_op1db
from cavpa_meas.pa_cal import measure

GAIN_DB = 30.0
SAT_DBM = 16.0
SMOOTHNESS = 2.0


def rapp(available_dbm):
    """Output of a Rapp amplifier with 30 dB of gain and +16 dBm of saturation."""
    ratio = 10 ** ((np.asarray(available_dbm) + GAIN_DB - SAT_DBM) / 20)
    amplitude = ratio / (1 + ratio ** (2 * SMOOTHNESS)) ** (1 / (2 * SMOOTHNESS))
    return SAT_DBM + 20 * np.log10(amplitude)


def rapp_op1db():
    compressed = 10 ** (-1 / 20)
    ratio = (compressed ** (-2 * SMOOTHNESS) - 1) ** (1 / (2 * SMOOTHNESS))
    return SAT_DBM + 20 * np.log10(ratio * compressed)


# KNOWN ANSWERS

def test_rapp_amplifier():
    available = np.arange(-40.0, 0.25, 0.25)
    psat, op1db = compression(available, rapp(available), GAIN_DB)
    assert psat == pytest.approx(rapp(0.0), abs=1e-9)
    assert op1db == pytest.approx(rapp_op1db(), abs=0.02)
    assert op1db == pytest.approx(13.84, abs=0.02)


def test_levels_in_either_order():
    available = np.arange(-40.0, 0.25, 0.25)
    output = rapp(available)
    rising = compression(available, output, GAIN_DB)
    falling = compression(available[::-1], output[::-1], GAIN_DB)
    assert rising == falling


def test_psat_is_the_output_at_the_highest_drive():
    # Overdriven, the output falls at the top; the highest drive still sets Psat.
    available = [-20.0, -10.0, -5.0, 0.0]
    output = [10.0, 14.0, 15.5, 15.0]
    assert compression(available, output, 30.0)[0] == 15.0
    assert compression(available[::-1], output[::-1], 30.0)[0] == 15.0


def test_expansion_before_compression():
    # Class AB: the gain rises 2 dB above the small-signal gain before it falls, and
    # only the fall through 29 dB counts.
    available = [-40.0, -20.0, -16.0, -12.0, -8.0, -4.0]
    gain = [30.0, 31.0, 32.0, 30.0, 28.0, 24.0]
    output = np.add(available, gain)
    _psat, op1db = compression(available, output, 30.0)
    assert op1db == pytest.approx(18.0 + 0.5 * (20.0 - 18.0))


def test_no_compression():
    available = [-40.0, -30.0, -20.0]
    assert compression(available, np.add(available, 25.0), 25.0)[1] is None


def test_one_db_is_the_edge():
    available = [-20.0, -10.0]
    assert compression(available, [9.5, 19.01], 30.0)[1] is None
    assert compression(available, [9.5, 18.99], 30.0)[1] == pytest.approx(9.5 + 9.49 * 0.5 / 0.51)


# GARBLED INPUT

@pytest.mark.parametrize("available, output", [
    ([], []),
    ([-10.0], [10.0]),
    ([-10.0, 0.0], [10.0]),
    ([-10.0, np.nan], [10.0, 12.0]),
    ([-10.0, -10.0], [10.0, 11.0]),
])
def test_garbled_sweep_fails(available, output):
    with pytest.raises(MeasurementError):
        compression(available, output, 20.0)


# PLATEAUS

def test_plateaus_of_a_staircase():
    amplitudes = [1.0] * 5 + [0.5] * 3 + [2.0] * 6 + [2.01] * 2
    assert plateaus(amplitudes) == [(0, 5), (5, 8), (8, 16)]
    assert plateaus(amplitudes, length=4) == [(0, 5), (8, 16)]


def test_plateaus_reject_garbage():
    with pytest.raises(MeasurementError):
        plateaus([])
    with pytest.raises(MeasurementError):
        plateaus([1.0, np.nan])


# IN THE PA_CAL RUN

def test_sweep_in_a_run(make_run, wrdata):
    # Source amplitudes from -30 to 0 dBm available; outputs from a known table whose
    # gain starts at the run's small-signal gain (32.04 dB) and ends at +19 dBm.
    # Levels of 12 ns, read over their last 12 periods after 5 ns.
    available = np.array([-30.0, -20.0, -12.0, -6.0, 0.0])
    output = available + np.array([32.04, 32.04, 30.5, 25.0, 19.0])
    sources = np.sqrt(8 * 50 * 10 ** (available / 10) * 1e-3)
    loads = np.sqrt(2 * 50 * 10 ** (output / 10) * 1e-3)
    run = make_run(end=190.0, sweep_at=130.0, sweep_ns=12.0,
                   sweep=list(zip(sources, loads)))
    figures, notes = measure(wrdata(run.columns()), sweep_periods=12, sweep_settle_ns=5.0,
                             **run.options())
    psat, op1db = compression(available, output, figures["gain_db"])
    assert figures["psat_dbm"] == pytest.approx(19.0, abs=0.02)
    assert figures["op1db_dbm"] == pytest.approx(12.04 + 6.46 / 1.54, abs=0.05)
    assert figures["psat_dbm"] == pytest.approx(psat, abs=0.02)
    assert figures["op1db_dbm"] == pytest.approx(op1db, abs=0.05)
    assert figures["sweep_top_dbm"] == pytest.approx(0.0, abs=0.02)
    assert not any("drive sweep" in note for note in notes)


def test_run_without_a_sweep_says_so(short_run, wrdata):
    figures, notes = measure(wrdata(short_run.columns()), **short_run.options())
    assert "psat_dbm" not in figures and "op1db_dbm" not in figures
    assert any("no drive sweep" in note for note in notes)


# SWEEP WITH ITS OWN SMALL-SIGNAL LEVEL

def test_sweep_op1db_of_a_rapp_amplifier():
    # The table's levels, read against the gain at -40 dBm, which is the Rapp
    # amplifier's small-signal gain to within 0.001 dB.
    available = np.array([-40.0, -20.0, -16.0, -12.0, -9.0, -6.0])
    op1db = sweep_op1db(available, rapp(available))
    gain = rapp(available) - available
    limit = gain[0] - 1.0
    upper = int(np.flatnonzero(gain < limit)[0])
    fraction = (gain[upper - 1] - limit) / (gain[upper - 1] - gain[upper])
    expected = rapp(available)[upper - 1] + fraction * (
        rapp(available)[upper] - rapp(available)[upper - 1])
    assert op1db == pytest.approx(expected, abs=1e-9)
    assert op1db == pytest.approx(rapp_op1db(), abs=0.3)


def test_sweep_op1db_takes_the_gain_at_its_lowest_level():
    # 30 dB at -40 dBm, so 29 dB is crossed a third of the way from -12 to -9 dBm,
    # at 18 dBm. A reference taken at the top level would find no crossing at all.
    available = [-40.0, -20.0, -12.0, -9.0]
    output = [-10.0, 10.0, 17.5, 19.0]
    assert sweep_op1db(available, output) == pytest.approx(18.0)
    assert sweep_op1db(available[::-1], output[::-1]) == pytest.approx(18.0)


def test_sweep_op1db_without_compression_fails():
    available = [-40.0, -20.0, -12.0]
    with pytest.raises(MeasurementError, match="never falls 1 dB"):
        sweep_op1db(available, np.add(available, 27.0))


@pytest.mark.parametrize("available, output", [
    ([-40.0, -12.0], [-13.0, 14.0]),
    ([-40.0, -12.0, -9.0], [-13.0, 14.0]),
    ([-40.0, -12.0, -9.0], [-13.0, np.inf, 15.0]),
])
def test_sweep_op1db_garbled_fails(available, output):
    with pytest.raises(MeasurementError):
        sweep_op1db(available, output)
