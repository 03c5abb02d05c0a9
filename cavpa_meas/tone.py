import numpy as np

from . import MeasurementError


def clip(time, values, start, stop):
    """Cut a piecewise-linear waveform to [start, stop], with interpolated ends.

    values may be one waveform or a stack of them on the same time points.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(
            f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is outside the data "
            f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    first = np.searchsorted(time, start, side="right")
    last = np.searchsorted(time, stop, side="left")
    start_weight = (start - time[first - 1]) / (time[first] - time[first - 1])
    stop_weight = (stop - time[last - 1]) / (time[last] - time[last - 1])

    values = np.asarray(values)
    start_value = values[..., first - 1] + start_weight * (
        values[..., first] - values[..., first - 1])
    stop_value = values[..., last - 1] + stop_weight * (
        values[..., last] - values[..., last - 1])
    clipped = np.concatenate(
        (start_value[..., None], values[..., first:last], stop_value[..., None]), axis=-1)
    return np.concatenate(([start], time[first:last], [stop])), clipped


def _moments(theta):
    # Integrals of exp(-j theta s) and s exp(-j theta s) over s in [0, 1]. The
    # closed forms cancel badly for a short segment, so a series is used there.
    theta = np.asarray(theta, dtype=float)
    small = np.abs(theta) < 0.1
    first = np.empty(theta.shape, dtype=complex)
    second = np.empty(theta.shape, dtype=complex)

    series = -1j * theta[small]
    term = np.ones_like(series)
    first_small = np.zeros_like(series)
    second_small = np.zeros_like(series)
    for k in range(10):
        first_small += term / (k + 1)
        second_small += term / (k + 2)
        term = term * series / (k + 1)
    first[small] = first_small
    second[small] = second_small

    large = theta[~small]
    rotation = np.exp(-1j * large)
    first[~small] = (1 - rotation) / (1j * large)
    second[~small] = (rotation * (1 + 1j * large) - 1) / large**2
    return first, second


def phasor(time, values, frequency, start, stop):
    """Complex amplitude at one frequency of the piecewise-linear waveform on [start, stop].

    The integral over each segment is exact, so a window of whole periods sees no leakage.
    """
    time, values = clip(time, values, start, stop)
    step = np.diff(time)
    omega = 2 * np.pi * frequency
    first, second = _moments(omega * step)
    segment = step * np.exp(-1j * omega * (time[:-1] - start)) * (
        values[:-1] * (first - second) + values[1:] * second)
    return 2 * segment.sum() / (stop - start)


def mean_product(time, left, right, start, stop):
    """Mean of the product of two piecewise-linear waveforms, integrated exactly."""
    time, (left, right) = clip(time, np.vstack((left, right)), start, stop)
    step = np.diff(time)
    segment = step * (2 * left[:-1] * right[:-1] + left[:-1] * right[1:]
                      + left[1:] * right[:-1] + 2 * left[1:] * right[1:]) / 6
    return segment.sum() / (stop - start)


def rising_edges(time, values, threshold):
    """Times at which values cross threshold upwards (threshold may be an array)."""
    offset = values - threshold
    index = np.flatnonzero((offset[:-1] < 0) & (offset[1:] >= 0))
    fraction = -offset[index] / (offset[index + 1] - offset[index])
    return time[index] + fraction * (time[index + 1] - time[index])
