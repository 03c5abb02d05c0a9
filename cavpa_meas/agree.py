import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError
from .compression import sweep_op1db
from .model import extract, simulate
from .model_params import CAL_DRIVE_DBM, DRIVE_DBM, level_output, read_rf_table
from .pa_cal import dbm
from .tone import phasor, rising_edges
from .wrdata import read_wrdata

DECK = "benches/model/agree_loop.sp"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BITS = ("code4", "code3", "code2", "code1", "code0")

# DRIVE SWEEP
# The deck's sweep holds the model table's levels other than the calibration
# drive, which the calibrated window gives.
SWEEP_START_NS = 690.0
SWEEP_LEVEL_NS = 14.0
SWEEP_DBM = tuple(level for level in DRIVE_DBM if level != CAL_DRIVE_DBM)
SWEEP_PERIODS = 8


def subcircuit(path, name):
    """One .subckt ... .ends block of a SPICE library."""
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", text,
                      flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise MeasurementError(f"{path}: no subcircuit {name}")
    return match.group(0)


def write_deck(root, run_dir, header, netlist, pdk_root):
    """The loop deck with the run's header, cells and kit buffer, and absolute paths."""
    template = (root / DECK).read_text().splitlines()
    title, body = template[0], template[1:]
    lines = [title, f".include {header}", f".include {netlist}",
             subcircuit(Path(pdk_root) / STDCELLS, "sg13g2_buf_2")]
    for line in body:
        include = re.match(r"^\.include\s+(spice/\S+)\s*$", line)
        if include:
            text = (root / include.group(1)).read_text().replace("$ROOT", str(root))
            lines.append(text)
        else:
            lines.append(line)
    deck = Path(run_dir) / "agree_loop.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def measure_loop(path, f0=2.44e9, rload=50.0, periods=40, settle_ns=50.0,
                 sweep_start_ns=SWEEP_START_NS, sweep_level_ns=SWEEP_LEVEL_NS,
                 sweep_dbm=SWEEP_DBM, cal_dbm=CAL_DRIVE_DBM):
    """Calibrated output and code of the transistor loop, as pa_cal reads them, and
    the drive sweep that follows at that code, as (drive, output) pairs in dBm.
    """
    columns = read_wrdata(path)
    missing = [name for name in ("time", "rfout", "rfsrc", "done", "vcore") + BITS
               if name not in columns]
    if missing:
        raise MeasurementError(f"{path}: missing column(s) {', '.join(missing)}")
    time = columns["time"]
    half_core = columns["vcore"] / 2

    edges = rising_edges(time, columns["done"], half_core)
    if edges.size == 0:
        raise MeasurementError("DONE never rises through half of vcore")
    start = edges[0] + settle_ns * 1e-9
    stop = start + periods / f0
    if stop > time[-1]:
        raise MeasurementError(
            f"data end at {time[-1] * 1e9:.3f} ns, before the calibrated window ends "
            f"at {stop * 1e9:.3f} ns")
    pout = dbm(abs(phasor(time, columns["rfout"], f0, start, stop))**2 / (2 * rload))

    middle = np.searchsorted(time, (start + stop) / 2)
    code = 0
    for name in BITS:
        level = columns[name][middle] / columns["vcore"][middle]
        if 0.1 < level < 0.9:
            raise MeasurementError(f"{name} at {level:.2f} of vcore in the calibrated window")
        code = 2 * code + int(level >= 0.9)

    # SWEEP AT THE LANDING CODE
    origin = sweep_start_ns * 1e-9
    hold = sweep_level_ns * 1e-9
    end = origin + len(sweep_dbm) * hold
    if origin < stop:
        raise MeasurementError(
            f"the drive sweep starts at {origin * 1e9:.3f} ns, inside the calibrated window "
            f"that ends at {stop * 1e9:.3f} ns")
    if end > time[-1] + 1e-12:
        raise MeasurementError(
            f"data end at {time[-1] * 1e9:.3f} ns, before the drive sweep ends at "
            f"{end * 1e9:.3f} ns")
    held = (time >= start) & (time <= end)
    for bit, name in enumerate(BITS):
        high = columns[name][held] >= half_core[held]
        if np.any(high != bool((code >> (4 - bit)) & 1)):
            raise MeasurementError(
                f"{name} changes between the calibrated window and the end of the drive sweep")
    if np.any(columns["done"][held] < half_core[held]):
        raise MeasurementError(
            "DONE falls between the calibrated window and the end of the drive sweep")

    swept = read_rf_table(columns, sweep_dbm, hold, periods=SWEEP_PERIODS,
                          where="agree_loop sweep", origin=origin)
    calibrated = level_output(time, columns, cal_dbm, stop, periods, "agree_loop")
    sweep = sorted(list(zip(sweep_dbm, swept)) + [(cal_dbm, calibrated)])
    return pout, code, sweep


