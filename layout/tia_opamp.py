#!/usr/bin/env python3
"""Layout of the TIA op-amp from the kit's PCells: tia_opamp.py OUT.gds (run with the KLayout Python)."""

import contextlib
import os
import re
import sys
import tempfile

# KIT
# The library writes its generator files into tempfile's folder and deletes them on import, so a private folder
# keeps two builds at once from deleting each other's.
tempfile.tempdir = tempfile.mkdtemp(prefix="tia_opamp_pcell_")
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "cells", "tia_opamp.sp")
PORTS = ["inp", "inn", "outp", "outn", "vcm", "ib", "hb", "nc", "vdd", "vss"]

# SIZES
# w and l in um and the finger count; a pair of names is drawn alike. The script stops unless the schematic agrees.
SIZES = {
    "xmb": (10, 1, 1),
    ("xmt", "xmt2"): (200, 1, 20),
    ("xm1", "xm2"): (400, 1.2, 32),
    ("xm3", "xm4"): (13.2, 2, 4),
    ("xm3c", "xm4c"): (13.2, 2, 4),
    ("xm3h", "xm4h"): (27, 2, 4),
    ("xmxp", "xmxn"): (0.65, 2, 1),
    ("xmip", "xmin"): (4, 1, 1),
    "xmhi": (1, 0.13, 1),
    "xmhp": (2, 0.13, 1),
    "xmsa": (1, 0.13, 1),
    "xmsb": (4, 0.13, 1),
    "xmsc": (1, 0.13, 1),
    "xmsd": (4, 0.13, 1),
    "xmnci": (1, 0.13, 1),
    "xmncp": (2, 0.13, 1),
    ("xmcp", "xmcn"): (10, 0.13, 2),
    ("xmop", "xmon"): (1, 0.13, 1),
    "xmrp": (4, 1, 1),
    "xmrn": (1.2, 2, 1),
    ("xm5", "xm6"): (54, 2, 18),
    ("xm7", "xm8"): (36, 0.5, 4),
    ("xm7b", "xm8b"): (36, 0.5, 4),
    "xm9": (20, 1, 4),
    ("xm11", "xm12"): (40, 1, 4),
    ("xmn1", "xmn3"): (2.8, 2, 1),
    "xmpn": (5, 2, 1),
    "xmpd": (7.2, 0.5, 1),
    ("xrcp", "xrcn"): (0.5, 3040),
    ("xrbp", "xrbn"): (0.5, 1520),
    ("xrsp", "xrsn"): (0.5, 376),
    ("xrzp", "xrzn"): (1, 3.8),
    ("xcbp", "xcbn"): (10, 10),
    ("xcsp1", "xcsn1"): (40, 40),
    ("xcsp2", "xcsn2"): (40, 40),
    ("xcsp", "xcsn"): (18, 18),
    ("xrfvp", "xrfvn"): (0.5, 1330),
    ("xcfvp", "xcfvn"): (48, 48),
    ("xccp1", "xccn1"): (32, 32),
    ("xccp2", "xccn2"): (32, 32),
    ("xccp3", "xccn3"): (32, 32),
    ("xcxp", "xcxn"): (40, 40),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tia_opamp")
ACTIV, POLY, CONT, M1, VIA1, M2, VIA2, M3 = (layout.layer(n, 0) for n in (1, 5, 6, 8, 19, 10, 29, 30))
NWELL, M5, TOP1 = layout.layer(31, 0), layout.layer(67, 0), layout.layer(126, 0)
M1PIN, M1TEXT = layout.layer(8, 2), layout.layer(8, 25)

TRACK = 0.6         # M2 track pitch in a channel
TRUNK = 0.8         # M3 trunk pitch
WIDE = 0.3          # M2 track and M3 trunk width
SEGMENT = 120.0     # longest rppd bar; longer resistors are drawn as series bars
SIDES = (("inn", "inp"), ("x1n", "x1p"), ("outn", "outp"), ("pgn", "pgp"), ("zn", "zp"), ("zcn", "zcp"))
TWIN = {net: other for first, second in SIDES for net, other in ((first, second), (second, first))}
LEFT = {first for first, _ in SIDES}    # the n nets, drawn left of the axis


# NETLIST
def schematic():
    """Devices of the subcircuit as name: (model, nets, parameters as written)."""
    devices = {}
    lines = []
    with open(SCHEMATIC) as handle:
        for line in handle:
            line = "" if line.lstrip().startswith("*") else line.strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line:
                lines.append(line)
    for line in lines:
        words = line.lower().split()
        if not words[0].startswith("x"):
            continue
        values = dict(word.split("=") for word in words if "=" in word)
        nets = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = (nets[-1], nets[:-1], values)
    return devices


def microns(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    match = re.fullmatch(r"([0-9.e+-]+)([unmp]?)", text)
    if not match:
        sys.exit(f"tia_opamp.py: cannot read the value {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def sizes():
    """Every device's size from the table, checked against the schematic."""
    table = {}
    for names, size in SIZES.items():
        for name in (names if isinstance(names, tuple) else (names,)):
            table[name] = size
    for name in sorted(set(table) ^ set(DEVICES)):
        sys.exit(f"tia_opamp.py: {name} is in only one of the size table and the schematic")
    for name, size in table.items():
        values = DEVICES[name][2]
        drawn = dict(zip(("w", "l", "ng"), size))
        wanted = {key: int(values.get(key, 1)) if key == "ng" else microns(values[key]) for key in drawn}
        if any(abs(drawn[key] - wanted[key]) > 1e-6 * max(1.0, wanted[key]) for key in drawn):
            sys.exit(f"tia_opamp.py: {name} is {wanted} in the schematic and {drawn} in the size table")
    return table


DEVICES = schematic()
SIZE = sizes()


def model(name):
    return DEVICES[name][0]


def nets(name):
    return DEVICES[name][1]


def um(value):
    return f"{value:.6g}u"


def finger(name):
    w, _, fingers = SIZE[name]
    return w / fingers


# MIRRORING
# Every shape passes through box or place, which mirror it about the axis (x = 0) while SIDE is -1.
SIDE = 1


@contextlib.contextmanager
def mirrored(sign):
    global SIDE
    saved, SIDE = SIDE, sign
    try:
        yield
    finally:
        SIDE = saved


# PRIMITIVES
def box(layer, x1, y1, x2, y2):
    x1, x2 = SIDE * x1, SIDE * x2
    top.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via1(x, y):
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(M1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(M2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via2(x, y):
    box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(M2, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(M3, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


PCELLS = {}


def pcell(name, parameters):
    key = (name, tuple(sorted(parameters.items())))
    if key not in PCELLS:
        PCELLS[key] = layout.create_cell(name, "SG13_dev", parameters)
    return PCELLS[key]


def insert(cell, x, y):
    transform = db.DTrans(x, y) if SIDE == 1 else db.DTrans(db.DTrans.M90, -x, y)
    top.insert(db.DCellInstArray(cell.cell_index(), transform))


def place(name, parameters, x, y):
    cell = pcell(name, parameters)
    insert(cell, x, y)
    return cell


def columns(cell, layer):
    """Distinct x spans of a layer's shapes in a PCell, left to right."""
    spans = sorted({(round(s.dbbox().left, 3), round(s.dbbox().right, 3)) for s in cell.shapes(layer).each()})
    return [span for span in spans if not any(o != span and o[0] <= span[0] and span[1] <= o[1] for o in spans)]


# CHANNELS
class Channel:
    """M2 tracks above a row, onto which the row's risers drop. A side pair whose nets keep to their own halves
    shares one track, the n net left of the axis and the p net right of it. A net may have two tracks; its risers
    reach the upper one and take a via on each."""

    def __init__(self, bottom, keys):
        self.y = {}
        for k, key in enumerate(keys):
            for net in (key if isinstance(key, tuple) else (key,)):
                self.y.setdefault(net, []).append(bottom + TRACK * (k + 0.5))
        self.top = bottom + TRACK * len(keys)
        self.span = {}
        CHANNELS.append(self)

    def __getitem__(self, net):
        return max(self.y[net])

    def tap(self, net, x, layer=M1):
        low, high = self.span.get(net, (SIDE * x, SIDE * x))
        self.span[net] = (min(low, SIDE * x), max(high, SIDE * x))
        for y in self.y[net]:
            (via1 if layer == M1 else via2)(x, y)

    def draw(self, trunks):
        for net, x in trunks.items():
            if net in self.span:
                low, high = self.span[net]
                self.span[net] = (min(low, x), max(high, x))
                for y in self.y[net]:
                    via2(x, y)
        for first, second in SIDES:
            if first in self.span and second in self.span:
                low = min(self.span[first][0], -self.span[second][1])
                high = max(self.span[first][1], -self.span[second][0])
                self.span[first], self.span[second] = (low, high), (-high, -low)
        for net, (low, high) in self.span.items():
            for y in self.y[net]:
                box(M2, low - 0.15, y - WIDE / 2, high + 0.15, y + WIDE / 2)


CHANNELS = []


def keys(nets_used, tie, crossing):
    """Track order of a channel: shared nets and side pairs on one track each, then the tie. Side pairs in the
    crossing set take a track a net, n nets up and p nets back down between the tie and a second tie track, so
    that each net of a pair has its twin's neighbours and none of them is a shared net."""
    split = [pair for pair in SIDES if set(pair) & crossing and set(pair) & nets_used]
    single = sorted(nets_used - {tie} - set(TWIN))
    joined = [pair for pair in SIDES if pair not in split and set(pair) & nets_used]
    order = sorted(single + joined, key=lambda key: key if isinstance(key, str) else key[0])
    order += [tie] if tie else []
    if split:
        order += [n for n, _ in split] + [p for _, p in reversed(split)] + [tie]
    return order


# TRANSISTORS
def transistor(name):
    w, l, fingers = SIZE[name]
    return pcell("pmos" if model(name).endswith("pmos") else "nmos", {"w": um(w), "l": um(l), "ng": fingers})


def footprint(name):
    return columns(transistor(name), POLY)[-1][1] + 1.7


def mos(name, x, y, channel, tie):
    """One multi-finger device with its lower left at (x, y), its gate contact on the right. Strips alternate source
    and drain from the left. Sources on the tie fall to the strip below; every other strip and the gate rise to the
    channel."""
    drain, gate, source, bulk = nets(name)
    if bulk != tie:
        sys.exit(f"tia_opamp.py: {name} has its bulk on {bulk}, not on its tie {tie}")
    cell = transistor(name)
    insert(cell, x, y)
    strips, gates = columns(cell, M1), columns(cell, POLY)
    height = finger(name)
    for k, (left, right) in enumerate(strips):
        net = source if k % 2 == 0 else drain
        if net == tie:
            box(M1, x + left, y - 1.0, x + right, y + 0.2)
        else:
            box(M1, x + left, y + height - 0.2, x + right, channel[net] + 0.15)
            channel.tap(net, x + (left + right) / 2)
    low, high = y + height + 0.18, y + height + 0.54
    contact = x + gates[-1][1] + 0.8
    box(POLY, x + gates[0][0], low, contact + 0.2, high)
    for left, right in gates:
        box(POLY, x + left, y + height + 0.1, x + right, high)
    box(CONT, contact - 0.08, (low + high) / 2 - 0.08, contact + 0.08, (low + high) / 2 + 0.08)
    box(M1, contact - 0.15, low + 0.03, contact + 0.15, channel[gate] + 0.15)
    channel.tap(gate, contact)
    return contact + 0.9


def tie_strip(kind, tie, edge, y, top_y, channel):
    """Well or substrate tie under a row from -edge to edge, with a riser to the channel at each end."""
    place("ntap1" if kind == "pmos" else "ptap1", {"w": um(round(2 * edge, 2)), "l": "1u"}, -edge, y - 1.7)
    for sign in (1, -1):
        with mirrored(sign):
            box(M1, edge - 0.4, y - 1.6, edge - 0.1, channel[tie] + 0.15)
            channel.tap(tie, edge - 0.25)
    if kind == "pmos":
        box(NWELL, -edge - 0.4, y - 2.1, edge + 0.4, top_y + 0.4)


def mos_row(kind, tie, centre, twins, y):
    """Shared devices side by side across the axis, then each p-side device outward on the right and its n-side
    twin at its mirror image on the left, all on one well or substrate tie."""
    names = centre + [name for twin in twins for name in twin]
    height = max(finger(name) for name in names)
    used = {tie}
    for name in names:
        drain, gate, source, _ = nets(name)
        used |= {drain, gate} | ({source} if source != tie else set())
    crossing = {net for p, n in twins for net in nets(p) if net in LEFT}
    crossing |= {net for p, n in twins for net in nets(n) if net in TWIN and net not in LEFT}
    crossing |= {net for name in centre for net in nets(name) if net in TWIN}
    channel = Channel(y + height + 1.2, keys(used, tie, crossing))
    width = sum(footprint(name) for name in centre)
    x = round(-width / 2, 2)
    for name in centre:
        x = mos(name, x, y, channel, tie)
    x = round(width / 2 + 1.5, 2)
    for p, n in twins:
        if [TWIN.get(net, net) for net in nets(p)] != nets(n):
            sys.exit(f"tia_opamp.py: {n} is not the mirror of {p} in the schematic")
        for name, sign in ((p, 1), (n, -1)):
            with mirrored(sign):
                end = mos(name, x, y, channel, tie)
        x = end
    tie_strip(kind, tie, round(x + 0.6, 2), y, y + height, channel)
    return channel


def pair(first, second, y, channel):
    """Matched pair on the axis as units of two fingers, ABBA with a dummy unit at each end, the left half the
    mirror image of the right. Sources and dummies go to the tie. Stops unless the two devices' centroids coincide
    within 10 nm."""
    drain_a, gate_a, _, _ = nets(first)
    drain_b, gate_b, _, _ = nets(second)
    w, l, fingers = SIZE[first]
    units = fingers // 2
    unit = pcell("pmos" if model(first).endswith("pmos") else "nmos", {"w": um(w / units), "l": um(l), "ng": 2})
    strips, gates = columns(unit, M1), columns(unit, POLY)
    outline = unit.dbbox()
    height = w / fingers
    pitch = outline.width() + 0.3
    order = "D" + "ABBA" * (units // 2) + "D"
    half = len(order) // 2
    low, high = y + height + 0.18, y + height + 0.54
    centres = {"A": [], "B": []}
    for k, kind in enumerate(order):
        sign = -1 if k < half else 1
        left = 0.15 - outline.left + (half - 1 - k if k < half else k - half) * pitch
        with mirrored(sign):
            insert(unit, left, y)
            spans = [(left + a, left + b) for a, b in strips]
            for a, b in (spans[0], spans[-1]):
                box(M1, a, y - 1.0, b, y + 0.2)
            box(POLY, spans[0][0] - 0.07, low, left + gates[-1][1], high)
            for a, b in gates:
                box(POLY, left + a, y + height + 0.1, left + b, high)
            contact = (spans[0][0] + spans[0][1]) / 2
            box(CONT, contact - 0.08, (low + high) / 2 - 0.08, contact + 0.08, (low + high) / 2 + 0.08)
            if kind == "D":
                box(M1, spans[0][0], y - 1.0, spans[0][1], high)
                box(M1, spans[1][0], y - 1.0, spans[1][1], y + height)
                continue
            centres[kind].append(sign * (left + outline.center().x))
            drain, gate = (drain_a, gate_a) if kind == "A" else (drain_b, gate_b)
            box(M1, spans[0][0], low + 0.03, spans[0][1], channel[gate] + 0.15)
            channel.tap(gate, contact)
            box(M1, spans[1][0], y + height - 0.2, spans[1][1], channel[drain] + 0.15)
            channel.tap(drain, (spans[1][0] + spans[1][1]) / 2)
    a, b = (sum(c) / len(c) for c in (centres["A"], centres["B"]))
    if abs(a - b) > 0.010:
        sys.exit(f"tia_opamp.py: {first} and {second} centroids differ by {abs(a - b) * 1e3:.1f} nm")
    return half * pitch + 0.15, height


def pair_row(tie, first, second, y):
    """A matched pair alone in its well, centred on the axis."""
    for name in (first, second):
        if nets(name)[3] != tie or nets(name)[2] != tie:
            sys.exit(f"tia_opamp.py: {name} needs its source and bulk on {tie}")
    used = {tie} | set(nets(first)[:2]) | set(nets(second)[:2])
    channel = Channel(y + finger(first) + 1.2, keys(used, tie, used & set(TWIN)))
    edge, height = pair(first, second, y, channel)
    tie_strip("pmos", tie, round(edge + 0.9, 2), y, y + height, channel)
    return channel


# RESISTORS
def resistor(name, x, y, channel):
    """One rppd as vertical bars in series from x outward, joined alternately at the top and the bottom. Both ends
    rise to the channel: the first bar's bottom head by a riser on its inner side, the last bar's top head directly
    when the count is odd, else its bottom head by a riser on its outer side."""
    first, second, _ = nets(name)
    width, total = SIZE[name]
    count = int(-(-total // SEGMENT))
    length = bar(name)
    pitch = width + 1.2
    x += 0.9
    for k in range(count):
        left = x + k * pitch
        place("rppd", {"w": um(width), "l": um(length), "b": 0}, left, y)
        if k % 2 == 0 and k > 0:
            box(M1, left - pitch + 0.02, y - 0.43, left + width - 0.02, y - 0.13)
        if k % 2 == 1:
            box(M1, left - pitch + 0.02, y + length + 0.13, left + width - 0.02, y + length + 0.43)
    last = x + (count - 1) * pitch

    # first end
    box(M1, x - 0.75, y - 0.43, x + 0.2, y - 0.13)
    box(M1, x - 0.75, y - 0.43, x - 0.45, channel[first] + 0.15)
    channel.tap(first, x - 0.6)

    # second end
    if count % 2 == 1:
        box(M1, last + width / 2 - 0.15, y + length + 0.13, last + width / 2 + 0.15, channel[second] + 0.15)
        channel.tap(second, last + width / 2)
    else:
        box(M1, last + width - 0.2, y - 0.43, last + width + 0.75, y - 0.13)
        box(M1, last + width + 0.45, y - 0.43, last + width + 0.75, channel[second] + 0.15)
        channel.tap(second, last + width + 0.6)
    return last + width + 1.8


def bar(name):
    total = SIZE[name][1]
    return round(total / -(-total // SEGMENT), 2)


# CAPACITORS
def capacitor(name, x, y, channel):
    """MIM plate from x outward. The top plate (first terminal) reaches the channel through a TopMetal1 tab and a
    via stack on its outer side, the bottom plate through a Metal5 tab on its inner side, each by a Metal3 riser."""
    plate_top, plate_bottom = nets(name)
    width, height = SIZE[name]
    x += 1.6
    place("cmim", {"w": um(width), "l": um(height)}, x, y)

    # bottom plate tab
    box(M5, x - 0.6, y + height - 1.2, x + 0.4, y + height + 2.4)

    # top plate tab, at least TopMetal1's minimum width of 1.64 um
    box(TOP1, x + width - 1.8, y + height - 1.8, x + width, y + height + 2.6)
    for net, centre, stack in ((plate_bottom, x - 0.1, "Metal5"), (plate_top, x + width - 0.9, "TopMetal1")):
        place("via_stack", {"b_layer": "Metal3", "t_layer": stack, "vn_columns": 2, "vn_rows": 2},
              centre, y + height + 1.6)
        box(M3, centre - 0.15, y + height + 1.6, centre + 0.15, channel[net] + 0.15)
        channel.tap(net, centre, layer=M3)
    return x + width + 1.2


def passive_row(kind, twins, y, start):
    """Resistors or capacitors from the axis outward, p side on the right and each n-side twin mirrored."""
    names = [name for twin in twins for name in twin]
    if kind == "rppd":
        bottom = y + max(bar(name) for name in names) + 1.4
    else:
        bottom = y + max(SIZE[name][1] for name in names) + 3.4
    used = {net for name in names for net in nets(name)[:2]}
    channel = Channel(bottom, keys(used, None, set()))
    x = start
    for p, n in twins:
        if [TWIN.get(net, net) for net in nets(p)] != nets(n):
            sys.exit(f"tia_opamp.py: {n} is not the mirror of {p} in the schematic")
        for name, sign in ((p, 1), (n, -1)):
            with mirrored(sign):
                end = (resistor if kind == "rppd" else capacitor)(name, x, y, channel)
        x = end
    return channel


# TRUNKS AND PORTS
def trunks():
    """M3 trunks for every net on more than one channel and for every port: side nets at mirrored places beyond
    the rows, shared nets in a band on the axis. Ports run down to pins below the cell."""
    outline = top.dbbox()
    seen = {}
    for channel in CHANNELS:
        for net in channel.span:
            seen.setdefault(net, []).append(channel)
    needed = sorted(net for net, found in seen.items() if len(found) > 1 or net in PORTS)
    shared = [net for net in needed if net not in TWIN]
    x = {net: round((k - (len(shared) - 1) / 2) * TRUNK, 3) for k, net in enumerate(shared)}
    edge = max(-outline.left, outline.right) + 1.5
    for k, (first, second) in enumerate(pair for pair in SIDES if set(pair) & set(needed)):
        x[first], x[second] = -edge - k * TRUNK, edge + k * TRUNK
    foot = outline.bottom - 1.5
    for net in needed:
        ys = [y for channel in seen[net] for y in channel.y[net]]
        low = foot if net in PORTS else min(ys)
        box(M3, x[net] - WIDE / 2, low - 0.15, x[net] + WIDE / 2, max(ys) + 0.15)
        if net in PORTS:
            # pin on Metal1 at the trunk's foot, where the kit's LVS reads its text
            via2(x[net], low)
            via1(x[net], low)
            box(M2, x[net] - 0.25, low - 0.25, x[net] + 0.25, low + 0.25)
            box(M1, x[net] - 0.25, low - 0.25, x[net] + 0.25, low + 0.25)
            box(M1PIN, x[net] - 0.25, low - 0.25, x[net] + 0.25, low + 0.25)
            top.shapes(M1TEXT).insert(db.DText(net, db.DTrans(x[net], low)))
    missing = [port for port in PORTS if port not in x]
    if missing:
        sys.exit(f"tia_opamp.py: no wire reaches port {', '.join(missing)}")
    for channel in CHANNELS:
        channel.draw(x)
    return max(abs(x[net]) for net in x if net not in TWIN)


# FLOORPLAN
# Bottom to top: NMOS on the substrate tie, PMOS on vdd, the CMFB pair on its sa well, the input pair on its tail
# well, then resistors and two rows of capacitors. Shared devices sit on the axis; twins are (p side, n side) from
# the axis outward.
ROWS = [
    ("nmos", "vss", ["xmpn", "xmn1", "xmhi", "xmsc", "xmrn", "xmnci", "xmsd", "xmn3"],
     [("xmxp", "xmxn"), ("xm3", "xm4"), ("xm3c", "xm4c"), ("xm3h", "xm4h"), ("xm5", "xm6"), ("xmop", "xmon"),
      ("xmcp", "xmcn")]),
    ("pmos", "vdd", ["xmpd", "xmhp", "xmsa", "xmt2", "xmrp", "xmb", "xmncp", "xmt", "xmsb", "xm9"],
     [("xmip", "xmin"), ("xm7b", "xm8b"), ("xm7", "xm8")]),
    ("pair", "sa", ("xm11", "xm12")),
    ("pair", "tail", ("xm1", "xm2")),
    ("rppd", [("xrzp", "xrzn"), ("xrsp", "xrsn"), ("xrfvp", "xrfvn"), ("xrbp", "xrbn"), ("xrcp", "xrcn")]),
    ("cmim", [("xcbp", "xcbn"), ("xccp1", "xccn1"), ("xccp2", "xccn2"), ("xccp3", "xccn3"), ("xcxp", "xcxn")]),
    ("cmim", [("xcsp", "xcsn"), ("xcfvp", "xcfvn"), ("xcsp1", "xcsn1"), ("xcsp2", "xcsn2")]),
]
BAND = 8.5          # half-width kept clear of MIM wiring on the axis for the shared trunks


def floorplan(rows):
    drawn = set()
    for row in rows:
        for item in row[1:]:
            if isinstance(item, (list, tuple)):
                drawn |= {name for entry in item for name in (entry if isinstance(entry, tuple) else (entry,))}
    if drawn != set(DEVICES):
        sys.exit(f"tia_opamp.py: not placed: {', '.join(sorted(set(DEVICES) - drawn)) or 'none'}; "
                 f"unknown: {', '.join(sorted(drawn - set(DEVICES))) or 'none'}")
    y = 0.0
    for row in rows:
        kind = row[0]
        if kind in ("nmos", "pmos"):
            channel = mos_row(kind, row[1], row[2], row[3], y + 2.2)
        elif kind == "pair":
            channel = pair_row(row[1], *row[2], y + 2.2)
        elif kind == "rppd":
            channel = passive_row(kind, row[1], y + 1.0, 1.0)
        else:
            channel = passive_row(kind, row[1], y + 1.0, BAND)
        y = channel.top + 1.0
    band = trunks()
    if band + 1.0 > BAND:
        sys.exit(f"tia_opamp.py: the shared trunks reach {band:.1f} um from the axis, past the clear band")


def main(argv):
    if len(argv) != 2:
        print("usage: tia_opamp.py OUT.gds", file=sys.stderr)
        return 2
    floorplan(ROWS)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.gds2_write_timestamps = False   # the same script gives the same GDS
    os.makedirs(os.path.dirname(os.path.abspath(argv[1])), exist_ok=True)
    layout.write(argv[1], options)
    box_um = top.dbbox()
    print(f"{argv[1]}: {box_um.width():.1f} x {box_um.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
