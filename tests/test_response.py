import numpy as np
import pytest

from croleap_meas.errors import MeasurementError
from croleap_meas.response import attenuation, butterworth_magnitude, cutoff, level_at, magnitude_db, worst_from_zero


def butterworth3(frequency, corner, gain=1.0):
    s = 1j * frequency / corner
    return gain / ((s + 1) * (s * s + s + 1))


SWEEP = np.logspace(4, 7, 301)


def test_cutoff_of_butterworth():
    level = magnitude_db(butterworth3(SWEEP, 1e6))
    assert cutoff(SWEEP, level) == pytest.approx(1e6, rel=2e-3)


def test_cutoff_does_not_depend_on_flat_gain():
    level = magnitude_db(butterworth3(SWEEP, 5e5, gain=2.0))
    assert cutoff(SWEEP, level) == pytest.approx(5e5, rel=2e-3)


def test_attenuation_at_three_times_cutoff():
    # |H(j3)| of a third-order Butterworth is 1/sqrt(1 + 3**6)
    level = magnitude_db(butterworth3(SWEEP, 1e6))
    expected = 10 * np.log10(1 + 3 ** 6)
    assert attenuation(SWEEP, level, 3) == pytest.approx(expected, abs=0.05)


def test_first_order_is_not_mistaken_for_third():
    level = magnitude_db(1 / (1 + 1j * SWEEP / 1e6))
    assert attenuation(SWEEP, level, 3) == pytest.approx(10 * np.log10(10), abs=0.05)


def test_level_at_interpolates():
    assert level_at([1e3, 1e4], [0.0, -20.0], 10 ** 3.5) == pytest.approx(-10.0)


def test_no_crossing_fails():
    with pytest.raises(MeasurementError):
        cutoff(SWEEP, np.zeros_like(SWEEP))


def test_garbled_sweep_fails():
    level = magnitude_db(butterworth3(SWEEP, 1e6))
    with pytest.raises(MeasurementError):
        cutoff(SWEEP[::-1], level)
    with pytest.raises(MeasurementError):
        cutoff(SWEEP, level[:-1])
    bad = level.copy()
    bad[10] = np.nan
    with pytest.raises(MeasurementError):
        cutoff(SWEEP, bad)
    with pytest.raises(MeasurementError):
        level_at(SWEEP, level, 1e8)


def test_worst_from_zero_in_both_orders():
    assert worst_from_zero([0.2, -0.7]) == (-0.7, 1)
    assert worst_from_zero([-0.7, 0.2]) == (-0.7, 0)
    assert worst_from_zero([0.9, -0.3]) == (0.9, 0)
    with pytest.raises(MeasurementError):
        worst_from_zero([])


def test_butterworth_magnitude_from_its_cutoff():
    assert butterworth_magnitude(2e6, 1e6, -3.0103) == pytest.approx(65 ** -0.5, rel=1e-4)


def test_butterworth_magnitude_in_both_directions():
    deep = 20 * np.log10(65 ** -0.5)
    assert butterworth_magnitude(1e6, 2e6, deep) == pytest.approx(2 ** -0.5, rel=1e-4)
    assert butterworth_magnitude(4e6, 2e6, deep) == pytest.approx((1 + 4 ** 6) ** -0.5, rel=1e-3)


def test_butterworth_magnitude_without_loss_fails():
    with pytest.raises(MeasurementError):
        butterworth_magnitude(2e6, 1e6, 0.2)
    with pytest.raises(MeasurementError):
        butterworth_magnitude(2e6, 1e6, float("nan"))
