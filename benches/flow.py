#!/usr/bin/env python3
import json
import os
import pathlib
import re
import shutil
import signal
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from croleap_meas.errors import MeasurementError  # noqa: E402
from croleap_meas.flow_reports import drc_report_count, route_violations, timing_figures  # noqa: E402

FLOW = ROOT / "flow"
DESIGN = "croleap_trim"
PLATFORM = "sky130hd"
FLOW_SECONDS = 480
STA_SECONDS = 90
CORES = "2"

# RC rules of the PDK's calibre set, maximum at the slow corner and minimum at the fast one
CORNERS = {"slow": "max", "fast": "min"}


def run(command, seconds, log, env=None):
    """Runs a command in its own process group; a time-out kills the group."""
    started = time.monotonic()
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, cwd=ROOT,
                                   env=env, start_new_session=True)
        try:
            status = process.wait(timeout=seconds)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise MeasurementError(f"{command[0]} timed out after {seconds} s, log {log}")
    if status:
        tail = "\n".join(pathlib.Path(log).read_text(errors="replace").splitlines()[-30:])
        raise MeasurementError(f"{' '.join(map(str, command))} exited with {status}:\n{tail}")
    return pathlib.Path(log).read_text(errors="replace"), time.monotonic() - started


def flow_variable(text, name):
    match = re.search(rf"^{name}: (\S+)\s*$", text, re.M)
    if not match or not pathlib.Path(match.group(1)).is_file():
        raise MeasurementError(f"the flow gives no readable {name}")
    return match.group(1)


def required(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise MeasurementError(f"the flow left no {path}")
    return path


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        pdk_root = pathlib.Path(os.environ["PDK_ROOT"])
        os.environ["FLOW_HOME"]
    except KeyError as missing:
        raise SystemExit(f"flow: {missing} is not set")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            raise SystemExit(f"flow: {tool} is not on the PATH")

    work = folder / "flow"
    shutil.rmtree(work, ignore_errors=True)
    env = dict(os.environ, NUM_CORES=CORES)
    script = str(FLOW / "run_flow.sh")

    # FLOW
    text, _ = run([script, work, "print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"], 60, folder / "flow_vars.log", env)
    libraries = {corner: flow_variable(text, f"{corner.upper()}_LIB_FILES") for corner in CORNERS}
    _, seconds = run([script, work], FLOW_SECONDS, folder / "flow.log", env)
    print(f"flow: stock flow finished in {seconds:.0f} s")

    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    odb = required(results / "6_final.odb")
    required(results / "6_final.gds")

    # ROUTING
    violations = route_violations(required(logs / "5_2_route.json").read_text(),
                                  (reports / "5_route_drc.rpt").read_text())
    final_report = folder / "final_drc.rpt"
    text, _ = run(["openroad", "-no_init", "-no_splash", "-threads", CORES, "-exit", FLOW / "final_drc.tcl"],
                  STA_SECONDS, folder / "final_drc.log", dict(env, ODB=str(odb), REPORT=str(final_report)))
    if "final_drc: done" not in text or not final_report.is_file():
        raise MeasurementError("check_drc on the final database did not finish")
    final = drc_report_count(final_report.read_text())
    print(f"flow: {violations} violations after the router's last iteration, {final} in the final database")

    # TIMING
    slacks = {}
    rules = pdk_root / "sky130A" / "libs.tech" / "openlane"
    for corner, rc in CORNERS.items():
        corner_env = dict(env, ODB=str(odb), LIB=libraries[corner],
                          RC_RULES=str(rules / f"rules.openrcx.sky130A.{rc}.calibre"),
                          SDC=str(FLOW / "constraint.sdc"), SPEF=str(folder / f"final_{corner}.spef"),
                          REPORT=str(folder / f"timing_{corner}.rpt"))
        text, _ = run(["openroad", "-no_init", "-no_splash", "-threads", CORES, "-exit", FLOW / "final_timing.tcl"],
                      STA_SECONDS, folder / f"timing_{corner}.log", corner_env)
        slacks[corner] = timing_figures(text)
        print(f"flow: {corner} corner {pathlib.Path(libraries[corner]).name} with {rc} RC")

    # SIZE
    metrics = json.loads(required(logs / "6_report.json").read_text())
    cells = metrics.get("finish__design__instance__count__stdcell")
    taps = metrics.get("finish__design__instance__count__class:tap_cell", 0)
    die = metrics.get("finish__design__die__area")
    if cells is None or die is None:
        raise MeasurementError("final metrics lack the cell count or die area")
    print(f"flow: {cells - taps} cells and {taps} taps, fill not counted, on a die of {die:g} um2")

    print(f"route_violations = {max(violations, final)}")
    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, ValueError) as error:
        raise SystemExit(f"flow: {error}")
