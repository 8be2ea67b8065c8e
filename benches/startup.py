#!/usr/bin/env python3
from croleap_bench import CAL_HELD, Run, stimulus
from croleap_meas.errors import MeasurementError
from croleap_meas.settling import largest_common_mode_error
from croleap_meas.spice import read_table

RAMP = (1e-6, 10e-6)  # start and rise of supply and references
JUDGED_AFTER = 5e-6
NODES = {
    "n1": ("xdut.xcore.n1p", "xdut.xcore.n1n"),
    "nl": ("xdut.xcore.nlp", "xdut.xcore.nln"),
    "n3": ("outp", "outn"),
    "replica": ("xdut.xcore.xrep.rout_p", "xdut.xcore.xrep.rout_n"),
    "replica_capacitor": ("xdut.repp", "xdut.repn"),
}


def main():
    run = Run()
    judged = RAMP[0] + RAMP[1] + JUDGED_AFTER
    record = run.folder / "startup.txt"
    nets = ["vref"] + [net for pair in NODES.values() for net in pair]
    deck = f"""Croleap start-up: supply and references ramp with CAL held high
{run.includes(logic=True)}
{stimulus(run.vdd, cal_release=CAL_HELD, ramp=RAMP)}
.control
set wr_singlescale
set wr_vecnames
save {' '.join(nets)}
tran 2n {judged + 1e-6:.6g} 0 10n
wrdata {record} {' '.join(f'v({net})' for net in nets)}
.endc
.end
"""
    run.simulate("startup", deck)
    data = read_table(record, ["time"] + [f"v({net})" for net in nets])
    pairs = {name: (data[:, 2 + 2 * index], data[:, 3 + 2 * index]) for index, name in enumerate(NODES)}
    error, node = largest_common_mode_error(data[:, 0], pairs, data[:, 1], judged)
    print(f"cm_error_mv = {error * 1e3:.3f}")
    print(f"worst_node_{node} = 1")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"startup: {error}")
