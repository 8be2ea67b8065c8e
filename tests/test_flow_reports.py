import json

import pytest

from conftest import CASES
from croleap_meas.errors import MeasurementError
from croleap_meas.flow_reports import drc_report_count, route_metric, route_violations, timing_figures

THREE = (CASES / "route_drc_three.rpt").read_text()

TIMING = """[INFO RCX-0439] Coupling Cap extraction croleap_trim ...
unannotated_nets = 0
endpoints = 50
setup_slack = 9.7939
hold_slack = -0.0421
"""


def metrics(count):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 7, "detailedroute__route__drc_errors": count})


def test_report_lists_three_violations():
    assert drc_report_count(THREE) == 3


def test_clean_report_is_empty():
    assert drc_report_count("") == 0
    assert route_violations(metrics(0), "\n") == 0


def test_count_must_agree_with_the_report():
    assert route_violations(metrics(3), THREE) == 3
    with pytest.raises(MeasurementError):
        route_violations(metrics(0), THREE)


def test_garbled_report_fails():
    with pytest.raises(MeasurementError):
        drc_report_count(THREE.replace("bbox", "box"))
    with pytest.raises(MeasurementError):
        drc_report_count("\n".join(THREE.splitlines()[:-1]))


def test_missing_metric_fails():
    with pytest.raises(MeasurementError):
        route_metric(json.dumps({"detailedroute__route__drc_errors__iter:0": 0}))
    with pytest.raises(MeasurementError):
        route_metric("Number of violations = 0")


def test_slacks_keep_their_sign():
    assert timing_figures(TIMING) == pytest.approx((9.7939, -0.0421))


def test_timing_without_parasitics_or_paths_fails():
    with pytest.raises(MeasurementError):
        timing_figures(TIMING.replace("unannotated_nets = 0", "unannotated_nets = 66"))
    with pytest.raises(MeasurementError):
        timing_figures(TIMING.replace("9.7939", "1000000000000000019884624838656.0000"))
    with pytest.raises(MeasurementError):
        timing_figures(TIMING.replace("hold_slack = -0.0421\n", ""))
    with pytest.raises(MeasurementError):
        timing_figures(TIMING.replace("-0.0421", "INF"))
