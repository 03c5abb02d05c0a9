import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import MeasurementError
from .compression import sweep_op1db

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")
SWEEP = re.compile(r"^sweep\s")
CPU = re.compile(r"^model_params: all steps took (\S+) s of CPU$", re.M)


def read_figures(text, source):
    """Figures printed as 'name = number'; a line that looks like one but is not fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise MeasurementError(f"{source}: {name} is not a number: {value!r}") from None
        if name in figures:
            raise MeasurementError(f"{source}: {name} printed twice")
        figures[name] = number
    return figures


def read_sweeps(text, source):
    """Lines 'sweep NAME DRIVE OUTPUT' as NAME: ([drive], [output]), in the order printed."""
    sweeps = {}
    for line in text.splitlines():
        if not SWEEP.match(line):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise MeasurementError(f"{source}: garbled sweep line {line!r}")
        try:
            drive, output = float(fields[2]), float(fields[3])
        except ValueError:
            raise MeasurementError(f"{source}: garbled sweep line {line!r}") from None
        drives, outputs = sweeps.setdefault(fields[1], ([], []))
        if drive in drives:
            raise MeasurementError(f"{source}: the {fields[1]} sweep gives {drive:g} dBm twice")
        drives.append(drive)
        outputs.append(output)
    return sweeps


def ngspice_seconds(text, source):
    """CPU seconds of the block simulations, from the parameter step's own report."""
    found = CPU.findall(text)
    if len(found) != 1:
        raise MeasurementError(f"{source}: the block simulations reported their CPU time "
                               f"{len(found)} times, not once")
    return float(found[0])


def run(command, log, what):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=stream, text=True)
    Path(log).write_text(Path(log).read_text() + result.stdout)
    if result.returncode != 0:
        raise MeasurementError(f"{what} exited with {result.returncode}; see {log}")
    return result.stdout


def extract(run_dir):
    """Block simulations at this run's corner or sample, into model.par.

    Returns the parameter file and the CPU seconds of its ngspice runs.
    """
    params = Path(run_dir) / "model.par"
    output = run([sys.executable, "-m", "cavpa_meas.model_params", str(params)],
                 Path(run_dir) / "model_params.log", "the block simulations")
    if not params.is_file():
        raise MeasurementError(f"{params}: not written by the block simulations")
    return params, ngspice_seconds(output, "model_params")


def simulate(params, run_dir, calibration_only, code=None):
    """The real-number model around the SAR, from one parameter file.

    With a code, the model's output at the calibration drive and its P1dB are
    also read at that code.
    """
    command = ["bash", "model/run_model.sh", str(params)] + ([] if code is None else [str(code)])
    output = run(command, Path(run_dir) / "model_run.log", "the model")
    figures = read_figures(output, "model")
    wanted = ["code", "pout_cal_dbm"] + ([] if code is None else ["fixed_code", "fixed_pout_cal_dbm"])
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise MeasurementError(f"the model printed no {', '.join(missing)}")
    if code is not None and figures["fixed_code"] != code:
        raise MeasurementError(f"the model held code {figures['fixed_code']:g}, not {code}")

    result = {name: figures[name] for name in ("code", "pout_cal_dbm")}
    if calibration_only:
        return result
    sweeps = read_sweeps(output, "model")
    result["op1db_dbm"] = sweep_op1db(*required_sweep(sweeps, "calibrated"))
    if code is not None:
        result["fixed_pout_cal_dbm"] = figures["fixed_pout_cal_dbm"]
        result["fixed_op1db_dbm"] = sweep_op1db(*required_sweep(sweeps, "fixed"))
    return result


def required_sweep(sweeps, name):
    if name not in sweeps:
        raise MeasurementError(f"the model printed no {name} sweep")
    return sweeps[name]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cavpa_meas.model",
        description="Block simulations at the corner or mismatch sample, then the "
                    "real-number model of the calibration.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder, $SIGNOFF_DIR when set")
    args = parser.parse_args(argv)

    # A mismatch sample tabulates only the calibration drive, so it has no P1dB.
    calibration_only = bool(os.environ.get("SIGNOFF_SEED"))
    try:
        params, seconds = extract(args.dir)
        figures = simulate(params, args.dir, calibration_only)
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print("figures from the real-number model, parameters from this run's block simulations")
    print(Path(params).read_text().rstrip())
    print(f"ngspice CPU time (seconds) = {seconds:.1f}")
    print(f"code = {int(figures['code'])}")
    print(f"pout_cal_dbm = {figures['pout_cal_dbm']:.4f}")
    if not calibration_only:
        print(f"op1db_dbm = {figures['op1db_dbm']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
