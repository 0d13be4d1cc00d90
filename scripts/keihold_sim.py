#!/usr/bin/env python3
"""Designer runs of the keihold channel at one corner: a plain cancellation, or one tester cycle."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "keihold.limits.toml")
CONFIG = "signoff/keihold.toml"
RUNS = os.path.join(ROOT, "build", "runs")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

# The window is about +-15 mV at the output. A forced offset far beyond it tells nothing more, and past about
# 100 mV the TIA leaves its linear range, so such a value is refused rather than run.
OFFSET_LIMIT_V = 0.1


def corners():
    with open(LIMITS, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle).get("corner", [])]


def spice_number(text):
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?v?\s*", text.lower())
    if not match:
        raise ValueError(f"'{text}' is not a number (examples: 25m, -0.005, 5e-3)")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def run_folder(what):
    """A folder of its own for each call, so that two runs at once never share a deck or a result."""
    os.makedirs(RUNS, exist_ok=True)
    return tempfile.mkdtemp(prefix=f"{what}-", dir=RUNS)


def simulate(config, bench, corner, folder):
    """Run one deck at one corner through signoff sim into folder; return the run's own folder."""
    out = os.path.join(folder, "signoff")
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", out]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    run = os.path.join(out, "spec", bench, corner)
    if result.returncode != 0:
        sys.stdout.write(result.stdout + result.stderr)
        raise SystemExit(f"error: signoff sim of {bench} at {corner} exited with {result.returncode}; see {run}")
    if not os.path.isfile(os.path.join(run, f"{bench}.dat")):
        sys.stdout.write(result.stdout + result.stderr)
        raise SystemExit(f"error: the {bench} simulation at {corner} wrote no waveform; see {run}/run.log")
    return run


def run_channel(corner):
    run = simulate(CONFIG, "channel", corner, run_folder("channel"))
    figures = measure.channel(run)
    print(f"corner {corner}, 10 mV source offset, schematic, run {run}")
    print(f"residual offset     {figures['residual_signed_mv']:+.3f} mV (|limit| 5 mV)")
    print(f"cancellation time   {figures['cancel_us']:.2f} us (limit 50 us)")
    print(f"transimpedance      {figures['zt_db']:.2f} dBOhm at 100 kHz")
    print(f"hold supply current {figures['idd_hold_ma']:.3f} mA")


def tester_deck(tm, offset):
    with open(os.path.join(ROOT, "benches", "tester.sp")) as handle:
        deck = handle.read()
    current = offset / 10e3 if tm else 0.0
    return deck.replace("{tm*vdd}", "{vdd}" if tm else "0").replace("{offset/10k}", f"{current:.6g}")


def run_tester(corner, tm, offset):
    folder = run_folder("tester")
    with open(os.path.join(folder, "tester.sp"), "w") as handle:
        handle.write(tester_deck(tm, offset))
    deck = os.path.relpath(os.path.join(folder, "tester.sp"), ROOT)
    config = os.path.join(folder, "tester.toml")
    with open(config, "w") as handle:
        handle.write(f'include = "{CONFIG}"\n\n[[bench]]\nname = "tester"\ndeck = "{deck}"\n')
    run = simulate(os.path.relpath(config, ROOT), "tester", corner, folder)
    result = measure.tester(run)
    if result["tested"]:
        print(f"corner {corner}, tm = 1, forced offset {offset * 1e3:+.2f} mV, schematic, run {run}")
        print(f"output step at the strobe {result['step_mv']:+.3f} mV")
        print(f"comparator input          {result['cmp_mv']:+.3f} mV")
        print(f"flag                      {result['flag']} ({'inside' if result['flag'] else 'outside'} the window)")
    else:
        print(f"corner {corner}, tm = 0, schematic, run {run}")
        print("plain cancellation: no window test was made, and flag stays 0")
        print(f"residual offset           {result['residual_mv']:+.3f} mV")


def parse(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["channel", "tester"])
    parser.add_argument("--corner", default="tt_1v20_27")
    parser.add_argument("--tm", default="0")
    parser.add_argument("--offset", default="25m")
    args = parser.parse_args(argv)

    valid = corners()
    if args.corner not in valid:
        raise SystemExit(f"error: unknown corner '{args.corner}'. Valid corners: {', '.join(valid)}")
    if args.tm not in ("0", "1"):
        raise SystemExit(f"error: TM must be 0 or 1, not '{args.tm}'")
    try:
        args.offset = spice_number(args.offset)
    except ValueError as error:
        raise SystemExit(f"error: OFFSET {error}")
    if abs(args.offset) > OFFSET_LIMIT_V:
        raise SystemExit(f"error: OFFSET {args.offset * 1e3:g} mV is beyond what the window test can mean; give a "
                         f"value within +-{OFFSET_LIMIT_V * 1e3:g} mV (the window is about +-15 mV)")
    return args


def main(argv=None):
    args = parse(argv)
    try:
        if args.what == "channel":
            run_channel(args.corner)
        else:
            run_tester(args.corner, args.tm == "1", args.offset)
    except measure.MeasureError as error:
        raise SystemExit(f"error: {error}")


if __name__ == "__main__":
    main()
