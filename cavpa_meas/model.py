import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import MeasurementError

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")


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


def run(command, log, what):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=stream, text=True)
    Path(log).write_text(Path(log).read_text() + result.stdout)
    if result.returncode != 0:
        raise MeasurementError(f"{what} exited with {result.returncode}; see {log}")
    return result.stdout


def extract(run_dir):
    """Block simulations at this run's corner or sample, into model.par."""
    params = Path(run_dir) / "model.par"
    run([sys.executable, "-m", "cavpa_meas.model_params", str(params)],
        Path(run_dir) / "model_params.log", "the block simulations")
    if not params.is_file():
        raise MeasurementError(f"{params}: not written by the block simulations")
    return params


def simulate(params, run_dir, calibration_only):
    """The real-number model around the SAR, from one parameter file."""
    output = run(["bash", "model/run_model.sh", str(params)],
                 Path(run_dir) / "model_run.log", "the model")
    figures = read_figures(output, "model")
    wanted = ["code", "pout_cal_dbm"] + ([] if calibration_only else ["op1db_dbm"])
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise MeasurementError(f"the model printed no {', '.join(missing)}")
    return {name: figures[name] for name in wanted}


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
        params = extract(args.dir)
        figures = simulate(params, args.dir, calibration_only)
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print("figures from the real-number model, parameters from this run's block simulations")
    print(Path(params).read_text().rstrip())
    print(f"code = {int(figures['code'])}")
    print(f"pout_cal_dbm = {figures['pout_cal_dbm']:.4f}")
    if not calibration_only:
        print(f"op1db_dbm = {figures['op1db_dbm']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
