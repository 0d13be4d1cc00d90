#!/usr/bin/env python3

import json
import math
import os
import re
import subprocess
import sys

import reset

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
DESIGN = "keihold_seq"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"
OUTPUTS = ("int_en", "int_rst", "loop", "cmp_en", "strobe", "flag", "busy")

ROUTE_ERRORS = "detailedroute__route__drc_errors"
SETUP_SLACK = "finish__timing__setup__ws"
HOLD_SLACK = "finish__timing__hold__ws"

LIBERTY_TOKEN = re.compile(r'(\w+)\s*\(([^()]*)\)\s*\{|(\})|(\w+)\s*:\s*("(?:[^"\\]|\\.)*"|[^;{}]*?)\s*;')
PIN_NET = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
INSTANCE = re.compile(r"(\S+)\s+(\S+)\s*\((.*)\)", re.S)


class FlowError(Exception):
    pass


# METRICS
def read_metric(path, key):
    """One number from an ORFS metrics file."""
    try:
        with open(path) as text:
            metrics = json.load(text)
    except FileNotFoundError:
        raise FlowError(f"no report {path}")
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable report {path}: {error}")
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"no {key} in {path}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{key} in {path} is {value!r}, not a number")
    return value


# LIBERTY
def liberty_cells(text):
    """For each cell: its output pins with their functions, its input pins, and whether it holds an ff group."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")
    cells = {}
    stack = []
    for match in LIBERTY_TOKEN.finditer(text):
        group, argument, close, attribute, value = match.groups()
        if group:
            stack.append((group, argument.strip().strip('"')))
            if group == "cell":
                cells[stack[-1][1]] = {"outputs": {}, "inputs": [], "flop": False}
            elif group == "ff" and len(stack) >= 2 and stack[-2][0] == "cell":
                cells[stack[-2][1]]["flop"] = True
        elif close:
            if not stack:
                raise FlowError("unbalanced braces in the Liberty")
            stack.pop()
        elif len(stack) >= 2 and stack[-1][0] == "pin" and stack[-2][0] == "cell":
            cell = cells[stack[-2][1]]
            pin = stack[-1][1]
            value = value.strip().strip('"')
            if attribute == "direction" and value == "input":
                cell["inputs"].append(pin)
            elif attribute == "direction" and value == "output":
                cell["outputs"].setdefault(pin, "")
            elif attribute == "function":
                cell["outputs"][pin] = value
    if stack:
        raise FlowError("unbalanced braces in the Liberty")
    if not cells:
        raise FlowError("no cells in the Liberty")
    return cells


def is_buffer(cell):
    if len(cell["outputs"]) != 1 or len(cell["inputs"]) != 1:
        return False
    function = next(iter(cell["outputs"].values()))
    return re.sub(r"[\s()]", "", function) == cell["inputs"][0]


# NETLIST
def netlist_drivers(text, cells):
    """Driver (instance, cell) of every net, with assign statements followed, and the module's output ports."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    module = re.search(r"\bmodule\s+\S+\s*\(.*?\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not module:
        raise FlowError("no module in the netlist")
    drivers = {}
    aliases = {}
    ports = set()
    inputs = {}
    for statement in module.group(1).split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        words = statement.split()
        if words[0] in ("input", "output", "inout", "wire"):
            if words[0] == "output":
                ports.update(words[-1].split(","))
            continue
        if words[0] == "assign":
            target, _, source = statement[len("assign"):].partition("=")
            if not source:
                raise FlowError(f"unreadable assign {statement!r}")
            aliases[target.strip()] = source.strip()
            continue
        match = INSTANCE.fullmatch(statement)
        if not match or match.group(1) not in cells:
            raise FlowError(f"unreadable netlist statement {statement[:80]!r}")
        cell_name, instance, connections = match.groups()
        cell = cells[cell_name]
        pins = dict(PIN_NET.findall(connections))
        inputs[instance] = {pin: net for pin, net in pins.items() if pin in cell["inputs"]}
        for pin, net in pins.items():
            if pin in cell["outputs"] and net:
                drivers[net] = (instance, cell_name)
    return drivers, aliases, ports, inputs


def driver_of(net, drivers, aliases):
    seen = set()
    while net not in drivers and net in aliases and net not in seen:
        seen.add(net)
        net = aliases[net]
    return drivers.get(net)


def unregistered_outputs(text, cells, outputs=OUTPUTS):
    """Outputs not driven by a flop, either directly or through one buffer (the flow buffers every port)."""
    drivers, aliases, ports, inputs = netlist_drivers(text, cells)
    missing = [name for name in outputs if name not in ports]
    if missing:
        raise FlowError(f"no output port {', '.join(missing)} in the netlist")
    count = 0
    for name in outputs:
        driver = driver_of(name, drivers, aliases)
        if driver and is_buffer(cells[driver[1]]):
            buffered = inputs[driver[0]]
            driver = driver_of(next(iter(buffered.values())), drivers, aliases) if buffered else None
        if not driver or not cells[driver[1]]["flop"]:
            count += 1
    return count


# FLOW
def run_flow(work, flow_home, log_path):
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"FLOW_VARIANT={VARIANT}", "NUM_CORES=2"]
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        with open(log_path) as log:
            tail = log.read()[-3000:]
        raise FlowError(f"the flow exited with {result.returncode}, see {log_path}:\n{tail}")


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work or not os.path.isdir(work):
        raise FlowError("SIGNOFF_DIR is not set to a folder")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not name the OpenROAD flow")
    netlist_spice = os.environ.get("SIGNOFF_NETLIST")
    if not netlist_spice:
        raise FlowError("SIGNOFF_NETLIST is not set")
    try:
        reset.check_core_pins(netlist_spice)
    except reset.ResetError as error:
        raise FlowError(str(error))

    log_path = os.path.join(os.path.abspath(work), "flow.log")
    work = os.path.join(os.path.abspath(work), "orfs")
    run_flow(work, flow_home, log_path)

    logs = os.path.join(work, "logs", PLATFORM, DESIGN, VARIANT)
    route_violations = read_metric(os.path.join(logs, "5_2_route.json"), ROUTE_ERRORS)
    setup_slack = read_metric(os.path.join(logs, "6_report.json"), SETUP_SLACK)
    hold_slack = read_metric(os.path.join(logs, "6_report.json"), HOLD_SLACK)

    liberty = os.path.join(flow_home, "platforms", PLATFORM, "lib", "sg13g2_stdcell_slow_1p08V_125C.lib")
    netlist = os.path.join(work, "results", PLATFORM, DESIGN, VARIANT, "6_final.v")
    for path in (liberty, netlist):
        if not os.path.isfile(path):
            raise FlowError(f"{path} is missing")
    with open(liberty) as text:
        cells = liberty_cells(text.read())
    with open(netlist) as text:
        unregistered = unregistered_outputs(text.read(), cells)

    print(f"route_violations = {route_violations:g}")
    print(f"setup_slack_ns = {setup_slack:.4f}")
    print(f"hold_slack_ns = {hold_slack:.4f}")
    print(f"unregistered_outputs = {unregistered}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
