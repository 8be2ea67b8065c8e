#!/usr/bin/env python3
import argparse

import numpy as np

from croleap_bench import (
    CODE_FROM_PINS, CLOCK_PERIOD, HELD_STATE, LOGIC_ALIVE, TRANSIENT_SOLVER, TRIM_BITS, Run, ac_drive, check_logic_alive, held_logic, stimulus,
)
from croleap_meas.errors import MeasurementError
from croleap_meas.ladder import fit_ladder
from croleap_meas.response import attenuation, cutoff, magnitude_db, worst_from_zero
from croleap_meas.spice import complex_column, figure, read_table

# The operating point starts every block settled; three periods of CAL cover the reset and the DAC's step to code 16.
CAL_RELEASE = 1.5e-6
SEARCH_PERIODS = 37
UNTRIMMED_CODE = 16
# ngspice lowers trtol from 7 to 1 wherever XSPICE devices stand, as the logic's bridges do. The search
# keeps the default of 7 and a 50 ns step limit; against trtol = 1 and 5 ns, each decision's overdrive
# moved by 26 uV at most at tt, slow and fast, and the run takes about half the time.
SEARCH_STEPPING = "option xtrtol=7"
SEARCH_STEP_LIMIT = 50e-9


def search(run, duty, input_cm_mv=0.0):
    """Trim transient with the logic in the loop; returns the code and the held state at the end."""
    stop = CAL_RELEASE + (SEARCH_PERIODS + 3) * CLOCK_PERIOD
    window = f"{stop - 2 * CLOCK_PERIOD:.6g} {stop:.6g}"
    # comparator overdrive, plates against their threshold taps, at each decision's clock edge
    decisions = "\n".join(
        f"meas tran decision{step}_mv find overdrive when v(xdut.cmp_clk)={run.vdd / 2:g} rise={step}\n"
        f'echo "decision{step}_mv = $&decision{step}_mv"'
        for step in range(1, TRIM_BITS + 1)
    )
    deck = f"""Croleap trim search with the logic in the loop
{run.includes(logic=True)}
{stimulus(run.vdd, cal_release=CAL_RELEASE, duty=duty, input_cm_mv=input_cm_mv)}
.control
save vdd outp outn trim0 trim1 trim2 trim3 trim4 xdut.vtune xdut.pre xdut.repp xdut.repn xdut.vthp xdut.vthn xdut.cmp_clk
{TRANSIENT_SOLVER}
{SEARCH_STEPPING}
tran 1n {stop:.6g} 0 {SEARCH_STEP_LIMIT:g}
{CODE_FROM_PINS}
let differential = v(outp) - v(outn)
meas tran offset_v avg differential from={window.split()[0]} to={window.split()[1]}
meas tran vtune_v avg v(xdut.vtune) from={window.split()[0]} to={window.split()[1]}
echo "offset_v = $&offset_v"
echo "vtune_v = $&vtune_v"
let overdrive = 1000 * (v(xdut.repp) - v(xdut.repn) - v(xdut.vthp) + v(xdut.vthn))
{decisions}
{LOGIC_ALIVE}
.endc
.end
"""
    found = run.simulate("search", deck)
    check_logic_alive(run, found, "search")
    for step in range(1, TRIM_BITS + 1):
        print(f"decision{step}_mv = {figure(found, f'decision{step}_mv'):.4f}")
    return int(round(figure(found, "code"))), figure(found, "offset_v"), figure(found, "vtune_v")


def response(run, code, name, input_cm_mv=0.0):
    """Operating point and AC response at a held code in both ranges."""
    high = run.folder / f"{name}_high.txt"
    low = run.folder / f"{name}_low.txt"
    deck = f"""Croleap response at held code {code}
{run.includes(logic=False)}
{held_logic(code)}
{stimulus(run.vdd, cal_release=None, drive=ac_drive(), input_cm_mv=input_cm_mv)}
.control
set wr_singlescale
set wr_vecnames
{HELD_STATE}
ac dec 40 10k 10meg
let out = v(outp) - v(outn)
let first = v(xdut.xcore.n1p) - v(xdut.xcore.n1n)
wrdata {high} out first
alter vrange dc = {run.vdd}
ac dec 40 10k 10meg
let out = v(outp) - v(outn)
let first = v(xdut.xcore.n1p) - v(xdut.xcore.n1n)
wrdata {low} out first
.endc
.end
"""
    found = run.simulate(name, deck)
    curves = {}
    for label, path in (("high", high), ("low", low)):
        data = read_table(path, ["frequency", "out", "out", "first", "first"])
        curves[label] = (data[:, 0], complex_column(data, 1), complex_column(data, 3))
    return curves, figure(found, "offset_v"), figure(found, "vtune_v")


def check_same_draw(search_offset, offset, search_vtune, vtune, label=""):
    """The held-code run must reproduce the search run's offset and vtune, or the mismatch draws differ."""
    offset_difference = abs(offset - search_offset)
    vtune_difference = abs(vtune - search_vtune)
    print(f"draw{label}_offset_difference_mv = {offset_difference * 1e3:.4f}")
    print(f"draw{label}_vtune_difference_mv = {vtune_difference * 1e3:.4f}")
    if offset_difference > 3e-4 + 0.03 * abs(offset) or vtune_difference > 1e-3:
        raise SystemExit("the held-code run did not reproduce the search run's state; the mismatch draws differ")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--duty", type=float, default=0.5, help="CLK duty cycle")
    parser.add_argument("--input-cm-mv", type=float, default=0.0, help="input common mode against VREF")
    arguments = parser.parse_args()
    run = Run()

    code, search_offset, search_vtune = search(run, arguments.duty, arguments.input_cm_mv)
    curves, offset, vtune = response(run, code, "trimmed", arguments.input_cm_mv)

    check_same_draw(search_offset, offset, search_vtune, vtune)

    frequency, output, first = curves["high"]
    level = magnitude_db(output)
    fc_high = cutoff(frequency, level)
    atten = attenuation(frequency, level, 3)
    gain_high = level[0]
    tau_1, tau_l, tau_3, _ = fit_ladder(frequency, first, output)
    frequency_low, output_low, first_low = curves["low"]
    level_low = magnitude_db(output_low)
    fc_low = cutoff(frequency_low, level_low)
    gain_low = level_low[0]
    tau_1_low, tau_l_low, tau_3_low, _ = fit_ladder(frequency_low, first_low, output_low)
    dc_gain, _ = worst_from_zero([gain_high, gain_low])

    untrimmed, _, _ = response(run, UNTRIMMED_CODE, "untrimmed", arguments.input_cm_mv)
    fc_untrimmed = cutoff(untrimmed["high"][0], magnitude_db(untrimmed["high"][1]))

    print(f"code = {code}")
    print(f"code_at_rail = {int(code in (0, 31))}")
    print(f"fc_high_khz = {fc_high / 1e3:.3f}")
    print(f"fc_low_khz = {fc_low / 1e3:.3f}")
    print(f"dc_gain_db = {dc_gain:.4f}")
    print(f"atten_3fc_db = {atten:.3f}")
    print(f"fc_untrimmed_khz = {fc_untrimmed / 1e3:.3f}")
    print(f"offset_mv = {offset * 1e3:.4f}")
    print(f"ladder_cl_c1 = {tau_l / tau_1:.4f}")
    print(f"ladder_c3_c1 = {tau_3 / tau_1:.4f}")
    print(f"ladder_cl_c1_low = {tau_l_low / tau_1_low:.4f}")
    print(f"ladder_c3_c1_low = {tau_3_low / tau_1_low:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"trim: {error}")
