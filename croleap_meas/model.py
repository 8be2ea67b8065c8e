import math
import re

import numpy as np

from .checks import as_complex_series, as_series, increasing, same_length
from .errors import MeasurementError

# GM LAW
STEPS = (4, 6, 9, 16)  # DAC units a code step adds in each segment
OFFSET_UNITS = 53
UNITS_REF = 133
CODES = 32

MIM = "sky130_fd_pr__cap_mim_m3_1"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


def dac_units(code):
    """Current units of the trim DAC at a code, from its segmented steps."""
    if not 0 <= code < CODES or int(code) != code:
        raise MeasurementError(f"code {code} is out of range")
    code = int(code)
    segment = code >> 3
    return OFFSET_UNITS + 8 * sum(STEPS[:segment]) + (code & 7) * STEPS[segment]


def gm_law(code, r_pair, r_deg, units_ref=UNITS_REF):
    return 1 / (r_pair + r_deg * math.sqrt(units_ref / dac_units(code)))


def fit_law(code_a, gm_a, code_b, gm_b, units_ref=UNITS_REF):
    """r_pair and r_deg of the law through the unit Gm at two codes."""
    if code_a == code_b:
        raise MeasurementError("the law needs two different codes")
    if gm_a <= 0 or gm_b <= 0:
        raise MeasurementError("Gm must be positive")
    root_a = math.sqrt(units_ref / dac_units(code_a))
    root_b = math.sqrt(units_ref / dac_units(code_b))
    r_deg = (1 / gm_a - 1 / gm_b) / (root_a - root_b)
    r_pair = 1 / gm_a - r_deg * root_a
    if r_deg <= 0 or r_pair <= 0:
        raise MeasurementError(f"Gm of {gm_a:.4g} S at code {code_a} and {gm_b:.4g} S at code {code_b} do not follow the law")
    return r_pair, r_deg


