import numpy as np
from scipy.integrate import trapezoid

from .checks import as_series, increasing, same_length
from .errors import MeasurementError


def integrated_rms(frequency, density, start, stop):
    """RMS of a noise density in V/sqrt(Hz) over [start, stop], trapezoidal on the power density."""
    frequency = increasing("frequency", as_series("frequency", frequency))
    density = as_series("density", density)
    same_length("frequency", frequency, "density", density)
    if np.any(density < 0):
        raise MeasurementError("noise density must not be negative")
    if stop <= start or start < frequency[0] * (1 - 1e-9) or stop > frequency[-1] * (1 + 1e-9):
        raise MeasurementError(f"band {start:g} to {stop:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    inside = (frequency > start) & (frequency < stop)
    grid = np.concatenate(([start], frequency[inside], [stop]))
    log_power = np.interp(np.log10(grid), np.log10(frequency), np.log10(np.maximum(density, 1e-30) ** 2))
    power = 10 ** log_power
    return float(np.sqrt(trapezoid(power, grid)))


def input_referred(output_density, gain_magnitude):
    """Output noise density divided by the magnitude of the signal gain at each frequency."""
    output_density = as_series("output density", output_density)
    gain_magnitude = as_series("gain", gain_magnitude)
    same_length("output density", output_density, "gain", gain_magnitude)
    if np.any(gain_magnitude <= 0):
        raise MeasurementError("gain must be positive to refer noise to the input")
    return output_density / gain_magnitude
