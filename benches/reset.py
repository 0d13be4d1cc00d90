#!/usr/bin/env python3

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "keihold_seq.sv")
TESTBENCH = os.path.join(ROOT, "benches", "reset_tb.sv")
TOP = "keihold_seq"
OUTPUTS = ("int_en", "int_rst", "loop", "cmp_en", "strobe", "flag", "busy")
SAMPLES = 24   # three in reset, one just after the release, one after each of 20 clock edges

CORE_PINS = {"window_comp": ("strobe", "hi", "lo")}

SAMPLE_LINE = re.compile(r"sample (\w+) ([01xzXZ]+)")
DONE_LINE = re.compile(r"done (\d+)")


class ResetError(Exception):
    pass


# KIT FILES
def kit_files():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ResetError("PDK_ROOT is not set")
    cells = os.path.join(pdk_root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
    files = {
        "liberty": os.path.join(cells, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib"),
        "cells": os.path.join(cells, "verilog", "sg13g2_stdcell.v"),
        "udp": os.path.join(cells, "verilog", "sg13g2_udp.v"),
    }
    for path in files.values():
        if not os.path.isfile(path):
            raise ResetError(f"kit file {path} is missing")
    return files


def run(command, log_path):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=os.path.dirname(log_path))
    if result.returncode != 0:
        with open(log_path) as log:
            tail = log.read()[-3000:]
        raise ResetError(f"{command[0]} exited with {result.returncode}, see {log_path}:\n{tail}")
    with open(log_path) as log:
        return log.read()


# CORE PINS
def subcircuit_pins(text):
    """Pins of every .subckt in a SPICE netlist, in lower case."""
    pins = {}
    name = None
    for line in text.lower().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            name = words[1]
            pins[name] = [word for word in words[2:] if "=" not in word]
        elif words[0].startswith("+"):
            if name is not None:
                pins[name] += [word for word in line.lstrip("+ ").split() if "=" not in word]
        else:
            name = None
    return pins


def check_core_pins(netlist):
    """The sequencer's ports to the core must still be pins of the cells that the netlist holds."""
    with open(netlist) as text:
        pins = subcircuit_pins(text.read())
    for cell, names in CORE_PINS.items():
        if cell not in pins:
            raise ResetError(f"no subcircuit {cell} in {netlist}")
        missing = [name for name in names if name not in pins[cell]]
        if missing:
            raise ResetError(f"{cell} in {netlist} has no pin {', '.join(missing)}")


# SYNTHESIS
def synthesise(work, liberty):
    netlist = os.path.join(work, "keihold_seq_gates.v")
    script = os.path.join(work, "synth.ys")
    # Any Yosys cell ($_DFF_ and the like) left after mapping has no model in the kit's Verilog, so it is an error.
    with open(script, "w") as out:
        out.write(f"""read_liberty -lib {liberty}
read_slang {RTL}
synth -top {TOP}
dfflibmap -liberty {liberty}
abc -liberty {liberty}
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
check -assert
select -assert-none t:$*
stat
write_verilog -noattr {netlist}
""")
    run(["yosys", script], os.path.join(work, "yosys.log"))
    if not os.path.isfile(netlist):
        raise ResetError("Yosys wrote no gate netlist")
    return netlist


def flop_count(netlist):
    with open(netlist) as text:
        return len(re.findall(r"^\s*sg13g2_\w*df\w*\s", text.read(), re.M))


# SIMULATION
def simulate(name, sources, work):
    image = os.path.join(work, f"{name}.vvp")
    run(["iverilog", "-g2012", "-s", "reset_tb", "-o", image, TESTBENCH, *sources],
        os.path.join(work, f"{name}_iverilog.log"))
    return run(["vvp", "-n", image], os.path.join(work, f"{name}.log"))


def count_unknowns(text):
    """Outputs that are X or Z, summed over every sample of one simulation."""
    unknowns = 0
    samples = 0
    done = None
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(("sample", "done")):
            continue
        match = SAMPLE_LINE.fullmatch(line)
        if match:
            if done is not None:
                raise ResetError(f"sample after the end: {line!r}")
            bits = match.group(2)
            if len(bits) != len(OUTPUTS):
                raise ResetError(f"{len(bits)} outputs in {line!r}, expected {len(OUTPUTS)}")
            unknowns += sum(bit in "xzXZ" for bit in bits)
            samples += 1
            continue
        match = DONE_LINE.fullmatch(line)
        if not match:
            raise ResetError(f"unreadable line {line!r}")
        done = int(match.group(1))
    if done is None:
        raise ResetError("the testbench did not finish")
    if done != samples or samples != SAMPLES:
        raise ResetError(f"{samples} samples read, the testbench counted {done}, expected {SAMPLES}")
    return unknowns


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work or not os.path.isdir(work):
        raise ResetError("SIGNOFF_DIR is not set to a folder")
    work = os.path.abspath(work)
    files = kit_files()
    netlist_spice = os.environ.get("SIGNOFF_NETLIST")
    if not netlist_spice:
        raise ResetError("SIGNOFF_NETLIST is not set")
    check_core_pins(netlist_spice)

    netlist = synthesise(work, files["liberty"])
    flops = flop_count(netlist)
    if flops == 0:
        raise ResetError("the gate netlist has no flops")

    unknowns_rtl = count_unknowns(simulate("rtl", [RTL], work))
    unknowns_gates = count_unknowns(simulate("gates", [netlist, files["cells"], files["udp"]], work))

    print(f"gate_flops = {flops}")
    print(f"unknowns_rtl = {unknowns_rtl}")
    print(f"unknowns_gates = {unknowns_gates}")
    print(f"unknowns = {unknowns_rtl + unknowns_gates}")


if __name__ == "__main__":
    try:
        main()
    except (ResetError, OSError) as error:
        print(f"reset: {error}", file=sys.stderr)
        sys.exit(1)
