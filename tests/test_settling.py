import numpy as np
import pytest

from croleap_meas.errors import MeasurementError
from croleap_meas.settling import largest_common_mode_error, value_at

TIME = np.linspace(0, 10e-6, 1001)


def test_value_at_interpolates():
    assert value_at(TIME, TIME * 1e5, 2.5e-6) == pytest.approx(0.25)


def test_largest_error_in_both_orders():
    reference = np.full_like(TIME, 0.9)
    near = (np.full_like(TIME, 0.91), np.full_like(TIME, 0.89))  # common mode exactly 0.9
    far = (np.full_like(TIME, 0.95), np.full_like(TIME, 0.93))  # 40 mV high
    low = (np.full_like(TIME, 0.80), np.full_like(TIME, 0.84))  # 80 mV low
    assert largest_common_mode_error(TIME, {"a": near, "b": far}, reference, 5e-6) == (pytest.approx(0.04), "b")
    assert largest_common_mode_error(TIME, {"b": far, "a": near}, reference, 5e-6) == (pytest.approx(0.04), "b")
    assert largest_common_mode_error(TIME, {"b": far, "c": low}, reference, 5e-6) == (pytest.approx(0.08), "c")
    assert largest_common_mode_error(TIME, {"c": low, "b": far}, reference, 5e-6) == (pytest.approx(0.08), "c")


def test_settling_in_time_is_seen():
    reference = np.full_like(TIME, 0.9)
    rising = 0.9 * (1 - np.exp(-TIME / 1e-6))
    error, _ = largest_common_mode_error(TIME, {"n": (rising, rising)}, reference, 3e-6)
    assert error == pytest.approx(0.9 * np.exp(-3), rel=1e-3)


def test_bad_inputs_fail():
    reference = np.full_like(TIME, 0.9)
    with pytest.raises(MeasurementError):
        largest_common_mode_error(TIME, {}, reference, 1e-6)
    with pytest.raises(MeasurementError):
        value_at(TIME, reference, 20e-6)
    with pytest.raises(MeasurementError):
        value_at(TIME, reference[:-1], 1e-6)
