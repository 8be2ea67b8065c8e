#!/usr/bin/env python3
import argparse

import numpy as np

from croleap_bench import CLOCK_PERIOD, Run
from croleap_meas.errors import MeasurementError
from croleap_meas.spice import figure, read_table
from croleap_meas.trip import samples_at, window_mean, zero_crossing

PERIODS_PER_STEP = 7  # P1 P2 Ia Ib Ib Ia D
PRECHARGE_PERIODS = 2
INTEGRATE_PERIODS = 4
CONTROL_DELAY = 1e-9  # clock edge to the logic's output buffers
CONTROL_EDGE = 100e-12
FREEZE_DELAY = 50e-9  # into D
VTUNE_SOURCE = 10e3  # about 1/gm of the DAC's tuning diode
VTUNE_EDGE = 10e-9
GM_DRIVE = 2e-3  # differential, each way from zero


def pwl(initial, changes):
    """A PWL list from an initial level and (time, level, edge) changes in time order."""
    points = [f"0 {initial:.6g}"]
    level = initial
    for time, new_level, edge in changes:
        points.append(f"{time:.9g} {level:.6g}")
        points.append(f"{time + edge:.9g} {new_level:.6g}")
        level = new_level
    return "pwl(" + " ".join(points) + ")"


def controls(vdd, sweep):
    """pre, intg, chop and vtune for one comparison per sweep value, the first value repeated as a lead-in."""
    values = [sweep[0]] + list(sweep)
    pre, intg, chop, vtune = [], [], [], []
    for step, value in enumerate(values):
        start = step * PERIODS_PER_STEP * CLOCK_PERIOD
        edges = [start + period * CLOCK_PERIOD + CONTROL_DELAY for period in range(PERIODS_PER_STEP)]
        if step:
            pre.append((edges[0], vdd, CONTROL_EDGE))
            vtune.append((start, value, VTUNE_EDGE))
        pre.append((edges[2], 0, CONTROL_EDGE))
        intg.append((edges[2], vdd, CONTROL_EDGE))
        chop.append((edges[3], vdd, CONTROL_EDGE))
        chop.append((edges[5], 0, CONTROL_EDGE))
        intg.append((edges[6], 0, CONTROL_EDGE))
    stop = len(values) * PERIODS_PER_STEP * CLOCK_PERIOD
    sources = {"pre": pwl(vdd, pre), "intg": pwl(0, intg), "chop": pwl(0, chop), "vtune": pwl(values[0], vtune)}
    return sources, stop


def references(vdd):
    return f"""* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vref_source vref_source 0 0.9
rref vref_source vref 1k
cref vref 0 1n
iref vdd iref 10u
Xbias iref vref vbn vbp vs_rep vthp vinp vinn vthn vdd 0 bias
"""


def ramps(run, sweep):
    """Transient of the replica block, one comparison per vtune value; returns the record."""
    sources, stop = controls(run.vdd, sweep)
    record = run.folder / "replica.txt"
    deck = f"""Croleap replica ramps against vtune
{run.includes(logic=False)}

{references(run.vdd)}
* TUNING VOLTAGE
vtune_source vtune_source 0 {sources["vtune"]}
rtune vtune_source vtune {VTUNE_SOURCE:g}

* PHASE CONTROLS
* Edges follow the logic's rising-edge flops, straight, chopped, chopped, straight as the logic does.
vpre pre_logic 0 {sources["pre"]}
vintg intg_logic 0 {sources["intg"]}
vchop chop_logic 0 {sources["chop"]}
Xbpre pre_logic 0 0 vdd vdd pre sky130_fd_sc_hd__buf_2
Xbintg intg_logic 0 0 vdd vdd intg sky130_fd_sc_hd__buf_2
Xbchop chop_logic 0 0 vdd vdd chop sky130_fd_sc_hd__buf_2
Xbcmpclk 0 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2

* DUT
Xrep vinp vinn vthp vthn pre intg chop vtune vref vbn vbp repp repn vdd 0 replica

* COMPARATOR LOAD
Xcmp repp repn vthp vthn cmp_clk cmp_p cmp_n vbn vbp vdd 0 strongarm
Xbcmp cmp_p 0 0 vdd vdd cmp_logic sky130_fd_sc_hd__buf_2

* TOP-LEVEL WIRE ESTIMATES
cw_pre pre 0 30f
cw_intg intg 0 30f
cw_chop chop 0 30f
cw_cmp_clk cmp_clk 0 20f
cw_repp repp 0 10f
cw_repn repn 0 10f
cw_vtune vtune 0 50f

.control
set wr_singlescale
set wr_vecnames
save repp repn vthp vthn vinp vinn vtune
tran 1n {stop:.9g} 0 5n
let capacitor = v(repp) - v(repn)
let threshold = v(vthp) - v(vthn)
let signal = v(vinp) - v(vinn)
let tune = v(vtune)
wrdata {record} capacitor threshold signal tune
.endc
.end
"""
    run.simulate("replica", deck)
    data = read_table(record, ["time", "capacitor", "threshold", "signal", "tune"])
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4]


