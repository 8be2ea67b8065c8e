import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from croleap_meas.errors import MeasurementError  # noqa: E402
from croleap_meas.spice import figure, figures  # noqa: E402

# cells above the leaf blocks that signoff supplies, lowest first
UPPER_LEVELS = ["gm_cell", "replica", "croleap_core", "trim_logic", "croleap"]
# the I/Q variant's levels, all schematic
IQ_LEVELS = ["replica", "croleap_iq_core", "trim_logic", "croleap_iq"]
# levels inside the drawn core, which the extracted netlist brings when a bench lists croleap_core
DRAWN = ["replica", "croleap_core"]

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

ERROR_LINE = re.compile(r"^\s*(error|fatal)|could not find|no such file|doAnalyses: |simulation\(s\) aborted|timestep too small", re.I)

CLOCK_PERIOD = 500e-9
CAL_HELD = "held"
TRIM_BITS = 5


class Run:
    """The corner, sample and folder that signoff hands to a command bench."""

    def __init__(self):
        try:
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise SystemExit(f"not started by signoff: {missing} is not set")
        self.corner = os.environ.get("SIGNOFF_CORNER", "?")
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        # signoff brings croleap_core with the leaf blocks, drawn or as its schematic under --schematic;
        # only the extracted one holds the kit's devices itself
        core = re.search(r"^\s*\.subckt\s+croleap_core\b(.*?)^\s*\.ends", pathlib.Path(self.netlist).read_text(), re.M | re.I | re.S)
        self.core_supplied = core is not None
        self.drawn = self.core_supplied and re.search(r"^\s*x\S*\s.*\bsky130_fd_pr__", core.group(1), re.M | re.I) is not None
        print(f"core_extracted = {int(self.drawn)}")

    def includes(self, logic=True, replaced=None, levels=UPPER_LEVELS):
        """The kit, the leaf blocks and the levels above; replaced maps a level to the text that stands for it."""
        replaced = replaced or {}
        lines = [f".include {self.header}", f".include {self.netlist}"]
        for cell in levels:
            if cell == "trim_logic" and not logic:
                continue
            if cell in DRAWN and self.core_supplied:
                continue
            if cell in replaced:
                lines.append(replaced[cell])
            else:
                lines.append(f".include {ROOT / 'cells' / (cell + '.spice')}")
        if logic:
            # ngspice lowercases the string, so the library is copied beside the deck under a lowercase name
            library = ROOT / "build" / "croleap_trim_cosim.so"
            if not library.is_file():
                raise SystemExit(f"{library} is missing; run make build")
            shutil.copy(library, self.folder / "croleap_trim_cosim.so")
            lines.insert(0, '.param trim_logic_library="./croleap_trim_cosim.so"')
        return "\n".join(lines)

    def simulate(self, name, deck, minutes=20):
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        log_path = self.folder / f"{name}.log"
        started = time.monotonic()
        try:
            result = subprocess.run(
                ["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True, timeout=60 * minutes
            )
        except subprocess.TimeoutExpired:
            raise SystemExit(f"{name}: ngspice ran past {minutes} minutes")
        # wall time of each ngspice run, for the CI log
        print(f"{name}_seconds = {time.monotonic() - started:.1f}")
        log = result.stdout + result.stderr
        log_path.write_text(log)
        bad = [line for line in log.splitlines() if ERROR_LINE.search(line)]
        if result.returncode != 0 or bad:
            print("\n".join(bad[:20]), file=sys.stderr)
            raise SystemExit(f"{name}: ngspice failed (exit {result.returncode}); see {log_path}")
        return figures(log)


def held_logic(code, pre=1, intg=0, chop=0):
    """A stand-in for trim_logic that holds one code, as the logic does after a search.

    It has no devices, so the analog netlist and its mismatch draw equal those of the run with the logic.
    """
    if not 0 <= code < 2 ** TRIM_BITS:
        raise MeasurementError(f"code {code} is out of range")
    lines = [".subckt trim_logic clk cal cmp_out trim0 trim1 trim2 trim3 trim4 pre intg chop cmp_clk vdd vss"]
    levels = {f"trim{bit}": (code >> bit) & 1 for bit in range(TRIM_BITS)}
    levels.update(pre=pre, intg=intg, chop=chop, cmp_clk=0)
    for net, level in levels.items():
        lines.append(f"a{net} {net}_digital {'held_high' if level else 'held_low'}")
        lines.append(f"a{net}_bridge [{net}_digital] [%vd({net} vss)] held_bridge")
    lines += [
        ".model held_high d_pullup",
        ".model held_low d_pulldown",
        ".model held_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p",
        ".ends trim_logic",
    ]
    return "\n".join(lines)


def stimulus(vdd, cal_release=3e-6, range_high=False, duty=0.5, input_cm_mv=0.0, drive=(), ramp=None, clock=True):
    """Bench around one croleap instance: references, clock, CAL, RANGE, the mixer model and the output load.

    cal_release: None holds CAL low, CAL_HELD holds it high, a time releases it then.
    clock: False holds CLK low, as it may be once TRIM holds.
    ramp: None for steady supplies, or (start, rise) in seconds for supply and references rising together.
    """
    return f"""{supplies_and_controls(vdd, cal_release, range_high, duty, ramp, clock)}
* MIXER MODEL
* common mode taken from the VREF pin, 1 kOhm a side
ecm mixer_cm 0 vref 0 1
{mixer_model(drive, input_cm_mv)}

* DUT
xdut inp inn outp outn vref iref clk cal range trim0 trim1 trim2 trim3 trim4 vdd 0 croleap

* LOADS
coutp outp 0 0.5p
coutn outn 0 0.5p
{TRIM_LOADS}"""


TRIM_LOADS = """ctrim0 trim0 0 1p
ctrim1 trim1 0 1p
ctrim2 trim2 0 1p
ctrim3 trim3 0 1p
ctrim4 trim4 0 1p
"""


def mixer_model(drive, input_cm_mv=0.0, suffix=""):
    """Sources of one differential input, each side a chain of the drive's terms on the common mode, behind 1 kOhm."""
    mixer = []
    for side, sign in (("p", 0), ("n", 1)):
        node = "mixer_cm"
        parts = list(drive) or [("", "")]
        for index, pair in enumerate(parts):
            out = f"in{side}{suffix}_source" if index == len(parts) - 1 else f"in{side}{suffix}_tone{index}"
            offset = f"dc {input_cm_mv / 1000:.6g} " if index == 0 else "dc 0 "
            mixer.append(f"vin{side}{suffix}{index} {out} {node} {offset}{pair[sign]}")
            node = out
    mixer.append(f"rin{'p' + suffix} in{'p' + suffix}_source in{'p' + suffix} 1k")
    mixer.append(f"rin{'n' + suffix} in{'n' + suffix}_source in{'n' + suffix} 1k")
    return "\n".join(mixer)


def supplies_and_controls(vdd, cal_release=3e-6, range_high=False, duty=0.5, ramp=None, clock=True):
    """Supply, VREF, IREF, CLK, CAL and RANGE of the bench, as stimulus describes them."""
    high = 0.0 if not range_high else vdd
    if cal_release is None:
        cal = "vcal cal_level 0 0"
    elif cal_release == CAL_HELD:
        cal = "vcal cal_level 0 1"
    else:
        cal = f"vcal cal_level 0 pwl(0 1 {cal_release:.6g} 1 {cal_release + 1e-9:.6g} 0)"
    width = duty * CLOCK_PERIOD - 1e-9
    if ramp is None:
        supply = f"vsupply vdd 0 {vdd}"
        reference = "vref_source vref_source 0 0.9"
        current = "iref reference_supply iref 10u"
    else:
        start, rise = ramp
        end = start + rise
        supply = f"vsupply vdd 0 pwl(0 0 {start:.6g} 0 {end:.6g} {vdd})"
        reference = f"vref_source vref_source 0 pwl(0 0 {start:.6g} 0 {end:.6g} 0.9)"
        current = f"iref reference_supply iref pwl(0 0 {start:.6g} 0 {end:.6g} 10u)"
    return f"""
* SUPPLY AND REFERENCES
{supply}
{reference}
rref vref_source vref 1k
cref vref 0 1n
* IREF comes from a copy of the supply, so the supply current is the VDD pin's alone
ereference reference_supply 0 vdd 0 1
{current}

* CLOCK, CAL AND RANGE
* drivers swing to the supply as it ramps
{f"vclock clock_level 0 pulse(0 1 0 1n 1n {width:.4g} {CLOCK_PERIOD:.4g})" if clock else "vclock clock_level 0 0"}
bclock clock_source 0 v = v(clock_level) * v(vdd)
rclock clock_source clk 50
{cal}
bcal cal_source 0 v = v(cal_level) * v(vdd)
rcal cal_source cal 50
vrange range_source 0 {high}
rrange range_source range 50
"""


def cell_text(cell):
    """The netlist of one level above the leaf blocks, for a bench that changes a copy of it."""
    return (ROOT / "cells" / f"{cell}.spice").read_text()


def ac_drive():
    """1 V differential AC, half on each side in antiphase."""
    return [("ac 0.5", "ac 0.5 180")]


def tone_drive(tones, delay=0.0):
    """Differential tones, each (peak differential amplitude, frequency), half on each side."""
    return [
        (f"sin(0 {amplitude / 2:.6g} {frequency:.6g} {delay:.6g})", f"sin(0 {-amplitude / 2:.6g} {frequency:.6g} {delay:.6g})")
        for amplitude, frequency in tones
    ]


# Transients use KLU, which factors and solves the extracted core about three times faster than Sparse 1.3.
# It is never set in a deck with .noise, which it breaks.
TRANSIENT_SOLVER = "option klu"

# operating point at a held code; the search run's end must reproduce it
HELD_STATE = """op
let offset_v = v(outp) - v(outn)
let vtune_v = v(xdut.vtune)
echo "offset_v = $&offset_v"
echo "vtune_v = $&vtune_v"
"""

# PRE is high in reset, so a run where it never rose had no logic
LOGIC_ALIVE = """meas tran pre_max max v(xdut.pre)
echo "pre_max = $&pre_max"
"""


def check_logic_alive(run, found, name):
    if figure(found, "pre_max") < run.vdd / 2:
        raise SystemExit(f"{name}: the logic never raised PRE; the co-simulation library did not load")


CODE_FROM_PINS = """let supply = v(vdd)[length(time) - 1]
let code = 0
let weight = 1
foreach pin trim0 trim1 trim2 trim3 trim4
  let code = code + weight * (v($pin)[length(time) - 1] gt supply / 2)
  let weight = 2 * weight
end
echo "code = $&code"
"""
