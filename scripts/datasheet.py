#!/usr/bin/env python3
"""Write doc/datasheet.md and its plots from the last whole signoff run of signoff/keihold.toml."""

import argparse
import csv
import datetime
import hashlib
import json
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

RUN = os.path.join(ROOT, "build", "signoff", "keihold")
CONFIG = os.path.join(ROOT, "signoff", "keihold.toml")
PENDING = os.path.join(ROOT, "signoff", "pending")
DOC = os.path.join(ROOT, "doc")
GDS = os.path.join(ROOT, "build", "gds", "tia_opamp.gds")
CORNERS = ("tt_1v20_27", "ss_1v08_m40", "ff_1v32_85")
FLAG_CASES = ("p5mv", "m5mv", "p25mv", "m25mv")
WINDOW_MV = 15.0   # the ladder's nominal thresholds at 80 dBOhm
# locked rows whose testbench holds a narrower condition than the row's words
BENCH_CONDITIONS = {"stability_tia": "500 Ohm source per side"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class DatasheetError(Exception):
    pass


# RUN FILES
def read_values(path):
    """Rows of spec/values.csv as (row, where, value, unit, netlist)."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no {path}: run `signoff run signoff/keihold.toml` whole first")
    entries = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: not a values table (header {reader.fieldnames})")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: row {line['row']} at {line['where']} has no number") from None
            entries.append((line["row"], line["where"], value, line["unit"], line.get("netlist", "")))
    if not entries:
        raise DatasheetError(f"{path}: no values")
    return entries


def read_figures(path):
    """Every 'name = number' line of a testbench log; the last one of a name wins."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no log {path}")
    figures = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def log_figure(folder, log, name):
    figures = read_figures(os.path.join(folder, log))
    if name not in figures:
        raise DatasheetError(f"{os.path.join(folder, log)} has no figure {name}")
    return figures[name]


def read_curve(path, names):
    """Columns of an AC or noise curve that a testbench wrote with wrdata."""
    try:
        return measure.load(path, names, scale="frequency")
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None


def read_report(run):
    path = os.path.join(run, "report.json")
    if not os.path.isfile(path):
        raise DatasheetError(f"no {path}: run `signoff run signoff/keihold.toml` whole first")
    with open(path) as handle:
        report = json.load(handle)
    if report.get("verdict") in (None, "PARTIAL"):
        raise DatasheetError(f"{path}: verdict {report.get('verdict')}, not a whole run")
    return report


def same_gds(report, path=GDS):
    """True when the GDS on disk is the one the run extracted."""
    digest = report.get("inputs", {}).get(os.path.relpath(path, ROOT))
    if digest is None:
        raise DatasheetError(f"the run read no {os.path.relpath(path, ROOT)}")
    if not os.path.isfile(path):
        raise DatasheetError(f"no {path}: make gds draws it")
    with open(path, "rb") as handle:
        return hashlib.sha256(handle.read()).hexdigest() == digest


def run_source(report, root=ROOT):
    """The commit whose files the run read, or the files that differ from HEAD."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode != 0:
        raise DatasheetError("not a git checkout, so the run cannot be tied to a commit")
    differ = []
    for path, digest in sorted(report.get("inputs", {}).items()):
        if path.startswith("build/"):
            continue
        shown = subprocess.run(["git", "show", f"HEAD:{path}"], cwd=root, capture_output=True)
        if shown.returncode != 0 or hashlib.sha256(shown.stdout).hexdigest() != digest:
            differ.append(path)
    return head.stdout.strip(), differ


# ROWS
def load_rows(config=CONFIG):
    """Every [[spec]] row of the configuration and the files it includes, in order."""
    rows = []

    def walk(path):
        if not os.path.isfile(path):
            raise DatasheetError(f"no configuration {path}")
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        if "include" in data:
            walk(os.path.join(ROOT, data["include"]))
        rows.extend(data.get("spec", []))

    walk(config)
    return rows


def worst(values, low=None, high=None):
    """The (value, where) with the least margin to the row's bounds."""
    if not values:
        raise DatasheetError("no values to pick a worst from")
    if low is None and high is None:
        raise DatasheetError("a row with neither bound")

    def margin(entry):
        value = entry[0]
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins)

    return min(values, key=margin)


