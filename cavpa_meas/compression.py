import numpy as np

from . import MeasurementError


def plateaus(amplitudes, tolerance=0.02, length=1):
    """Runs of equal drive in per-period amplitudes, as (first, stop) index pairs.

    A run ends where an amplitude differs from the run's first one by more than
    tolerance of it. Runs shorter than length periods are dropped.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.size == 0 or not np.all(np.isfinite(amplitudes)):
        raise MeasurementError("drive amplitudes are empty or not finite")
    runs = []
    first = 0
    for index in range(1, amplitudes.size + 1):
        if (index == amplitudes.size
                or abs(amplitudes[index] - amplitudes[first]) > tolerance * amplitudes[first]):
            if index - first >= length:
                runs.append((first, index))
            first = index
    return runs


def compression(available_dbm, output_dbm, small_signal_gain_db):
    """Saturated output and output 1 dB compression point of a drive sweep.

    Psat is the output at the highest drive. P1dB is the output where the gain,
    taken in order of rising drive, first falls below the small-signal gain less
    1 dB after having been above it; None when the sweep never gets there.
    """
    available = np.asarray(available_dbm, dtype=float)
    output = np.asarray(output_dbm, dtype=float)
    if available.size < 2 or available.shape != output.shape:
        raise MeasurementError("a drive sweep needs at least two levels with one output each")
    if not (np.all(np.isfinite(available)) and np.all(np.isfinite(output))
            and np.isfinite(small_signal_gain_db)):
        raise MeasurementError("the drive sweep holds a level that is not finite")
    order = np.argsort(available)
    available = available[order]
    output = output[order]
    if np.any(np.diff(available) <= 0):
        raise MeasurementError("two levels of the drive sweep have the same drive")

    gain = output - available
    limit = small_signal_gain_db - 1.0
    op1db = None
    for index in range(1, gain.size):
        if gain[index - 1] >= limit > gain[index]:
            fraction = (gain[index - 1] - limit) / (gain[index - 1] - gain[index])
            op1db = float(output[index - 1] + fraction * (output[index] - output[index - 1]))
            break
    return float(output[-1]), op1db


def sweep_op1db(available_dbm, output_dbm):
    """P1dB of a drive sweep whose lowest level is small-signal.

    The transistors' sweep and the model's table are both read this way, so the
    two P1dB figures differ only by what the levels hold.
    """
    available = np.asarray(available_dbm, dtype=float)
    output = np.asarray(output_dbm, dtype=float)
    if available.size < 3 or available.shape != output.shape:
        raise MeasurementError("a sweep for P1dB needs a small-signal level and at least two more")
    if not (np.all(np.isfinite(available)) and np.all(np.isfinite(output))):
        raise MeasurementError("the drive sweep holds a level that is not finite")
    lowest = int(np.argmin(available))
    _psat, op1db = compression(available, output, output[lowest] - available[lowest])
    if op1db is None:
        raise MeasurementError(
            f"the gain never falls 1 dB below its small-signal value up to "
            f"{available.max():g} dBm of drive")
    return op1db
