#!/usr/bin/env python3
import argparse
import os

import numpy as np

from cmfb import broken
from croleap_bench import CAL_HELD, CLOCK_PERIOD, CODE_FROM_PINS, LOGIC_ALIVE, TRANSIENT_SOLVER, Run, cell_text, check_logic_alive, held_logic
from croleap_meas.complex_response import channel_match, complex_tone, direct_image, im3_dbc, image_rejection_db, mirror, passband, wanted
from croleap_meas.errors import MeasurementError
from croleap_meas.ladder import fit_ladder
from croleap_meas.noise import input_referred, integrated_rms
from croleap_meas.response import attenuation, cutoff, magnitude_db, worst_from_zero
from croleap_meas.settling import largest_common_mode_error
from croleap_meas.spice import complex_column, figure, read_table
from croleap_meas.stability import phase_margin, worst_margin
from iq_bench import CHANNELS, MINUS, NODES, PLUS, held_deck, includes, iq_stimulus, quadrature_tones, read_pair
from trim import check_same_draw

# WHOLE-CIRCUIT RUN
# power-up and the search in mode 0, then mode 1 with two tones in band and the image tone, and mode 0 again
RAMP = (1e-6, 10e-6)  # start and rise of supply and references
CAL_DELAY = 5e-6  # CAL released after the ramp ends, where start-up is judged
SEARCH_PERIODS = 37
QUIET = 3e-6  # mode 0 after the search
MODE0_SETTLE = 2.5e-6  # after MODE falls again, where the common mode is judged
TONE_SETTLE = 6e-6
# peak differential amplitude, signed frequency; the image tone is small so that it adds little to the in-band products
TONES = [(0.05, 1.8e6), (0.05, 2.2e6), (0.01, -2.0e6)]
TONES_LOW = [(0.05, 0.9e6), (0.05, 1.1e6)]
WINDOW = 5e-6  # one common period of the high-range tones
WINDOW_LOW = 10e-6
TONES_DELAY = 1e-6  # of the held-code tone run
TONE_SETTLE_LOW = 7e-6
STEP_LIMIT = 20e-9
RECORD_MARGIN = 50e-9  # past the last window, so its end lies inside the record
QUIET_GUARD = 0.25e-6
JUDGED_AFTER = 5e-6  # common-mode error judged this long after the ramp or a mode change

# HELD-CODE RUNS
SWEEP_LOW_PASS = "dec 40 10k 10meg"
SWEEP_BAND_PASS = "dec 100 100k 10meg"
RANGES = ("high", "low")
FC = {"high": 1e6, "low": 0.5e6}
NOISE_MODE0 = (10e3, 1e6)
NOISE_MODE1 = (1e6, 3e6)
LOOPS = {f"{node}_{channel}": f"Xcm{tag}_{channel}" for channel in CHANNELS for node, tag in (("n1", "1"), ("nl", "l"), ("n3", "3"))}
LOOP_SWEEP = "dec 10 100 1g"


def common_mode_nets():
    nets = ["vref"] + [net.format(c=channel) for channel in CHANNELS for _, p, n in NODES for net in (p, n)]
    return nets + ["xdut.xcore.xrep.rout_p", "xdut.xcore.xrep.rout_n", "xdut.repp", "xdut.repn"]


def common_mode_pairs(columns, replica=True):
    pairs = {f"{name}_{channel}": (columns[p.format(c=channel)], columns[n.format(c=channel)]) for channel in CHANNELS for name, p, n in NODES}
    if replica:
        pairs["replica"] = (columns["xdut.xcore.xrep.rout_p"], columns["xdut.xcore.xrep.rout_n"])
        pairs["replica_capacitor"] = (columns["xdut.repp"], columns["xdut.repn"])
    return pairs


