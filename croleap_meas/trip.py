import numpy as np

from .checks import as_series, increasing, same_length
from .errors import MeasurementError


def samples_at(time, value, instants):
    """A transient record read at each instant, interpolated linearly."""
    time = increasing("time", as_series("time", time))
    value = as_series("value", value)
    same_length("time", time, "value", value)
    instants = as_series("instants", instants, minimum=1)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError(f"an instant lies outside the record {time[0]:g} to {time[-1]:g} s")
    return np.interp(instants, time, value)


def zero_crossing(x, y):
    """The x at which y changes sign, interpolated linearly between the two points either side.

    A sweep whose y never changes sign, or changes it more than once, has no single crossing.
    """
    x = increasing("x", as_series("x", x))
    y = as_series("y", y)
    same_length("x", x, "y", y)
    sign = np.sign(y)
    zeros = np.nonzero(sign == 0)[0]
    changes = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    if zeros.size + changes.size == 0:
        raise MeasurementError(f"y keeps one sign over the sweep {x[0]:g} to {x[-1]:g}")
    if zeros.size + changes.size > 1:
        raise MeasurementError("y changes sign more than once over the sweep")
    if zeros.size:
        return float(x[zeros[0]])
    index = changes[0]
    x0, x1, y0, y1 = x[index], x[index + 1], y[index], y[index + 1]
    return float(x0 - y0 * (x1 - x0) / (y1 - y0))


def window_mean(time, value, start, stop):
    """Time average of a transient record over [start, stop], trapezoidal on the record's own points."""
    time = increasing("time", as_series("time", time))
    value = as_series("value", value)
    same_length("time", time, "value", value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s does not lie inside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, value)
    return float(np.sum((level[1:] + level[:-1]) * np.diff(grid)) / 2 / (stop - start))
