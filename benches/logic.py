#!/usr/bin/env python3
import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from croleap_meas.errors import MeasurementError  # noqa: E402

RTL = ROOT / "rtl" / "croleap_trim.sv"
SOURCES = ROOT / "benches" / "logic"
MODEL = ROOT / "model" / "croleap.va"
UNITS_REF = 133.0  # DAC units of code 16, as fixed in trim_analog.sv
TOOLS = ["verilator", "iverilog", "vvp", "make", "c++"]
BUILD_MINUTES = 10
RUN_MINUTES = 5

SCALE = {"T": 1e12, "G": 1e9, "M": 1e6, "K": 1e3, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([TGMKkmunpfa]?)"
RESULT = re.compile(r"^\s*(checks|failures|unknown_outputs)\s*=\s*(\d+)\s*$")
ECHOED = re.compile(r"^model: r_pair (\S+) Ohm, r_deg (\S+) Ohm$", re.M)


# MODEL PARAMETERS
def model_parameter(text, name):
    """The default of `parameter real NAME = VALUE` in Verilog-A source, with its scale factor."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    found = re.findall(rf"\bparameter\s+real\s+{name}\s*=\s*{NUMBER}(?=[\s;])", text)
    if len(found) != 1:
        raise MeasurementError(f"expected one 'parameter real {name} = VALUE;' in the model, found {len(found)}")
    mantissa, scale = found[0]
    value = float(mantissa) * SCALE.get(scale, 1.0)
    if not math.isfinite(value) or value <= 0:
        raise MeasurementError(f"model parameter {name} = {value} is not a positive resistance")
    return value


def model_parameters(path):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read the model {path}: {error}") from error
    parameters = {name: model_parameter(text, name) for name in ("r_pair", "r_deg")}
    if re.search(r"\bparameter\s+real\s+units_ref\b", text):
        units_ref = model_parameter(text, "units_ref")
        if units_ref != UNITS_REF:
            raise MeasurementError(f"the model's units_ref is {units_ref}, the logic bench's model uses {UNITS_REF}")
    return parameters


# RESULTS
def results(log, names, parameters):
    """The counts that a testbench prints at its end; anything missing, repeated or a time-out fails."""
    if re.search(r"time-out", log):
        raise MeasurementError("the testbench ran into its time-out")

    # The testbench echoes its parameters, because a misspelt override leaves the default silently.
    echoed = ECHOED.findall(log)
    if len(echoed) != 1:
        raise MeasurementError("the testbench did not echo its model parameters once")
    for name, text in zip(("r_pair", "r_deg"), echoed[0]):
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"unreadable {name} echo '{text}'")
        if not math.isclose(value, parameters[name], rel_tol=1e-5):
            raise MeasurementError(f"the testbench ran with {name} = {value}, not {parameters[name]}")

    found = {}
    for line in log.splitlines():
        match = RESULT.match(line)
        if match:
            if match.group(1) in found:
                raise MeasurementError(f"{match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
    for name in ["checks"] + names:
        if name not in found:
            raise MeasurementError(f"the testbench printed no '{name} = N'")
    if found["checks"] == 0:
        raise MeasurementError("the testbench made no checks")
    return found


# TOOL RUNS
def run(command, folder, log_name, minutes):
    log_path = folder / log_name
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SystemExit(f"{command[0]} ran past {minutes} minutes; see {log_path}")
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        print(log[-3000:], file=sys.stderr)
        raise SystemExit(f"{command[0]} failed (exit {result.returncode}); see {log_path}")
    return log


def closed_loop(folder, parameters):
    build = folder / "trim_tb"
    shutil.rmtree(build, ignore_errors=True)
    run(
        [
            "verilator", "--binary", "--timing", "-Wall", "-Wno-TIMESCALEMOD", "-Wno-ZERODLY",
            "--top-module", "trim_tb", "--Mdir", str(build), "--build-jobs", "2",
            f"-GR_PAIR={parameters['r_pair']!r}", f"-GR_DEG={parameters['r_deg']!r}",
            str(RTL), str(SOURCES / "trim_analog.sv"), str(SOURCES / "trim_tb.sv"),
        ],
        folder, "trim_tb.build.log", BUILD_MINUTES,
    )
    log = run([str(build / "Vtrim_tb")], folder, "trim_tb.log", RUN_MINUTES)
    return log, results(log, ["failures"], parameters)


def reset_test(folder, parameters):
    image = folder / "trim_reset_tb.vvp"
    image.unlink(missing_ok=True)
    run(
        [
            "iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), "-s", "trim_reset_tb",
            "-P", f"trim_reset_tb.R_PAIR={parameters['r_pair']!r}", "-P", f"trim_reset_tb.R_DEG={parameters['r_deg']!r}",
            str(RTL), str(SOURCES / "trim_analog.sv"), str(SOURCES / "trim_reset_tb.sv"),
        ],
        folder, "trim_reset_tb.build.log", BUILD_MINUTES,
    )
    log = run(["vvp", "-n", str(image)], folder, "trim_reset_tb.log", RUN_MINUTES)
    return log, results(log, ["failures", "unknown_outputs"], parameters)


def main():
    parser = argparse.ArgumentParser(description="Trim logic: closed-loop bench in Verilator and reset test in Icarus")
    parser.add_argument("--model", default=str(MODEL), help="Verilog-A file that holds r_pair and r_deg")
    arguments = parser.parse_args()

    if "SIGNOFF_DIR" not in os.environ:
        raise SystemExit("not started by signoff: SIGNOFF_DIR is not set")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise SystemExit(f"missing tools: {', '.join(missing)}")

    try:
        parameters = model_parameters(arguments.model)
        print(f"logic: r_pair {parameters['r_pair']:g} Ohm and r_deg {parameters['r_deg']:g} Ohm from {arguments.model}")
        loop_log, loop = closed_loop(folder, parameters)
        reset_log, reset = reset_test(folder, parameters)
    except MeasurementError as error:
        raise SystemExit(f"logic: {error}")

    spoiled = re.search(r"^clock stops that spoiled the code: (\d+ of \d+)$", loop_log, re.M)
    if not spoiled:
        raise SystemExit("logic: trim_tb printed no count of spoiled searches")

    # failure lines go to stderr, because they hold name=value pairs
    for log in (loop_log, reset_log):
        shown = [line for line in log.splitlines() if "FAIL" in line or "unknown output" in line or "search ended" in line]
        if shown:
            print("\n".join(shown[:20]), file=sys.stderr)
    print(f"logic: trim_tb (Verilator) made {loop['checks']} checks; clock stops that spoiled the code: {spoiled.group(1)}")
    print(f"logic: trim_reset_tb (Icarus) made {reset['checks']} checks")
    print(f"failures = {loop['failures'] + reset['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")


if __name__ == "__main__":
    main()
