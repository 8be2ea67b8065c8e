import numpy as np

from .checks import as_series, increasing, same_length
from .errors import MeasurementError


def value_at(time, value, at):
    time = increasing("time", as_series("time", time))
    value = as_series("value", value)
    same_length("time", time, "value", value)
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"{at:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(at, time, value))


def largest_common_mode_error(time, pairs, reference, at):
    """Largest |(p + n)/2 - reference| over the named node pairs at one instant, with its pair's name."""
    if not pairs:
        raise MeasurementError("no node pairs to judge")
    level = value_at(time, reference, at)
    errors = {name: abs((value_at(time, p, at) + value_at(time, n, at)) / 2 - level) for name, (p, n) in pairs.items()}
    worst = max(errors, key=errors.get)
    return errors[worst], worst
