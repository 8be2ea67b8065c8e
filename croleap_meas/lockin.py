import numpy as np

from .checks import as_series, increasing, same_length
from .errors import MeasurementError


def resample_uniform(time, value, start, stop, points):
    """Linear resampling of a transient record onto a uniform grid over [start, stop)."""
    time = increasing("time", as_series("time", time))
    value = as_series("value", value)
    same_length("time", time, "value", value)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, value)


def lock_in(time, value, frequency, start, periods, points_per_period=200):
    """Amplitude and phase (radians, cosine reference) of one tone over whole periods from start."""
    if frequency <= 0 or periods < 1 or int(periods) != periods:
        raise MeasurementError("lock-in needs a positive frequency and a whole number of periods")
    stop = start + periods / frequency
    points = int(periods * points_per_period)
    grid, samples = resample_uniform(time, value, start, stop, points)
    phase = 2 * np.pi * frequency * grid
    in_phase = 2 * np.mean(samples * np.cos(phase))
    quadrature = -2 * np.mean(samples * np.sin(phase))
    return float(np.hypot(in_phase, quadrature)), float(np.arctan2(quadrature, in_phase))


def gain_db(time, output, reference, frequency, start, periods):
    """Gain of output against reference at one frequency, in dB, from the same window."""
    out_amplitude, _ = lock_in(time, output, frequency, start, periods)
    ref_amplitude, _ = lock_in(time, reference, frequency, start, periods)
    if ref_amplitude <= 0:
        raise MeasurementError("reference tone has zero amplitude")
    if out_amplitude <= 0:
        raise MeasurementError("output tone has zero amplitude")
    return float(20 * np.log10(out_amplitude / ref_amplitude))
