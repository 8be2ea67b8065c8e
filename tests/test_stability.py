import numpy as np
import pytest

from croleap_meas.errors import MeasurementError
from croleap_meas.stability import phase_margin, worst_margin

FREQUENCY = np.logspace(2, 10, 801)


def two_pole(dc_gain, first, second):
    s = 1j * FREQUENCY
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_two_pole_loop_margin():
    # with the second pole at the unity-gain frequency, |T| = 1 gives 45 degrees less 0.x
    loop = two_pole(1000, 1e3, 1e6)
    margin, ugf = phase_margin(FREQUENCY, loop)
    s_grid = np.logspace(5, 7, 200001)
    magnitude = np.abs(1000 / ((1 + 1j * s_grid / 1e3) * (1 + 1j * s_grid / 1e6)))
    reference_ugf = s_grid[np.argmin(np.abs(magnitude - 1))]
    reference_margin = 180 - np.degrees(np.arctan(reference_ugf / 1e3) + np.arctan(reference_ugf / 1e6))
    assert ugf == pytest.approx(reference_ugf, rel=5e-3)
    assert margin == pytest.approx(reference_margin, abs=0.3)


def test_far_second_pole_gives_near_ninety():
    margin, _ = phase_margin(FREQUENCY, two_pole(100, 1e3, 1e9))
    assert margin == pytest.approx(90, abs=1.0)


def test_positive_feedback_is_refused():
    with pytest.raises(MeasurementError):
        phase_margin(FREQUENCY, -two_pole(100, 1e3, 1e6))


def test_no_crossing_fails():
    with pytest.raises(MeasurementError):
        phase_margin(FREQUENCY, np.full(FREQUENCY.size, 10.0 + 0j))
    with pytest.raises(MeasurementError):
        phase_margin(FREQUENCY, np.full(FREQUENCY.size, 0.5 + 0j))


def test_worst_margin_in_both_orders():
    assert worst_margin([62.0, 48.0]) == 48.0
    assert worst_margin([48.0, 62.0]) == 48.0
