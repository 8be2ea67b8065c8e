import importlib.util
import sys

import numpy as np
import pytest

from conftest import ROOT
from croleap_meas.errors import MeasurementError

sys.path.append(str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("trim_record", ROOT / "benches" / "trim_record.py")
record = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(record)

SUPPLY = 1.8
PERIOD = 500e-9


def clock_pulses(time, starts):
    level = np.zeros_like(time)
    for start in starts:
        level[(time >= start) & (time < start + PERIOD / 2)] = SUPPLY
    return level


def test_code_from_bits_weights_trim0_lowest():
    low, high = np.array([0.1]), np.array([1.7])
    assert record.code_from_bits([high, low, low, low, low], SUPPLY)[0] == 1
    assert record.code_from_bits([low, low, low, low, high], SUPPLY)[0] == 16
    assert record.code_from_bits([high, high, low, high, low], SUPPLY)[0] == 11


def test_code_from_bits_needs_five():
    with pytest.raises(MeasurementError):
        record.code_from_bits([np.array([1.7])] * 4, SUPPLY)


def test_decisions_at_rising_edges():
    time = np.arange(0, 14e-6, 1e-9)
    starts = [2.25e-6 + step * 5 * PERIOD for step in range(5)]
    replica = 0.01 * np.sin(2 * np.pi * time / 1e-6)
    threshold = np.full_like(time, 0.2)
    for step, start in enumerate(starts):
        replica[time >= start - 0.1e-6] = 0.25 if step % 2 == 0 else 0.15
    found = record.decisions(time, replica, threshold, clock_pulses(time, starts), np.full_like(time, SUPPLY))
    assert [moment for moment, _, _ in found] == pytest.approx(starts, abs=2e-9)
    assert [value for _, value, _ in found] == pytest.approx([0.25, 0.15, 0.25, 0.15, 0.25])
    # a ramp past the threshold clears the trial bit
    assert record.code_from_decisions(found) == 0b01010


def test_decisions_wrong_count():
    time = np.arange(0, 5e-6, 1e-9)
    level = clock_pulses(time, [1e-6, 3e-6])
    with pytest.raises(MeasurementError):
        record.decisions(time, np.zeros_like(time), np.zeros_like(time), level, np.full_like(time, SUPPLY))


def test_resample_grid_and_values():
    time = np.array([0.0, 1e-8, 4e-8])
    grid, out = record.resample(time, {"ramp": [0.0, 1.0, 4.0]}, 1e-8)
    assert grid == pytest.approx([0.0, 1e-8, 2e-8, 3e-8, 4e-8])
    assert out["ramp"] == pytest.approx([0.0, 1.0, 2.0, 3.0, 4.0])


def test_resample_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        record.resample([0.0, 2e-8, 1e-8], {"ramp": [0, 1, 2]}, 1e-8)
    with pytest.raises(MeasurementError):
        record.resample([0.0, 1e-8, 2e-8], {"ramp": [0, 1]}, 1e-8)
    with pytest.raises(MeasurementError):
        record.resample([0.0, 1e-8, 2e-8], {"ramp": [0, np.nan, 2]}, 1e-8)