def dc_gm(run, vtune):
    """Gm of a lone gm_cell at one vtune, outputs held together."""
    half = GM_DRIVE / 2
    deck = f"""Croleap gm_cell dc Gm at vtune {vtune:.6f} V
{run.includes(logic=False)}

{references(run.vdd)}
vtune vtune 0 {vtune:.9g}

* INPUT AND OUTPUT
* A 0 V source across the outputs leaves their common mode to the cell's own loop. Sources from
* each output to VREF would push the loop's error current through VREF's 1 kOhm and move the input
* common mode, and Gm at a fixed vtune moves about 0.44% a mV with it.
vip inp vref 0
ein inn vref inp vref -1
vod outp outn 0
Xcell inp inn outp outn vtune vref vbn vbp vdd 0 gm_cell

.control
dc vip {-half:.6g} {half:.6g} {half:.6g}
let current = i(vod)
let gm_dc_us = (current[2] - current[0]) / {2 * GM_DRIVE:.6g} * 1e6
echo "gm_dc_us = $&gm_dc_us"
.endc
.end
"""
    return figure(run.simulate("gm_cell", deck), "gm_dc_us")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--low", type=float, default=1.08, help="lowest vtune, V")
    parser.add_argument("--high", type=float, default=1.36, help="highest vtune, V")
    parser.add_argument("--steps", type=int, default=29, help="vtune values")
    arguments = parser.parse_args()
    if arguments.steps < 2 or arguments.high <= arguments.low:
        raise SystemExit("replica_trip: the sweep needs at least two increasing vtune values")
    run = Run()
    sweep = np.linspace(arguments.low, arguments.high, arguments.steps)

    time, capacitor, threshold, signal, tune = ramps(run, sweep)

    # per comparison, the lead-in first
    period = PERIODS_PER_STEP * CLOCK_PERIOD
    starts = np.arange(sweep.size + 1) * period
    integrate_start = starts + PRECHARGE_PERIODS * CLOCK_PERIOD
    integrate_stop = integrate_start + INTEGRATE_PERIODS * CLOCK_PERIOD
    start_level = samples_at(time, capacitor, integrate_start)
    freeze_time = integrate_stop + FREEZE_DELAY
    freeze = samples_at(time, capacitor, freeze_time)
    compare = samples_at(time, threshold, freeze_time)
    applied = samples_at(time, tune, freeze_time)
    vin = np.array([window_mean(time, signal, a, b) for a, b in zip(integrate_start, integrate_stop)])

    print("vtune_v   start_mv  freeze_mv  threshold_mv  margin_mv")
    for index in range(1, sweep.size + 1):
        print(
            f"{applied[index]:.4f}  {start_level[index] * 1e3:9.2f}  {freeze[index] * 1e3:9.2f}"
            f"  {compare[index] * 1e3:12.2f}  {(freeze[index] - compare[index]) * 1e3:9.2f}"
        )

    margin = (freeze - compare)[1:]
    try:
        vtune_trip = zero_crossing(applied[1:], margin)
    except MeasurementError as error:
        print("trip_in_range = 0")
        raise SystemExit(f"replica_trip: no trip inside vtune {sweep[0]:.3f} to {sweep[-1]:.3f} V ({error})")
    print("trip_in_range = 1")

    vin_trip = float(np.interp(vtune_trip, applied[1:], vin[1:]))
    vth_trip = 2 * float(np.interp(vtune_trip, applied[1:], compare[1:]))
    gm_dc = dc_gm(run, vtune_trip) * 1e-6
    cap_eff = gm_dc * vin_trip * INTEGRATE_PERIODS * CLOCK_PERIOD / vth_trip

    print(f"vtune_trip_v = {vtune_trip:.5f}")
    print(f"gm_dc_trip_us = {gm_dc * 1e6:.4f}")
    print(f"cap_eff_pf = {cap_eff * 1e12:.4f}")
    print(f"vin_mv = {vin_trip * 1e3:.4f}")
    print(f"vth_mv = {vth_trip * 1e3:.4f}")
    print(f"repeat_error_mv = {(freeze[1] - freeze[0]) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"replica_trip: {error}")
