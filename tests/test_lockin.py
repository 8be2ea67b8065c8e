import numpy as np
import pytest

from croleap_meas.errors import MeasurementError
from croleap_meas.lockin import gain_db, lock_in


def tone(amplitude, frequency, phase, points=20001, periods=10):
    time = np.linspace(0, periods / frequency, points)
    return time, amplitude * np.cos(2 * np.pi * frequency * time + phase)


def test_amplitude_and_phase_of_known_tone():
    time, value = tone(0.35, 1e5, 0.6)
    amplitude, phase = lock_in(time, value, 1e5, 0, 8)
    assert amplitude == pytest.approx(0.35, rel=1e-3)
    assert phase == pytest.approx(0.6, abs=2e-3)


def test_sign_of_phase_follows_delay():
    time, value = tone(1.0, 1e6, -0.3)
    assert lock_in(time, value, 1e6, 0, 5)[1] == pytest.approx(-0.3, abs=2e-3)


def test_other_tone_is_rejected():
    time = np.linspace(0, 1e-4, 40001)
    value = np.cos(2 * np.pi * 1e5 * time) + 0.5 * np.cos(2 * np.pi * 1e6 * time)
    assert lock_in(time, value, 1e6, 0, 100)[0] == pytest.approx(0.5, rel=1e-3)
    assert lock_in(time, value, 1e5, 0, 10)[0] == pytest.approx(1.0, rel=1e-3)


def test_gain_in_both_directions():
    time = np.linspace(0, 1e-4, 40001)
    big = np.cos(2 * np.pi * 1e5 * time)
    small = 0.5 * np.cos(2 * np.pi * 1e5 * time)
    assert gain_db(time, small, big, 1e5, 0, 5) == pytest.approx(-6.0206, abs=1e-2)
    assert gain_db(time, big, small, 1e5, 0, 5) == pytest.approx(6.0206, abs=1e-2)


def test_window_outside_record_fails():
    time, value = tone(1.0, 1e5, 0)
    with pytest.raises(MeasurementError):
        lock_in(time, value, 1e5, 0, 20)


def test_garbled_record_fails():
    time, value = tone(1.0, 1e5, 0)
    value[5] = np.nan
    with pytest.raises(MeasurementError):
        lock_in(time, value, 1e5, 0, 5)
    with pytest.raises(MeasurementError):
        lock_in(time[::-1], value, 1e5, 0, 5)
    with pytest.raises(MeasurementError):
        lock_in(time, value[:-3], 1e5, 0, 5)
    with pytest.raises(MeasurementError):
        lock_in([], [], 1e5, 0, 5)


def test_fractional_periods_refused():
    time, value = tone(1.0, 1e5, 0)
    with pytest.raises(MeasurementError):
        lock_in(time, value, 1e5, 0, 2.5)
