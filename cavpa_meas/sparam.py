import argparse
import os
import sys
import warnings
from pathlib import Path

import numpy as np
import skrf

from . import MeasurementError

BAND = (0.1e9, 10e9)
Z0 = 50.0


def load(path):
    """Read one two-port Touchstone file and keep the band from 0.1 to 10 GHz."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    # A complaint from the reader (frequencies out of order, for one) fails the file
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error", UserWarning)
            network = skrf.Network(str(path))
    except Exception as error:
        reason = " ".join(str(error).split())
        raise MeasurementError(f"{path}: unreadable Touchstone file ({reason})") from None

    if network.nports != 2:
        raise MeasurementError(f"{path}: {network.nports} ports, not 2")
    if not np.allclose(network.z0, Z0):
        raise MeasurementError(f"{path}: reference impedance is not {Z0:g} ohm")
    frequency = network.f
    if frequency.size == 0 or not np.all(np.isfinite(network.s)):
        raise MeasurementError(f"{path}: no data, or non-finite S-parameters")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequencies do not increase")

    # Allow for the rounding of a frequency written with seven digits
    low, high = BAND
    tolerance = 1e-6
    if frequency.min() > low * (1 + tolerance) or frequency.max() < high * (1 - tolerance):
        raise MeasurementError(
            f"{path}: spans {frequency.min() / 1e9:g} to {frequency.max() / 1e9:g} GHz, "
            f"not 0.1 to 10 GHz")
    inside = (frequency >= low * (1 - tolerance)) & (frequency <= high * (1 + tolerance))
    if not inside.any():
        raise MeasurementError(f"{path}: no frequency inside 0.1 to 10 GHz")
    return network[inside]


def stability(networks):
    """Least Rollett K and greatest |delta| over codes and frequencies.

    networks maps code to skrf.Network.
    """
    k_min = None
    delta_max = None
    for code, network in networks.items():
        s = network.s
        k = network.stability
        delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
        if np.any(np.isnan(k)):
            raise MeasurementError(f"code {code}: Rollett K is undefined")

        worst = int(np.argmin(k))
        if k_min is None or k[worst] < k_min[0]:
            k_min = (k[worst], code, network.f[worst])
        worst = int(np.argmax(delta))
        if delta_max is None or delta[worst] > delta_max[0]:
            delta_max = (delta[worst], code, network.f[worst])

    return {
        "k_min": float(k_min[0]),
        "k_min_code": k_min[1],
        "k_min_ghz": float(k_min[2] / 1e9),
        "delta_max": float(delta_max[0]),
        "delta_max_code": delta_max[1],
        "delta_max_ghz": float(delta_max[2] / 1e9),
    }


def parse_codes(text):
    try:
        codes = [int(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of codes: {text}") from None
    if not codes or any(code < 0 or code > 31 for code in codes):
        raise argparse.ArgumentTypeError(f"codes must lie in 0 to 31: {text}")
    return codes


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cavpa_meas.sparam",
        description="Rollett K and |delta| from the sparam bench's Touchstone files.")
    parser.add_argument("--codes", type=parse_codes, required=True,
                        help="comma-separated bias codes, one file sparam_code<N>.s2p each")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder, $SIGNOFF_DIR when set (default: the current one)")
    args = parser.parse_args(argv)

    try:
        networks = {code: load(Path(args.dir) / f"sparam_code{code}.s2p")
                    for code in args.codes}
        figures = stability(networks)
    except MeasurementError as error:
        print(f"sparam: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
