#!/usr/bin/env python3
import csv

import numpy as np

from croleap_bench import CLOCK_PERIOD, CODE_FROM_PINS, LOGIC_ALIVE, Run, check_logic_alive, stimulus
from croleap_meas.errors import MeasurementError
from croleap_meas.spice import figure, read_table
from trim import CAL_RELEASE, SEARCH_PERIODS

BITS = 5
STEPS = 5
GRID = 10e-9
COLUMNS = ["time_us", "replica_mv", "threshold_mv", "code", "cal", "pre", "intg", "chop", "cmp_clk"]
LOGIC = ["cal", "pre", "intg", "chop", "cmp_clk"]


# WAVEFORM ON A GRID
def resample(time, signals, step):
    """Every signal on a uniform time grid from the first to the last sample."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise MeasurementError("the time vector is not a rising series of finite numbers")
    grid = np.arange(time[0], time[-1] + step / 2, step)
    out = {}
    for name, values in signals.items():
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise MeasurementError(f"signal {name} does not match the time vector")
        out[name] = np.interp(grid, time, values)
    return grid, out


def code_from_bits(bits, supply):
    """The trim code from the voltages of trim0 (first) to trim4 against half the supply."""
    if len(bits) != BITS:
        raise MeasurementError(f"expected {BITS} trim bits, got {len(bits)}")
    code = np.zeros(np.shape(bits[0]), dtype=int)
    for weight, voltage in enumerate(bits):
        code += (np.asarray(voltage) > np.asarray(supply) / 2).astype(int) << weight
    return code


# COMPARISONS
def decisions(time, replica, threshold, comparator_clock, supply):
    """Replica voltage and threshold at each rising edge of the comparator clock."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(comparator_clock, dtype=float) - np.asarray(supply, dtype=float) / 2
    rising = np.nonzero((level[:-1] <= 0) & (level[1:] > 0))[0]
    found = []
    for index in rising:
        share = -level[index] / (level[index + 1] - level[index])
        moment = time[index] + share * (time[index + 1] - time[index])
        found.append((moment, np.interp(moment, time, replica), np.interp(moment, time, threshold)))
    if len(found) != STEPS:
        raise MeasurementError(f"the comparator clock rose {len(found)} times, expected {STEPS}")
    return found


def code_from_decisions(found):
    """The code that the decisions give: a bit is cleared where the ramp passed the threshold."""
    code = 0
    for step, (_, replica, threshold) in enumerate(found):
        if replica <= threshold:
            code |= 1 << (BITS - 1 - step)
    return code


def write_table(path, grid, signals, code, start):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for index, moment in enumerate(grid):
            row = [f"{(moment - start) * 1e6:.4f}", f"{signals['replica'][index] * 1e3:.3f}",
                   f"{signals['threshold'][index] * 1e3:.3f}", int(code[index])]
            row += [int(signals[name][index] > signals["vdd"][index] / 2) for name in LOGIC]
            writer.writerow(row)


# BENCH
def main():
    run = Run()
    stop = CAL_RELEASE + (SEARCH_PERIODS + 3) * CLOCK_PERIOD
    record = run.folder / "trim_record.txt"
    nodes = ["vdd", "cal", "xdut.repp", "xdut.repn", "xdut.vthp", "xdut.vthn", "xdut.pre", "xdut.intg", "xdut.chop",
             "xdut.cmp_clk"] + [f"trim{bit}" for bit in range(BITS)]
    deck = f"""Croleap trim search, recorded
{run.includes(logic=True)}
{stimulus(run.vdd, cal_release=CAL_RELEASE)}
.control
set wr_singlescale
set wr_vecnames
save {" ".join(nodes)}
tran 1n {stop:.6g} 0 5n
{CODE_FROM_PINS}
{LOGIC_ALIVE}wrdata {record} {" ".join(f"v({node})" for node in nodes)}
.endc
.end
"""
    found = run.simulate("trim_record", deck)
    check_logic_alive(run, found, "trim_record")

    data = read_table(record, ["time"] + nodes)
    names = ["vdd", "cal", "repp", "repn", "vthp", "vthn", "pre", "intg", "chop", "cmp_clk"] + [f"trim{bit}" for bit in range(BITS)]
    columns = dict(zip(names, data[:, 1:].T))
    columns["replica"] = columns["repp"] - columns["repn"]
    columns["threshold"] = columns["vthp"] - columns["vthn"]

    compared = decisions(data[:, 0], columns["replica"], columns["threshold"], columns["cmp_clk"], columns["vdd"])
    code = int(round(figure(found, "code")))
    grid, signals = resample(data[:, 0], {name: columns[name] for name in ["vdd", "replica", "threshold"] + LOGIC
                                          + [f"trim{bit}" for bit in range(BITS)]}, GRID)
    codes = code_from_bits([signals[f"trim{bit}"] for bit in range(BITS)], signals["vdd"])
    write_table(run.folder / "trim_record.csv", grid, signals, codes, CAL_RELEASE)

    print(f"code = {code}")
    print(f"code_at_rail = {int(code in (0, 2 ** BITS - 1))}")
    for step, (moment, replica, threshold) in enumerate(compared, start=1):
        print(f"decision{step}_time_us = {(moment - CAL_RELEASE) * 1e6:.3f}")
        print(f"decision{step}_overdrive_mv = {(replica - threshold) * 1e3:.3f}")
    print(f"decisions_agree = {int(code_from_decisions(compared) == code)}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"trim_record: {error}")
