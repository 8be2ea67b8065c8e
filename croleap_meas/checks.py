import numpy as np

from .errors import MeasurementError


def as_series(name, values, minimum=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise MeasurementError(f"{name}: need a 1-D record of at least {minimum} points, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: record holds NaN or infinity")
    return array


def as_complex_series(name, values, minimum=2):
    array = np.asarray(values, dtype=complex)
    if array.ndim != 1 or array.size < minimum:
        raise MeasurementError(f"{name}: need a 1-D record of at least {minimum} points, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: record holds NaN or infinity")
    return array


def increasing(name, values):
    if np.any(np.diff(values) <= 0):
        raise MeasurementError(f"{name}: must be strictly increasing")
    return values


def same_length(name_a, a, name_b, b):
    if a.size != b.size:
        raise MeasurementError(f"{name_a} and {name_b} differ in length ({a.size} and {b.size})")
