#!/usr/bin/env python3
"""Crossing-corner and mismatch sweeps of the keihold channel, each written as a table into doc/."""

import argparse
import concurrent.futures
import csv
import glob
import math
import os
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

CORNERS_CONFIG = "sweeps/corners.toml"
CONFIG = "signoff/keihold.toml"
CORNER_BENCHES = ("channel", "ac", "noise", "drift", "flag", "headroom", "stability", "swing", "psrr")
MISMATCH = (("tt_1v20_27", 64), ("ss_1v08_m40", 32), ("ff_1v32_85", 32))
FLAG_EXPECTED = {"p5mv": 1, "m5mv": 1, "p25mv": 0, "m25mv": 0}

# Figures of the corner table: (bench, figure, limit text, test of a miss)
CORNER_FIGURES = (
    ("channel", "zt_db", "78 to 82 dBOhm", lambda v: not 78 <= v <= 82),
    ("channel", "residual_mv", "at most 5 mV", lambda v: v > 5),
    ("channel", "cancel_us", "at most 50 us", lambda v: v > 50),
    ("channel", "hold_current_all_corners", "at most 0.9 mA", lambda v: v > 0.9),
    ("channel", "vcm_hold_step_mv", "", None),
    ("ac", "transimpedance", "78 to 82 dBOhm", lambda v: not 78 <= v <= 82),
    ("ac", "bandwidth", "2.0 to 3.2 MHz (stretch)", None),
    ("noise", "input_noise", "at most 3.0 pA/rtHz", lambda v: v > 3.0),
    ("noise", "noise_budget_total", "at most 2.7 pA/rtHz (budget)", lambda v: v > 2.7),
    ("noise", "noise_budget_gm", "at most 1.9 pA/rtHz (budget)", lambda v: v > 1.9),
    ("noise", "noise_budget_tia", "at most 0.9 pA/rtHz (budget)", lambda v: v > 0.9),
    ("drift", "drift_mv", "at most 1 mV", lambda v: v > 1),
    ("flag", "flag_p5mv", "1", lambda v: v != 1),
    ("flag", "flag_m5mv", "1", lambda v: v != 1),
    ("flag", "flag_p25mv", "0", lambda v: v != 0),
    ("flag", "flag_m25mv", "0", lambda v: v != 0),
    ("headroom", "headroom", "at least 50 mV", lambda v: v < 50),
    ("stability", "stability_tia", "at least 45 deg", lambda v: v < 45),
    ("stability", "stability_tia_cm", "at least 45 deg", lambda v: v < 45),
    ("stability", "tia_loop_gain", "at least 30 dB", lambda v: v < 30),
    ("stability", "tia_gain_dc", "at least 60 dB", lambda v: v < 60),
    ("stability", "pm_tia_wide", "at least 45 deg", lambda v: v < 45),
    ("stability", "pm_tia_narrow", "at least 45 deg", lambda v: v < 45),
    ("swing", "output_swing", "at least 0.4 V", lambda v: v < 0.4),
    ("psrr", "psrr_dm", "at least 60 dB", lambda v: v < 60),
    ("psrr", "psrr_cm", "at most 0 dB", lambda v: v > 0),
)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown"
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def simulate(command):
    started = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr, time.monotonic() - started


def run_all(commands, jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(simulate, commands))


def row_values(out):
    """Row name to value, from the values.csv of one signoff sim."""
    path = os.path.join(out, "spec", "values.csv")
    if not os.path.isfile(path):
        return {}
    with open(path) as handle:
        return {row["row"]: float(row["value"]) for row in csv.DictReader(handle)}


def waveform_figures(bench, folder):
    try:
        return getattr(measure, bench)(folder)
    except (measure.MeasureError, AttributeError):
        return {}


