import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError
from .compression import compression, plateaus
from .tone import clip, mean_product, phasor, rising_edges
from .wrdata import read_wrdata

REQUIRED = ("time", "rfout", "rfsrc", "rstn", "done", "code4", "code3", "code2", "code1",
            "code0", "vpa", "ipa", "vcore", "icore")
FAMILIES = ("vds_lv_", "vds_hv_")
PA_LV_DRAIN = "vds_lv_pa_"
STEADY = 0.9      # of the drive amplitude, below which the step has begun
STEPPED = 0.5     # below which the drive has stepped down


def dbm(watts):
    if watts <= 0:
        raise MeasurementError(f"power of {watts:g} W has no level in dBm")
    return 10 * np.log10(watts * 1e3)


def measure(path, f0=2.44e9, rload=50.0, rsource=50.0, periods=40, startup_ns=100.0,
            settle_ns=50.0, step_settle_ns=50.0, sweep_periods=24, sweep_settle_ns=10.0):
    """Measure one pa_cal run. Returns (figures, notes)."""
    columns = read_wrdata(path)
    missing = [name for name in REQUIRED if name not in columns]
    if missing:
        raise MeasurementError(f"{path}: missing column(s) {', '.join(missing)}")
    families = {family: sorted(name for name in columns if name.startswith(family))
                for family in FAMILIES}
    for family, names in families.items():
        if not names:
            raise MeasurementError(f"{path}: no {family}* column")

    time = columns["time"]
    period = 1 / f0
    span = periods * period
    half_core = columns["vcore"] / 2

    def tone_power(name, start, harmonic=1):
        return abs(phasor(time, columns[name], harmonic * f0, start, start + span))**2

    def output_power(start):
        return tone_power("rfout", start) / (2 * rload)

    def available_power(start):
        return tone_power("rfsrc", start) / (8 * rsource)

    # EDGES
    rstn_edges = rising_edges(time, columns["rstn"], half_core)
    if rstn_edges.size == 0:
        raise MeasurementError("RSTN never rises through half of vcore")
    rstn_rise = rstn_edges[0]
    done_edges = rising_edges(time, columns["done"], half_core)
    done_edges = done_edges[done_edges > rstn_rise]
    if done_edges.size == 0:
        raise MeasurementError("DONE never rises through half of vcore after RSTN rises")
    done_rise = done_edges[0]

    # BEFORE CALIBRATION
    uncal_start = rstn_rise - span
    if uncal_start < startup_ns * 1e-9:
        raise MeasurementError(
            f"RSTN rises at {rstn_rise * 1e9:.3f} ns, too early for {periods} periods "
            f"after the {startup_ns:g} ns start-up")
    pout_uncal = output_power(uncal_start)
    drive = np.sqrt(tone_power("rfsrc", uncal_start))

    # CALIBRATED WINDOW
    cal_start = done_rise + settle_ns * 1e-9
    cal_stop = cal_start + span
    if cal_stop > time[-1]:
        raise MeasurementError(
            f"data end at {time[-1] * 1e9:.3f} ns, before the calibrated window ends "
            f"at {cal_stop * 1e9:.3f} ns")
    pout = output_power(cal_start)
    pav = available_power(cal_start)
    pdc = (mean_product(time, columns["vpa"], columns["ipa"], cal_start, cal_stop)
           + mean_product(time, columns["vcore"], columns["icore"], cal_start, cal_stop))
    if pdc <= 0:
        raise MeasurementError(f"DC power of {pdc * 1e3:.4g} mW in the calibrated window")
    h2 = tone_power("rfout", cal_start, harmonic=2) / tone_power("rfout", cal_start)
    if not h2 > 0:
        raise MeasurementError("rfout has no second harmonic to measure in the calibrated window")

    _time, window = clip(time, np.vstack(list(columns.values())), cal_start, cal_stop)
    window = dict(zip(columns, window))
    peaks = {}
    notes = []
    for family, names in families.items():
        magnitudes = [np.max(np.abs(window[name])) for name in names]
        worst = int(np.argmax(magnitudes))
        peaks[family] = float(magnitudes[worst])
        notes.append(f"worst {family}peak from column {names[worst]}")

    # POWER-STAGE HEADROOM
    # The least sg13_lv drain voltage of the power stage, reached at its current peak
    headroom = sorted(name for name in columns if name.startswith(PA_LV_DRAIN))
    if headroom:
        lv_drain_min = float(min(np.min(window[name]) for name in headroom))
    else:
        notes.append(f"no {PA_LV_DRAIN}* column, so pa_lv_drain_min_v is not measured")

    # DRIVE STEP
    # The step is placed to within one carrier period, so one period of margin is kept
    # when it is checked against the calibrated window.
    starts = uncal_start + period * np.arange(int((time[-1] - uncal_start) / period))
    amplitudes = np.array([abs(phasor(time, columns["rfsrc"], f0, start, start + period))
                           for start in starts])
    stepped = np.flatnonzero(amplitudes < STEPPED * drive)
    if stepped.size == 0:
        raise MeasurementError("no drive step found in rfsrc after the calibration")
    low = stepped[0]
    first = low
    while first > 0 and amplitudes[first - 1] < STEADY * drive:
        first -= 1
    if starts[first] - period < cal_stop or np.any(amplitudes[:first] < STEADY * drive):
        raise MeasurementError(
            f"the drive steps near {starts[first] * 1e9:.3f} ns, before the calibrated "
            f"window ends at {cal_stop * 1e9:.3f} ns")

    # SMALL SIGNAL
    gain_start = starts[low] + step_settle_ns * 1e-9
    gain_stop = gain_start + span
    if gain_stop > time[-1]:
        raise MeasurementError(
            f"data end at {time[-1] * 1e9:.3f} ns, before the small-signal window ends "
            f"at {gain_stop * 1e9:.3f} ns")
    if np.sqrt(tone_power("rfsrc", gain_start)) >= STEPPED * drive:
        raise MeasurementError("the drive is not stepped down in the small-signal window")
    gain = dbm(output_power(gain_start)) - dbm(available_power(gain_start))

    # CODE
    # The small-signal gain belongs to the calibrated code, so the code and DONE must
    # hold from the calibrated window to the end of the small-signal window.
    names = ["rstn", "done", "vcore"] + [f"code{bit}" for bit in range(5)]
    _time, held = clip(time, np.vstack([columns[name] for name in names]), cal_start, gain_stop)
    held = dict(zip(names, held))
    for name in ("rstn", "done"):
        if np.any(held[name] < held["vcore"] / 2):
            raise MeasurementError(f"{name.upper()} falls after the calibration")
    codes = sum((held[f"code{bit}"] >= held["vcore"] / 2).astype(int) << bit
                for bit in range(5))
    if np.any(codes != codes[0]):
        raise MeasurementError(
            f"the code changes after the calibration ({codes.min()} to {codes.max()})")

    # DRIVE SWEEP
    # Each drive level after the small-signal window is read over its last
    # sweep_periods periods, once the level has held for sweep_settle_ns.
    after = starts >= gain_stop
    sweep_starts = starts[after]
    settle_periods = int(np.ceil(sweep_settle_ns * 1e-9 / period))
    levels = []
    if sweep_starts.size:
        for _first, stop in plateaus(amplitudes[after], length=settle_periods + sweep_periods):
            start = sweep_starts[stop - sweep_periods]
            stop_time = start + sweep_periods * period
            source = abs(phasor(time, columns["rfsrc"], f0, start, stop_time))
            load = abs(phasor(time, columns["rfout"], f0, start, stop_time))
            levels.append((dbm(source**2 / (8 * rsource)), dbm(load**2 / (2 * rload))))

    figures = {
        "pout_uncal_dbm": float(dbm(pout_uncal)),
        "pout_dbm": float(dbm(pout)),
        "gain_db": float(gain),
        "pae_pct": float(100 * (pout - pav) / pdc),
        "pdc_mw": float(pdc * 1e3),
        "vds_lv_peak_v": peaks["vds_lv_"],
        "vds_hv_peak_v": peaks["vds_hv_"],
        "h2_dbc": float(10 * np.log10(h2)),
        "code": int(codes[0]),
        "done_ns": float(done_rise * 1e9),
        "expansion_db": float(dbm(pout) - dbm(pav) - gain),
    }
    if headroom:
        figures["pa_lv_drain_min_v"] = lv_drain_min
    if len(levels) < 2:
        notes.append("no drive sweep after the small-signal window, so psat_dbm and "
                     "op1db_dbm are not measured")
    else:
        available, output = zip(*levels)
        psat, op1db = compression(available, output, gain)
        figures["psat_dbm"] = psat
        figures["sweep_top_dbm"] = float(max(available))
        if op1db is None:
            notes.append("the drive sweep never compresses 1 dB, so op1db_dbm is not measured")
        else:
            figures["op1db_dbm"] = op1db
    return figures, notes