def meets(value, low=None, high=None):
    return (low is None or value >= low) and (high is None or value <= high)


def pending_rows(path=PENDING):
    if not os.path.isfile(path):
        raise DatasheetError(f"no {path}")
    keys = {}
    with open(path) as handle:
        for line in handle:
            words = line.split(None, 1)
            if words and not line.startswith("#"):
                keys[words[0]] = words[1].strip() if len(words) > 1 else ""
    return keys


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def conditions_text(row, corners):
    extra = BENCH_CONDITIONS.get(row["name"])
    about = f"{row['about']}, {extra}" if extra else row["about"]
    return f"{about}; {corner_text(row, corners)}"


def corner_text(row, corners):
    names = row.get("corners", corners)
    text = "every corner" if set(names) == set(corners) else ", ".join(names)
    if row.get("samples"):
        text += f", {row['samples']} mismatch samples a corner"
    return text


# PLOTS
def plot_setup():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9})
    return plt


def save(figure, name):
    path = os.path.join(DOC, name)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    return name


def plot_zt(plt, spec):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        curve = read_curve(os.path.join(spec, "ac", corner, "ac.dat"), ["frequency", "zt", "zin"])
        axes.semilogx(curve["frequency"], curve["zt"], label=corner)
    axes.axhline(80, color="k", linewidth=0.6, linestyle=":")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("v(outp, outn) / i_in (dBOhm)")
    axes.set_ylim(50, 85)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    return save(figure, "datasheet_zt.png")