def loop_op1db(sweep):
    drives, outputs = zip(*sweep)
    return sweep_op1db(drives, outputs)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cavpa_meas.agree",
        description="The transistors' closed loop with a drive sweep at its landing code, "
                    "and the real-number model at the same corner, in its own loop and held "
                    "at that code.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder, $SIGNOFF_DIR when set")
    args = parser.parse_args(argv)

    root = Path.cwd()
    run_dir = Path(args.dir)
    try:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(name):
                raise MeasurementError(f"{name} is not set")
        deck = write_deck(root, run_dir, os.environ["SIGNOFF_HEADER"],
                          os.environ["SIGNOFF_NETLIST"], os.environ.get("PDK_ROOT", "/opt/pdk"))
        log = run_dir / "agree_loop.log"
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as stream:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir,
                                    stdout=stream, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        loop_seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        if result.returncode != 0:
            raise MeasurementError(f"ngspice exited with {result.returncode}; see {log}")
        # d_cosim reports a shared object that fails to load and runs on without it
        if re.search(r"error|failed", log.read_text(), flags=re.IGNORECASE):
            raise MeasurementError(f"ngspice reported an error; see {log}")
        pout_transistors, code_transistors, sweep = measure_loop(run_dir / "agree_loop.dat")
        op1db_transistors = loop_op1db(sweep)
        fixed_pout_transistors = dict(sweep)[CAL_DRIVE_DBM]

        params, block_seconds = extract(run_dir)
        model = simulate(params, run_dir, calibration_only=False, code=code_transistors)
    except MeasurementError as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1

    delta = model["pout_cal_dbm"] - pout_transistors
    fixed_pout = model["fixed_pout_cal_dbm"] - fixed_pout_transistors
    fixed_op1db = model["fixed_op1db_dbm"] - op1db_transistors
    print(f"ngspice CPU time (seconds) = {loop_seconds + block_seconds:.1f}")
    print(f"loop CPU time (seconds) = {loop_seconds:.1f}")
    for drive, output in sweep:
        print(f"transistors at code {code_transistors}: {output:.4f} dBm out at {drive:g} dBm drive")
    print(f"pout_transistors_dbm = {pout_transistors:.4f}")
    print(f"code_transistors = {code_transistors}")
    print(f"pout_model_dbm = {model['pout_cal_dbm']:.4f}")
    print(f"code_model = {int(model['code'])}")
    print(f"delta_signed_db = {delta:.4f}")
    print(f"delta_db = {abs(delta):.4f}")
    print(f"fixed_pout_transistors_dbm = {fixed_pout_transistors:.4f}")
    print(f"fixed_pout_model_dbm = {model['fixed_pout_cal_dbm']:.4f}")
    print(f"fixed_pout_delta_signed_db = {fixed_pout:.4f}")
    print(f"fixed_pout_delta_db = {abs(fixed_pout):.4f}")
    print(f"op1db_transistors_dbm = {op1db_transistors:.4f}")
    print(f"fixed_op1db_model_dbm = {model['fixed_op1db_dbm']:.4f}")
    print(f"fixed_op1db_delta_signed_db = {fixed_op1db:.4f}")
    print(f"fixed_op1db_delta_db = {abs(fixed_op1db):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