# CROSSING CORNERS
def crossing_corners():
    with open(os.path.join(ROOT, CORNERS_CONFIG), "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def corners(jobs):
    names = crossing_corners()
    plan = [(bench, corner, os.path.join("build", "sweeps", "corners", bench, corner))
            for bench in CORNER_BENCHES for corner in names]
    started = time.monotonic()
    results = run_all([["signoff", "sim", CORNERS_CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
                        "--out", out] for bench, corner, out in plan], jobs)
    wall = time.monotonic() - started
    figures = {}
    failed = []
    for (bench, corner, out), (code, text, _) in zip(plan, results):
        values = row_values(os.path.join(ROOT, out))
        # a row's own conditions name the folder (the drift row runs at 85 C: CORNER_temp_85)
        folders = glob.glob(os.path.join(ROOT, out, "spec", bench, corner + "*"))
        if len(folders) == 1:
            values.update(waveform_figures(bench, folders[0]))
        if not values:
            failed.append(f"{bench} at {corner} gave no figure (exit {code}, log in {out})")
        for name, value in values.items():
            figures[(bench, name, corner)] = value
    lines = [
        "Crossing corners",
        "================",
        "",
        f"Generated by ``scripts/sweeps.py corners`` (``make corners``) at commit {commit()}.",
        "The blocks are schematics with estimated wire loads, except the TIA op-amp, which is its extracted layout.",
        f"There is no mismatch. Each run is one ``signoff sim`` of ``{CORNERS_CONFIG}``, and the drift testbench",
        f"runs at 85 C as its row asks. Wall time {wall / 60:.1f} min with {jobs} runs at once. A miss is marked MISS.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Limit",
    ] + [f"     - {name}" for name in names]
    misses = []
    for bench, name, limit, missed in CORNER_FIGURES:
        lines.append(f"   * - {bench}.{name}")
        lines.append(f"     - {limit}")
        for corner in names:
            value = figures.get((bench, name, corner))
            if value is None:
                text = "no value"
                misses.append(f"{bench}.{name} at {corner}: no value")
            else:
                text = f"{value:.4g}"
                if missed and missed(value):
                    text += " MISS"
                    misses.append(f"{bench}.{name} at {corner}: {value:.4g} against {limit}")
            lines.append(f"     - {text}")
    lines += ["", "Misses", "------", ""]
    lines += [f"- {miss}" for miss in misses + failed] or ["None."]
    with open(os.path.join(ROOT, "doc", "corners.rst"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"doc/corners.rst: {len(misses)} misses, {len(failed)} runs without figures, {wall / 60:.1f} min")
    return 0


# MISMATCH
def statistics(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) if len(values) > 1 else 0.0
    return mean, sigma


def mismatch(jobs):
    import matplotlib  # noqa: F401  (the histogram needs it; fail before the hour of simulation, not after)
    started = time.monotonic()
    plan = [(corner, count, os.path.join("build", "sweeps", "mismatch", corner)) for corner, count in MISMATCH]
    results = [simulate(["signoff", "sim", CONFIG, "channel", "flag", "--corner", corner, "--samples", str(count),
                         "-j", str(jobs), "--out", out]) for corner, count, out in plan]
    wall = time.monotonic() - started
    lines = [
        "Mismatch",
        "========",
        "",
        f"Generated by ``scripts/sweeps.py mismatch`` (``make mismatch``) at commit {commit()}.",
        "The blocks are schematics with estimated wire loads, except the TIA op-amp, which is its extracted layout.",
        f"Each corner is one ``signoff sim`` of ``{CONFIG}`` with fixed-seed mismatch samples of the channel and",
        f"flag testbenches. Wall time {wall / 60:.1f} min on {jobs} cores. The comparator input is v(outp, outn) just",
        "before each strobe.",
        "",
    ]
    residuals = {}
    misses = []
    for (corner, count, out), (code, text, _) in zip(plan, results):
        signed = []
        flags = {name: [] for name in FLAG_EXPECTED}
        inputs = {name: [] for name in FLAG_EXPECTED}
        for sample in range(1, count + 1):
            channel = waveform_figures("channel", os.path.join(ROOT, out, "spec", "channel", f"{corner}_sample_{sample}"))
            flag = waveform_figures("flag", os.path.join(ROOT, out, "spec", "flag", f"{corner}_sample_{sample}"))
            if not channel:
                misses.append(f"{corner} sample {sample}: channel gave no figure")
            else:
                signed.append(channel["residual_signed_mv"])
                if channel["residual_mv"] > 5:
                    misses.append(f"{corner} sample {sample}: residual {channel['residual_signed_mv']:+.3f} mV")
            if not flag:
                misses.append(f"{corner} sample {sample}: flag gave no figure")
                continue
            for name, expected in FLAG_EXPECTED.items():
                flags[name].append(flag[f"flag_{name}"])
                inputs[name].append(flag[f"cmp_{name}"])
                if flag[f"flag_{name}"] != expected:
                    misses.append(f"{corner} sample {sample}: flag {flag[f'flag_{name}']} at {name}, "
                                  f"comparator input {flag[f'cmp_{name}']:+.3f} mV")
        residuals[corner] = signed
        lines += [f"{corner}, {count} samples", "-" * len(f"{corner}, {count} samples"), ""]
        if signed:
            mean, sigma = statistics(signed)
            worst = max(signed, key=abs)
            lines += [f"Residual offset: mean {mean:+.3f} mV, sigma {sigma:.3f} mV, worst {worst:+.3f} mV "
                      f"over {len(signed)} samples (limit 5 mV in magnitude).", ""]
        lines += [".. list-table::", "   :header-rows: 1", "", "   * - Forced offset", "     - Expected flag",
                  "     - Runs as expected", "     - Comparator input, least and greatest (mV)"]
        for name, expected in FLAG_EXPECTED.items():
            good = sum(1 for value in flags[name] if value == expected)
            span = (f"{min(inputs[name]):+.2f} to {max(inputs[name]):+.2f}" if inputs[name] else "no value")
            lines += [f"   * - {name}", f"     - {expected}", f"     - {good} of {len(flags[name])}", f"     - {span}"]
        lines.append("")
    lines += ["Misses", "------", ""] + ([f"- {miss}" for miss in misses] or ["None."])
    with open(os.path.join(ROOT, "doc", "mismatch.rst"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    histogram(residuals)
    print(f"doc/mismatch.rst: {len(misses)} misses, {wall / 60:.1f} min")
    return 0


def histogram(residuals):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    bins = [edge / 4 for edge in range(-24, 25)]
    for corner, values in residuals.items():
        if values:
            axes.hist(values, bins=bins, histtype="step", linewidth=1.5, label=f"{corner} ({len(values)})")
    axes.axvline(5, color="k", linestyle="--", linewidth=1)
    axes.axvline(-5, color="k", linestyle="--", linewidth=1)
    axes.set_xlabel("residual offset v(outp, outn) (mV)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "mismatch_residual.png"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=["corners", "mismatch"])
    parser.add_argument("-j", "--jobs", type=int, default=8)
    args = parser.parse_args()
    if args.jobs < 1:
        raise SystemExit("error: --jobs must be at least 1")
    return corners(args.jobs) if args.sweep == "corners" else mismatch(args.jobs)


if __name__ == "__main__":
    sys.exit(main())
