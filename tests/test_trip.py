import numpy as np
import pytest

from croleap_meas.errors import MeasurementError
from croleap_meas.trip import samples_at, window_mean, zero_crossing

TIME = np.linspace(0, 10e-6, 1001)


def test_samples_at_interpolates():
    ramp = TIME * 1e5
    assert samples_at(TIME, ramp, [2.5e-6, 7.05e-6]) == pytest.approx([0.25, 0.705])


def test_samples_outside_the_record_fail():
    with pytest.raises(MeasurementError):
        samples_at(TIME, TIME, [11e-6])
    with pytest.raises(MeasurementError):
        samples_at(TIME, TIME[:-1], [1e-6])


def test_crossing_of_a_line():
    sweep = np.linspace(1.12, 1.24, 13)
    assert zero_crossing(sweep, 3.0 * (sweep - 1.1734)) == pytest.approx(1.1734)


def test_crossing_of_a_falling_curve():
    sweep = np.linspace(0, 2, 9)
    assert zero_crossing(sweep, 1 - sweep ** 2) == pytest.approx(1.0, abs=0.02)


def test_crossing_on_a_sweep_point():
    assert zero_crossing([0, 1, 2], [-1, 0, 1]) == 1.0


def test_no_crossing_fails():
    with pytest.raises(MeasurementError):
        zero_crossing([0, 1, 2], [0.1, 0.2, 0.3])


def test_two_crossings_fail():
    with pytest.raises(MeasurementError):
        zero_crossing([0, 1, 2, 3], [-1, 1, -1, -2])


def test_window_mean_of_a_ramp_and_a_sine():
    assert window_mean(TIME, TIME * 1e5, 2e-6, 4e-6) == pytest.approx(0.3)
    sine = 0.05 + np.sin(2 * np.pi * 1e6 * TIME)
    assert window_mean(TIME, sine, 1e-6, 3e-6) == pytest.approx(0.05, abs=1e-4)


def test_window_outside_the_record_fails():
    with pytest.raises(MeasurementError):
        window_mean(TIME, TIME, 9e-6, 11e-6)
    with pytest.raises(MeasurementError):
        window_mean(TIME, TIME, 3e-6, 2e-6)
