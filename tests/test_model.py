import math
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT
from croleap_meas.errors import MeasurementError
from croleap_meas.model import capacitors, carve, dac_units, fit_law, gm_law, group_delay, mim_sizes, node_capacitance, value
from croleap_meas.response import cutoff, magnitude_db
from croleap_meas.spice import complex_column, read_table

UNIT = 50e-15
CELL_MIM = 800e-15


def unit_value(size):
    return {(5.0, 5.0): UNIT, (20.0, 20.0): CELL_MIM}[size]


# GM LAW
def test_dac_units_at_segment_edges():
    assert [dac_units(code) for code in (0, 1, 8, 16, 24, 31)] == [53, 57, 85, 133, 205, 317]
    with pytest.raises(MeasurementError):
        dac_units(32)


def test_law_through_two_codes():
    gm_a, gm_b = gm_law(12, 3000, 20000), gm_law(31, 3000, 20000)
    assert gm_law(16, 3000, 20000) == pytest.approx(1 / 23000)
    assert fit_law(12, gm_a, 31, gm_b) == pytest.approx((3000, 20000), rel=1e-9)


def test_law_rejects_what_it_cannot_fit():
    with pytest.raises(MeasurementError):
        fit_law(12, 40e-6, 12, 41e-6)
    # Gm falling with the code has no positive degeneration
    with pytest.raises(MeasurementError):
        fit_law(0, 45e-6, 31, 40e-6)
    with pytest.raises(MeasurementError):
        fit_law(0, -45e-6, 31, 40e-6)


# NETLIST CAPACITANCE
def test_spice_numbers():
    assert value("0.02p") == pytest.approx(2e-14)
    assert value("20e-15") == pytest.approx(2e-14)
    assert value("1.5meg") == pytest.approx(1.5e6)
    with pytest.raises(MeasurementError):
        value("0.0.2p")


def test_node_capacitance_high_range():
    found = capacitors((CASES / "model_node.spice").read_text(), "node_demo")
    assert mim_sizes(found) == [(5.0, 5.0), (20.0, 20.0)]
    total = node_capacitance(found, ["p"], ["n"], unit_value)
    # 4 units, 10 fF and the instance's 5 fF across; 2 units, 20 fF, 8 fF and 4 fF to ground on p, 2 units and 20 fF on n
    assert total["pn"] == pytest.approx(215e-15)
    assert total["p"] == pytest.approx(132e-15)
    assert total["n"] == pytest.approx(120e-15)
    assert total["cells"] == pytest.approx(CELL_MIM)
    assert total["differential"] == pytest.approx(278e-15)


def test_node_capacitance_with_bank_joined():
    found = capacitors((CASES / "model_node.spice").read_text(), "node_demo")
    total = node_capacitance(found, ["p", "bank_p"], ["n", "bank_n"], unit_value)
    assert total["differential"] == pytest.approx(331e-15)


def test_garbled_or_missing_netlist_fails():
    with pytest.raises(MeasurementError):
        capacitors((CASES / "model_node_garbled.spice").read_text(), "node_demo")
    text = (CASES / "model_node.spice").read_text()
    with pytest.raises(MeasurementError):
        capacitors(text, "absent_cell")
    with pytest.raises(MeasurementError):
        capacitors(text.replace(".ends node_demo", ""), "node_demo")
    with pytest.raises(MeasurementError):
        capacitors(text.replace("X1 p n sky130_fd_pr__cap_mim_m3_1 w=5 l=5", "X1 p n sky130_fd_pr__cap_mim_m3_1 w=5"), "node_demo")
    with pytest.raises(MeasurementError):
        capacitors(text.replace("Xwires p n wire_pair", "Xwires p wire_pair"), "node_demo")
    found = capacitors(text, "node_demo")
    with pytest.raises(MeasurementError):
        node_capacitance(found, ["p"], ["absent"], unit_value)
    with pytest.raises(MeasurementError):
        node_capacitance(found, ["p"], ["p"], unit_value)


# GROUP DELAY
def test_group_delay_of_one_pole():
    frequency = np.logspace(3, 7, 401)
    tau = 1e-6
    response = 1 / (1 + 2j * np.pi * frequency * tau)
    expected = tau / (1 + (2 * np.pi * frequency * tau) ** 2)
    # the end points take one-sided differences
    assert group_delay(frequency, response)[1:-1] == pytest.approx(expected[1:-1], rel=2e-3)
    with pytest.raises(MeasurementError):
        group_delay(frequency[::-1], response)