def whole_circuit(run):
    """Power-up, search, mode changes and tones in one transient with the logic in the loop."""
    cal_release = RAMP[0] + RAMP[1] + CAL_DELAY
    search_end = cal_release + (SEARCH_PERIODS + 3) * CLOCK_PERIOD
    mode1_start = search_end + QUIET
    start = mode1_start + TONE_SETTLE
    mode0_again = start + WINDOW
    stop = mode0_again + MODE0_SETTLE
    # four clock periods of mode 0 that end before I's tones start, a quarter period ahead of Q's
    quiet = (mode1_start - 4 * CLOCK_PERIOD - QUIET_GUARD, mode1_start - QUIET_GUARD)
    record = run.folder / "whole.txt"
    nets = common_mode_nets()
    mode = f"pwl(0 0 {mode1_start:.6g} 0 {mode1_start + 1e-9:.6g} 1 {mode0_again:.6g} 1 {mode0_again + 1e-9:.6g} 0)"
    deck = f"""Croleap I/Q from power-up through the trim to both modes
{includes(run, logic=True)}
{iq_stimulus(run.vdd, cal_release=cal_release, drive=quadrature_tones(TONES, delay=mode1_start), ramp=RAMP, mode=mode)}
.control
set wr_singlescale
set wr_vecnames
save vdd vsupply#branch trim0 trim1 trim2 trim3 trim4 xdut.pre xdut.vtune {' '.join(nets)}
{TRANSIENT_SOLVER}
option xtrtol=7
tran 1n {stop + RECORD_MARGIN:.6g} 0 {STEP_LIMIT:g}
{CODE_FROM_PINS}
{LOGIC_ALIVE}meas tran current_mode0 avg i(vsupply) from={quiet[0]:.6g} to={quiet[1]:.6g}
meas tran current_mode1 avg i(vsupply) from={start:.6g} to={mode0_again:.6g}
let idd_mode0_ma = -current_mode0 * 1000
let idd_mode1_ma = -current_mode1 * 1000
echo "idd_mode0_ma = $&idd_mode0_ma"
echo "idd_mode1_ma = $&idd_mode1_ma"
let out_i = v(outp_i) - v(outn_i)
let out_q = v(outp_q) - v(outn_q)
meas tran offset_i_v avg out_i from={quiet[0]:.6g} to={quiet[1]:.6g}
meas tran offset_q_v avg out_q from={quiet[0]:.6g} to={quiet[1]:.6g}
meas tran vtune_v avg v(xdut.vtune) from={quiet[0]:.6g} to={quiet[1]:.6g}
echo "offset_i_v = $&offset_i_v"
echo "offset_q_v = $&offset_q_v"
echo "vtune_v = $&vtune_v"
wrdata {record} out_i out_q {' '.join(f"v({net})" for net in nets)}
.endc
.end
"""
    found = run.simulate("whole", deck)
    check_logic_alive(run, found, "whole")
    data = read_table(record, ["time", "out_i", "out_q"] + [f"v({net})" for net in nets])
    time, out_i, out_q = data[:, 0], data[:, 1], data[:, 2]
    columns = {net: data[:, 3 + index] for index, net in enumerate(nets)}
    figures = {"code": int(round(figure(found, "code")))}
    startup, _ = largest_common_mode_error(time, common_mode_pairs(columns), columns["vref"], cal_release)
    to_mode1, _ = largest_common_mode_error(time, common_mode_pairs(columns, False), columns["vref"], mode1_start + JUDGED_AFTER)
    to_mode0, _ = largest_common_mode_error(time, common_mode_pairs(columns, False), columns["vref"], stop)
    figures["startup_mode0_cm_error_mv"] = startup * 1e3
    figures["mode_change_cm_error_mv"] = max(to_mode0, to_mode1) * 1e3
    figures["idd_mode0_ma"] = figure(found, "idd_mode0_ma")
    figures["idd_mode1_ma"] = figure(found, "idd_mode1_ma")
    tone = {frequency: abs(complex_tone(time, out_i, out_q, frequency, start, round(WINDOW * abs(frequency)))) for _, frequency in TONES}
    # each tone is 0.05 V peak on I and on Q, so the complex input has that amplitude
    in_band = min(tone[TONES[0][1]], tone[TONES[1][1]])
    figures["function_gain_db"] = 20 * np.log10(in_band / TONES[0][0])
    figures["function_image_db"] = 20 * np.log10((in_band / TONES[0][0]) / (tone[TONES[2][1]] / TONES[2][0]))
    figures["im3_high_dbc"] = im3_dbc(time, out_i, out_q, TONES[0][1], TONES[1][1], start, round(WINDOW * abs(TONES[1][1] - TONES[0][1])))
    return figures, (figure(found, "offset_i_v"), figure(found, "offset_q_v")), figure(found, "vtune_v")


def q_phase(phase):
    return f"alter @vinp_q0[acphase] = {phase}\nalter @vinn_q0[acphase] = {phase + 180}"


