import numpy as np

from .checks import as_complex_series, as_series, increasing, same_length
from .errors import MeasurementError


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees and unity-gain frequency of a loop gain T.

    T is the return ratio of a negative-feedback loop, positive at DC, so the margin is
    180 degrees plus the phase of T (unwrapped from the first point) where |T| first falls to one.
    """
    frequency = increasing("frequency", as_series("frequency", frequency))
    loop_gain = as_complex_series("loop gain", loop_gain)
    same_length("frequency", frequency, "loop gain", loop_gain)
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain is below one at the first frequency, so there is no crossing to judge")
    if np.real(loop_gain[0]) <= 0:
        raise MeasurementError("loop gain is not positive at the first frequency; the loop is not negative feedback")
    crossing = np.nonzero(magnitude < 1)[0]
    if crossing.size == 0:
        raise MeasurementError("loop gain never falls below one in the sweep")
    index = crossing[0]
    phase = np.unwrap(np.angle(loop_gain))
    x = np.log10(frequency[index - 1 : index + 1])
    y = np.log10(magnitude[index - 1 : index + 1])
    fraction = (0 - y[0]) / (y[1] - y[0])
    ugf = 10 ** (x[0] + fraction * (x[1] - x[0]))
    phase_at = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return float(180 + np.degrees(phase_at)), float(ugf)


def worst_margin(values):
    """The smallest of several phase margins."""
    values = as_series("values", values, minimum=1)
    return float(np.min(values))
