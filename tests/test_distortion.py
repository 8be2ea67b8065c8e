import numpy as np
import pytest

from croleap_meas.distortion import harmonic_levels, hd3_dbc, worst_dbc
from croleap_meas.errors import MeasurementError


def record(third, second=0.0, frequency=1e5, periods=6, points=30001):
    time = np.linspace(0, periods / frequency, points)
    phase = 2 * np.pi * frequency * time
    return time, 0.1 * np.sin(phase) + second * np.cos(2 * phase) + third * np.sin(3 * phase + 0.4) + 0.9


def test_hd3_of_known_harmonic():
    time, value = record(0.1 * 10 ** (-50 / 20))
    assert hd3_dbc(time, value, 1e5, 1e-5, 4) == pytest.approx(-50, abs=0.1)


def test_second_harmonic_is_not_counted_as_third():
    time, value = record(0.1 * 10 ** (-60 / 20), second=0.01)
    assert hd3_dbc(time, value, 1e5, 1e-5, 4) == pytest.approx(-60, abs=0.2)
    assert harmonic_levels(time, value, 1e5, 1e-5, 4)[1] == pytest.approx(0.01, rel=1e-3)


def test_factor_of_two_in_harmonic_shows():
    time, small = record(1e-3)
    _, large = record(2e-3)
    difference = hd3_dbc(time, large, 1e5, 1e-5, 4) - hd3_dbc(time, small, 1e5, 1e-5, 4)
    assert difference == pytest.approx(6.02, abs=0.05)


def test_worst_of_two_ranges_in_both_orders():
    assert worst_dbc([-52.0, -47.5]) == -47.5
    assert worst_dbc([-47.5, -52.0]) == -47.5


def test_garbled_records_fail():
    time, value = record(1e-3)
    with pytest.raises(MeasurementError):
        hd3_dbc(time, value, 1e5, 0, 1.5)
    with pytest.raises(MeasurementError):
        hd3_dbc(time, value, 1e5, 0, 10)
    with pytest.raises(MeasurementError):
        hd3_dbc(time, np.full_like(value, 0.9), 1e5, 1e-5, 4)
    with pytest.raises(MeasurementError):
        worst_dbc([])
