#!/usr/bin/env python3
import numpy as np

from croleap_bench import HELD_STATE, Run, ac_drive, held_logic, stimulus
from croleap_meas.errors import MeasurementError
from croleap_meas.noise import input_referred, integrated_rms
from croleap_meas.spice import complex_column, figure, read_table
import trim

BAND = (10e3, 1e6)


def main():
    run = Run()
    code, search_offset, search_vtune = trim.search(run, 0.5)
    spectrum = run.folder / "noise_out.txt"
    gain = run.folder / "noise_gain.txt"
    deck = f"""Croleap output noise at held code {code}, high range
{run.includes(logic=False)}
{held_logic(code)}
{stimulus(run.vdd, cal_release=None, drive=ac_drive())}
.control
set wr_singlescale
set wr_vecnames
{HELD_STATE}
ac dec 40 {BAND[0]:.6g} {BAND[1]:.6g}
let out = v(outp) - v(outn)
wrdata {gain} out
noise v(outp, outn) vinp0 dec 40 {BAND[0]:.6g} {BAND[1]:.6g}
setplot noise1
wrdata {spectrum} onoise_spectrum
.endc
.end
"""
    found = run.simulate("noise", deck)
    trim.check_same_draw(search_offset, figure(found, "offset_v"), search_vtune, figure(found, "vtune_v"))
    response = read_table(gain, ["frequency", "out", "out"])
    density = read_table(spectrum, ["frequency", "onoise_spectrum"])
    if not np.allclose(response[:, 0], density[:, 0], rtol=1e-9):
        raise MeasurementError("noise and gain sweeps have different frequencies")
    referred = input_referred(density[:, 1], np.abs(complex_column(response, 1)))
    rms = integrated_rms(density[:, 0], referred, *BAND)
    print(f"code = {code}")
    print(f"vn_uvrms = {rms * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"noise: {error}")
