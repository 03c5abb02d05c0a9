import sys
from pathlib import Path

import numpy as np

KICK = 5e-9
STEP = 8e-12
END = 56e-9
SUPPLY = 1.5
AMPLITUDE = 1e-3

# Decaying ring of each mode (frequency, Q)
RINGS = {
    "differential": (2.44e9, 40.0),
    "odd": (4.1e9, 70.0),
    "common": (7.0e9, 120.0),
}

# GROWING RING
GROWING = (2.3e9, -200.0)
GROWING_SHARE = 0.03            # of the differential ring's RMS from 2 to 12 ns

# SLOW SETTLE
SETTLE = 20e-3
SETTLE_TAU = 15e-9


def ring(time, frequency, q, amplitude=AMPLITUDE):
    after = np.clip(time - KICK, 0, None)
    return amplitude * np.exp(-np.pi * frequency * after / q) * np.sin(2 * np.pi * frequency * after)


def window_rms(time, values, start, stop):
    inside = (time - KICK >= start) & (time - KICK <= stop)
    return np.sqrt(np.mean(values[inside] ** 2))


def drains(differential, odd, common):
    """The four drains about the supply that carry the three modes."""
    unit1 = (differential + odd) / 2
    unit2 = (differential - odd) / 2
    return {
        "d1p": SUPPLY + common / 4 + unit1 / 2,
        "d1n": SUPPLY + common / 4 - unit1 / 2,
        "d2p": SUPPLY + common / 4 + unit2 / 2,
        "d2n": SUPPLY + common / 4 - unit2 / 2,
    }


def write_record(path, time, columns):
    """Write columns as ngspice's wrdata does with wr_vecnames and wr_singlescale."""
    names = ["time"] + [f"v({name})" for name in columns]
    data = np.column_stack([time] + list(columns.values()))
    with open(path, "w") as stream:
        stream.write("".join(f" {name:<22}" for name in names) + "\n")
        stream.write("# made by tests/cases/make_kick_cases.py\n")
        np.savetxt(stream, data, fmt="% .15e")
    return path


def write_cases(folder):
    folder = Path(folder)
    time = np.arange(0, END + STEP / 2, STEP)

    decaying = {mode: ring(time, *RINGS[mode]) for mode in RINGS}
    write_record(folder / "kick_decaying.dat", time, drains(**decaying))

    # The growing ring is scaled on the differential ring alone
    growing = dict(decaying)
    extra = ring(time, *GROWING)
    scale = (GROWING_SHARE * window_rms(time, decaying["differential"], 2e-9, 12e-9)
             / window_rms(time, extra, 2e-9, 12e-9))
    growing["differential"] = decaying["differential"] + scale * extra
    write_record(folder / "kick_growing.dat", time, drains(**growing))

    settle = SETTLE * (1 - np.exp(-np.clip(time - KICK, 0, None) / SETTLE_TAU))
    settling = {mode: values + settle for mode, values in decaying.items()}
    write_record(folder / "kick_settling.dat", time, drains(**settling))

    short = time <= KICK + 40e-9
    write_record(folder / "kick_short.dat", time[short],
                 {name: values[short] for name, values in drains(**decaying).items()})


if __name__ == "__main__":
    write_cases(sys.argv[1] if len(sys.argv) > 1 else ".")
