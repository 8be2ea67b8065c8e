#!/usr/bin/env python3
from croleap_bench import TRANSIENT_SOLVER, Run, held_logic, stimulus, tone_drive
from croleap_meas.distortion import hd3_dbc, worst_dbc
from croleap_meas.errors import MeasurementError
from croleap_meas.spice import read_table
import trim

TONE = 100e3
AMPLITUDE = 0.1  # peak differential, 200 mVpp
SETTLE_PERIODS = 1
FFT_PERIODS = 2


def distortion(run, code, range_high):
    label = "low" if range_high else "high"
    record = run.folder / f"tone_{label}.txt"
    # The clock is held once TRIM holds, because its edges would set the time step of the long tone
    # runs on the extracted core.
    stop = (SETTLE_PERIODS + FFT_PERIODS) / TONE + 20e-9
    deck = f"""Croleap HD3 at held code {code}, {label} range
{run.includes(logic=False)}
{held_logic(code)}
{stimulus(run.vdd, cal_release=None, range_high=range_high, drive=tone_drive([(AMPLITUDE, TONE)]), clock=False)}
.control
set wr_singlescale
set wr_vecnames
save outp outn
{TRANSIENT_SOLVER}
tran 2n {stop:.6g} 0 10n
let out = v(outp) - v(outn)
wrdata {record} out
.endc
.end
"""
    run.simulate(f"tone_{label}", deck)
    data = read_table(record, ["time", "out"])
    return hd3_dbc(data[:, 0], data[:, 1], TONE, SETTLE_PERIODS / TONE, FFT_PERIODS)


def main():
    run = Run()
    code, search_offset, search_vtune = trim.search(run, 0.5)
    _, offset, vtune = trim.response(run, code, "trimmed")
    trim.check_same_draw(search_offset, offset, search_vtune, vtune)
    high = distortion(run, code, False)
    low = distortion(run, code, True)
    print(f"code = {code}")
    print(f"hd3_high_dbc = {high:.2f}")
    print(f"hd3_low_dbc = {low:.2f}")
    print(f"hd3_dbc = {worst_dbc([high, low]):.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"hd3: {error}")
