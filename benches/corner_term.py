#!/usr/bin/env python3
import math

import numpy as np

from croleap_bench import CLOCK_PERIOD, TRANSIENT_SOLVER, Run
from croleap_meas.errors import MeasurementError
from croleap_meas.response import cutoff, magnitude_db
from croleap_meas.spice import complex_column, figure, read_table
from croleap_meas.trip import samples_at, window_mean, zero_crossing
from replica_trip import FREEZE_DELAY, INTEGRATE_PERIODS, PERIODS_PER_STEP, PRECHARGE_PERIODS, VTUNE_SOURCE, controls, dc_gm, references

COARSE = np.linspace(1.08, 1.34, 6)
FINE_SPAN = 0.012
STEP_LIMIT = 50e-9

# operating-point nets, replica cell against filter cell gl2 (N1 to NL), as (schematic, extracted) names
NETS = {
    "rep_source_p": ("xcore.xrep.xgm.sp", "xcore.xrep_xgm_sp"),
    "rep_source_n": ("xcore.xrep.xgm.sn", "xcore.xrep_xgm_sn"),
    "rep_drain_p": ("xcore.xrep.xgm.dp", "xcore.xrep_xgm_dp"),
    "rep_out_p": ("xcore.xrep.rout_p", "xcore.xrep_rout_p"),
    "rep_out_n": ("xcore.xrep.rout_n", "xcore.xrep_rout_n"),
    "rep_load_gate": ("xcore.xrep.vcm_rep", "xcore.xrep_vcm_rep"),
    "rep_input_p": ("xcore.xrep.rin_p", "xcore.xrep_rin_p"),
    "rep_input_n": ("xcore.xrep.rin_n", "xcore.xrep_rin_n"),
    "cell_source_p": ("xcore.xgl2.sp", "xcore.xgl2_sp"),
    "cell_source_n": ("xcore.xgl2.sn", "xcore.xgl2_sn"),
    "cell_drain_p": ("xcore.xgl2.dp", "xcore.xgl2_dp"),
    "cell_out_p": ("xcore.nlp", "xcore.nlp"),
    "cell_out_n": ("xcore.nln", "xcore.nln"),
    "cell_load_gate": ("xcore.vcml", "xcore.vcml"),
    "cell_input_p": ("xcore.n1p", "xcore.n1p"),
    "cell_input_n": ("xcore.n1n", "xcore.n1n"),
}


def bench_text(run, vtune_source):
    """The core with its references, comparator load and range buffers; vtune from a source through 10 kOhm."""
    return f"""{run.includes(logic=False)}

{references(run.vdd)}
* TUNING VOLTAGE
vtune_source vtune_source 0 {vtune_source}
rtune vtune_source vtune {VTUNE_SOURCE:g}
cw_vtune vtune 0 50f

* RANGE, HIGH
vrange range 0 0
Xblo range 0 0 vdd vdd lo sky130_fd_sc_hd__buf_2
Xblob range 0 0 vdd vdd lo_b sky130_fd_sc_hd__inv_2

* FILTER INPUT AND LOAD
ecm mixer_cm 0 vref 0 1
vinp inp_source mixer_cm dc 0 ac 0.5
vinn inn_source mixer_cm dc 0 ac 0.5 180
rinp inp_source inp 1k
rinn inn_source inn 1k
coutp outp 0 0.5p
coutn outn 0 0.5p

* DUT
xcore inp inn outp outn lo lo_b vtune vref vbn vbp vinp vinn vthp vthn pre intg chop repp repn vdd 0 croleap_core

* COMPARATOR LOAD
Xcmp repp repn vthp vthn cmp_clk cmp_p cmp_n vbn vbp vdd 0 strongarm
Xbcmp cmp_p 0 0 vdd vdd cmp_logic sky130_fd_sc_hd__buf_2
"""


