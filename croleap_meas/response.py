import numpy as np

from .checks import as_complex_series, as_series, increasing, same_length
from .errors import MeasurementError


def magnitude_db(response):
    response = as_complex_series("response", response)
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise MeasurementError("response has a zero, so its level in dB is undefined")
    return 20 * np.log10(magnitude)


def cutoff(frequency, level_db, drop_db=3.0103, reference_db=None):
    """First frequency where the level falls drop_db below the reference (default: the first point).

    The crossing is interpolated linearly in dB against log frequency.
    """
    frequency = increasing("frequency", as_series("frequency", frequency))
    level_db = as_series("level", level_db)
    same_length("frequency", frequency, "level", level_db)
    if np.any(frequency <= 0):
        raise MeasurementError("frequency must be positive")
    if reference_db is None:
        reference_db = level_db[0]
    target = reference_db - drop_db
    below = np.nonzero(level_db < target)[0]
    if below.size == 0:
        raise MeasurementError(f"level never falls {drop_db:g} dB below {reference_db:.3f} dB in the sweep")
    index = below[0]
    if index == 0:
        raise MeasurementError("the first point is already below the cutoff level")
    x0, x1 = np.log10(frequency[index - 1]), np.log10(frequency[index])
    y0, y1 = level_db[index - 1], level_db[index]
    return float(10 ** (x0 + (target - y0) * (x1 - x0) / (y1 - y0)))


def level_at(frequency, level_db, at):
    """Level in dB at one frequency, interpolated in log frequency."""
    frequency = increasing("frequency", as_series("frequency", frequency))
    level_db = as_series("level", level_db)
    same_length("frequency", frequency, "level", level_db)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(np.log10(at), np.log10(frequency), level_db))


def attenuation(frequency, level_db, multiple, reference_db=None):
    """Attenuation in dB at a multiple of the -3 dB cutoff, against the reference level."""
    if multiple <= 1:
        raise MeasurementError("the multiple of the cutoff must exceed 1")
    level_db = as_series("level", level_db)
    if reference_db is None:
        reference_db = level_db[0]
    corner = cutoff(frequency, level_db, reference_db=reference_db)
    return float(reference_db - level_at(frequency, level_db, multiple * corner))


def worst_from_zero(values):
    """The value of largest magnitude, with its sign, and its index."""
    values = as_series("values", values, minimum=1)
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


def butterworth_magnitude(frequency, reference_frequency, reference_db, order=3):
    """Magnitude at frequency of the Butterworth low-pass whose level at reference_frequency is reference_db."""
    if frequency <= 0 or reference_frequency <= 0:
        raise MeasurementError("frequencies must be positive")
    excess = 10 ** (-reference_db / 10) - 1
    if not np.isfinite(excess) or excess <= 0:
        raise MeasurementError(f"a level of {reference_db:.3f} dB at {reference_frequency:g} Hz gives no Butterworth cutoff")
    corner = reference_frequency * excess ** (-1 / (2 * order))
    return float((1 + (frequency / corner) ** (2 * order)) ** -0.5)
