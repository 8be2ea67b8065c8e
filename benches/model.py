#!/usr/bin/env python3
import json
import math
import os
import pathlib
import shutil

from croleap_bench import ROOT, TRIM_BITS, Run
from croleap_meas.errors import MeasurementError
from croleap_meas.model import UNITS_REF, capacitors, carve, fit_law, gm_law, mim_sizes, node_capacitance
from croleap_meas.response import cutoff, magnitude_db
from croleap_meas.spice import complex_column, figure, read_table
import trim

MODEL = ROOT / "build" / "croleap.osdi"
SOURCE = ROOT / "model" / "croleap.va"
FREQUENCY = 1e6  # where capacitances, loss and excess phase are read
LOAD = 0.5e-12  # bench load on each output side
NODES = {
    "n1": {"nets": ("n1p", "n1n"), "instance": "xc1"},
    "nl": {"nets": ("nlp", "nln"), "instance": "xcl"},
    "n3": {"nets": ("outp", "outn"), "instance": "xc3"},
}
# cell outputs and inputs on each node, as in the core's netlist
CELLS_ON_NODE = {"n1": (4, 2), "nl": (2, 2), "n3": (2, 2)}
# the drawn cell whose Gm the model takes, and the fixture nets its devices reach
DRAWN_CELL = "xgl2"
DRAWN_NETS = {"n1p": "drawn_inp", "n1n": "drawn_inn", "nlp": "drawn_outp", "nln": "drawn_outn",
              "vtune": "vtune", "vbn": "vbn", "vbp": "vbp", "vdd": "vdd", "vss": "0"}


def second_code(code):
    """The far end of the code range, so the law is fitted over the widest span."""
    return 0 if code >= 16 else 31


def bit_sources(code, vdd):
    return "\n".join(
        f"vbit{bit} bit{bit}_source 0 {vdd * ((code >> bit) & 1):g}\nxbit{bit} bit{bit}_source 0 0 vdd vdd b{bit} sky130_fd_sc_hd__buf_2"
        for bit in range(TRIM_BITS)
    )