# NETLIST CAPACITANCE
def value(text):
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(text.strip())
    if not match:
        raise MeasurementError(f"'{text}' is not a SPICE number")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def subckt_lines(text, name):
    """Lines of one subcircuit, continuation lines joined, comments dropped."""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.split(" $")[0].rstrip()
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
            continue
        if not inside:
            continue
        if keyword.startswith(".ends"):
            return lines
        if keyword.startswith("+"):
            if not lines:
                raise MeasurementError(f"{name}: continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    if inside:
        raise MeasurementError(f"subcircuit {name} has no .ends")
    raise MeasurementError(f"subcircuit {name} is not in the netlist")


def subckt_ports(text):
    """Port lists of every subcircuit in the netlist, by lowercase name."""
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    return ports


def capacitors(text, subckt):
    """(net, net, kind, size) for every capacitor of a subcircuit, its instances flattened.

    kind is "wire" for a plain capacitor with its value in farads as size, or "mim" with (w, l) in um,
    one entry for each of its m copies. An inner net of instance X1 is named x1_net, as Magic names them.
    """
    return flatten(text, subckt.lower(), subckt_ports(text), {}, "", 0)


def flatten(text, subckt, ports, outer, prefix, depth):
    if depth > 20:
        raise MeasurementError(f"{subckt}: instances nest too deep")

    def local(net):
        net = net.lower()
        return net if net == "0" else outer.get(net, prefix + net)

    found = []
    for line in subckt_lines(text, subckt):
        words = line.split()
        lowered = [word.lower() for word in words]
        letter = lowered[0][0]
        if letter == "c":
            if len(words) < 4:
                raise MeasurementError(f"{subckt}: capacitor line '{line}' is short")
            found.append((local(words[1]), local(words[2]), "wire", value(words[3])))
        elif letter == "x" and MIM in lowered:
            if lowered.index(MIM) != 3:
                raise MeasurementError(f"{subckt}: MIM line '{line}' does not have two nets")
            settings = {}
            for word in lowered[4:]:
                if "=" not in word:
                    raise MeasurementError(f"{subckt}: MIM line '{line}' has a stray word '{word}'")
                key, _, number = word.partition("=")
                settings[key] = value(number)
            if "w" not in settings or "l" not in settings:
                raise MeasurementError(f"{subckt}: MIM line '{line}' lacks w or l")
            copies = settings.get("m", 1) * settings.get("mf", 1)
            if copies != int(copies) or copies < 1:
                raise MeasurementError(f"{subckt}: MIM line '{line}' has {copies} copies")
            found += [(local(words[1]), local(words[2]), "mim", (settings["w"], settings["l"]))] * int(copies)
        elif letter == "x":
            nets = [word for word in lowered[1:] if "=" not in word]
            if not nets or nets[-1] not in ports:
                continue
            cell = nets.pop()
            if len(nets) != len(ports[cell]):
                raise MeasurementError(f"{subckt}: '{line}' gives {cell} {len(nets)} nets for {len(ports[cell])} ports")
            inner = {port: local(net) for port, net in zip(ports[cell], nets)}
            found += flatten(text, cell, ports, inner, f"{prefix}{lowered[0]}_", depth + 1)
    return found


def mim_sizes(found):
    return sorted({size for _, _, kind, size in found if kind == "mim"})


def node_capacitance(found, positive, negative, mim_value, plate_nets=("vss",)):
    """Differential capacitance of a node pair in farads, C_pn + (C_p + C_n) / 4.

    positive and negative are the nets of each side (a bank joined through its switches adds its nets).
    Plain capacitors to any other net count as to ground. MIM units count when their other plate is on a
    net of plate_nets; the rest belong to the cells on the node and are returned apart as "cells".
    mim_value maps (w, l) to farads.
    """
    positive = {net.lower() for net in positive}
    negative = {net.lower() for net in negative}
    if not positive or not negative or positive & negative:
        raise MeasurementError("the two sides of a node need their own nets")
    plate_nets = {net.lower() for net in plate_nets}
    total = {"pn": 0.0, "p": 0.0, "n": 0.0, "cells": 0.0}
    touched = set()
    for first, second, kind, size in found:
        sides = [("p" if net in positive else "n" if net in negative else None) for net in (first, second)]
        if sides == [None, None]:
            continue
        touched.update(net for net in (first, second) if net in positive | negative)
        capacitance = mim_value(size) if kind == "mim" else size
        if capacitance < 0:
            raise MeasurementError(f"negative capacitance between {first} and {second}")
        if None not in sides:
            if sides[0] != sides[1]:
                total["pn"] += capacitance
            continue
        side = sides[0] or sides[1]
        other = second if sides[0] else first
        if kind == "mim" and other not in plate_nets:
            total["cells"] += capacitance
        else:
            total[side] += capacitance
    missing = (positive | negative) - touched
    if missing:
        raise MeasurementError(f"no capacitor touches {', '.join(sorted(missing))}")
    total["differential"] = total["pn"] + (total["p"] + total["n"]) / 4
    return total


# RESPONSE
def group_delay(frequency, response):
    """Group delay in seconds, -d(phase)/d(omega), from central differences of the unwrapped phase."""
    frequency = increasing("frequency", as_series("frequency", frequency, minimum=3))
    response = as_complex_series("response", response, minimum=3)
    same_length("frequency", frequency, "response", response)
    if np.any(np.abs(response) == 0):
        raise MeasurementError("response has a zero, so its phase is undefined")
    phase = np.unwrap(np.angle(response))
    return -np.gradient(phase, 2 * np.pi * frequency)


# DRAWN CELL
def carve(text, subckt, instance, connections, prefix, wiring=True):
    """Devices of one cell of a flat extracted subcircuit, as lines for a fixture.

    A device belongs to the cell when one of its nets is the cell's own (instance_net, as Magic names
    them). The cell's nets are renamed prefix + net; connections maps every other net a device reaches to
    the fixture's net. Wiring from the cell to nets outside connections goes to ground, and wiring=False
    leaves the wiring out. Returns (lines, device count), or None where the cell is an instance.
    """
    own = instance.lower() + "_"
    ports = subckt_ports(text)
    connections = {net.lower(): target for net, target in connections.items()}
    lines = subckt_lines(text, subckt)
    if any(line.split()[0].lower() == instance.lower() for line in lines):
        return None
    carved, devices = [], 0
    for line in lines:
        words = line.split()
        letter = words[0][0].lower()
        if letter == "x":
            nets = [word.lower() for word in words[1:] if "=" not in word]
            model = nets.pop() if nets else ""
            if model in ports:
                raise MeasurementError(f"{subckt} holds instance {words[0]} of {model}, so it is not flat")
            if not any(net.startswith(own) for net in nets):
                continue
            renamed = []
            for net in nets:
                if net.startswith(own):
                    renamed.append(prefix + net[len(own):])
                elif net in connections:
                    renamed.append(connections[net])
                else:
                    raise MeasurementError(f"device {words[0]} of {instance} reaches {net}, which the fixture does not drive")
            settings = [word for word in words[1:] if "=" in word]
            carved.append(" ".join([f"x{prefix}{words[0][1:]}"] + renamed + [model] + settings))
            devices += 1
        elif letter == "c" and wiring:
            if len(words) < 4:
                raise MeasurementError(f"{subckt}: capacitor line '{line}' is short")
            nets = [words[1].lower(), words[2].lower()]
            if not any(net.startswith(own) for net in nets):
                continue
            renamed = [prefix + net[len(own):] if net.startswith(own) else connections.get(net, "0") for net in nets]
            carved.append(f"c{prefix}{words[0][1:]} {renamed[0]} {renamed[1]} {value(words[3]):.6g}")
    if devices == 0:
        raise MeasurementError(f"{subckt} has no devices on nets of {instance}")
    return carved, devices
