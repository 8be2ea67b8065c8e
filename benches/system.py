#!/usr/bin/env python3
from croleap_bench import CODE_FROM_PINS, CLOCK_PERIOD, LOGIC_ALIVE, TRANSIENT_SOLVER, Run, check_logic_alive, stimulus, tone_drive
from croleap_meas.errors import MeasurementError
from croleap_meas.lockin import gain_db, lock_in
from croleap_meas.response import butterworth_magnitude
from croleap_meas.spice import figure, read_table

RAMP = (1e-6, 10e-6)  # start and rise of supply and references
CAL_DELAY = 5e-6  # CAL released after the ramp ends
SEARCH_PERIODS = 37
TONES = [(0.05, 100e3), (0.05, 1e6)]  # peak differential amplitude, frequency
SETTLE = 5e-6
WINDOW_PERIODS = 1  # of the lower tone
# no input between the search and the tones, for the output spur at CLK
QUIET_SETTLE = 2e-6
SPUR_PERIODS = 8  # of CLK


def clock_spur(time, out, start, gain_1mhz_db):
    """CLK spur at the output, and at the input through the ladder's magnitude at CLK.

    The ladder is taken as third-order Butterworth with the cutoff that the measured 1 MHz gain implies.
    """
    frequency = 1 / CLOCK_PERIOD
    amplitude, _ = lock_in(time, out, frequency, start, SPUR_PERIODS)
    return amplitude, amplitude / butterworth_magnitude(frequency, 1e6, gain_1mhz_db)


def main():
    run = Run()
    cal_release = RAMP[0] + RAMP[1] + CAL_DELAY
    quiet_start = cal_release + (SEARCH_PERIODS + 3) * CLOCK_PERIOD + QUIET_SETTLE
    tones_start = quiet_start + SPUR_PERIODS * CLOCK_PERIOD
    start = tones_start + SETTLE
    stop = start + WINDOW_PERIODS / TONES[0][1]
    record = run.folder / "system.txt"
    deck = f"""Croleap from power-up through the trim to filtering
{run.includes(logic=True)}
{stimulus(run.vdd, cal_release=cal_release, drive=tone_drive(TONES, delay=tones_start), ramp=RAMP)}
.control
set wr_singlescale
set wr_vecnames
save vdd inp inn outp outn trim0 trim1 trim2 trim3 trim4 vsupply#branch xdut.pre
{TRANSIENT_SOLVER}
tran 2n {stop:.6g} 0 10n
{CODE_FROM_PINS}
{LOGIC_ALIVE}meas tran supply_current avg i(vsupply) from={start:.6g} to={stop:.6g}
let idd_ma = -supply_current * 1000
echo "idd_ma = $&idd_ma"
let input = v(inp) - v(inn)
let out = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
wrdata {record} input out common
.endc
.end
"""
    found = run.simulate("system", deck)
    check_logic_alive(run, found, "system")
    data = read_table(record, ["time", "input", "out", "common"])
    time, source, out, common = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    low = gain_db(time, out, source, TONES[0][1], start, WINDOW_PERIODS)
    high = gain_db(time, out, source, TONES[1][1], start, WINDOW_PERIODS * round(TONES[1][1] / TONES[0][1]))
    print(f"code = {int(round(figure(found, 'code')))}")
    print(f"gain_100khz_db = {low:.3f}")
    print(f"gain_1mhz_db = {high - low:.3f}")
    print(f"idd_ma = {figure(found, 'idd_ma'):.4f}")
    # A circuit with no mismatch cancels the clock in the difference, so these need samples to mean much.
    spur_out, spur_in = clock_spur(time, out, quiet_start, high - low)
    spur_common, _ = lock_in(time, common, 1 / CLOCK_PERIOD, quiet_start, SPUR_PERIODS)
    print(f"clk_spur_out_uv = {spur_out * 1e6:.4g}")
    print(f"clk_spur_in_uv = {spur_in * 1e6:.4g}")
    print(f"clk_spur_common_uv = {spur_common * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"system: {error}")
