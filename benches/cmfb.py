#!/usr/bin/env python3
import re

from croleap_bench import Run, cell_text, held_logic, stimulus
from croleap_meas.errors import MeasurementError
from croleap_meas.spice import complex_column, read_table
from croleap_meas.stability import phase_margin

HELD_CODE = 16

# loop name: (level, amplifier instance, path of that level in the chip, replica phase)
LOOPS = {
    "n1": ("croleap_core", "Xcm1", "xdut.xcore", None),
    "nl": ("croleap_core", "Xcml", "xdut.xcore", None),
    "n3": ("croleap_core", "Xcm3", "xdut.xcore", None),
    "replica_integrate": ("replica", "Xcm", "xdut.xcore.xrep", "integrate"),
    "replica_short": ("replica", "Xcm", "xdut.xcore.xrep", "short"),
}

# pre, intg, chop held by the logic stand-in
PHASES = {None: (1, 0, 0), "short": (1, 0, 0), "integrate": (0, 1, 0)}


def broken(text, instance):
    """A copy of a level with the amplifier's output cut and two injection sources in the cut."""
    pattern = re.compile(rf"^({instance}\s+\S+\s+\S+\s+\S+\s+)(\S+)(\s.*cmfb_amp\b.*)$", re.M | re.I)
    match = pattern.search(text)
    if not match:
        raise MeasurementError(f"no cmfb_amp instance {instance} to break")
    net = match.group(2)
    cut = (
        f"{match.group(1)}{net}_amplifier{match.group(3)}\n"
        f"vloop {net} {net}_amplifier dc 0 ac {{loop_voltage}}\n"
        f"iloop 0 {net}_amplifier dc 0 ac {{loop_current}}"
    )
    return text[: match.start()] + cut + text[match.end() :], net


def held_plates(text):
    """The integrating replica with its input on VREF and a resistor across the plates.

    A floating C_rep has no DC solution with an offset current, so the resistor only gives
    the operating point a differential level near zero; the common mode does not see it.
    """
    text = re.sub(r"(rin_[pn] phi_[ab]\S* )vin[pn]\b", r"\1vref", text)
    return text.replace(".ends replica", "rplates outp outn 100k\n.ends replica")


def loop_margin(run, name):
    level, instance, path, phase = LOOPS[name]
    text, net = broken(cell_text(level), instance)
    if phase == "integrate":
        text = held_plates(text)
    record = run.folder / f"loop_{name}.txt"
    deck = f"""Croleap common-mode loop {name}
.param loop_voltage=1 loop_current=0
{run.includes(logic=False, replaced={level: text})}
{held_logic(HELD_CODE, *PHASES[phase])}
{stimulus(run.vdd, cal_release=None)}
.control
* Middlebrook double injection at the amplifier output
ac dec 20 10 1g
let tv = -v({path}.{net}_amplifier) / v({path}.{net})
alterparam loop_voltage = 0
alterparam loop_current = 1
reset
ac dec 20 10 1g
let iy = -i(v.{path}.vloop)
let ti = (1 - iy) / iy
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
set wr_singlescale
set wr_vecnames
wrdata {record} t
.endc
.end
"""
    run.simulate(f"loop_{name}", deck)
    data = read_table(record, ["frequency", "t", "t"])
    return phase_margin(data[:, 0], complex_column(data, 1))


def main():
    run = Run()
    for name in LOOPS:
        margin, crossing = loop_margin(run, name)
        label = "pm" if name == "n1" else f"pm_{name}"
        print(f"{label}_deg = {margin:.2f}")
        print(f"ugf_{name}_mhz = {crossing / 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"cmfb: {error}")