def plot_noise(plt, spec):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        curve = read_curve(os.path.join(spec, "noise", corner, "noise.dat"), ["frequency", "in_curve"])
        axes.loglog(curve["frequency"], curve["in_curve"], label=corner)
    axes.axhline(3.0, color="k", linewidth=0.8, linestyle="--")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise current (pA/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    return save(figure, "datasheet_noise.png")


def plot_cancellation(plt, spec):
    figure, (full, zoom) = plt.subplots(1, 2, figsize=(7.5, 3.2))
    for corner in CORNERS:
        wave = measure.load(os.path.join(spec, "channel", corner, "channel.dat"), ["vd", "loop", "supply"])
        t, vd = wave["time"] * 1e6, wave["vd"] * 1e3
        closing = measure.edge_time(wave["time"], wave["loop"], wave["supply"][0] / 2) * 1e6
        keep = t < closing + 56
        full.plot(t[keep] - closing, vd[keep], label=corner)
        zoom.plot(t[keep] - closing, vd[keep], label=corner)
    for axes in (full, zoom):
        axes.axhline(5, color="k", linewidth=0.6, linestyle="--")
        axes.axhline(-5, color="k", linewidth=0.6, linestyle="--")
        axes.set_xlabel("time from loop closing (us)")
        axes.grid(True, linewidth=0.3)
    full.set_ylabel("v(outp, outn) (mV)")
    zoom.set_ylim(-10, 10)
    full.legend(fontsize=7)
    return save(figure, "datasheet_cancellation.png")


def plot_residual(plt, spec, entries):
    figure, axes = plt.subplots(figsize=(6, 3.0))
    for index, corner in enumerate(CORNERS):
        signed = []
        for row, where, _, _, _ in entries:
            if row == "residual_offset" and where.startswith(corner + " sample "):
                folder = os.path.join(spec, "channel", where.replace(" ", "_"))
                signed.append(log_figure(folder, "post.log", "residual_signed_mv"))
        if not signed:
            raise DatasheetError(f"no residual samples at {corner}")
        axes.plot(signed, [index] * len(signed), "o", label=f"{corner} ({len(signed)})")
    axes.axvline(5, color="k", linestyle="--", linewidth=1)
    axes.axvline(-5, color="k", linestyle="--", linewidth=1)
    axes.set_yticks(range(len(CORNERS)), CORNERS)
    axes.set_ylim(-0.7, len(CORNERS) - 0.3)
    axes.set_xlabel("residual offset v(outp, outn) (mV)")
    axes.grid(True, axis="x", linewidth=0.3)
    return save(figure, "datasheet_residual.png")


def plot_flag(plt, spec):
    figure, axes = plt.subplots(figsize=(6, 3.0))
    folders = sorted(os.listdir(os.path.join(spec, "flag")))
    for index, case in enumerate(FLAG_CASES):
        values = [log_figure(os.path.join(spec, "flag", folder), "post.log", f"cmp_{case}") for folder in folders]
        axes.plot(values, [index] * len(values), "o", alpha=0.6)
    for edge in (-WINDOW_MV, WINDOW_MV):
        axes.axvline(edge, color="k", linestyle="--", linewidth=1)
    axes.set_yticks(range(len(FLAG_CASES)), [f"OFFSET {case[0].replace('p', '+').replace('m', '-')}{case[1:-2]} mV"
                                             for case in FLAG_CASES])
    axes.set_xlabel("comparator input v(outp, outn) before the strobe (mV)")
    axes.grid(True, axis="x", linewidth=0.3)
    return save(figure, "datasheet_flag.png"), len(folders)


# DOCUMENT
def origin(row):
    bench = row["figure"].split(".")[0]
    if bench in ("model", "iip3"):
        return "model" if bench == "iip3" else "model against transistors"
    if bench in ("seq", "reset", "flow"):
        return "logic"
    return "transistors"


def results_table(rows, entries, pending, corners):
    lines = ["| Row | Conditions | Limit | Worst | At | From | Status |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        values = [(value, where) for name, where, value, _, _ in entries if name == row["name"]]
        key = f"keihold:spec:{row['name']}"
        if not values:
            status = "not measured" + (" (open item)" if key in pending else "")
            lines.append(f"| {row['name']} | {conditions_text(row, corners)} | {limit_text(row)} | "
                         f"| | {origin(row)} | {status} |")
            continue
        value, where = worst(values, row.get("min"), row.get("max"))
        if len(values) > 1 and all(entry[0] == value for entry in values):
            where = f"all {len(values)} runs"
        if meets(value, row.get("min"), row.get("max")):
            status = "met"
        elif row.get("stretch"):
            status = "unmet (stretch, gates nothing)"
        elif row.get("out_of_reach"):
            status = "unmet, out of reach after three recorded attempts"
        else:
            status = "unmet"
        unit = f" {row['unit']}" if row.get("unit") else ""
        lines.append(f"| {row['name']} | {conditions_text(row, corners)} | {limit_text(row)} | "
                     f"{value:.4g}{unit} | {where} | {origin(row)} | {status} |")
    return lines


def vcm_table(spec):
    lines = ["| Corner | Output VCM (mV) | Input VCM (mV) |", "|---|---|---|"]
    for corner in CORNERS:
        folder = os.path.join(spec, "ac", corner)
        lines.append(f"| {corner} | {log_figure(folder, 'run.log', 'vcm_out_mv'):.0f} | "
                     f"{log_figure(folder, 'run.log', 'vcm_in_mv'):.0f} |")
    return lines


def write(run, out):
    report = read_report(run)
    spec = os.path.join(run, "spec")
    entries = read_values(os.path.join(spec, "values.csv"))
    rows = load_rows()
    pending = pending_rows()
    commit, differ = run_source(report)
    finished = datetime.datetime.fromtimestamp(os.path.getmtime(os.path.join(run, "report.json")),
                                               datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    source = f"commit {commit}" if not differ else \
        f"commit {commit} except {', '.join(differ)}, which the run read in another version"
    cells = open(os.path.join(spec, "ac", CORNERS[0], "cells.spice")).read()
    if "tia_opamp, extracted by Magic" not in cells:
        raise DatasheetError("the run did not simulate the extracted TIA op-amp")
    netlist = ("with the TIA op-amp as Magic extracts it from its drawn layout (capacitance only) and "
               "every other block as its schematic with estimated wire loads")
    seq_folder = os.path.join(spec, "seq", CORNERS[0])
    run_us = log_figure(seq_folder, "command.log", "run_us")
    run_tm_us = log_figure(seq_folder, "command.log", "run_tm_us")

    if not same_gds(report):
        raise DatasheetError("build/gds/tia_opamp.gds is not the layout that the run extracted")

    plt = plot_setup()
    os.makedirs(DOC, exist_ok=True)
    zt_png = plot_zt(plt, spec)
    noise_png = plot_noise(plt, spec)
    cancel_png = plot_cancellation(plt, spec)
    residual_png = plot_residual(plt, spec, entries)
    flag_png, flag_runs = plot_flag(plt, spec)

    corners = list(CORNERS)
    text = TEMPLATE.format(
        run=f"the whole `signoff run signoff/keihold.toml` that finished at {finished} on the sources of {source}, "
            f"verdict SIGNOFF {report['verdict']}",
        netlist=netlist,
        results="\n".join(results_table(rows, entries, pending, corners)),
        vcm="\n".join(vcm_table(spec)),
        run_us=run_us, run_tm_us=run_tm_us,
        zt_png=zt_png, noise_png=noise_png, cancel_png=cancel_png, residual_png=residual_png, flag_png=flag_png,
        flag_runs=flag_runs,
        pending="\n".join(f"- `{key}`: {reason}" for key, reason in pending.items()),
    )
    with open(out, "w") as handle:
        handle.write(text)
    print(f"{os.path.relpath(out, ROOT)}: from the run at {finished}, {source}")


TEMPLATE = """# keihold datasheet

Generated by `scripts/datasheet.py` (`make datasheet`) from {run}. Do not edit it by hand. Every figure below comes
from that run. Unless a row or a plot says otherwise, it is a transistor-level result, {netlist}.

keihold is a baseband transimpedance amplifier for a direct-conversion LTE/WCDMA receiver in IHP SG13G2. It turns
the mixer's differential output current into voltage at 10 kOhm (80 dBOhm) and is inverting: a current into inp
lowers v(outp, outn). A sample-and-hold loop cancels the input DC offset after each local-oscillator change, and in
hold the correction is a fixed current, so the signal path has no high-pass corner.

## Pins

The subcircuit `keihold` in `cells/keihold.sp` has its pins in this order.

| Pin | Direction | Requirement |
|---|---|---|
| inp, inn | analog in | signal current, virtual ground at the input VCM below |
| outp, outn | analog out | differential output at the output VCM below, loaded in every testbench by 20 kOhm across the outputs and 1 pF from each output to ground |
| ibias | analog in | 10 uA into the pin from a current source to vdd |
| clk | digital in | 2 MHz |
| rst_n | digital in | asynchronous, low forces IDLE with every output low |
| start | digital in | a rising edge, high for at least two clock periods, runs one cancellation; a start while busy restarts it |
| tm | digital in | high with start adds the window test; stable from the rise of start until busy rises |
| flag | digital out | 1 when the output was inside the window at the strobe; valid when busy falls, cleared when a run begins |
| busy | digital out | high while a run is in progress |
| vdd, vss | supply | 1.08 V to 1.32 V, -40 C to 85 C |

Logic inputs are read at 0.45 vdd and 0.55 vdd, and logic outputs swing from 0 to vdd. The sequencer is the
SystemVerilog of `rtl/`, built by `make rtl` into a Verilator library that `cells/keihold.sp` loads through d_cosim
from `$ROOT/build/cosim/keihold_cosim.so`. An instance needs the kit's models, both cell files and `ROOT`:

```
.param vdd=1.2
.include cells/keihold_core.sp
.include cells/keihold.sp
iref vdd ibias 10u
xch inp inn outp outn ibias clk rst_n start tm flag busy vdd 0 keihold
```

`keihold_core` in `cells/keihold_core.sp` is the analog channel alone, with the sequencer's pins (int_en, int_rst,
loop, cmp_en, strobe, hi, lo) and the held nodes (hp, hn) brought out.

## Operation

The sequencer acts on start at the third clock edge after it rises (two synchroniser flops, then the state
register). The integrator wakes for 8 cycles with its inputs and outputs
held at vcm, which leaves the correction on the hold capacitors as it was, the loop is closed for 96 cycles (48 us),
and the switch opens 2 cycles before the integrator is powered down. With tm the window comparator is enabled for 8 cycles and
strobed once, and flag is registered. From the start edge to busy falling a run took {run_us:.1f} us without tm and
{run_tm_us:.1f} us with it (the sequencer testbench, Verilog-A model with the RTL through d_cosim).

The correction range is +-15 uA of differential input current, about 1.5 times the 10 uA that a 10 mV source offset
drives through 500 Ohm per side. An offset beyond the range leaves the held correction at the end of its travel. The
next cancellation of an offset of the same sign can then fail to settle within the 48 us loop (it failed at
ff_1v32_85 in a run of the whole channel outside the testbenches), and a second start completes it. No testbench
starts from a correction beyond the range.

The window comparator's thresholds are +-15 mV times Zt/10 kOhm at the output, because its ladder copies the rppd
unit of Rf. The tester's OFFSET forces OFFSET/10 kOhm of differential input current 1 us after the switch opens,
which is OFFSET at the output at 80 dBOhm, so a forced 5 mV passes and a forced 25 mV fails at every rppd corner.

The common mode in hold, from the ac testbench of the same run:

{vcm}

## Results

Worst over the corners tt_1v20_27, ss_1v08_m40 and ff_1v32_85, with the fixed-seed mismatch samples where a row has
them. Open rows are on the open-items list below.

{results}

Conditions of the rows:

- The channel, drift and flag testbenches drive a floating source with a 10 mV offset through 500 Ohm and 2 pF per
  side. The transimpedance is the output over the current that enters inp through the 500 Ohm.
- The residual is the mean of v(outp, outn) over 2 us, 3 us after the switch opens. The cancellation time runs from
  the switch closing to the last crossing of +-5 mV before it opens.
- The noise row's source is 2 pF per side alone, so the op-amp's noise gain is that of Cf and the source
  capacitance. With 500 Ohm per side, as in the channel, the op-amp's noise gain would be 11 at low frequency.
  The figure is a .noise estimate in the held state, because ngspice has no periodic noise analysis.
- The ac and noise testbenches make the held state by an operating point with the loop closed, then tie
  the hold nodes to the voltages found through 10 MOhm testbench resistors.
- The hold current is the mean supply current over 4 us of hold in the channel transient.
- The psrr testbench holds no correction. Its source has no offset, and the held nodes sit at vcm. With a held
  correction, such as the 10 uA of the 10 mV source, the differential rejection is far lower and falls as the
  correction grows. It is not given here.
- The stability testbench measures the TIA's differential margin on the core in LOOP, with the channel's source of
  500 Ohm and 2 pF per side. With the 2 pF source alone, the noise row's source and that of a current-output mixer,
  the margin of the default mode is much smaller. It is not given here.

## Curves

Transimpedance from the source's Norton current against frequency, loop held (ac testbench):

![transimpedance]({zt_png})

Input-referred noise current against frequency, loop held, 2 pF source (noise testbench, .noise estimate):

![noise]({noise_png})

Cancellation transient, v(outp, outn) from the loop closing (channel testbench, 10 mV source offset):

![cancellation]({cancel_png})

Residual offset of each mismatch sample (channel testbench). The 128-sample sweep of `make mismatch` is in the
Mismatch notes, with its own histogram and the commit that made it.

![residual]({residual_png})

Comparator input just before the strobe for each forced offset, in all {flag_runs} flag runs (the nominal window of
+-15 mV is dashed):

![flag margins]({flag_png})

The TIA op-amp as drawn, pictured by `make datasheet` from the GDS that the run extracted (its DRC and LVS are
judged by `make layout` and by the sign-off of `signoff/tia_opamp.toml`):

![TIA op-amp layout](tia_opamp_layout.png)

## Not built

The bandwidth modes (a 5-bit Cf array) and the layout of every block but the TIA op-amp are not built. Items open at
this run, from the open-items list:

{pending}
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=RUN, help="folder of the whole signoff run")
    parser.add_argument("--out", default=os.path.join(DOC, "datasheet.md"))
    args = parser.parse_args()
    try:
        write(args.run, args.out)
    except (DatasheetError, measure.MeasureError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
