import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from cavpa_meas.tone import phasor, rising_edges  # noqa: E402
from cavpa_meas.wrdata import read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
F0 = 2.44e9


def fail(message):
    print(f"plots: {message}", file=sys.stderr)
    sys.exit(1)


def read_text(path):
    if not path.is_file():
        fail(f"{path}: no such file; run make signoff first")
    return path.read_text()


# OUTPUT AGAINST CODE
def code_sweep(spec, corner):
    text = read_text(spec / "codesweep" / corner / "run.log")
    points = [(int(code), float(pout)) for code, pout in
              re.findall(r"^code (\d+) pout_dbm (\S+)", text, flags=re.MULTILINE)]
    if [code for code, _ in points] != list(range(32)):
        fail(f"codesweep at {corner}: not 32 codes")
    return np.array([pout for _, pout in points])


def plot_code(spec, out):
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    for corner in CORNERS:
        axis.plot(range(32), code_sweep(spec, corner), marker=".", label=corner)
    axis.axhspan(10, 12, color="0.9", label="calibration window")
    axis.set_xlabel("code")
    axis.set_ylabel("output at -16 dBm drive (dBm)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


# OUTPUT AND GAIN AGAINST DRIVE
def model_params(spec, corner):
    params = {}
    tables = {}
    for line in read_text(spec / "model" / corner / "model.par").splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "pout_dbm":
            tables[int(fields[1])] = np.array([float(value) for value in fields[2:]])
        elif fields[0] in ("drive_dbm", "codes", "vg_drv_v"):
            params[fields[0]] = np.array([float(value) for value in fields[2:]])
    return params, tables


def model_figures(spec, corner):
    text = read_text(spec / "model" / corner / "command.log")
    figures = dict(re.findall(r"^(code|op1db_dbm) = (\S+)", text, flags=re.MULTILINE))
    if set(figures) != {"code", "op1db_dbm"}:
        fail(f"model at {corner}: no code or op1db_dbm in its log")
    return int(figures["code"]), float(figures["op1db_dbm"])


def curve_at(params, tables, code):
    """The model's output against drive at one code, between tabulated codes by VG_DRV."""
    codes = params["codes"].astype(int)
    if code in tables:
        return tables[code]
    upper = int(np.searchsorted(codes, code))
    lower = codes[upper - 1]
    weight = ((params["vg_drv_v"][code] - params["vg_drv_v"][lower])
              / (params["vg_drv_v"][codes[upper]] - params["vg_drv_v"][lower]))
    return tables[lower] + weight * (tables[codes[upper]] - tables[lower])


def plot_drive(spec, out):
    figure, (output_axis, gain_axis) = plt.subplots(1, 2, figsize=(8, 3.6))
    # A corner whose model run stopped before writing its parameters is left out
    # of the curve and named, so the caption can say so.
    drawn = [corner for corner in CORNERS if (spec / "model" / corner / "model.par").is_file()]
    for corner in CORNERS:
        if corner not in drawn:
            print(f"plots: pout_vs_drive leaves out {corner}, whose model run gave no parameters",
                  file=sys.stderr)
    if not drawn:
        fail("pout_vs_drive: no corner has model parameters")
    for corner in drawn:
        params, tables = model_params(spec, corner)
        code, op1db = model_figures(spec, corner)
        drive = params["drive_dbm"]
        pout = curve_at(params, tables, code)
        line, = output_axis.plot(drive, pout, marker=".", label=f"{corner}, code {code}")
        gain_axis.plot(drive, pout - drive, marker=".", color=line.get_color())
        output_axis.axhline(op1db, color=line.get_color(), linestyle=":", linewidth=0.8)
    output_axis.axhline(12, color="k", linewidth=0.8, linestyle="--")
    output_axis.set_xlabel("available drive (dBm)")
    output_axis.set_ylabel("output (dBm); dotted: P1dB")
    gain_axis.set_xlabel("available drive (dBm)")
    gain_axis.set_ylabel("gain (dB)")
    for axis in (output_axis, gain_axis):
        axis.grid(True, alpha=0.3)
    output_axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


# CALIBRATION TRANSIENT
def plot_calibration(path, out):
    if not path.is_file():
        fail(f"{path}: no such file; run make signoff first")
    columns = read_wrdata(path)
    time = columns["time"]
    period = 1 / F0
    starts = np.arange(time[0], time[-1] - 4 * period, 4 * period)
    envelope = [10 * np.log10(abs(phasor(time, columns["rfout"], F0, start, start + 4 * period))**2
                              / 100 / 1e-3) for start in starts]
    code = sum(((columns[f"code{bit}"] > columns["vcore"] / 2).astype(int) << bit)
               for bit in range(5))
    edges = rising_edges(time, columns["done"], columns["vcore"] / 2)

    figure, (output_axis, code_axis) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2))
    output_axis.plot((starts + 2 * period) * 1e9, envelope)
    output_axis.axhspan(10, 12, color="0.9")
    output_axis.set_ylabel("output (dBm)")
    code_axis.step(time * 1e9, code, where="post")
    code_axis.set_ylabel("code")
    code_axis.set_xlabel("time (ns); RSTN rises at 495 ns")
    for axis in (output_axis, code_axis):
        axis.grid(True, alpha=0.3)
        for edge in edges[:1]:
            axis.axvline(edge * 1e9, color="k", linestyle=":", linewidth=0.8)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's curves from the last signoff run.")
    parser.add_argument("--spec", default="build/signoff/cavpa/spec",
                        help="the spec folder of signoff run signoff/cavpa.toml")
    parser.add_argument("--calibration", help="pa_cal's wrdata file at tt "
                        "(default: the one in --spec)")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)
    spec, out = Path(args.spec), Path(args.out)
    calibration = Path(args.calibration or spec / "pa_cal" / "tt" / "pa_cal.dat")
    plot_code(spec, out / "pout_vs_code.png")
    plot_drive(spec, out / "pout_vs_drive.png")
    plot_calibration(calibration, out / "calibration_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
