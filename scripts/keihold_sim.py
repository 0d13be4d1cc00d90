#!/usr/bin/env python3
"""Designer runs of the keihold channel at one corner: a plain cancellation, or one tester cycle."""

import argparse
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "keihold.limits.toml")
CONFIG = "signoff/keihold.toml"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def corners():
    with open(LIMITS, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle).get("corner", [])]


def spice_number(text):
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?v?\s*", text.lower())
    if not match:
        raise ValueError(f"'{text}' is not a number (examples: 25m, -0.005, 5e-3)")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def simulate(config, bench, corner):
    """Run one deck at one corner through signoff sim; return the run folder."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    name = os.path.splitext(os.path.basename(config))[0]
    folder = os.path.join(ROOT, "build", "signoff", f"{name}.sim.{bench}", "spec", bench, corner)
    log = os.path.join(folder, "run.log")
    if not os.path.isfile(os.path.join(folder, f"{bench}.dat")):
        sys.stdout.write(result.stdout + result.stderr)
        raise SystemExit(f"error: the {bench} simulation at {corner} wrote no waveform; see {log}")
    return folder, result.stdout


def run_channel(corner):
    folder, report = simulate(CONFIG, "channel", corner)
    figures = measure.channel(folder)
    print(f"corner {corner}, 10 mV source offset, schematic")
    print(f"residual offset     {figures['residual_signed_mv']:+.3f} mV (|limit| 5 mV)")
    print(f"cancellation time   {figures['cancel_us']:.2f} us (limit 50 us)")
    print(f"transimpedance      {figures['zt_db']:.2f} dBOhm at 100 kHz")
    print(f"hold supply current {figures['idd_hold_ma']:.3f} mA")


def run_tester(corner, tm, offset):
    template = os.path.join(ROOT, "benches", "tester.sp")
    folder = os.path.join(ROOT, "build", "tester")
    os.makedirs(folder, exist_ok=True)
    with open(template) as handle:
        deck = handle.read().replace("{tm*vdd}", "{vdd}" if tm else "0").replace("{offset/10k}", f"{offset / 10e3 if tm else 0:.6g}")
    with open(os.path.join(folder, "tester.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, "tester.toml"), "w") as handle:
        handle.write(f'include = "{CONFIG}"\n\n[[bench]]\nname = "tester"\ndeck = "build/tester/tester.sp"\n')
    run, _ = simulate("build/tester/tester.toml", "tester", corner)
    result = measure.tester(run)
    if result["tested"]:
        print(f"corner {corner}, tm = 1, forced offset {offset * 1e3:+.2f} mV, schematic")
        print(f"output step at the strobe {result['step_mv']:+.3f} mV")
        print(f"comparator input          {result['cmp_mv']:+.3f} mV")
        print(f"flag                      {result['flag']} ({'inside' if result['flag'] else 'outside'} the window)")
    else:
        print(f"corner {corner}, tm = 0, schematic")
        print("plain cancellation: no window test was made, and flag stays 0")
        print(f"residual offset           {result['residual_mv']:+.3f} mV")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["channel", "tester"])
    parser.add_argument("--corner", default="tt_1v20_27")
    parser.add_argument("--tm", default="0")
    parser.add_argument("--offset", default="25m")
    args = parser.parse_args()

    valid = corners()
    if args.corner not in valid:
        raise SystemExit(f"error: unknown corner '{args.corner}'. Valid corners: {', '.join(valid)}")
    if args.what == "channel":
        run_channel(args.corner)
        return
    if args.tm not in ("0", "1"):
        raise SystemExit(f"error: TM must be 0 or 1, not '{args.tm}'")
    try:
        offset = spice_number(args.offset)
    except ValueError as error:
        raise SystemExit(f"error: OFFSET {error}")
    run_tester(args.corner, args.tm == "1", offset)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        raise SystemExit(f"error: {error}")
