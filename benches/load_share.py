#!/usr/bin/env python3
from croleap_bench import Run, held_logic, stimulus
from croleap_meas.errors import MeasurementError
from croleap_meas.spice import figure

HELD_CODE = 16
PAIRS = {"n1": ["xgin1", "xgin2", "xgt1", "xgl1"], "nl": ["xgl2", "xgl3"], "n3": ["xgl4", "xgt3"]}
LOAD = "msky130_fd_pr__pfet_01v8_lvt"


def main():
    run = Run()
    probes = []
    for node, pairs in PAIRS.items():
        for pair in pairs:
            for device in ("xm11", "xm12"):
                probes.append((f"{pair}_{device}", f"@m.xdut.xcore.{pair}.{device}.{LOAD}[id]"))
    nodes = {"n1": "xdut.xcore.n1", "nl": "xdut.xcore.nl", "n3": "out", "replica": "xdut.xcore.xrep.rout_"}
    for node, net in nodes.items():
        probes.append((f"cm_{node}", f"(v({net}p) + v({net}n)) / 2 - v(vref)"))
    lines = "\n".join(f'let {name} = {probe}\necho "{name} = $&{name}"' for name, probe in probes)
    deck = f"""Croleap load current of every filter pair at a held code
{run.includes(logic=False)}
{held_logic(HELD_CODE)}
{stimulus(run.vdd, cal_release=None)}
.control
op
{lines}
.endc
.end
"""
    found = run.simulate("load_share", deck)
    for node, pairs in PAIRS.items():
        currents = [abs(figure(found, f"{pair}_{device}")) for pair in pairs for device in ("xm11", "xm12")]
        for pair in pairs:
            print(f"load_{pair[1:]}_ua = {abs(figure(found, pair + '_xm11')) * 1e6:.3f}")
        print(f"cm_{node}_mv = {figure(found, 'cm_' + node) * 1e3:.3f}")
        print(f"load_spread_{node}_pct = {(max(currents) - min(currents)) / (sum(currents) / len(currents)) * 100:.3f}")
    replica_line(found)


def replica_line(found):
    print(f"cm_replica_mv = {figure(found, 'cm_replica') * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"load_share: {error}")
