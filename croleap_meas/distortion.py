import numpy as np

from .checks import as_series
from .errors import MeasurementError
from .lockin import resample_uniform


def harmonic_levels(time, value, frequency, start, periods, harmonics=5, points_per_period=256):
    """Amplitude of the fundamental and of harmonics 2..N from an FFT of whole periods."""
    if periods < 2 or int(periods) != periods:
        raise MeasurementError("an FFT of whole periods needs a whole number of at least two periods")
    stop = start + periods / frequency
    points = int(periods * points_per_period)
    if harmonics * periods >= points // 2:
        raise MeasurementError("too few points per period for the harmonics asked for")
    _, samples = resample_uniform(time, value, start, stop, points)
    spectrum = np.fft.rfft(samples - np.mean(samples)) * 2 / points
    return [float(np.abs(spectrum[k * int(periods)])) for k in range(1, harmonics + 1)]


def hd3_dbc(time, value, frequency, start, periods):
    """Third harmonic against the fundamental, in dBc."""
    levels = harmonic_levels(time, value, frequency, start, periods, harmonics=3)
    fundamental, third = levels[0], levels[2]
    if fundamental <= 0:
        raise MeasurementError("no fundamental in the record")
    if third <= 0:
        raise MeasurementError("third harmonic is exactly zero; the record is too short or quantised")
    return float(20 * np.log10(third / fundamental))


def worst_dbc(values):
    """The highest (worst) distortion figure of several runs."""
    values = as_series("values", values, minimum=1)
    return float(np.max(values))
