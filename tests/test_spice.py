import numpy as np
import pytest

from conftest import CASES
from croleap_meas.errors import MeasurementError
from croleap_meas.spice import complex_column, figure, figures, read_table


def test_figures_from_log():
    log = "Circuit: x\nvy = 0.555399\n  code = 9\nnoise = 1.5e-05\nnot a figure\nvy = 0.6\n"
    found = figures(log)
    assert found == {"vy": 0.6, "code": 9.0, "noise": 1.5e-05}


def test_missing_and_garbled_figures_fail():
    found = figures("code = nan\n")
    with pytest.raises(MeasurementError):
        figure(found, "code")
    with pytest.raises(MeasurementError):
        figure(found, "offset")


def test_complex_table():
    data = read_table(CASES / "ac_two_vectors.txt", ["frequency", "v(b)", "v(b)", "v(a)", "v(a)"])
    out = complex_column(data, 1)
    # an RC low pass of 159 kHz at 100 kHz
    assert abs(out[2]) == pytest.approx(1 / np.sqrt(1 + (1e5 / 159154.9) ** 2), rel=1e-4)
    assert np.angle(out[2]) < 0


def test_garbled_tables_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(CASES / "ac_garbled.txt", ["frequency", "v(b)", "v(b)"])
    with pytest.raises(MeasurementError):
        read_table(CASES / "ac_two_vectors.txt", ["frequency", "v(b)", "v(b)"])
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "absent.txt", ["frequency"])
    empty = tmp_path / "empty.txt"
    empty.write_text(" frequency\n")
    with pytest.raises(MeasurementError):
        read_table(empty, ["frequency"])
