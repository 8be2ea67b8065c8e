import math
import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))
from cap_arrays import NODES, REPLICA_UNITS, UNIT_UM  # noqa: E402

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44),
}
LABELS = {"met2": (69, 5)}

STRIP = 0.34    # contacted source or drain
BAR = 0.3       # diffusion to gate bar
PITCH = 0.7     # met2 track pitch
LANE = 0.9      # met3 lane pitch
WIDEST = 5.0    # finger width

layout = db.Layout()
layout.dbu = 0.001


def nm(value):
    return int(round(value * 200)) * 5


def snap(value):
    return nm(value) / 1000


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, text, x, y):
    cell.shapes(layout.layer(*LABELS["met2"])).insert(db.Text(text, db.Trans(nm(x), nm(y))))


# CUTS
def via(cell, kind, x, y):
    if kind == "mcon":
        square(cell, "mcon", x, y, 0.17)
        square(cell, "met1", x, y, 0.29)
    elif kind == "via1":
        square(cell, "via1", x, y, 0.15)
        square(cell, "met1", x, y, 0.32)
        square(cell, "met2", x, y, 0.32)
    elif kind == "via2":
        square(cell, "via2", x, y, 0.2)
        square(cell, "met2", x, y, 0.37)
        square(cell, "met3", x, y, 0.5)
    elif kind == "via3":
        square(cell, "via3", x, y, 0.2)
        square(cell, "met3", x, y, 0.4)
        square(cell, "met4", x, y, 0.4)


def spread(length, pitch, size):
    count = max(1, int((length - size) / pitch) + 1)
    return [(index - (count - 1) / 2) * pitch for index in range(count)]


# NETLISTS
def read_netlists():
    circuits, current = {}, None
    for path in sorted((ROOT / "cells").glob("*.spice")):
        for line in path.read_text().lower().splitlines():
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=") for word in words[1:] if "=" in word)
            if words[0] == ".subckt":
                current = circuits[nodes[0]] = {"ports": nodes[1:], "params": values, "devices": {}}
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0][0] == "x":
                current["devices"][words[0]] = {"nets": nodes[:-1], "model": nodes[-1].replace("sky130_fd_pr__", ""), "values": values}
    return circuits


def value(text, parameters):
    """A size, perhaps a {parameter} of the subcircuit."""
    return float(eval(text.strip("{}"), {"__builtins__": {}}, {key: float(number) for key, number in parameters.items()}))


CIRCUITS = read_netlists()


# DEVICES
def fingers(width, widest=WIDEST):
    count = math.ceil(width / widest - 1e-9)
    while nm(width / count) != round(width / count * 1000, 3):
        count += 1
    return count


def mos(cell, x, y, model, w, l, side, widest=WIDEST):
    """Draws a fingered MOS whose gate bar faces the channel (side +1 up, -1 down); returns its met1 columns."""
    count = fingers(w, widest)
    width = snap(w / count)
    length = snap(l)

    def rect(layer, x1, v1, x2, v2):
        box(cell, layer, x1, y + side * v1, x2, y + side * v2)

    end = x + count * (length + STRIP) + STRIP
    gate_x = end + 0.35
    # diffusion and implants
    rect("diff", x, -width, end, 0)
    implant = "psdm" if model.startswith("pfet") else "nsdm"
    rect(implant, x - 0.125, -width - 0.125, end + 0.125, 0.125)
    if model.endswith("lvt"):
        rect("lvtn", x - 0.18, -width - 0.18, end + 0.18, 0.18)
    # gate fingers and bar
    for index in range(count):
        left = x + STRIP + index * (length + STRIP)
        rect("poly", left, -width - 0.13, left + length, BAR + 0.33)
    rect("poly", x + STRIP, BAR, gate_x + 0.165, BAR + 0.33)
    # gate contact
    rect("npc", gate_x - 0.185, BAR - 0.02, gate_x + 0.185, BAR + 0.35)
    rect("licon", gate_x - 0.085, BAR + 0.08, gate_x + 0.085, BAR + 0.25)
    rect("li", gate_x - 0.085, BAR, gate_x + 0.085, BAR + 0.33)
    rect("mcon", gate_x - 0.085, BAR + 0.08, gate_x + 0.085, BAR + 0.25)
    rect("met1", gate_x - 0.145, BAR + 0.02, gate_x + 0.145, BAR + 0.31)
    columns = [("g", gate_x, y + side * (BAR + 0.02))]
    # source and drain contacts
    offsets = spread(width - 0.12, 0.36, 0.17)
    for index in range(count + 1):
        middle = x + STRIP / 2 + index * (length + STRIP)
        for offset in offsets:
            rect("licon", middle - 0.085, -width / 2 + offset - 0.085, middle + 0.085, -width / 2 + offset + 0.085)
            rect("mcon", middle - 0.085, -width / 2 + offset - 0.085, middle + 0.085, -width / 2 + offset + 0.085)
        low, high = -width / 2 + offsets[0] - 0.085, -width / 2 + offsets[-1] + 0.085
        rect("li", middle - 0.085, low - 0.08, middle + 0.085, high + 0.08)
        columns.append(("s" if index % 2 == 0 else "d", middle, y + side * (low - 0.06)))
    return columns, gate_x + 0.25, width


