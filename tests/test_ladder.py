import numpy as np
import pytest

from croleap_meas.errors import MeasurementError
from croleap_meas.ladder import fit_ladder, ladder_nodes

SWEEP = np.logspace(4, 7, 121)
TAU = 1 / (2 * np.pi * 1e6)


def test_butterworth_ladder_is_unity_at_dc_and_3db_at_corner():
    first, last = ladder_nodes(np.array([1.0, 1e6]), TAU, 2 * TAU, TAU)
    assert abs(last[0]) == pytest.approx(1, abs=1e-6)
    assert abs(first[0]) == pytest.approx(1, abs=1e-6)
    assert 20 * np.log10(abs(last[1])) == pytest.approx(-3.0103, abs=1e-3)


def test_n1_peaks_above_the_input():
    first, _ = ladder_nodes(SWEEP, TAU, 2 * TAU, TAU)
    assert np.max(np.abs(first)) == pytest.approx(1.58, abs=0.02)


def test_fit_recovers_unequal_nodes():
    truth = (1.07 * TAU, 1.9 * TAU, 0.95 * TAU)
    fitted = fit_ladder(SWEEP, *ladder_nodes(SWEEP, *truth, gain=0.98))
    assert fitted[:3] == pytest.approx(truth, rel=1e-4)
    assert fitted[3] == pytest.approx(0.98, rel=1e-4)


def test_fit_tells_first_node_from_last():
    first = fit_ladder(SWEEP, *ladder_nodes(SWEEP, 1.2 * TAU, 2 * TAU, 0.8 * TAU))
    last = fit_ladder(SWEEP, *ladder_nodes(SWEEP, 0.8 * TAU, 2 * TAU, 1.2 * TAU))
    assert first[0] == pytest.approx(1.2 * TAU, rel=1e-3)
    assert last[0] == pytest.approx(0.8 * TAU, rel=1e-3)
    assert last[2] == pytest.approx(1.2 * TAU, rel=1e-3)


def test_swapped_node_records_fail():
    first, last = ladder_nodes(SWEEP, TAU, 2 * TAU, TAU)
    with pytest.raises(MeasurementError):
        fit_ladder(SWEEP, last, first)


def test_first_order_response_fails():
    pole = 1 / (1 + 1j * SWEEP / 1e6)
    with pytest.raises(MeasurementError):
        fit_ladder(SWEEP, pole, pole)


def test_garbled_input_fails():
    first, last = ladder_nodes(SWEEP, TAU, 2 * TAU, TAU)
    with pytest.raises(MeasurementError):
        fit_ladder(SWEEP[:50], first, last)
    with pytest.raises(MeasurementError):
        fit_ladder(SWEEP, first, np.full(SWEEP.size, np.nan))


def test_sweep_without_stopband_fails():
    low = np.logspace(3, 5, 60)
    with pytest.raises(MeasurementError):
        fit_ladder(low, *ladder_nodes(low, TAU, 2 * TAU, TAU))