# VERILOG-A MODEL
def butterworth_parameters():
    """The ideal ladder: lossless cells and C1 = C3 = Gm/wc, CL = 2 Gm/wc at 1 MHz and code 16."""
    r_pair, r_deg = 3000.0, 22000.0
    gm = gm_law(16, r_pair, r_deg)
    unit = gm / (2 * math.pi * 1e6)
    return {"r_pair": r_pair, "r_deg": r_deg, "code": 16, "gout": 0, "tau_cell": 0, "cin": 0, "cout": 0, "ccmfb": 0,
            "c1": unit, "cl": 2 * unit, "c3": unit, "c1_bank": unit, "cl_bank": 2 * unit, "c3_bank": unit, "r_switch": 1}


def test_model_is_a_butterworth_ladder(tmp_path):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on the PATH"
    subprocess.run(["openvaf", str(ROOT / "model" / "croleap.va"), "-o", str(tmp_path / "croleap.osdi")],
                   check=True, capture_output=True)
    card = " ".join(f"{name}={number:.10g}" for name, number in butterworth_parameters().items())
    (tmp_path / "ladder.sp").write_text(f"""ideal ladder
vcm vref 0 0.9
vinp inp vref dc 0 ac 0.5
vinn inn vref dc 0 ac 0.5 180
vrange range 0 0
nfilter inp inn outp outn vref range ladder
.model ladder croleap {card}
.control
pre_osdi croleap.osdi
set wr_singlescale
set wr_vecnames
ac dec 100 10k 10meg
let out = v(outp) - v(outn)
wrdata high.txt out
alter vrange dc = 1.8
ac dec 100 10k 10meg
let out = v(outp) - v(outn)
wrdata low.txt out
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "ladder.sp"], cwd=tmp_path, check=True, capture_output=True)
    high = read_table(tmp_path / "high.txt", ["frequency", "out", "out"])
    low = read_table(tmp_path / "low.txt", ["frequency", "out", "out"])
    level_high = magnitude_db(complex_column(high, 1))
    level_low = magnitude_db(complex_column(low, 1))
    assert level_high[0] == pytest.approx(0, abs=0.01)
    assert cutoff(high[:, 0], level_high) == pytest.approx(1e6, rel=2e-3)
    assert cutoff(low[:, 0], level_low) == pytest.approx(5e5, rel=2e-3)
    # third order: 60 dB a decade
    assert np.interp(np.log10(1e7), np.log10(high[:, 0]), level_high) == pytest.approx(-60, abs=0.1)


# DRAWN CELL
def test_carve_one_cell():
    text = (CASES / "model_flat.spice").read_text()
    connections = {"inp": "in", "outp": "out", "vtune": "tune", "vdd": "supply", "vss": "0"}
    lines, devices = carve(text, "core_demo", "xa", connections, "cell_")
    assert devices == 4
    assert "xcell_0 cell_d in cell_s 0 sky130_fd_pr__nfet_01v8_lvt ad=0.85 pd=5.34 as=0.85 ps=5.34 w=5 l=0.5" in lines
    assert "xcell_5 cell_s 0 sky130_fd_pr__cap_mim_m3_1 l=5 w=5" in lines
    # wiring to another cell goes to ground, wiring between others is left out
    assert "ccell_w0 cell_d cell_s 1.5e-15" in lines
    assert "ccell_w1 cell_d 0 2e-15" in lines
    assert not any(line.startswith("ccell_w2") for line in lines)
    unwired, _ = carve(text, "core_demo", "xa", connections, "cell_", wiring=False)
    assert len(unwired) == 4


def test_carve_fails_where_it_cannot_cut():
    text = (CASES / "model_flat.spice").read_text()
    with pytest.raises(MeasurementError):
        carve(text, "core_demo", "xa", {"inp": "in", "vss": "0"}, "cell_")
    with pytest.raises(MeasurementError):
        carve(text, "core_demo", "xc", {}, "cell_")
    schematic = (CASES / "model_node.spice").read_text()
    assert carve(schematic, "node_demo", "xwires", {}, "cell_") is None