def ramps(run, sweep, name):
    """Replica ramps inside the core, one comparison per vtune value; returns the record."""
    sources, stop = controls(run.vdd, sweep)
    record = run.folder / f"{name}.txt"
    nets = [pair[int(run.drawn)] for pair in NETS.values()]
    deck = f"""Croleap replica ramps inside the core against vtune
{bench_text(run, sources["vtune"])}
* PHASE CONTROLS
vpre pre_logic 0 {sources["pre"]}
vintg intg_logic 0 {sources["intg"]}
vchop chop_logic 0 {sources["chop"]}
Xbpre pre_logic 0 0 vdd vdd pre sky130_fd_sc_hd__buf_2
Xbintg intg_logic 0 0 vdd vdd intg sky130_fd_sc_hd__buf_2
Xbchop chop_logic 0 0 vdd vdd chop sky130_fd_sc_hd__buf_2
Xbcmpclk 0 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
cw_pre pre 0 30f
cw_intg intg 0 30f
cw_chop chop 0 30f
cw_cmp_clk cmp_clk 0 20f
cw_repp repp 0 10f
cw_repn repn 0 10f

.control
set wr_singlescale
set wr_vecnames
save repp repn vthp vthn vinp vinn vtune {" ".join(nets)}
{TRANSIENT_SOLVER}
tran 1n {stop:.9g} 0 {STEP_LIMIT:g}
let capacitor = v(repp) - v(repn)
let threshold = v(vthp) - v(vthn)
let signal = v(vinp) - v(vinn)
let tune = v(vtune)
wrdata {record} capacitor threshold signal tune {" ".join(f"v({net})" for net in nets)}
.endc
.end
"""
    run.simulate(name, deck)
    data = read_table(record, ["time", "capacitor", "threshold", "signal", "tune"] + list(NETS))
    return data


def trip(run, sweep, name):
    """vtune at which the frozen ramp meets the threshold, with the record for the operating point."""
    data = ramps(run, sweep, name)
    time, capacitor, threshold, signal, tune = (data[:, index] for index in range(5))
    period = PERIODS_PER_STEP * CLOCK_PERIOD
    starts = np.arange(sweep.size + 1) * period
    integrate_start = starts + PRECHARGE_PERIODS * CLOCK_PERIOD
    integrate_stop = integrate_start + INTEGRATE_PERIODS * CLOCK_PERIOD
    freeze_time = integrate_stop + FREEZE_DELAY
    freeze = samples_at(time, capacitor, freeze_time)
    compare = samples_at(time, threshold, freeze_time)
    applied = samples_at(time, tune, freeze_time)
    margin = (freeze - compare)[1:]
    for value, gap in zip(applied[1:], margin):
        print(f"{name}: vtune {value:.4f} V, margin {gap * 1e3:8.2f} mV")
    vtune_trip = zero_crossing(applied[1:], margin)
    index = int(np.argmin(np.abs(applied[1:] - vtune_trip))) + 1
    vin = window_mean(time, signal, integrate_start[index], integrate_stop[index])
    vth = 2 * float(np.interp(vtune_trip, applied[1:], compare[1:]))

    # steady slope, middle of the second integrating period (straight phase, no chop inside)
    middle = integrate_start[index] + 1.5 * CLOCK_PERIOD
    early, late = samples_at(time, capacitor, np.array([middle - 0.2 * CLOCK_PERIOD, middle + 0.2 * CLOCK_PERIOD]))
    slope = (late - early) / (0.4 * CLOCK_PERIOD)

    # operating point in the middle of the first integrating period of the comparison nearest the trip
    instant = np.array([integrate_start[index] + 0.5 * CLOCK_PERIOD])
    point = {net: float(samples_at(time, data[:, 5 + position], instant)[0]) for position, net in enumerate(NETS)}
    return vtune_trip, float(applied[index]), vin, vth, slope, point


def filter_response(run, vtune):
    """AC of the filter at a forced vtune in the high range; returns fc and the N1 common mode."""
    record = run.folder / "filter_ac.txt"
    deck = f"""Croleap filter at a forced vtune
{bench_text(run, f"{vtune:.6f}")}
vpre pre 0 {run.vdd}
vintg intg 0 0
vchop chop 0 0
vcmpclk cmp_clk 0 0

.control
set wr_singlescale
set wr_vecnames
op
let n1_cm = (v(xcore.n1p) + v(xcore.n1n)) / 2
echo "n1_cm_v = $&n1_cm"
ac dec 80 100k 3meg
let out = v(outp) - v(outn)
wrdata {record} out
.endc
.end
"""
    found = run.simulate("filter_ac", deck)
    data = read_table(record, ["frequency", "out", "out"])
    return cutoff(data[:, 0], magnitude_db(complex_column(data, 1))), figure(found, "n1_cm_v")