def output_pair(path):
    lines = ["let out_i = v(outp_i) - v(outn_i)", "let out_q = v(outp_q) - v(outn_q)", "let first_i = v(xdut.xcore.n1p_i) - v(xdut.xcore.n1n_i)"]
    return lines + [f"wrdata {path} out_i out_q first_i"]


def held_runs(run, code, name):
    """Responses of both channels in mode 0 and of the +f and -f drives in mode 1, both ranges, and .noise, at a held code."""
    files, noise = {}, {}
    steps = [
        "op",
        "let offset_i_v = v(outp_i) - v(outn_i)",
        "let offset_q_v = v(outp_q) - v(outn_q)",
        "let vtune_v = v(xdut.vtune)",
        'echo "offset_i_v = $&offset_i_v"',
        'echo "offset_q_v = $&offset_q_v"',
        'echo "vtune_v = $&vtune_v"',
    ]
    for mode in (0, 1):
        steps.append(f"alter vmode dc = {mode}")
        for label in RANGES:
            steps.append(f"alter vrange dc = {0 if label == 'high' else run.vdd}")
            drives = [("plus", PLUS)] if mode == 0 else [("plus", PLUS), ("minus", MINUS)]
            for drive, phase in drives:
                path = run.folder / f"{name}_mode{mode}_{label}_{drive}.txt"
                files[(mode, label, drive)] = path
                steps += [q_phase(phase), f"ac {SWEEP_LOW_PASS if mode == 0 else SWEEP_BAND_PASS}"] + output_pair(path)
        steps += [q_phase(PLUS), "alter vrange dc = 0"]

        # noise, high range, on the sweep of its own gain run
        band = NOISE_MODE0 if mode == 0 else NOISE_MODE1
        # a linear sweep holds both band edges, which a decade sweep need not
        sweep = f"lin 201 {band[0]:.6g} {band[1]:.6g}"
        gain = run.folder / f"{name}_noise_gain_mode{mode}.txt"
        steps += [f"ac {sweep}"] + output_pair(gain)
        for channel in CHANNELS if mode == 0 else ("i",):
            spectrum = run.folder / f"{name}_noise_mode{mode}_{channel}.txt"
            noise[(mode, channel)] = (gain, spectrum)
            # .noise leaves its totals plot current, made just after the spectrum
            steps += [f"noise v(outp_{channel}, outn_{channel}) vinp_{channel}0 {sweep}", "setplot previous", f"wrdata {spectrum} onoise_spectrum"]
    deck = held_deck(run, code, "\n".join(steps), f"Croleap I/Q responses and noise at held code {code}")
    found = run.simulate(name, deck)
    curves = {key: read_pair(path) for key, path in files.items()}
    densities = {}
    for (mode, channel), (gain, spectrum) in noise.items():
        frequency, v_i, v_q, _ = read_pair(gain)
        density = read_table(spectrum, ["frequency", "onoise_spectrum"])
        if not np.allclose(frequency, density[:, 0], rtol=1e-9):
            raise MeasurementError("noise and gain sweeps have different frequencies")
        # under the +f drive |V_I| and |V_Q| are each channel's own gain
        densities[(mode, channel)] = (frequency, input_referred(density[:, 1], np.abs(v_i if channel == "i" else v_q)))
    return curves, densities, (figure(found, "offset_i_v"), figure(found, "offset_q_v")), figure(found, "vtune_v")