def tap(cell, x1, x2, y, net_type):
    """A tap strip with its met1 rail, 0.5 um high from y."""
    box(cell, "tap", x1, y, x2, y + 0.5)
    box(cell, "psdm" if net_type == "p" else "nsdm", x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.625)
    box(cell, "li", x1 + 0.1, y + 0.165, x2 - 0.1, y + 0.335)
    box(cell, "met1", x1, y + 0.1, x2, y + 0.4)
    for offset in spread(x2 - x1 - 0.4, 0.5, 0.17):
        middle = (x1 + x2) / 2 + offset
        square(cell, "licon", middle, y + 0.25, 0.17)
        square(cell, "mcon", middle, y + 0.25, 0.17)


def mim(cell, x, y, w, l):
    """A MIM square from (x, y): met3 plate 0.14 around capm, via3 grid up to the met4 drawn over it."""
    box(cell, "met3", x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
    box(cell, "capm", x, y, x + w, y + l)
    for across in spread(w - 0.6, 0.8, 0.2):
        for along in spread(l - 0.6, 0.8, 0.2):
            square(cell, "via3", x + w / 2 + across, y + l / 2 + along, 0.2)


# CHANNELS
class Channel:
    """met2 tracks between devices or cells below and above; a net on both sides gets a jumper at the left."""

    def __init__(self, cell, y, lower, upper, jump_x, plan=None):
        self.cell, self.spans, self.track = cell, {}, {}
        both = [net for net in lower if net in upper]
        plan = plan or {**{(net, "lower"): index for index, net in enumerate(lower)}, **{(net, "upper"): index for index, net in enumerate(upper)}}
        rows = {side: 1 + max([plan.get((net, side), 0) for net in nets], default=-1) for side, nets in (("lower", lower), ("upper", upper))}
        for net in lower:
            self.track[net, "lower"] = y + PITCH / 2 + plan.get((net, "lower"), 0) * PITCH
        for net in upper:
            self.track[net, "upper"] = y + PITCH / 2 + (rows["lower"] + plan.get((net, "upper"), 0)) * PITCH
        self.top = y + (rows["lower"] + rows["upper"]) * PITCH
        for index, net in enumerate(both if jump_x is not None else []):
            x = jump_x + index * LANE
            self.drop(net, x, self.track[net, "upper"], "met3", "lower")
            self.drop(net, x, self.track[net, "lower"], "met3", "upper")

    def side(self, net, wanted):
        return wanted if (net, wanted) in self.track else ("upper" if wanted == "lower" else "lower")

    def drop(self, net, x, y, layer, side):
        side = self.side(net, side)
        track = self.track[net, side]
        width = 0.26 if layer == "met1" else 0.5
        box(self.cell, layer, x - width / 2, y, x + width / 2, track)
        via(self.cell, "via1" if layer == "met1" else "via2", x, track)
        low, high = self.spans.get((net, side), (x, x))
        self.spans[net, side] = (min(low, x), max(high, x))
        return track

    def tap(self, net, side, x):
        track = self.track[net, side]
        via(self.cell, "via2", x, track)
        low, high = self.spans.get((net, side), (x, x))
        self.spans[net, side] = (min(low, x), max(high, x))
        return track

    def finish(self):
        for (net, side), (low, high) in self.spans.items():
            track = self.track[net, side]
            box(self.cell, "met2", low - 0.25, track - 0.19, high + 0.25, track + 0.19)


def pack(spans):
    """Left-edge packing: tracks of one half share a row where their spans keep 1 um apart."""
    plan = {}
    for side in ("lower", "upper"):
        ends = []
        for key, (low, high) in sorted((item for item in spans.items() if item[0][1] == side), key=lambda item: item[1][0]):
            row = next((index for index, end in enumerate(ends) if end + 1.0 < low), len(ends))
            ends[row:row + 1] = [high]
            plan[key] = row
    return plan


def twice(name, draw):
    """Draws a cell once to learn its tracks' spans, then again with the tracks packed; returns the cell and what draw gives."""
    scratch = layout.create_cell(name + "_spans")
    channels, _ = draw(scratch, [])
    plans = [pack(channel.spans) for channel in channels]
    layout.delete_cell(scratch.cell_index())
    cell = layout.create_cell(name)
    return cell, draw(cell, plans)[1]


def pins(cell, channel, ports, right):
    """Every port's track led to a met3 pad on a lane of its own from x = right on; {port: (x, y)}."""
    found = {}
    for index, port in enumerate(ports):
        side = "lower" if (port, "lower") in channel.track else "upper"
        x = right + index * LANE
        track = channel.tap(port, side, x)
        label(cell, port, x, track)
        found[port] = (x, track)
    return found


# MIM ARRAYS
ROW = UNIT_UM + 0.84            # capm spacing
COLUMN = UNIT_UM + 0.28 + 1.2   # bottom plates 1.2 um apart


def share(count, rows):
    """count units over the fewest columns of at most rows, as evenly as can be."""
    columns = math.ceil(count / rows)
    return [count // columns + (index < count % columns) for index in range(columns)]


def array(cell, x, y, columns, rows):
    """Columns of (top, bottom, units) from (x, y): tied dummies under the units and one above, each column on one plate.

    Yields (net, x, y, where): where is "below" for a bottom plate led down, "above" for a top plate led up."""
    size = UNIT_UM
    top_row = y + rows * ROW + size + 0.14 + 1.2 + 0.14
    for index, (top, bottom, units) in enumerate(columns):
        left = x + index * COLUMN
        dummies = rows + 1 - units
        # bottom plate and its tied dummies
        box(cell, "met3", left - 0.14, y - 0.94, left + size + 0.14, y + rows * ROW + size + 0.14)
        for row in range(rows + 1):
            mim(cell, left, y + row * ROW, size, size)
        box(cell, "met4", left, y - 0.75, left + size, y + (dummies - 1) * ROW + size)
        via(cell, "via3", left + size / 2, y - 0.5)
        yield bottom, left + 0.6, y - 0.94, "below"
        # units and the top dummy on the top plate
        mim(cell, left, top_row, size, size)
        box(cell, "met4", left, y + dummies * ROW if units else top_row, left + size, top_row + size + 0.75)
        box(cell, "met3", left - 0.14, top_row - 0.14, left + size + 0.14, top_row + size + 0.9)
        via(cell, "via3", left + size / 2, top_row + size + 0.5)
        yield top, left + size - 0.6, top_row + size + 0.9, "above"


def node_columns(node, rows):
    """Main and bank columns interleaved, antiparallel halves alternating, to-ground columns in the middle, dummy columns outside."""
    counts = NODES[node]
    mains = [plates + (units,) for units in share(counts["main"], rows) for plates in (("p", "n"), ("n", "p"))]
    banks = [plates + (units,) for units in share(counts["bank"], rows) for plates in (("bank_p", "bank_n"), ("bank_n", "bank_p"))]
    merged = [column for pair in zip(mains, banks) for column in pair] + mains[len(banks):] + banks[len(mains):]
    grounds = [(net, "vss", units) for net in ("p", "n") for units in share(counts["cm"], rows)]
    grounds += [(net, "vss", units) for net in ("bank_p", "bank_n") for units in share(counts["bankcm"], rows)]
    middle = len(merged) // 2
    dummy = ("vss", "vss", 0)
    return [dummy] + merged[:middle] + grounds + merged[middle:] + [dummy]


def replica_columns(rows):
    halves = [[plates + (units,) for units in share(count, rows)] for plates, count in zip((("p", "n"), ("n", "p")), REPLICA_UNITS)]
    columns = [column for index in range(max(map(len, halves))) for half in halves for column in half[index : index + 1]]
    # outer dummies on p and n
    return [("p", "p", 0)] + columns + [("n", "n", 0)]


# ROW CELLS
def parts(entries, devices):
    """'m1/2' is one of two equal parts of m1, placed where it stands."""
    for entry in entries:
        name, _, share = entry.partition("/")
        key = "x" + name if "x" + name in devices else name
        if key in devices:  # a device gone from the schematic is left out; LVS tells
            yield devices[key], devices[key]["w"] / int(share or 1)


def row_cell(name, model, parameters, nmos, pmos, columns=(), rows=0, widest=WIDEST):
    """NMOS row, channel, PMOS row, with the schematic's MIM squares over them or a MIM array above."""
    circuit = CIRCUITS[model]
    devices = {key: dict(device, w=value(device["values"]["w"], parameters), l=value(device["values"]["l"], parameters))
               for key, device in circuit["devices"].items() if device["model"] not in CIRCUITS}
    # unnamed devices at row ends
    named = {entry.partition("/")[0] for entry in nmos + pmos}
    unnamed = [key for key in devices if key not in named and key[1:] not in named]
    nmos = nmos + [key for key in unnamed if devices[key]["model"].startswith("nfet")]
    pmos = pmos + [key for key in unnamed if devices[key]["model"].startswith("pfet")]
    caps = [] if columns else [(device["nets"][0], device["nets"][1], device["w"], device["l"])
                               for device in devices.values() if device["model"].startswith("cap_mim")]
    # plate nets first, squares low
    lower = list(dict.fromkeys(["vss"] * bool(nmos) + [cap[1] for cap in caps] + [net for device, _ in parts(nmos, devices) for net in device["nets"][:3]]))
    upper = list(dict.fromkeys(["vdd"] * bool(pmos) + [net for device, _ in parts(pmos, devices) for net in device["nets"][:3]]))
    for net in circuit["ports"] + [net for cap in caps for net in cap[:2]] + [net for column in columns for net in column[:2]]:
        if net not in lower and net not in upper:
            lower.append(net)
    jumps = [net for net in lower if net in upper]
    ups = list(dict.fromkeys(column[0] for column in columns))
    links = {net: 1.0 + (2 + len(jumps) + index) * LANE for index, net in enumerate(ups)}
    start = 1.0 + (len(jumps) + len(links) + 2) * LANE + 0.5
    widest_n, widest_p = widest if isinstance(widest, tuple) else (widest, widest)
    nmos_height = max([0] + [snap(w / fingers(w, widest_n)) for _, w in parts(nmos, devices)])
    pmos_height = max([0] + [snap(w / fingers(w, widest_p)) for _, w in parts(pmos, devices)])
    nmos_edge = 1.2 + nmos_height

    def draw(cell, plans):
        channel = Channel(cell, nmos_edge + 1.3, lower, upper, 1.0 + 2 * LANE, *plans[:1])
        channels = [channel]
        pmos_edge = channel.top + 1.3
        right = start

        def place(entries, y, side, widest):
            nonlocal right
            x = start
            for device, width in parts(entries, devices):
                found, x_end, _ = mos(cell, x, y, device["model"], width, device["l"], side, widest)
                drain, gate, source = device["nets"][:3]
                for role, column_x, column_y in found:
                    channel.drop({"g": gate, "d": drain, "s": source}[role], column_x, column_y, "met1", "lower" if side > 0 else "upper")
                x = x_end + 0.8
            right = max(right, x)

        place(nmos, nmos_edge, 1, widest_n)
        if pmos:
            place(pmos, pmos_edge, -1, widest_p)
        top = pmos_edge + pmos_height + 0.7 if pmos else channel.top
        # TAPS AND RAILS
        if nmos:
            tap(cell, 0.6, right, 0.3, "p")
            channel.drop("vss", 1.0, 0.55, "met1", "lower")
        if pmos:
            tap(cell, 0.6, right, top, "n")
            channel.drop("vdd", 1.0 + LANE, top + 0.25, "met1", "upper")
            box(cell, "nwell", 0.2, pmos_edge - 0.8, right + 0.4, top + 0.9)
            top += 1.0
        # MIM SQUARES
        # over channel and PMOS row
        x = start + 1.0
        for top_net, bottom_net, w, l in caps:
            # the plate is led down, 1.34 um from any other met3
            y = channel.track[bottom_net, "lower"] + 1.0
            mim(cell, x, y, w, l)
            box(cell, "met4", x, y, x + w, y + l)
            box(cell, "met3", x - 0.14, y - 0.9, x + w + 0.14, y)
            channel.drop(bottom_net, x + 0.6, y - 0.9, "met3", "lower")
            # the top plate's met3 keeps 1.2 um from the bottom plate
            box(cell, "met4", x + w, y + l - 0.8, x + w + 1.8, y + l)
            via(cell, "via3", x + w + 1.6, y + l - 0.4)
            channel.drop(top_net, x + w + 1.6, y + l - 0.4, "met3", "upper")
            x += w + 3.4
            right = max(right, x)
            top = max(top, y + l + 1.0)
        # MIM ARRAY
        if columns:
            leads = list(array(cell, start + 0.5, top + 2.5, columns, rows))
            high = max(y for _, _, y, where in leads if where == "above")
            plates = Channel(cell, high + 1.0, ups, [], 0, *plans[1:])
            channels.append(plates)
            for net, x, y, where in leads:
                (channel if where == "below" else plates).drop(net, x, y, "met3", "upper" if where == "below" else "lower")
            for net, x in links.items():
                plates.drop(net, x, channel.track[net, channel.side(net, "upper")], "met3", "lower")
                channel.drop(net, x, plates.track[net, "lower"], "met3", "upper")
            right = max(right, start + 0.5 + len(columns) * COLUMN)
            plates.finish()
        # pins
        found = pins(cell, channel, circuit["ports"], right + 1.0 if columns else x + 0.5 if caps else start)
        channel.finish()
        return channels, found

    return twice(name, draw)


# ASSEMBLY
def assembly(name, ports, rows, instances):
    """Rows of cells, bottom up, in pairs about a channel: an even row leads up into it, an odd row down.

    instances: {instance: (cell, pins, nets)}; a net in more than one channel or half has a met3 lane at the left."""
    uses = {}
    for index, row in enumerate(rows):
        for instance in row:
            uses.setdefault((index // 2, ("lower", "upper")[index % 2]), []).extend(instances[instance][2].values())
    uses = {key: list(dict.fromkeys(nets)) for key, nets in uses.items()}
    where = {}
    for key, nets in uses.items():
        for net in nets:
            where.setdefault(net, []).append(key)
    lanes = {net: 1.0 + index * LANE for index, net in enumerate(net for net, keys in where.items() if len(keys) > 1)}
    start = 1.5 + len(lanes) * LANE

    def draw(cell, plans):
        channels, pending, y = [], [], 0.0
        for index, row in enumerate(rows):
            # the lanes run from the first channel to the last, so the outer rows reach past them
            x, height = (start if 0 < index < len(rows) - 1 else 1.0), 0.0
            for instance in row:
                child, found, nets = instances[instance]
                frame = child.dbbox()
                shift = db.DVector(x - frame.left, y - frame.bottom)
                cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(shift)))
                for port, (pin_x, pin_y) in found.items():
                    pending.append((index, nets[port], pin_x + shift.x, pin_y + shift.y))
                x += frame.width() + 2.0
                height = max(height, frame.height())
            y += height
            if index % 2 == 0:
                pair = index // 2
                channel = Channel(cell, y + 1.5, uses.get((pair, "lower"), []), uses.get((pair, "upper"), []), None, *plans[pair:pair + 1])
                channels.append(channel)
                y = channel.top + 1.5
            else:
                y += 2.0
        for index, net, pin_x, pin_y in pending:
            channels[index // 2].drop(net, pin_x, pin_y, "met3", ("lower", "upper")[index % 2])
        # LANES
        for net, x in lanes.items():
            tracks = [channels[key[0]].tap(net, key[1], x) for key in where[net]]
            box(cell, "met3", x - 0.25, min(tracks), x + 0.25, max(tracks))
        for port in ports:
            key = where[port][0]
            channel = channels[key[0]]
            label(cell, port, channel.spans[port, key[1]][0], channel.track[port, key[1]])
        for channel in channels:
            channel.finish()
        return channels, None

    return twice(name, draw)[0]


# CELLS
REPLICA = CIRCUITS["replica"]
SWITCH_DEVICES = {name: device for name, device in REPLICA["devices"].items() if device["model"] not in CIRCUITS}
# the replica's chopper, precharge, phase decoder and loads as one cell; its transconductor, loop and capacitor stand with the others
CIRCUITS["replica_switches"] = {"devices": SWITCH_DEVICES, "params": {}, "ports": REPLICA["ports"] + ["rin_p", "rin_n", "rout_p", "rout_n"]}
SWITCHES = ["msnp", "mtnp", "mtnn", "msnn"], ["mspp", "mtpp", "mtpn", "mspn"]
BANK_ROWS = 22
# Wider fingers (NMOS, PMOS) cut the extracted core's device count and so the trim search's run time.
# The cells' PMOS rows at 10 um would take the core past its area goal, and the banks' few NMOS fingers keep 5 um.
RECIPES = {
    "gm_pair": {"nmos": ["m10", "m3", "m1/2", "m2/2", "m5", "m2/2", "m1/2", "m4", "m6", "m7", "m9"], "pmos": ["m8", "m11", "m13", "m14", "m12"], "widest": (10.0, 5.0)},
    "cmfb_amp": {"nmos": ["m5", "m1", "m3", "m4", "m2", "m6"], "pmos": ["m7", "m8"], "widest": 10.0},
    "crep_array": {"nmos": [], "pmos": [], "columns": replica_columns(6), "rows": 6},
    "replica_switches": {"nmos": [name for name, device in SWITCH_DEVICES.items() if device["model"].startswith("nfet")],
                         "pmos": [name for name, device in SWITCH_DEVICES.items() if device["model"].startswith("pfet")]},
    **{f"cap_bank_{node}": {"nmos": SWITCHES[0], "pmos": SWITCHES[1], "columns": node_columns(node, BANK_ROWS), "rows": BANK_ROWS, "widest": (5.0, 10.0)} for node in NODES},
}
DRAWN = {}


def drawn(model, values):
    """The cell of a subcircuit with its parameters, drawn once: cmfb_amp_tail8 for tail=8."""
    defaults = CIRCUITS[model]["params"]
    given = {key: text for key, text in values.items() if key in defaults}
    name = model + "".join(f"_{key}{text}" for key, text in given.items() if defaults[key] != text)
    if name not in DRAWN:
        DRAWN[name] = row_cell(name, model, {**defaults, **given}, **RECIPES[model])
    return DRAWN[name]


for model in RECIPES:
    drawn(model, {})  # every recipe once

# CORE
CORE = CIRCUITS["croleap_core"]
REPLICA_NETS = dict(zip(REPLICA["ports"], CORE["devices"]["xrep"]["nets"]))


def instance(device, outer=None):
    """(cell, pins, {port: net of the core}); nets inside the replica take its prefix."""
    cell, found = drawn(device["model"], device["values"])
    nets = dict(zip(CIRCUITS[device["model"]]["ports"], device["nets"]))
    if outer is not None:
        nets = {port: outer.get(net, "rep_" + net) for port, net in nets.items()}
    return cell, found, nets


INSTANCES = {name: instance(device) for name, device in CORE["devices"].items() if device["model"] != "replica"}
INSTANCES.update({"rep_" + name: instance(REPLICA["devices"][name], REPLICA_NETS) for name in ("xgm", "xcm", "xcrep")})
INSTANCES["rep_switches"] = instance({"model": "replica_switches", "nets": CIRCUITS["replica_switches"]["ports"], "values": {}}, REPLICA_NETS)
assembly(
    "croleap_core",
    CORE["ports"],
    [
        ["xc1", "xcl", "xc3"],
        # the replica's transconductor in the middle of the nine, turned as they are
        ["xgin1", "xgin2", "xgt1", "xcm1", "xcml"],
        ["xgl1", "rep_xgm", "xgl2", "rep_xcrep", "rep_switches"],
        ["xgl3", "xgl4", "xgt3", "xcm3", "rep_xcm"],
    ],
    INSTANCES,
)

if __name__ == "__main__":
    target = ROOT / "build" / "layout" / "croleap_core.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