def cell_ac(run, vtune):
    """Gm of a lone gm_cell at 1 MHz against 10 kHz, outputs held together: magnitude ratio and phase."""
    deck = f"""Croleap gm_cell Gm against frequency
{run.includes(logic=False)}
{references(run.vdd)}
vtune vtune 0 {vtune:.6f}
vip inp vref 0 ac 0.5
ein inn vref inp vref -1
vod outp outn 0
Xcell inp inn outp outn vtune vref vbn vbp vdd 0 gm_cell
.control
ac dec 20 5k 2meg
let magnitude = mag(i(vod))
let phase = 180 / pi * cph(i(vod))
meas ac magnitude_low find magnitude at=10k
meas ac magnitude_high find magnitude at=1meg
meas ac phase_low find phase at=10k
meas ac phase_high find phase at=1meg
echo "magnitude_low = $&magnitude_low"
echo "magnitude_high = $&magnitude_high"
echo "phase_low = $&phase_low"
echo "phase_high = $&phase_high"
.endc
.end
"""
    found = run.simulate("cell_ac", deck)
    ratio = figure(found, "magnitude_high") / figure(found, "magnitude_low")
    return ratio, figure(found, "phase_high") - figure(found, "phase_low")


def replica_mim(run):
    """Capacitance of the replica's MIM array alone at 1 MHz, in farads."""
    deck = f"""Croleap replica MIM array alone
{run.includes(logic=False)}
vdrive p 0 dc 0 ac 1
Xarray p 0 crep_array
.control
ac lin 1 1meg 1meg
let farads = mag(i(vdrive)) / (2 * pi * 1e6)
echo "crep_f = $&farads"
.endc
.end
"""
    return figure(run.simulate("crep_array", deck), "crep_f")


def main():
    run = Run()

    coarse_trip, _, _, _, _, _ = trip(run, COARSE, "coarse")
    fine = np.linspace(coarse_trip - FINE_SPAN, coarse_trip + FINE_SPAN, 4)
    vtune_trip, vtune_near, vin, vth, slope, point = trip(run, fine, "fine")

    gm_trip = dc_gm(run, vtune_trip) * 1e-6
    gm_near = dc_gm(run, vtune_near) * 1e-6
    fc, n1_cm = filter_response(run, vtune_trip)
    gm_ratio, gm_phase = cell_ac(run, vtune_trip)

    mim = replica_mim(run) * 1e12
    cap_eff = gm_trip * vin * INTEGRATE_PERIODS * CLOCK_PERIOD / vth
    cap_slope = gm_near * vin / slope
    cap_filter = gm_trip / (2 * math.pi * fc)

    print(f"vtune_trip_v = {vtune_trip:.5f}")
    print(f"gm_dc_trip_us = {gm_trip * 1e6:.4f}")
    print(f"vin_mv = {vin * 1e3:.4f}")
    print(f"vth_mv = {vth * 1e3:.4f}")
    print(f"fc_continuous_khz = {fc / 1e3:.3f}")
    print(f"cap_eff_pf = {cap_eff * 1e12:.4f}")
    print(f"cap_slope_pf = {cap_slope * 1e12:.4f}")
    print(f"cap_filter_pf = {cap_filter * 1e12:.4f}")
    print(f"crep_mim_pf = {mim:.4f}")
    print(f"cap_eff_per_mim = {cap_eff * 1e12 / mim:.4f}")
    print(f"cap_slope_per_mim = {cap_slope * 1e12 / mim:.4f}")
    print(f"cap_filter_per_mim = {cap_filter * 1e12 / mim:.4f}")
    print(f"gm_1mhz_ratio = {gm_ratio:.5f}")
    print(f"gm_1mhz_phase_deg = {gm_phase:.4f}")
    print(f"n1_cm_v = {n1_cm:.5f}")
    for net, value in point.items():
        print(f"{net}_v = {value:.5f}")
    print(f"rep_vgs_deg_v = {vtune_near - (point['rep_source_p'] + point['rep_source_n']) / 2:.5f}")
    print(f"rep_out_cm_v = {(point['rep_out_p'] + point['rep_out_n']) / 2:.5f}")
    print(f"rep_in_cm_v = {(point['rep_input_p'] + point['rep_input_n']) / 2:.5f}")
    print(f"cell_vgs_deg_v = {vtune_near - (point['cell_source_p'] + point['cell_source_n']) / 2:.5f}")
    print(f"cell_out_cm_v = {(point['cell_out_p'] + point['cell_out_n']) / 2:.5f}")
    print(f"cell_in_cm_v = {(point['cell_input_p'] + point['cell_input_n']) / 2:.5f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"corner_term: {error}")
