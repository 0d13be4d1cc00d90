#!/usr/bin/env python3
"""Layout of the TIA op-amp from the kit's PCells: tia_opamp.py OUT.gds (run with the KLayout Python)."""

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
PORTS = ["inp", "inn", "outp", "outn", "vcm", "ib", "vdd", "vss"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tia_opamp")
ACTIV, POLY, CONT, M1, VIA1, M2, VIA2, M3 = (layout.layer(n, 0) for n in (1, 5, 6, 8, 19, 10, 29, 30))
NWELL, M5, TOP1 = layout.layer(31, 0), layout.layer(67, 0), layout.layer(126, 0)
M1PIN, M1TEXT = layout.layer(8, 2), layout.layer(8, 25)

TRACK = 0.6         # M2 track pitch in a channel
SIDES = (("inn", "inp"), ("x1n", "x1p"), ("outn", "outp"))   # nets drawn side by side with equal length
TRUNK = 0.8         # M3 trunk pitch at the left edge
WIDE = 0.3          # M2 track and M3 trunk width


# NETLIST
def schematic():
    """Devices of the subcircuit as name: (model, nets, parameters)."""
    devices = {}
    lines = []
    with open(SCHEMATIC) as handle:
        for line in handle:
            line = line.split("*")[0].strip() if line.lstrip().startswith("*") else line.strip()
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
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    match = re.fullmatch(r"([0-9.e+-]+)([unm]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


DEVICES = schematic()


# PRIMITIVES
def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via1(x, y):
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(M1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(M2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via2(x, y):
    box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(M2, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(M3, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def place(name, parameters, x, y):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def columns(cell, layer):
    """Distinct x spans of a layer's shapes in a PCell, left to right."""
    spans = sorted({(round(s.dbbox().left, 3), round(s.dbbox().right, 3)) for s in cell.shapes(layer).each()})
    return [span for span in spans if not any(o != span and o[0] <= span[0] and span[1] <= o[1] for o in spans)]


# CHANNELS
class Channel:
    """M2 tracks above a row, one a net, onto which the row's risers drop."""

    def __init__(self, bottom, nets):
        self.y = {net: bottom + TRACK * (k + 0.5) for k, net in enumerate(sorted(nets))}
        self.top = bottom + TRACK * len(nets)
        self.span = {}
        CHANNELS.append(self)

    def __getitem__(self, net):
        return self.y[net]

    def tap(self, net, x, layer=M1):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))
        (via1 if layer == M1 else via2)(x, self.y[net])

    def draw(self, trunks):
        for first, second in SIDES:
            if first in self.span and second in self.span:
                low = min(self.span[first][0], self.span[second][0])
                high = max(self.span[first][1], self.span[second][1])
                self.span[first] = self.span[second] = (low, high)
        for net, (low, high) in self.span.items():
            if net in trunks:
                low = min(low, trunks[net])
                via2(trunks[net], self.y[net])
            box(M2, low - 0.15, self.y[net] - WIDE / 2, high + 0.15, self.y[net] + WIDE / 2)


CHANNELS = []


# TRANSISTORS
def finger(name):
    values = DEVICES[name][2]
    return microns(values["w"]) / int(values.get("ng", 1))


def mos(name, x, y, channel, tied):
    """One multi-finger device with its lower left at (x, y). Strips alternate source and drain from the left.
    Sources on the tie fall to the strip below; every other strip and the gate rise to the channel."""
    model, (drain, gate, source, bulk), values = DEVICES[name]
    cell = place("pmos" if model.endswith("pmos") else "nmos",
                 {"w": values["w"], "l": values["l"], "ng": int(values.get("ng", 1))}, x, y)
    strips, gates = columns(cell, M1), columns(cell, POLY)
    height = finger(name)
    for k, (left, right) in enumerate(strips):
        net = source if k % 2 == 0 else drain
        if net == source and tied:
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


def pair(first, second, x, y, channel):
    """Input pair as units of two fingers, ABBA with a dummy unit at each end, sources and dummies on the tie.
    Stops unless the two devices' centroids coincide within 10 nm."""
    _, (drain_a, gate_a, _, _), values = DEVICES[first]
    _, (drain_b, gate_b, _, _), _ = DEVICES[second]
    units = int(values.get("ng", 1)) // 2
    unit = layout.create_cell("pmos", "SG13_dev",
                              {"w": f"{microns(values['w']) / units:.4g}u", "l": values["l"], "ng": 2})
    strips, gates = columns(unit, M1), columns(unit, POLY)
    height = finger(first)
    pitch = unit.dbbox().width() + 0.3
    order = "D" + "ABBA" * (units // 2) + "D"
    low, high = y + height + 0.18, y + height + 0.54
    centres = {"A": [], "B": []}
    for k, kind in enumerate(order):
        left = x + k * pitch
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(left, y)))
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
        centres[kind].append(left + unit.dbbox().center().x)
        drain, gate = (drain_a, gate_a) if kind == "A" else (drain_b, gate_b)
        box(M1, spans[0][0], low + 0.03, spans[0][1], channel[gate] + 0.15)
        channel.tap(gate, contact)
        box(M1, spans[1][0], y + height - 0.2, spans[1][1], channel[drain] + 0.15)
        channel.tap(drain, (spans[1][0] + spans[1][1]) / 2)
    a, b = (sum(c) / len(c) for c in (centres["A"], centres["B"]))
    if abs(a - b) > 0.010:
        sys.exit(f"tia_opamp.py: input pair centroids differ by {abs(a - b) * 1e3:.1f} nm")
    return x + len(order) * pitch + 0.6


def row(kind, groups, y):
    """Groups of devices side by side, each on its own well or substrate tie, with the channel above.
    A group is (tie net, device names); a name pair in a tuple is the input pair."""
    names = [name for _, members in groups for member in members
             for name in (member if isinstance(member, tuple) else (member,))]
    height = max(finger(name) for name in names)
    nets = {net for net, _ in groups}
    for name in names:
        _, (drain, gate, source, _), _ = DEVICES[name]
        tie = next(net for net, members in groups if name in members or any(name in m for m in members
                                                                             if isinstance(m, tuple)))
        nets |= {drain, gate} | ({source} if source != tie else set())
    channel = Channel(y + height + 1.2, nets)
    x = 0.0
    for tie, members in groups:
        for name in names:
            if (name in members or any(name in m for m in members if isinstance(m, tuple))) \
                    and DEVICES[name][1][3] != tie:
                sys.exit(f"tia_opamp.py: {name} has its bulk on {DEVICES[name][1][3]}, not on its tie {tie}")
        start = x
        x += 1.2
        for member in members:
            if isinstance(member, tuple):
                x = pair(*member, x, y, channel)
            else:
                x = mos(member, x, y, channel, DEVICES[member][1][2] == tie)
        place("ntap1" if kind == "pmos" else "ptap1", {"w": f"{x - start:.2f}u", "l": "1u"}, start, y - 1.7)
        box(M1, start + 0.1, y - 1.6, start + 0.4, channel[tie] + 0.15)
        channel.tap(tie, start + 0.25)
        if kind == "pmos":
            box(NWELL, start - 0.4, y - 2.1, x + 0.4, y + height + 0.4)
        x += 2.4
    return channel


# RESISTORS
SEGMENT = 40.0      # longest rppd bar; longer resistors are drawn as series bars
def resistors(names, y):
    """Each rppd as vertical bars in series, joined alternately at the top and the bottom. Both ends rise to the
    channel: the first bar's top head directly or its bottom head by a riser on its left, the last likewise on its
    right."""
    lengths = {name: microns(DEVICES[name][2]["l"]) for name in names}
    tallest = min(max(lengths.values()), SEGMENT)
    nets = {net for name in names for net in DEVICES[name][1][:2]}
    channel = Channel(y + tallest + 1.4, nets)
    x = 0.0
    for name in names:
        _, (first, second, _), values = DEVICES[name]
        width = microns(values["w"])
        count = -(-lengths[name] // SEGMENT)
        length = round(lengths[name] / count, 2)
        pitch = width + 1.2
        x += 0.9
        for k in range(int(count)):
            left = x + k * pitch
            place("rppd", {"w": values["w"], "l": f"{length:.2f}u", "b": 0}, left, y)
            if k % 2 == 0 and k > 0:
                box(M1, left - pitch + 0.02, y - 0.43, left + width - 0.02, y - 0.13)
            if k % 2 == 1:
                box(M1, left - pitch + 0.02, y + length + 0.13, left + width - 0.02, y + length + 0.43)
        last = x + (count - 1) * pitch
        # first end: bottom head of the first bar, by a riser on its left
        box(M1, x - 0.75, y - 0.43, x + 0.2, y - 0.13)
        box(M1, x - 0.75, y - 0.43, x - 0.45, channel[first] + 0.15)
        channel.tap(first, x - 0.6)
        # second end: top head of the last bar when the count is odd, else its bottom head by a riser on its right
        if count % 2 == 1:
            box(M1, last + width / 2 - 0.15, y + length + 0.13, last + width / 2 + 0.15, channel[second] + 0.15)
            channel.tap(second, last + width / 2)
        else:
            box(M1, last + width - 0.2, y - 0.43, last + width + 0.75, y - 0.13)
            box(M1, last + width + 0.45, y - 0.43, last + width + 0.75, channel[second] + 0.15)
            channel.tap(second, last + width + 0.6)
        x = last + width + 1.8
    return channel


# CAPACITORS
def capacitors(names, y):
    """MIM plates in a row. The top plate (first terminal) reaches the channel through a TopMetal1 tab and a
    via stack on its right, the bottom plate through a Metal5 tab on its left, each by a Metal3 riser."""
    sides = {name: microns(DEVICES[name][2]["w"]) for name in names}
    nets = {net for name in names for net in DEVICES[name][1][:2]}
    channel = Channel(y + max(sides.values()) + 3.4, nets)
    x = 0.0
    for name in names:
        _, (plate_top, plate_bottom), values = DEVICES[name]
        side = sides[name]
        x += 1.6
        place("cmim", {"w": values["w"], "l": values["l"]}, x, y)
        # bottom plate: Metal5 tab on the left
        box(M5, x - 0.6, y + side - 1.2, x + 0.4, y + side + 2.4)
        # top plate: TopMetal1 tab on the right, at least its minimum width of 1.64 um
        box(TOP1, x + side - 1.8, y + side - 1.8, x + side, y + side + 2.6)
        for net, centre, stack in ((plate_bottom, x - 0.1, "Metal5"), (plate_top, x + side - 0.9, "TopMetal1")):
            place("via_stack", {"b_layer": "Metal3", "t_layer": stack, "vn_columns": 2, "vn_rows": 2},
                  centre, y + side + 1.6)
            box(M3, centre - 0.15, y + side + 1.6, centre + 0.15, channel[net] + 0.15)
            channel.tap(net, centre, layer=M3)
        x += side + 1.2
    return channel


# TRUNKS AND PORTS
def trunks():
    """An M3 trunk at the left edge for each net on more than one channel, and for each port."""
    seen = {}
    for channel in CHANNELS:
        for net in channel.span:
            seen.setdefault(net, []).append(channel)
    needed = sorted(net for net, found in seen.items() if len(found) > 1 or net in PORTS)
    x = {net: -1.2 - TRUNK * k for k, net in enumerate(needed)}
    for net in needed:
        ys = [channel[net] for channel in seen[net]]
        low = min(ys) - (3.0 if net in PORTS else 0.0)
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


# FLOORPLAN
# Bottom to top: NMOS on the substrate tie, PMOS on vdd, the input pair on its tail well with the small wells of
# the CMFB beside it, then resistors and capacitors. Devices of a side pair sit at mirrored places in each row.
ROWS = [
    ("nmos", [("vss", ["xm5", "xm3", "xmxp", "xmn1", "xmn3", "xm5r", "xm5q", "xmn2", "xmxn", "xm4", "xm6"])]),
    ("pmos", [("vdd", ["xm7", "xmip", "xm9", "xmb", "xmt", "xmpb", "xmpd", "xmin", "xm8"])]),
    ("pmos", [("tail", [("xm1", "xm2")]), ("sa", ["xm11", "xm12"])]),
    ("rppd", ["xrzp", "xrzn", "xrsp", "xrsn", "xrcp", "xrcn"]),
    ("cmim", ["xccp1", "xccp2", "xccp3", "xccn1", "xccn2", "xccn3", "xcsp", "xcsn", "xcbp", "xcbn"]),
]


def floorplan(layout_rows):
    y = 0.0
    for kind, content in layout_rows:
        if kind in ("nmos", "pmos"):
            channel = row(kind, content, y + 2.2)
        elif kind == "rppd":
            channel = resistors(content, y + 1.0)
        else:
            channel = capacitors(content, y + 1.0)
        y = channel.top + 1.0
    trunks()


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
