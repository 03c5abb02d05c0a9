import re
import warnings
from pathlib import Path

import numpy as np

from . import MeasurementError


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    Returns a dict of column name (lower case) to array. A node voltage, which
    wrdata heads v(name), is stored under its node name.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    with path.open() as stream:
        header = stream.readline().split()
    names = [re.sub(r"^v\(([^(),]+)\)$", r"\1", name.lower()) for name in header]
    if not names:
        raise MeasurementError(f"{path}: empty file")
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise MeasurementError(f"{path}: the first line is not a header of vector names")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated column names in the header")

    # An empty body only warns in loadtxt, and is caught by the row count below
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable row ({error})") from None
    if data.shape[0] < 2:
        raise MeasurementError(f"{path}: fewer than two rows of data")
    if data.shape[1] != len(names):
        raise MeasurementError(
            f"{path}: {data.shape[1]} columns of data under {len(names)} names")

    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasurementError(
            f"{path}: non-finite value in column {names[column]}, data row {row + 1}")

    columns = dict(zip(names, data.T))
    if "time" not in columns:
        raise MeasurementError(f"{path}: no time column")
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return columns
