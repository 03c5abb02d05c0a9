import numpy as np
import pytest

from cavpa_meas import MeasurementError
from cavpa_meas.tone import clip, mean_product, phasor, rising_edges

F0 = 2.44e9
T = 1 / F0


def uneven_grid(periods, per_period, seed=3):
    rng = np.random.default_rng(seed)
    steps = T / per_period * (0.5 + rng.random(periods * per_period * 2))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= periods * T]


def test_one_volt_into_50_ohm_is_10_dbm():
    time = np.linspace(0, 60 * T, 60 * 1000 + 1)
    values = 0.3 + np.sin(2 * np.pi * F0 * time + 1.0) + 0.2 * np.cos(6 * np.pi * F0 * time)
    amplitude = abs(phasor(time, values, F0, 7.3 * T, 47.3 * T))
    power_dbm = 10 * np.log10(amplitude**2 / (2 * 50) * 1e3)
    assert power_dbm == pytest.approx(10.0, abs=1e-3)


def test_second_harmonic_is_read_against_the_fundamental():
    time = uneven_grid(50, 400)
    phase = 2 * np.pi * F0 * time
    values = 0.8 * np.cos(phase) + 0.08 * np.cos(2 * phase + 2.0) + 0.1
    start, stop = 4.6 * T, 44.6 * T
    second = abs(phasor(time, values, 2 * F0, start, stop))
    ratio = second / abs(phasor(time, values, F0, start, stop))
    assert 20 * np.log10(ratio) == pytest.approx(-20.0, abs=0.01)


def test_piecewise_linear_integral_is_exact():
    # A triangle wave sampled at its corners (and at uneven points on its sides) is
    # exactly piecewise linear, and its fundamental is 8 / pi^2 of its peak.
    corners = np.arange(0, 41) * T / 2
    extra = uneven_grid(20, 7)
    time = np.unique(np.concatenate((corners, extra)))
    triangle = 1 - 4 * np.abs((time / T) % 1 - 0.5)
    amplitude = abs(phasor(time, triangle, F0, 0.0, 20 * T))
    assert amplitude == pytest.approx(8 / np.pi**2, rel=1e-10)


def test_whole_periods_have_no_leakage():
    time = uneven_grid(50, 200)
    values = np.cos(2 * np.pi * F0 * time)
    assert abs(phasor(time, values, 2 * F0, 3.1 * T, 43.1 * T)) < 1e-4
    assert abs(phasor(time, values, 2 * F0, 3.1 * T, 43.6 * T)) > 1e-3


def test_dc_power_of_a_product():
    time = uneven_grid(50, 100)
    phase = 2 * np.pi * F0 * time
    voltage = 1.5 + 0.01 * np.cos(phase)
    current = 0.04 + 0.02 * np.cos(phase)
    power = mean_product(time, voltage, current, 2.2 * T, 42.2 * T)
    assert power == pytest.approx(0.0601, rel=1e-4)


def test_rising_edges_only():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([0.0, 1.2, 1.2, 0.0, 0.0, 1.2])
    edges = rising_edges(time, values, 0.6)
    assert edges == pytest.approx([0.5, 4.5])
    assert rising_edges(time[:3], 1.2 - values[:3], 0.6).size == 0


def test_window_outside_the_data_fails():
    time = np.linspace(0, 10 * T, 101)
    with pytest.raises(MeasurementError):
        clip(time, np.ones_like(time), 5 * T, 11 * T)
    with pytest.raises(MeasurementError):
        clip(time, np.ones_like(time), -T, 2 * T)
