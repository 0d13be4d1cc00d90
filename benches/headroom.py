#!/usr/bin/env python3
"""Smallest Vds - Vdsat of the keihold core's biased devices, loop running and held, over the correction range."""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
OFF_A = 0.1e-6   # a device carrying less is off in that state and has no headroom to keep
OFFSETS_V = (10e-3, 15e-3, -15e-3)   # the channel's source, and the full correction of either sign

# Enable, reset and logic devices, by cell and instance. The rule is for devices that carry signal or bias current.
EXEMPT = {
    "int_opamp": r"xm(eb|ed|rb|rd)1[np]|xmbsw|xmbup|xmft[pn]|xmoff[pnc]|xmtie[pn]|xmrst[pn]",
    "sample_switch": r"xm.*",
    "window_comp": r"xm(enb|end|stb|std|clk)\d[np]|xm(b|lu|ll|tu|tl)sw|xmkeep|xml[ul](t|a|b|pa|pb|na|nb)|xmr[ul].*|xmo[ul].*",
}


class HeadroomError(Exception):
    pass


# NETLIST
def subcircuits(texts):
    """Bodies of every .subckt in the texts, as lists of instance lines (continuations joined, lower case)."""
    cells = {}
    for text in texts:
        lines = []
        for line in text.lower().splitlines():
            line = line.strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        name = None
        for line in lines:
            words = line.split()
            if words[0] == ".subckt":
                name = words[1]
                cells[name] = []
            elif words[0] == ".ends":
                name = None
            elif name is not None:
                cells[name].append(words)
    return cells


def devices(cells, top, path):
    """(probe path, cell, instance, model) of every MOS below an instance of top."""
    if top not in cells:
        raise HeadroomError(f"no subcircuit {top} in the netlist")
    found = []
    for words in cells[top]:
        if not words[0].startswith("x"):
            continue
        model = [word for word in words[1:] if "=" not in word][-1]
        if model in MOS:
            found.append((f"{path}.{words[0]}", top, words[0], model))
        elif model in cells:
            found += devices(cells, model, f"{path}.{words[0]}")
    return found


def exempt(cell, instance):
    pattern = EXEMPT.get(cell)
    return bool(pattern and re.fullmatch(pattern, instance))


# DECK
DECK = """headroom
.include {header}
.include {netlist}
.include {root}/cells/keihold_core.sp

vdd vdd 0 {{vdd}}
iref vdd ibias 10u
vsrc srcp srcn dc 10m
rsrcp srcp inp 500
rsrcn srcn inn 500
cinp inp 0 2p
cinn inn 0 2p
coutp outp 0 1p
coutn outn 0 1p
rload outp outn 20k
vint_en int_en 0 {{vdd}}
vint_rst int_rst 0 0
vloop loop 0 {{vdd}}
vcmp_en cmp_en 0 0
vstrobe strobe 0 0
rtiep hp tiep 1e12
rtien hn tien 1e12
vtiep tiep 0 0
vtien tien 0 0
xcore inp inn outp outn outp outn intp intn intp intn ibias int_en int_rst loop cmp_en strobe hi lo hp hn vdd 0
+ keihold_core

.control
optran 1 1 1 100n 100u 0
{states}
.endc
.end
"""


def state_block(offset, probes):
    prints = "\n".join(f"print {probe}[vds] {probe}[vdss] {probe}[ids]" for probe in probes)
    return f"""alter vsrc dc = {offset:g}
alter vint_en dc = {{vdd}}
alter vloop dc = {{vdd}}
alter rtiep = 1e12
alter rtien = 1e12
op
set loopplot = $curplot
let hp_loop = v(hp)
let hn_loop = v(hn)
echo "state loop {offset:g}"
{prints}
alter vint_en dc = 0
alter vloop dc = 0
alter vtiep dc = hp_loop
alter vtien dc = hn_loop
alter rtiep = 10meg
alter rtien = 10meg
op
let held_error = max(abs(v(hp) - {{$loopplot}}.hp_loop), abs(v(hn) - {{$loopplot}}.hn_loop))
echo "state held {offset:g}"
print held_error
{prints}
"""


# RESULTS
VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def margins(log, listed):
    """Every (margin, state, device, vds, vdss, ids) of the log, and the worst held error; every probe must appear."""
    state = None
    values = {}
    held_errors = {}
    for line in log.splitlines():
        if line.startswith("state "):
            state = line.split(" ", 1)[1].strip()
            values[state] = {}
            continue
        match = VALUE.match(line)
        if not match or state is None:
            continue
        name, text = match.groups()
        try:
            number = float(text)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise HeadroomError(f"unreadable value in '{line.strip()}'")
        if name == "held_error":
            held_errors[state] = abs(number)
        else:
            values[state][name] = number
    expected = [f"{kind} {offset:g}" for offset in OFFSETS_V for kind in ("loop", "held")]
    missing = [name for name in expected if name not in values]
    if missing:
        raise HeadroomError(f"no operating point for {', '.join(missing)}")
    unchecked = [name for name in expected if name.startswith("held") and name not in held_errors]
    if unchecked:
        raise HeadroomError(f"no held-gate error printed for {', '.join(unchecked)}")
    held_error = max(held_errors.values())
    rows = []
    for state in expected:
        for probe, name in listed:
            try:
                vds, vdss, ids = (values[state][f"{probe}[{key}]"] for key in ("vds", "vdss", "ids"))
            except KeyError:
                raise HeadroomError(f"{name} was not printed in state {state}") from None
            if abs(ids) < OFF_A:
                continue
            rows.append(((abs(vds) - abs(vdss)), state, name, vds, vdss, ids))
    if not rows:
        raise HeadroomError("no device carries current")
    return rows, held_error


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = os.environ.get("SIGNOFF_DIR", ".")
    except KeyError as error:
        print(f"headroom: {error.args[0]} is not set; run under signoff", file=sys.stderr)
        return 2
    try:
        texts = []
        for path in (netlist, os.path.join(ROOT, "cells", "keihold_core.sp")):
            with open(path) as handle:
                texts.append(handle.read())
        found = devices(subcircuits(texts), "keihold_core", "xcore")
        judged = [(f"@n.{path}.n{model}", path) for path, cell, instance, model in found
                  if not exempt(cell, instance)]
        deck = DECK.format(header=header, netlist=netlist, root=ROOT,
                           states="".join(state_block(offset, [probe for probe, _ in judged])
                                          for offset in OFFSETS_V))
        with open(os.path.join(folder, "headroom.sp"), "w") as handle:
            handle.write(deck)
        run = subprocess.run(["ngspice", "-b", "headroom.sp"], cwd=folder, capture_output=True, text=True)
        with open(os.path.join(folder, "headroom.log"), "w") as handle:
            handle.write(run.stdout + run.stderr)
        if run.returncode != 0:
            raise HeadroomError(f"ngspice exited with {run.returncode}; see headroom.log")
        rows, held_error = margins(run.stdout, judged)
    except (HeadroomError, OSError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1

    rows.sort()
    with open(os.path.join(folder, "headroom.txt"), "w") as handle:
        handle.write("margin_mv state device vds vdss ids\n")
        for margin, state, name, vds, vdss, ids in rows:
            handle.write(f"{margin * 1e3:.1f} {state.replace(' ', '_')} {name} {vds:.4g} {vdss:.4g} {ids:.4g}\n")
    worst = rows[0]
    print(f"worst device {worst[2]} in state {worst[1]}")
    print(f"headroom_mv = {worst[0] * 1e3:.2f}")
    print(f"devices_judged = {len(judged)}")
    print(f"held_error_mv = {held_error * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