def responses(curves, densities):
    figures = {}
    gains, images, mirrors = [], [], []
    for label in RANGES:
        frequency, v_i, v_q, first_i = curves[(0, label, "plus")]
        # under the +f drive Q's input is -j times I's
        h_i, h_q = v_i, 1j * v_q
        level_i, level_q = magnitude_db(h_i), magnitude_db(h_q)
        figures[f"fc_{label}_i_khz"] = cutoff(frequency, level_i) / 1e3
        figures[f"fc_{label}_q_khz"] = cutoff(frequency, level_q) / 1e3
        gains += [level_i[0], level_q[0]]
        if label == "high":
            figures["atten_3fc_db"] = min(attenuation(frequency, level_i, 3), attenuation(frequency, level_q, 3))
        tau_1, tau_l, tau_3, _ = fit_ladder(frequency, first_i, h_i)
        figures[f"ladder_cl_c1_{label}"] = tau_l / tau_1
        figures[f"ladder_c3_c1_{label}"] = tau_3 / tau_1
        figures[f"iq_gain_{label}_db"], figures[f"iq_phase_{label}_deg"] = channel_match(frequency, h_i, h_q, FC[label])

        frequency, v_i, v_q, _ = curves[(1, label, "plus")]
        _, v_i_minus, v_q_minus, _ = curves[(1, label, "minus")]
        wanted_plus = wanted(v_i, v_q)
        _, _, centre, bandwidth = passband(frequency, wanted_plus)
        figures[f"centre_{label}_khz"] = centre / 1e3
        figures[f"bandwidth_{label}_khz"] = bandwidth / 1e3
        direct, mirrored = direct_image(v_i_minus, v_q_minus), mirror(v_i_minus, v_q_minus)
        figures[f"image_rejection_{label}_db"] = image_rejection_db(frequency, wanted_plus, direct, mirrored, 2 * FC[label])
        images.append(figures[f"image_rejection_{label}_db"])
        # the mirror alone, which only a mismatch between the channels makes
        mirrors.append(image_rejection_db(frequency, wanted_plus, mirrored, mirrored, 2 * FC[label]))
    figures["dc_gain_db"], _ = worst_from_zero(gains)
    figures["iq_gain_db"], _ = worst_from_zero([figures["iq_gain_high_db"], figures["iq_gain_low_db"]])
    figures["iq_phase_deg"], _ = worst_from_zero([figures["iq_phase_high_deg"], figures["iq_phase_low_deg"]])
    figures["image_rejection_db"] = min(images)
    figures["mirror_rejection_db"] = min(mirrors)
    figures["noise_mode0_uvrms"] = max(integrated_rms(*densities[(0, channel)], *NOISE_MODE0) for channel in CHANNELS) * 1e6
    figures["noise_mode1_uvrms"] = integrated_rms(*densities[(1, "i")], *NOISE_MODE1) * 1e6
    return figures


def low_range_tones(run, code):
    """Two in-band tones in mode 1, low range, at a held code."""
    start = TONES_DELAY + TONE_SETTLE_LOW
    stop = start + WINDOW_LOW
    record = run.folder / "tones_low.txt"
    deck = f"""Croleap I/Q two tones in band, low range, held code {code}
{includes(run, logic=False)}
{held_logic(code)}
{iq_stimulus(run.vdd, range_high=True, mode=1, drive=quadrature_tones(TONES_LOW, TONES_DELAY))}
.control
set wr_singlescale
set wr_vecnames
save outp_i outn_i outp_q outn_q
{TRANSIENT_SOLVER}
tran 1n {stop + RECORD_MARGIN:.6g} 0 {2 * STEP_LIMIT:g}
let out_i = v(outp_i) - v(outn_i)
let out_q = v(outp_q) - v(outn_q)
wrdata {record} out_i out_q
.endc
.end
"""
    run.simulate("tones_low", deck)
    data = read_table(record, ["time", "out_i", "out_q"])
    f1, f2 = TONES_LOW[0][1], TONES_LOW[1][1]
    return im3_dbc(data[:, 0], data[:, 1], data[:, 2], f1, f2, start, round(WINDOW_LOW * abs(f2 - f1)))


def all_loops_broken():
    """A copy of the core with every node amplifier's output cut, each cut with its own injection sources."""
    text, nets = cell_text("croleap_iq_core"), {}
    for name, instance in LOOPS.items():
        text, nets[name] = broken(text, instance)
        text = text.replace("vloop ", f"vloop_{name} ").replace("iloop ", f"iloop_{name} ")
        text = text.replace("{loop_voltage}", f"{{loop_voltage_{name}}}").replace("{loop_current}", f"{{loop_current_{name}}}")
    return text, nets