def format_figure(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.4f}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cavpa_meas.pa_cal",
        description="Measure the closed-loop pa_cal run from its wrdata file.",
        formatter_class=argparse.ArgumentDefaultsHelpFormatter)
    parser.add_argument("--file", default="pa_cal.dat",
                        help="wrdata file, relative to --dir")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder, $SIGNOFF_DIR when set")
    parser.add_argument("--f0", type=float, default=2.44e9, help="carrier in Hz")
    parser.add_argument("--rload", type=float, default=50.0, help="load in ohm")
    parser.add_argument("--periods", type=int, default=40, help="carrier periods a window")
    parser.add_argument("--startup-ns", type=float, default=100.0,
                        help="no window starts before this time")
    parser.add_argument("--settle-ns", type=float, default=50.0,
                        help="from DONE rising to the calibrated window")
    parser.add_argument("--step-settle-ns", type=float, default=50.0,
                        help="from the drive step to the small-signal window")
    parser.add_argument("--sweep-periods", type=int, default=24,
                        help="carrier periods read at each level of the drive sweep")
    parser.add_argument("--sweep-settle-ns", type=float, default=10.0,
                        help="from a level change of the drive sweep to its window")
    args = parser.parse_args(argv)
    if args.periods < 1 or args.sweep_periods < 1:
        parser.error("--periods and --sweep-periods must be at least 1")

    try:
        figures, notes = measure(
            Path(args.dir) / args.file, f0=args.f0, rload=args.rload, periods=args.periods,
            startup_ns=args.startup_ns, settle_ns=args.settle_ns,
            step_settle_ns=args.step_settle_ns, sweep_periods=args.sweep_periods,
            sweep_settle_ns=args.sweep_settle_ns)
    except MeasurementError as error:
        print(f"pa_cal: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(format_figure(name, value))
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
