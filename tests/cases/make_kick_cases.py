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

# Rings as damped as the schematic's, gone into the noise by the middle window
FAST_RINGS = {
    "differential": (2.2e9, 4.0),
    "odd": (4.2e9, 8.5),
    "common": (7.0e9, 10.0),
}

# GROWING RING
GROWING = (2.3e9, -200.0)
GROWING_SHARE = 0.03            # of the differential ring's RMS from 2 to 12 ns
CREEPING_SHARE = 1e-4           # of the fast differential ring's RMS from 2 to 12 ns

# NOISE
NOISE = 1e-12                   # RMS on each drain, near the solver's rounding
LATE_NOISE = 2.0                # noise after 36 ns against before, for the noise-only record
SEED = 2440
FLOOR_SEEDS = {0: 100, 31: 131}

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


def noisy(columns, generator, envelope=1.0):
    return {name: values + NOISE * envelope * generator.standard_normal(values.size)
            for name, values in columns.items()}


def grown(time, rings, share):
    """Add to the differential ring a growing one with share of its RMS from 2 to 12 ns."""
    extra = ring(time, *GROWING)
    scale = (share * window_rms(time, rings["differential"], 2e-9, 12e-9)
             / window_rms(time, extra, 2e-9, 12e-9))
    return dict(rings, differential=rings["differential"] + scale * extra)


def write_cases(folder):
    folder = Path(folder)
    time = np.arange(0, END + STEP / 2, STEP)
    generator = np.random.default_rng(SEED)
    silent = 0 * time

    # UNKICKED RUNS
    for code, seed in FLOOR_SEEDS.items():
        floor = noisy(drains(silent, silent, silent), np.random.default_rng(seed))
        write_record(folder / f"kick_floor_code{code}.dat", time, floor)

    # SLOW RINGS
    decaying = {mode: ring(time, *RINGS[mode]) for mode in RINGS}
    write_record(folder / "kick_decaying.dat", time, noisy(drains(**decaying), generator))

    growing = grown(time, decaying, GROWING_SHARE)
    write_record(folder / "kick_growing.dat", time, noisy(drains(**growing), generator))

    settle = SETTLE * (1 - np.exp(-np.clip(time - KICK, 0, None) / SETTLE_TAU))
    settling = {mode: values + settle for mode, values in decaying.items()}
    write_record(folder / "kick_settling.dat", time, noisy(drains(**settling), generator))

    symmetric = dict(decaying, odd=silent)
    write_record(folder / "kick_symmetric.dat", time, noisy(drains(**symmetric), generator))

    short = time <= KICK + 40e-9
    write_record(folder / "kick_short.dat", time[short],
                 {name: values[short] for name, values in
                  noisy(drains(**decaying), generator).items()})

    # FAST RINGS
    fast = {mode: ring(time, *FAST_RINGS[mode]) for mode in FAST_RINGS}
    envelope = np.where(time - KICK > 36e-9, LATE_NOISE, 1.0)
    write_record(folder / "kick_settled.dat", time,
                 noisy(drains(**fast), generator, envelope))

    creeping = grown(time, fast, CREEPING_SHARE)
    write_record(folder / "kick_creeping.dat", time, noisy(drains(**creeping), generator))


if __name__ == "__main__":
    write_cases(sys.argv[1] if len(sys.argv) > 1 else ".")
