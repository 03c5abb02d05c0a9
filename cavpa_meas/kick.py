import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError
from .wrdata import read_wrdata

PERIOD = 1 / 2.44e9
KICK = 5e-9                     # start of the current pulse in the deck
SAMPLES = 100                   # points a carrier period on the resampled grid
MAX_STEP = 10e-12               # coarsest step that still resolves 10 GHz
QUIET = 10e-6                   # most that a drain may move before the kick

CODES = (0, 31)
NODES = ("gp", "d1p")
CASES = [(node, code) for code in CODES for node in NODES]
DRAINS = ("d1p", "d1n", "d2p", "d2n")
MODES = {
    "differential": (1, -1, 1, -1),
    "odd": (1, -1, -1, 1),
    "common": (1, 1, 1, 1),
}

# WINDOWS
# Seconds after the kick
REFERENCE = (2e-9, 12e-9)
MIDDLE = (22e-9, 32e-9)
LATE = (40e-9, 50e-9)
WINDOWS = {"reference": REFERENCE, "middle": MIDDLE, "late": LATE}

# RESOLUTION
EXCITED = 1000                  # least reference against the floor
RESOLVED = 100                  # floors that stand in for a quieter middle window


def case_name(node, code):
    return f"{node}_code{code}"


def floor_name(code):
    return f"floor_code{code}"


def read_case(path, kick=KICK):
    """Read one case's drains and check that the record can be measured."""
    columns = read_wrdata(path)
    missing = [name for name in DRAINS if name not in columns]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")

    # The centred moving average needs half a period beyond either end of the windows
    time = columns["time"]
    first = kick + REFERENCE[0] - PERIOD / 2
    last = kick + LATE[1] + PERIOD / 2
    if time[0] > kick - 1e-9 or time[-1] < last:
        raise MeasurementError(
            f"{path}: the record spans {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns, "
            f"the windows need {(kick - 1e-9) * 1e9:g} to {last * 1e9:.3f} ns")
    spans = (time[1:] > first) & (time[:-1] < last)
    step = np.diff(time)[spans].max()
    if step > MAX_STEP:
        raise MeasurementError(
            f"{path}: a time step of {step * 1e12:.1f} ps after the kick, "
            f"more than {MAX_STEP * 1e12:g} ps")

    # A drain that moves before the kick did not start from a settled operating point
    before = time < kick - 50e-12
    for name in DRAINS:
        movement = np.ptp(columns[name][before])
        if movement > QUIET:
            raise MeasurementError(
                f"{path}: {name} moves by {movement * 1e3:.3g} mV before the kick, "
                f"so the operating point was not settled")
    return columns


def ringing(time, values, kick=KICK):
    """Return the time after the kick and the signal less its moving average.

    The signal is resampled on a uniform grid, and the average runs centred over
    exactly one carrier period with half weights at its ends, so a carrier tone
    averages to zero. The grid spans the three windows.
    """
    step = PERIOD / SAMPLES
    start = kick + REFERENCE[0] - PERIOD / 2
    count = int(np.floor((LATE[1] - REFERENCE[0] + PERIOD) / step)) + 1
    grid = start + step * np.arange(count)
    # ngspice writes some time points twice at a breakpoint
    unique, index = np.unique(time, return_index=True)
    signal = np.interp(grid, unique, values[index])

    weights = np.ones(SAMPLES + 1)
    weights[[0, -1]] = 0.5
    average = np.convolve(signal, weights / SAMPLES, mode="valid")
    half = SAMPLES // 2
    return grid[half:-half] - kick, signal[half:-half] - average


def window_rms(after, residual, window):
    inside = (after >= window[0]) & (after <= window[1])
    return float(np.sqrt(np.mean(residual[inside] ** 2)))


def mode_windows(columns, kick=KICK):
    """RMS of each mode's ringing in each window."""
    drains = [columns[drain] for drain in DRAINS]
    windows = {}
    for mode, signs in MODES.items():
        values = sum(sign * drain for sign, drain in zip(signs, drains))
        after, residual = ringing(columns["time"], values, kick)
        windows[mode] = {window: window_rms(after, residual, span)
                         for window, span in WINDOWS.items()}
    return windows


def measure(cases, floors, kick=KICK):
    """Decay and growth of every mode that a case excites, against the unkicked run.

    cases maps (node, code) to a kicked run's columns, floors maps a code to the
    unkicked run's. Returns the figures in print order and the pairs that were
    not excited, as (node, code, mode, reference against the floor).
    """
    floor = {}
    for code, columns in floors.items():
        floor[code] = mode_windows(columns, kick)
        for mode, windows in floor[code].items():
            for window, rms in windows.items():
                if rms == 0:
                    raise MeasurementError(
                        f"{floor_name(code)}, {mode} mode: the floor is exactly zero "
                        f"in the {window} window")

    figures = {}
    for code in sorted(floor):
        for mode in MODES:
            for window in WINDOWS:
                figures[f"code{code}_{mode}_floor_{window}_pv"] = floor[code][mode][window] * 1e12

    decay = []
    growth = []
    resolution = []
    quiet = []
    excited_modes = {code: set() for code in floor}
    for (node, code), columns in cases.items():
        name = case_name(node, code)
        for mode, windows in mode_windows(columns, kick).items():
            reference, middle, late = (windows[window] for window in WINDOWS)
            if reference == 0 or middle == 0:
                raise MeasurementError(
                    f"{name}, {mode} mode: no ringing in the reference or middle window")

            noise = floor[code][mode]
            excitation = reference / noise["reference"]
            figures[f"{name}_{mode}_reference_uv"] = reference * 1e6
            figures[f"{name}_{mode}_middle_uv"] = middle * 1e6
            figures[f"{name}_{mode}_late_uv"] = late * 1e6
            figures[f"{name}_{mode}_excitation"] = excitation
            if excitation < EXCITED:
                quiet.append((node, code, mode, excitation))
                continue

            # A middle window under RESOLVED floors says nothing of growth, so they stand in
            excited_modes[code].add(mode)
            resolved = RESOLVED * noise["late"]
            figures[f"{name}_{mode}_decay"] = late / reference
            figures[f"{name}_{mode}_growth"] = late / max(middle, resolved)
            decay.append(late / reference)
            growth.append(late / max(middle, resolved))
            resolution.append(resolved / reference)

    for code, modes in excited_modes.items():
        for mode in MODES:
            if mode not in modes:
                ratios = ", ".join(f"{node} {ratio:.3g}" for node, other_code, other_mode, ratio
                                   in quiet if (other_code, other_mode) == (code, mode))
                raise MeasurementError(
                    f"{mode} mode: no case excites it at code {code} (reference against "
                    f"the floor: {ratios}, at least {EXCITED} needed)")

    figures["decay_max"] = max(decay)
    figures["growth_max"] = max(growth)
    figures["resolution_max"] = max(resolution)
    return figures, quiet


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cavpa_meas.kick",
        description="Decay of the drains' ringing after the kick bench's current pulses.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder, $SIGNOFF_DIR when set (default: the current one)")
    args = parser.parse_args(argv)

    folder = Path(args.dir)
    try:
        floors = {code: read_case(folder / f"kick_{floor_name(code)}.dat") for code in CODES}
        cases = {(node, code): read_case(folder / f"kick_{case_name(node, code)}.dat")
                 for node, code in CASES}
        figures, quiet = measure(cases, floors)
    except MeasurementError as error:
        print(f"kick: {error}", file=sys.stderr)
        return 1

    for node, code, mode, excitation in quiet:
        print(f"not excited: {case_name(node, code)} {mode} mode, "
              f"reference {excitation:.3g} times the floor")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
