import numpy as np
from scipy.optimize import least_squares

from .checks import as_complex_series, as_series, increasing, same_length
from .errors import MeasurementError


def ladder_nodes(frequency, tau_1, tau_l, tau_3, gain=1.0):
    """Responses of N1 and N3 to the input of a leapfrog third-order ladder with a doubled input cell.

    tau_1, tau_l and tau_3 are the node capacitances over the unit Gm (C1/Gm, CL/Gm, C3/Gm) in seconds.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    denominator = (1 + s * tau_3) * (1 + s * tau_1) * s * tau_l + (1 + s * tau_1) + (1 + s * tau_3)
    first = gain * 2 * (s * tau_l * (1 + s * tau_3) + 1) / denominator
    last = gain * 2 / denominator
    return first, last


def fit_ladder(frequency, first, last):
    """Node time constants and flat gain from the measured responses of N1 and N3.

    The output alone is symmetric in C1 and C3, so N1 is needed to tell them apart.
    Returns (tau_1, tau_l, tau_3, gain); a Butterworth ladder has tau_l = 2 tau_1 = 2 tau_3.
    """
    frequency = increasing("frequency", as_series("frequency", frequency, minimum=8))
    first = as_complex_series("N1 response", first, minimum=8)
    last = as_complex_series("N3 response", last, minimum=8)
    same_length("frequency", frequency, "N1 response", first)
    same_length("frequency", frequency, "N3 response", last)
    if np.any(frequency <= 0):
        raise MeasurementError("frequency must be positive")
    if np.any(np.abs(first) == 0) or np.any(np.abs(last) == 0):
        raise MeasurementError("a response has a zero")
    magnitude = np.abs(last)
    below = np.nonzero(magnitude < magnitude[0] / 10)[0]
    if below.size == 0:
        raise MeasurementError("the output never falls 20 dB, so the sweep holds too little of the stopband to fit")
    keep = slice(0, below[0] + 1)
    scale = 1 / (2 * np.pi * frequency[np.argmin(np.abs(magnitude - magnitude[0] / np.sqrt(2)))])

    def residual(parameters):
        model_first, model_last = ladder_nodes(frequency[keep], *(np.exp(parameters[:3]) * scale), parameters[3])
        error = np.concatenate([np.log(model_first / first[keep]), np.log(model_last / last[keep])])
        return np.concatenate([error.real, error.imag])

    start = np.array([0.0, np.log(2.0), 0.0, abs(last[0])])
    result = least_squares(residual, start)
    tau_1, tau_l, tau_3 = np.exp(result.x[:3]) * scale
    if not result.success or np.max(np.abs(result.fun)) > 0.05:
        raise MeasurementError("the responses are not those of a third-order ladder within 5%")
    if not (0.5 < tau_l / tau_1 < 8 and 0.5 < tau_l / tau_3 < 8):
        raise MeasurementError("the fitted node ratios are far from a Butterworth ladder")
    return float(tau_1), float(tau_l), float(tau_3), float(result.x[3])
