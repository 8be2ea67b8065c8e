#!/usr/bin/env python3
import argparse
import csv
import json
import pathlib
import subprocess
import sys
import tempfile

import numpy as np

from croleap_bench import ERROR_LINE, SPICEINIT
from croleap_meas.errors import MeasurementError
from croleap_meas.model import CODES, group_delay
from croleap_meas.response import cutoff, magnitude_db
from croleap_meas.spice import complex_column, read_table
from model import copy_model, model_deck

SWEEP = "ac dec 200 10k 10meg"
RANGE_HIGH_V = 1.8  # RANGE level for the low range; the model only compares it with its threshold


def load(path):
    try:
        record = json.loads(pathlib.Path(path).read_text())
        record["parameters"]["code"]
    except (OSError, ValueError, KeyError) as error:
        raise MeasurementError(f"{path} is not a model bench record: {error}")
    return record


def simulate(folder, parameters):
    """Model AC in both ranges; returns {range: (frequency, output)}."""
    analyses = f"""{SWEEP}
let out = v(outp) - v(outn)
wrdata high.txt out
alter vrange dc = {RANGE_HIGH_V}
{SWEEP}
let out = v(outp) - v(outn)
wrdata low.txt out"""
    (folder / "record.sp").write_text(model_deck(parameters, analyses))
    result = subprocess.run(["ngspice", "-b", "record.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    bad = [line for line in log.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or bad:
        raise MeasurementError("ngspice failed on the model: " + "; ".join(bad[:5]))
    curves = {}
    for label in ("high", "low"):
        data = read_table(folder / f"{label}.txt", ["frequency", "out", "out"])
        curves[label] = (data[:, 0], complex_column(data, 1))
    return curves


def corner_name(record):
    return record["corner"].split("_")[0]


def codes(folder, paths, output):
    rows = []
    for path in paths:
        record = load(path)
        for code in range(CODES):
            parameters = dict(record["parameters"], code=code)
            curves = simulate(folder, parameters)
            fc = {label: cutoff(frequency, magnitude_db(out)) for label, (frequency, out) in curves.items()}
            rows.append((corner_name(record), code, fc["high"] / 1e3, fc["low"] / 1e3))
        span = [row for row in rows if row[0] == corner_name(record)]
        trimmed = record["parameters"]["code"]
        print(f"{corner_name(record)}_fc_code0_khz = {span[0][2]:.2f}")
        print(f"{corner_name(record)}_fc_code31_khz = {span[-1][2]:.2f}")
        print(f"{corner_name(record)}_trim_code = {trimmed}")
        print(f"{corner_name(record)}_fc_trimmed_khz = {span[trimmed][2]:.2f}")
        print(f"{corner_name(record)}_low_over_high = {np.mean([row[3] / row[2] for row in span]):.4f}")
    with open(output, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "code", "fc_high_khz", "fc_low_khz"])
        writer.writerows([(corner, code, f"{high:.3f}", f"{low:.3f}") for corner, code, high, low in rows])


def response(folder, path, output):
    record = load(path)
    curves = simulate(folder, record["parameters"])
    columns = {"frequency_hz": curves["high"][0]}
    for label, (frequency, out) in curves.items():
        if not np.array_equal(frequency, columns["frequency_hz"]):
            raise MeasurementError("the two ranges were swept on different frequencies")
        level = magnitude_db(out)
        delay = group_delay(frequency, out)
        fc = cutoff(frequency, level)
        inside = frequency <= fc
        columns[f"{label}_db"] = level
        columns[f"{label}_delay_ns"] = delay * 1e9
        print(f"{label}_fc_khz = {fc / 1e3:.2f}")
        print(f"{label}_delay_dc_ns = {delay[0] * 1e9:.1f}")
        print(f"{label}_delay_peak_ns = {delay.max() * 1e9:.1f}")
        print(f"{label}_delay_peak_khz = {frequency[np.argmax(delay)] / 1e3:.1f}")
        print(f"{label}_delay_spread_to_fc_ns = {(delay[inside].max() - delay[inside].min()) * 1e9:.1f}")
    print(f"code = {record['parameters']['code']}")
    np.savetxt(output, np.column_stack(list(columns.values())), delimiter=",", header=",".join(columns),
               comments="", fmt="%.6g")


def drift(folder, paths, output):
    records = sorted((load(path) for path in paths), key=lambda record: record["temp"])
    if len({record["parameters"]["code"] for record in records}) != 1:
        raise MeasurementError("the drift records must share one code")
    rows = []
    for record in records:
        curves = simulate(folder, record["parameters"])
        fc = {label: cutoff(frequency, magnitude_db(out)) for label, (frequency, out) in curves.items()}
        rows.append((record["temp"], fc["high"] / 1e3, fc["low"] / 1e3,
                     record["fc_transistor_high"] / 1e3, record["fc_transistor_low"] / 1e3))
        # the bench's own model cutoff shares the transistors' sweep
        name = f"{record['temp']:g}".replace("-", "minus")
        print(f"model_error_{name}c_pct = {100 * abs(record['fc_model_high'] / record['fc_transistor_high'] - 1):.3f}")
    reference = min(rows, key=lambda row: abs(row[0] - 27))
    for temp, high, low, transistor_high, transistor_low in rows:
        name = f"{temp:g}".replace("-", "minus")
        print(f"fc_high_{name}c_khz = {high:.2f}")
        print(f"fc_low_{name}c_khz = {low:.2f}")
        print(f"drift_high_{name}c_pct = {100 * (high / reference[1] - 1):.2f}")
        print(f"drift_low_{name}c_pct = {100 * (low / reference[2] - 1):.2f}")
    print(f"code = {records[0]['parameters']['code']}")
    with open(output, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["temp_c", "fc_high_khz", "fc_low_khz", "fc_transistor_high_khz", "fc_transistor_low_khz"])
        writer.writerows([[f"{value:.3f}" for value in row] for row in rows])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["codes", "response", "drift"])
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("parameters", nargs="+", help="model_parameters.json from bench model")
    arguments = parser.parse_args()
    with tempfile.TemporaryDirectory() as work:
        folder = pathlib.Path(work)
        (folder / ".spiceinit").write_text(SPICEINIT)
        copy_model(folder)
        if arguments.record == "codes":
            codes(folder, arguments.parameters, arguments.output)
        elif arguments.record == "response":
            if len(arguments.parameters) != 1:
                raise MeasurementError("the response takes one record")
            response(folder, arguments.parameters[0], arguments.output)
        else:
            drift(folder, arguments.parameters, arguments.output)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"model_records: {error}")
