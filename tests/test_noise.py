import numpy as np
import pytest

from croleap_meas.errors import MeasurementError
from croleap_meas.noise import input_referred, integrated_rms

FREQUENCY = np.logspace(3, 7, 401)


def test_white_noise_band():
    density = np.full_like(FREQUENCY, 10e-9)
    expected = 10e-9 * np.sqrt(1e6 - 1e4)
    assert integrated_rms(FREQUENCY, density, 1e4, 1e6) == pytest.approx(expected, rel=1e-3)


def test_flicker_noise_band():
    # density**2 = k / f integrates to k * ln(f2 / f1)
    k = 1e-12
    density = np.sqrt(k / FREQUENCY)
    expected = np.sqrt(k * np.log(100))
    assert integrated_rms(FREQUENCY, density, 1e4, 1e6) == pytest.approx(expected, rel=1e-3)


def test_band_edges_between_points():
    density = np.full_like(FREQUENCY, 1e-8)
    assert integrated_rms(FREQUENCY, density, 1.23e4, 9.87e5) == pytest.approx(1e-8 * np.sqrt(9.87e5 - 1.23e4), rel=1e-3)


def test_input_referral_divides_by_gain():
    referred = input_referred(np.array([2e-8, 2e-8]), np.array([0.5, 2.0]))
    assert referred == pytest.approx([4e-8, 1e-8])


def test_garbled_inputs_fail():
    density = np.full_like(FREQUENCY, 1e-8)
    with pytest.raises(MeasurementError):
        integrated_rms(FREQUENCY, density, 1e2, 1e6)
    with pytest.raises(MeasurementError):
        integrated_rms(FREQUENCY, -density, 1e4, 1e6)
    with pytest.raises(MeasurementError):
        integrated_rms(FREQUENCY[:-1], density, 1e4, 1e6)
    with pytest.raises(MeasurementError):
        input_referred(np.array([1e-8]), np.array([0.0]))
