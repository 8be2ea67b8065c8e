import json
import math
import re

from croleap_meas.errors import MeasurementError

DRC_METRIC = "detailedroute__route__drc_errors"
DRC_LINE = re.compile(r"\s*(violation type: .+|srcs: .*|bbox = \(.+\) - \(.+\) on Layer \S+)")
TIMING_NAMES = ("unannotated_nets", "endpoints", "setup_slack", "hold_slack")
TIMING_LINE = re.compile(r"^(\w+) = (\S+)$")
NO_PATH_NS = 1e6  # OpenSTA's worst slack without a constrained path is about 1e30


def drc_report_count(text):
    """Violations listed in a DRC report of OpenROAD's detailed router or check_drc."""
    lines = [line for line in text.splitlines() if line.strip()]
    for line in lines:
        if not DRC_LINE.fullmatch(line):
            raise MeasurementError(f"unexpected line in a DRC report: {line!r}")
    count = sum(line.lstrip().startswith("violation type: ") for line in lines)
    if 3 * count != len(lines):
        raise MeasurementError("a DRC report entry lacks its srcs or bbox line")
    return count


def route_metric(text):
    """The detailed router's count of violations after its last iteration, from the stage's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasurementError(f"route metrics are not JSON: {error}")
    value = metrics.get(DRC_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise MeasurementError(f"route metrics have no count {DRC_METRIC}")
    return value


def route_violations(metrics_text, report_text):
    """The router's count, which must agree with the violations its report lists."""
    counted = route_metric(metrics_text)
    listed = drc_report_count(report_text)
    if counted != listed:
        raise MeasurementError(f"the router counts {counted} violations and its report lists {listed}")
    return counted


def timing_figures(text):
    """Worst setup and hold slack in ns from the output of flow/final_timing.tcl."""
    figures = {}
    for line in text.splitlines():
        match = TIMING_LINE.match(line.strip())
        if match and match.group(1) in TIMING_NAMES:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"unreadable timing line: {line!r}")
    missing = [name for name in TIMING_NAMES if name not in figures]
    if missing:
        raise MeasurementError(f"timing output lacks {', '.join(missing)}")
    if figures["unannotated_nets"]:
        raise MeasurementError(f"{figures['unannotated_nets']:g} nets have no parasitics")
    if figures["endpoints"] < 1:
        raise MeasurementError("no timing endpoint")
    for name in ("setup_slack", "hold_slack"):
        if not math.isfinite(figures[name]) or abs(figures[name]) > NO_PATH_NS:
            raise MeasurementError(f"{name} has no constrained path")
    return figures["setup_slack"], figures["hold_slack"]