def loop_margins(run, code, mode):
    """Middlebrook double injection at the output of each common-mode amplifier in turn, one mode."""
    text, nets = all_loops_broken()
    path = "xdut.xcore"
    steps, files = [], {}
    for name, net in nets.items():
        voltage, current = run.folder / f"loop_{name}_mode{mode}_v.txt", run.folder / f"loop_{name}_mode{mode}_i.txt"
        files[name] = (voltage, current)
        # the sources' AC levels are altered in place, which spares a new parse of the netlist each time
        steps += [
            f"alter @v.{path}.vloop_{name}[acmag] = 1",
            f"ac {LOOP_SWEEP}",
            f"let tv = -v({path}.{net}_amplifier) / v({path}.{net})",
            f"wrdata {voltage} tv",
            f"alter @v.{path}.vloop_{name}[acmag] = 0",
            f"alter @i.{path}.iloop_{name}[acmag] = 1",
            f"ac {LOOP_SWEEP}",
            f"let iy = -i(v.{path}.vloop_{name})",
            f"wrdata {current} iy",
            f"alter @i.{path}.iloop_{name}[acmag] = 0",
        ]
    parameters = " ".join(f"loop_voltage_{name}=0 loop_current_{name}=0" for name in nets)
    deck = f"""Croleap I/Q common-mode loops, mode {mode}
.param {parameters}
{includes(run, logic=False, replaced={"croleap_iq_core": text})}
{held_logic(code)}
{iq_stimulus(run.vdd, mode=mode)}
.control
set wr_singlescale
set wr_vecnames
{chr(10).join(steps)}
.endc
.end
"""
    run.simulate(f"loops_mode{mode}", deck)
    margins = {}
    for name, (voltage, current) in files.items():
        data_v = read_table(voltage, ["frequency", "tv", "tv"])
        data_i = read_table(current, ["frequency", "iy", "iy"])
        if not np.allclose(data_v[:, 0], data_i[:, 0], rtol=1e-9):
            raise MeasurementError("the two injections of a loop were swept over different frequencies")
        tv, iy = complex_column(data_v, 1), complex_column(data_i, 1)
        ti = (1 - iy) / iy
        margins[name], _ = phase_margin(data_v[:, 0], (tv * ti - 1) / (tv + ti + 2))
    return margins


def startup_mode1(run):
    """Supply and references ramp in mode 1 with CAL held."""
    judged = RAMP[0] + RAMP[1] + JUDGED_AFTER
    record = run.folder / "startup_mode1.txt"
    nets = common_mode_nets()
    deck = f"""Croleap I/Q start-up in mode 1 with CAL held
{includes(run, logic=True)}
{iq_stimulus(run.vdd, cal_release=CAL_HELD, ramp=RAMP, mode=1)}
.control
set wr_singlescale
set wr_vecnames
save {' '.join(nets)}
{TRANSIENT_SOLVER}
option xtrtol=7
tran 1n {judged + 1e-6:.6g} 0 {STEP_LIMIT:g}
wrdata {record} {' '.join(f'v({net})' for net in nets)}
.endc
.end
"""
    run.simulate("startup_mode1", deck)
    data = read_table(record, ["time"] + [f"v({net})" for net in nets])
    columns = {net: data[:, 1 + index] for index, net in enumerate(nets)}
    error, _ = largest_common_mode_error(data[:, 0], common_mode_pairs(columns), columns["vref"], judged)
    return error * 1e3


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--held", action="store_true", help="only the held-code runs, at the code given by --at code=N")
    arguments = parser.parse_args()
    run = Run()

    if arguments.held:
        code = int(float(os.environ.get("SIGNOFF_CODE", "16")))
        curves, densities, _, _ = held_runs(run, code, "held")
        figures = {"code": code, **responses(curves, densities)}
    else:
        figures, search_offsets, search_vtune = whole_circuit(run)
        code = figures["code"]
        curves, densities, offsets, vtune = held_runs(run, code, "trimmed")
        for channel, search_offset, offset in zip(CHANNELS, search_offsets, offsets):
            check_same_draw(search_offset, offset, search_vtune, vtune, f"_{channel}")
        figures.update(responses(curves, densities))
        figures["im3_low_dbc"] = low_range_tones(run, code)
        figures["im3_dbc"] = max(figures["im3_high_dbc"], figures["im3_low_dbc"])
        margins = {mode: loop_margins(run, code, mode) for mode in (0, 1)}
        for node in ("n1", "nl", "n3"):
            for mode in (0, 1):
                figures[f"pm_{node}_mode{mode}_deg"] = worst_margin([margins[mode][f"{node}_{channel}"] for channel in CHANNELS])
            figures[f"pm_{node}_deg"] = worst_margin([figures[f"pm_{node}_mode{mode}_deg"] for mode in (0, 1)])
        figures["startup_mode1_cm_error_mv"] = startup_mode1(run)
        figures["startup_cm_error_mv"] = max(figures["startup_mode0_cm_error_mv"], figures["startup_mode1_cm_error_mv"])
    figures["code_at_rail"] = int(figures["code"] in (0, 31))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"iq: {error}")