def set_code(code, vdd):
    return "\n".join(f"alter vbit{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(TRIM_BITS))


def echo_complex(name, vector, index):
    return (f"let {name}_vector = {vector}\n"
            f"let {name}_re = real({name}_vector[{index}])\n"
            f"let {name}_im = imag({name}_vector[{index}])\n"
            f'echo "{name}_re = $&{name}_re"\n'
            f'echo "{name}_im = $&{name}_im"')


def drawn_fixtures(run):
    """Gm of one cell and the bank switches as drawn in the extracted core; None on a schematic core.

    The kit bins a wide device by its width, so the drawn cell's fingers give a Gm a few tenths of a
    percent from the schematic's, and the drawn switches share their diffusions. The cell's outputs are
    held at 0.9 V by ideal sources, because its DC current through the VREF pin's 1 kOhm would pull VREF
    down. The banks are carved without their wiring, which the netlist reader counts.
    """
    text = pathlib.Path(run.netlist).read_text()
    cell = carve(text, "croleap_core", DRAWN_CELL, DRAWN_NETS, "drawn_")
    if cell is None:
        return None
    lines, devices = cell
    fixtures = {"devices": devices, "cell": "\n".join([
        "vdrawn_cm drawn_cm vref 0",
        "vdrawn_p drawn_inp drawn_cm dc 0 ac 0.5",
        "vdrawn_n drawn_inn drawn_cm dc 0 ac 0.5 180",
        "vdrawn_level drawn_level 0 0.9",
        "vdrawn_outp drawn_outp drawn_level 0",
        "vdrawn_outn drawn_outn drawn_level 0",
    ] + lines)}
    for node, names in NODES.items():
        positive, negative = names["nets"]
        connections = {positive: f"{node}_p", negative: f"{node}_n", "lo": "lo", "lo_b": "lo_b", "vref": "vref",
                       "vdd": "vdd", "vss": "0"}
        lines, _ = carve(text, "croleap_core", names["instance"], connections, f"{node}_drawn_", wiring=False)
        fixtures[node] = "\n".join(lines)
    return fixtures


def block_runs(run, code, sizes):
    """Unit cell, common-mode amplifier, banks and MIM units at the corner, fed from the real bias and DAC."""
    second = second_code(code)
    drawn = drawn_fixtures(run)
    drawn_current = "(i(vdrawn_outp) - i(vdrawn_outn)) / 2"
    units = "\n".join(
        f"vmim{index} mim{index} 0 dc 0 ac 1\nxmim{index} mim{index} 0 sky130_fd_pr__cap_mim_m3_1 w={w:g} l={l:g}"
        for index, (w, l) in enumerate(sizes)
    )
    banks = "\n".join(
        f"v{node}_p {node}_p vref dc 0 ac 0.5\nv{node}_n {node}_n vref dc 0 ac 0.5 180\n"
        + (drawn[node] if drawn else f"x{node} {node}_p {node}_n lo lo_b vref vdd 0 cap_bank_{node}")
        for node in NODES
    )
    cell_echoes = "\n".join([
        echo_complex("gm_low", "i(vgm_out)", 0),
        echo_complex("gm_high", "i(vgm_out)", 3),
        echo_complex("input", "(i(vgm_n) - i(vgm_p)) / 2", 3),
        echo_complex("one", "-i(vone_out)", 3),
        echo_complex("one_low", "-i(vone_out)", 0),
        echo_complex("two", "-i(vtwo_out)", 3),
    ] + [echo_complex(f"mim{index}", f"-i(vmim{index})", 3) for index in range(len(sizes))]
      + ([echo_complex("drawn_low", drawn_current, 0), echo_complex("drawn_high", drawn_current, 3)] if drawn else []))
    bank_echoes = lambda label: "\n".join(
        echo_complex(f"{node}_{label}", f"(i(v{node}_n) - i(v{node}_p)) / 2", 3) for node in NODES
    )
    deck = f"""Croleap model block runs at code {code}
{run.includes(logic=False)}

* BIAS AND DAC
vsupply vdd 0 {run.vdd}
vref_source vref_source 0 0.9
rref vref_source vref 1k
cref vref 0 1n
ereference reference_supply 0 vdd 0 1
iref reference_supply iref 10u
xbias iref vref vbn vbp vs_rep vthp vinp vinn vthn vdd 0 bias
xdac b0 b1 b2 b3 b4 vbp vs_rep vtune vdd 0 trim_dac
{bit_sources(code, run.vdd)}

* GM AND INPUT
* outputs shorted by a 0 V source, common mode from the cell's own amplifier
vgm_cm gm_cm vref 0
vgm_p gm_inp gm_cm dc 0 ac 0.5
vgm_n gm_inn gm_cm dc 0 ac 0.5 180
vgm_out gm_outp gm_outn 0
xgm gm_inp gm_inn gm_outp gm_outn vtune vref vbn vbp vdd 0 gm_cell

* OUTPUT OF ONE CELL
vone_out one_outp one_outn dc 0 ac 1
xone vref vref one_outp one_outn vtune vref vbn vbp vdd 0 gm_cell

* OUTPUT OF TWO PAIRS ON ONE AMPLIFIER
* the difference from one cell is one pair, the rest is the amplifier
vtwo_out two_outp two_outn dc 0 ac 1
xtwo_a vref vref two_outp two_outn vtune two_cmfb vbn vbp vdd 0 gm_pair
xtwo_b vref vref two_outp two_outn vtune two_cmfb vbn vbp vdd 0 gm_pair
xtwo_cm two_outp two_outn vref two_cmfb vbn vdd 0 cmfb_amp
ctwo_cmfb two_cmfb 0 2f

* BANKS
vrange range 0 {run.vdd}
xlo range 0 0 vdd vdd lo sky130_fd_sc_hd__buf_2
xlo_b range 0 0 vdd vdd lo_b sky130_fd_sc_hd__inv_2
{banks}

* MIM UNITS
{units}

* GM OF THE DRAWN CELL
{drawn["cell"] if drawn else "* the core is a schematic"}

.control
ac dec 1 1k {FREQUENCY:g}
{cell_echoes}
{bank_echoes("low")}
alter vrange dc = 0
ac dec 1 1k {FREQUENCY:g}
{bank_echoes("high")}
{set_code(second, run.vdd)}
ac dec 1 1k 10k
{echo_complex("gm_second", "i(vgm_out)", 0)}
{echo_complex("drawn_second", drawn_current, 0) if drawn else ""}
.endc
.end
"""
    found = run.simulate("blocks", deck)

    def admittance(name):
        return complex(figure(found, f"{name}_re"), figure(found, f"{name}_im"))

    omega = 2 * math.pi * FREQUENCY
    source = "drawn" if drawn else "gm"
    low, high = admittance(f"{source}_low"), admittance(f"{source}_high")
    excess = math.degrees(math.remainder(math.atan2(high.imag, high.real) - math.atan2(low.imag, low.real), 2 * math.pi))
    one = admittance("one")
    pair = admittance("two") - one
    amplifier = one - pair
    blocks = {
        "code": code,
        "second_code": second,
        "drawn": bool(drawn),
        "drawn_devices": drawn["devices"] if drawn else 0,
        "gm": abs(low),
        "gm_second": abs(admittance("drawn_second" if drawn else "gm_second")),
        "gm_schematic": abs(admittance("gm_low")),
        "excess_phase_deg": excess,
        "cin": admittance("input").imag / omega,
        "gout": pair.real,
        "gout_low": admittance("one_low").real,
        "cout": pair.imag / omega,
        "ccmfb": amplifier.imag / omega,
        "mim": {size: admittance(f"mim{index}").imag / omega for index, size in enumerate(sizes)},
    }
    for node in NODES:
        high = admittance(f"{node}_high")
        bank = 1 / (admittance(f"{node}_low") - high)
        blocks[f"{node}_high"] = high.imag / omega
        blocks[f"{node}_bank"] = -1 / (omega * bank.imag)
        blocks[f"{node}_switch"] = bank.real
    return blocks


def node_capacitances(run, blocks):
    """Node capacitances of the core's netlist without the cells, both ranges.

    MIM and wiring come from the netlist that the core uses (extracted where drawn). The switches' own
    capacitance is what the bank's block run holds beyond the node's MIM, which the drawn bank leaves out.
    """
    text = pathlib.Path(run.netlist).read_text()
    mim_value = lambda size: blocks["mim"][size]
    core = capacitors(text, "croleap_core")
    units = [entry for entry in core if entry[2] == "mim"]
    nodes = {}
    for node, names in NODES.items():
        positive, negative = names["nets"]
        bank_p, bank_n = (f"{names['instance']}_bank_p", f"{names['instance']}_bank_n")
        high = node_capacitance(core, [positive], [negative], mim_value)
        low = node_capacitance(core, [positive, bank_p], [negative, bank_n], mim_value)
        units_high = node_capacitance(units, [positive], [negative], mim_value)["differential"]
        units_low = node_capacitance(units, [positive, bank_p], [negative, bank_n], mim_value)["differential"]
        if blocks["drawn"]:
            fixture_units = 0.0
        else:
            bank = capacitors(text, f"cap_bank_{node}")
            fixture_units = node_capacitance(bank, ["p"], ["n"], mim_value)["differential"]
        switch_high = blocks[f"{node}_high"] - fixture_units
        wiring_bank = (low["differential"] - high["differential"]) - (units_low - units_high)
        nodes[node] = {
            "high": high["differential"] + switch_high,
            "bank": blocks[f"{node}_bank"] + wiring_bank,
            "switch": blocks[f"{node}_switch"],
            "mim_wire_high": high["differential"],
            "switch_high": switch_high,
            "cells_mim": high["cells"],
        }
    return nodes


def netlist_mim_sizes(run):
    text = pathlib.Path(run.netlist).read_text()
    sizes = set()
    for cell in ["croleap_core"] + [f"cap_bank_{node}" for node in NODES]:
        sizes.update(mim_sizes(capacitors(text, cell)))
    return sorted(sizes)


def model_parameters(law, blocks, nodes):
    tau = math.tan(math.radians(-blocks["excess_phase_deg"])) / (2 * math.pi * FREQUENCY)
    if tau < 0:
        raise MeasurementError(f"the cell leads by {blocks['excess_phase_deg']:.3f} deg at 1 MHz; the model has no lead term")
    return {
        "r_pair": law[0],
        "r_deg": law[1],
        "units_ref": UNITS_REF,
        "code": blocks["code"],
        "gout": blocks["gout"],
        "tau_cell": tau,
        "cin": blocks["cin"],
        "cout": blocks["cout"],
        "ccmfb": blocks["ccmfb"],
        "c1": nodes["n1"]["high"],
        "cl": nodes["nl"]["high"],
        "c3": nodes["n3"]["high"],
        "c1_bank": nodes["n1"]["bank"],
        "cl_bank": nodes["nl"]["bank"],
        "c3_bank": nodes["n3"]["bank"],
        "r_switch": sum(nodes[node]["switch"] for node in NODES) / len(NODES),
    }


def node_totals(parameters):
    """Differential capacitance of each node with its cells, high range, N3 with the bench load."""
    totals = {}
    for node, key in (("n1", "c1"), ("nl", "cl"), ("n3", "c3")):
        outputs, inputs = CELLS_ON_NODE[node]
        totals[node] = parameters[key] + outputs * parameters["cout"] + inputs * parameters["cin"] + parameters["ccmfb"]
    totals["n3"] += LOAD / 2
    return totals


def model_deck(parameters, analyses, title="Croleap Verilog-A model"):
    """A deck around the OSDI model with the trim bench's source and load."""
    card = " ".join(f"{name}={value:.8g}" for name, value in parameters.items())
    return f"""{title}
* SOURCE AND LOAD
vcm vref 0 0.9
vinp inp_source vref dc 0 ac 0.5
vinn inn_source vref dc 0 ac 0.5 180
rinp inp_source inp 1k
rinn inn_source inn 1k
vrange range 0 0
nfilter inp inn outp outn vref range croleap_model
.model croleap_model croleap {card}
coutp outp 0 {LOAD:g}
coutn outn 0 {LOAD:g}

.control
pre_osdi croleap.osdi
set wr_singlescale
set wr_vecnames
{analyses}
.endc
.end
"""


def copy_model(folder):
    if not MODEL.is_file():
        raise SystemExit(f"{MODEL} is missing; run make build")
    if MODEL.stat().st_mtime < SOURCE.stat().st_mtime:
        raise SystemExit(f"{MODEL} is older than {SOURCE}; run make build")
    shutil.copy(MODEL, pathlib.Path(folder) / "croleap.osdi")


def model_response(run, parameters, vdd, name="model"):
    """Model AC in both ranges on the trim bench's sweep; returns {range: (frequency, output)}."""
    paths = {label: run.folder / f"{name}_{label}.txt" for label in ("high", "low")}
    analyses = f"""ac dec 40 10k 10meg
let out = v(outp) - v(outn)
wrdata {paths["high"]} out
alter vrange dc = {vdd}
ac dec 40 10k 10meg
let out = v(outp) - v(outn)
wrdata {paths["low"]} out"""
    run.simulate(name, model_deck(parameters, analyses))
    curves = {}
    for label, path in paths.items():
        data = read_table(path, ["frequency", "out", "out"])
        curves[label] = (data[:, 0], complex_column(data, 1))
    return curves


def main():
    run = Run()
    copy_model(run.folder)

    # TRIM
    held = os.environ.get("SIGNOFF_CODE")
    if held is None:
        code, search_offset, search_vtune = trim.search(run, 0.5)
    else:
        code = int(float(held))
    print(f"code = {code}")
    print(f"code_held = {int(held is not None)}")

    # BLOCK RUNS
    blocks = block_runs(run, code, netlist_mim_sizes(run))
    law = fit_law(code, blocks["gm"], blocks["second_code"], blocks["gm_second"])
    nodes = node_capacitances(run, blocks)
    parameters = model_parameters(law, blocks, nodes)
    totals = node_totals(parameters)

    # MODEL AND TRANSISTORS
    model = model_response(run, parameters, run.vdd)
    transistor, offset, vtune = trim.response(run, code, "held")
    if held is None:
        trim.check_same_draw(search_offset, offset, search_vtune, vtune)
    fc = {}
    for label in ("high", "low"):
        fc[f"model_{label}"] = cutoff(model[label][0], magnitude_db(model[label][1]))
        fc[f"transistor_{label}"] = cutoff(transistor[label][0], magnitude_db(transistor[label][1]))
    error_high = 100 * abs(fc["model_high"] / fc["transistor_high"] - 1)
    error_low = 100 * abs(fc["model_low"] / fc["transistor_low"] - 1)

    record = {
        "corner": run.corner,
        "process": os.environ.get("SIGNOFF_PROCESS"),
        "vdd": run.vdd,
        "temp": float(os.environ.get("SIGNOFF_TEMP", "nan")),
        "core_extracted": run.drawn,
        "second_code": blocks["second_code"],
        "gm_second": blocks["gm_second"],
        "parameters": parameters,
        "fc_transistor_high": fc["transistor_high"],
        "fc_transistor_low": fc["transistor_low"],
        "fc_model_high": fc["model_high"],
        "fc_model_low": fc["model_low"],
    }
    (run.folder / "model_parameters.json").write_text(json.dumps(record, indent=2) + "\n")

    print(f"drawn_devices = {blocks['drawn_devices']}")
    print(f"gm_us = {blocks['gm'] * 1e6:.4f}")
    print(f"gm_schematic_us = {blocks['gm_schematic'] * 1e6:.4f}")
    print(f"gm_law_us = {gm_law(code, *law) * 1e6:.4f}")
    print(f"gm_second_us = {blocks['gm_second'] * 1e6:.4f}")
    print(f"second_code = {blocks['second_code']}")
    print(f"r_pair_ohm = {law[0]:.1f}")
    print(f"r_deg_ohm = {law[1]:.1f}")
    print(f"gout_ns = {blocks['gout'] * 1e9:.3f}")
    print(f"gout_1khz_ns = {blocks['gout_low'] * 1e9:.3f}")
    print(f"excess_phase_deg = {blocks['excess_phase_deg']:.4f}")
    print(f"tau_cell_ps = {parameters['tau_cell'] * 1e12:.2f}")
    print(f"cin_ff = {blocks['cin'] * 1e15:.2f}")
    print(f"cout_ff = {blocks['cout'] * 1e15:.2f}")
    print(f"ccmfb_ff = {blocks['ccmfb'] * 1e15:.2f}")
    for node in NODES:
        print(f"{node}_mim_wire_pf = {nodes[node]['mim_wire_high'] * 1e12:.4f}")
        print(f"{node}_switch_ff = {nodes[node]['switch_high'] * 1e15:.2f}")
        print(f"{node}_node_pf = {nodes[node]['high'] * 1e12:.4f}")
        print(f"{node}_bank_pf = {nodes[node]['bank'] * 1e12:.4f}")
        print(f"{node}_switch_ohm = {nodes[node]['switch']:.1f}")
        print(f"{node}_cells_mim_pf = {nodes[node]['cells_mim'] * 1e12:.4f}")
    print(f"r_switch_ohm = {parameters['r_switch']:.1f}")
    print(f"c1_pf = {totals['n1'] * 1e12:.4f}")
    print(f"cl_pf = {totals['nl'] * 1e12:.4f}")
    print(f"c3_pf = {totals['n3'] * 1e12:.4f}")
    print(f"cl_c1 = {totals['nl'] / totals['n1']:.4f}")
    print(f"c3_c1 = {totals['n3'] / totals['n1']:.4f}")
    print(f"fc_model_khz = {fc['model_high'] / 1e3:.3f}")
    print(f"fc_transistor_khz = {fc['transistor_high'] / 1e3:.3f}")
    print(f"fc_error_pct = {error_high:.4f}")
    print(f"fc_model_low_khz = {fc['model_low'] / 1e3:.3f}")
    print(f"fc_transistor_low_khz = {fc['transistor_low'] / 1e3:.3f}")
    print(f"fc_error_low_pct = {error_low:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"model: {error}")
