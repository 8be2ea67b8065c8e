import importlib.util

import pytest

from conftest import ROOT
from croleap_meas.errors import MeasurementError

SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)

MODEL = """module croleap(inp, inn);
    // parameter real r_pair = 1;
    parameter real r_pair = 3750 from (0:inf);        // the pair's own 2/gm1 (Ohm)
    parameter real r_deg = 21.25k from [0:inf);
    parameter real units_ref = 133 from (0:inf);
    parameter real r_switch = 100;
endmodule
"""

PARAMETERS = {"r_pair": 3750.0, "r_deg": 21250.0}

LOG = """model: r_pair 3.750000e+03 Ohm, r_deg 2.125000e+04 Ohm
FAIL at 15350.0 ns: target 16: trim=10010 pre=1
checks = 120
failures = 3
unknown_outputs = 0
"""


def test_parameters_of_the_model(tmp_path):
    path = tmp_path / "croleap.va"
    path.write_text(MODEL)
    assert logic.model_parameters(path) == pytest.approx(PARAMETERS)


def test_scale_factor_and_exponent():
    assert logic.model_parameter("parameter real r_deg = 2.1e4;", "r_deg") == pytest.approx(21000.0)
    assert logic.model_parameter("parameter real r_deg = 21k;", "r_deg") == pytest.approx(21000.0)


def test_missing_model_or_parameter_fails(tmp_path):
    with pytest.raises(MeasurementError):
        logic.model_parameters(tmp_path / "absent.va")
    path = tmp_path / "croleap.va"
    path.write_text(MODEL.replace("r_deg", "r_degeneration"))
    with pytest.raises(MeasurementError):
        logic.model_parameters(path)


def test_other_units_ref_fails(tmp_path):
    path = tmp_path / "croleap.va"
    path.write_text(MODEL.replace("units_ref = 133", "units_ref = 266"))
    with pytest.raises(MeasurementError):
        logic.model_parameters(path)


def test_results_of_a_log():
    assert logic.results(LOG, ["failures", "unknown_outputs"], PARAMETERS) == {
        "checks": 120, "failures": 3, "unknown_outputs": 0}


def test_incomplete_or_garbled_log_fails():
    with pytest.raises(MeasurementError):
        logic.results(LOG.replace("unknown_outputs = 0", "unknown_outputs = x"), ["unknown_outputs"], PARAMETERS)
    with pytest.raises(MeasurementError):
        logic.results(LOG + "failures = 0\n", ["failures"], PARAMETERS)
    with pytest.raises(MeasurementError):
        logic.results(LOG.replace("checks = 120", "checks = 0"), ["failures"], PARAMETERS)
    with pytest.raises(MeasurementError):
        logic.results(LOG + "time-out: the testbench ran past 100 ms\n", ["failures"], PARAMETERS)


def test_other_parameters_in_the_run_fail():
    with pytest.raises(MeasurementError):
        logic.results(LOG, ["failures"], {"r_pair": 7500.0, "r_deg": 21250.0})
    with pytest.raises(MeasurementError):
        logic.results(LOG.replace("model: ", "bench: "), ["failures"], PARAMETERS)
