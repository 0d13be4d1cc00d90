#!/usr/bin/env python3
"""Balance of the TIA op-amp's wiring capacitance between its two sides, from an extracted netlist."""

import argparse
import re
import sys

PAIRS = (("inp", "inn"), ("x1p", "x1n"), ("outp", "outn"), ("pgp", "pgn"))
SIDE_P = ("inp", "x1p", "outp", "pgp", "zp", "zcp")
SIDE_N = ("inn", "x1n", "outn", "pgn", "zn", "zcn")
SHARED = ("x1cm", "cms", "vcm", "pcm", "na", "lrep")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


# NETLIST
def farads(text):
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)([fpnum]?)f?", text.lower())
    if not match:
        raise NetlistError(f"cannot read the capacitance {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def capacitors(text):
    """Every two-terminal capacitor as (net, net, farads)."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    found = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise NetlistError(f"capacitor line too short: {line!r}")
        found.append((words[1].lower(), words[2].lower(), farads(words[3])))
    if not found:
        raise NetlistError("no capacitors in the netlist")
    return found


# BALANCE
def balance(found):
    """Each pair's total capacitance and each shared net's coupling to either side, in fF."""
    totals, coupling = {}, {}
    for first, second, value in found:
        if first == second:
            continue
        totals[first] = totals.get(first, 0.0) + value
        totals[second] = totals.get(second, 0.0) + value
        key = frozenset((first, second))
        coupling[key] = coupling.get(key, 0.0) + value
    missing = [net for net in (*SIDE_P, *SIDE_N, *SHARED) if net not in totals]
    if missing:
        raise NetlistError(f"no capacitance on {', '.join(missing)}")
    pairs = []
    for p, n in PAIRS:
        low, high = sorted((totals[p], totals[n]))
        pairs.append((p, n, totals[p] * 1e15, totals[n] * 1e15, 100 * (high - low) / low))
    shared = []
    for net in SHARED:
        to_p = sum(coupling.get(frozenset((net, side)), 0.0) for side in SIDE_P) * 1e15
        to_n = sum(coupling.get(frozenset((net, side)), 0.0) for side in SIDE_N) * 1e15
        shared.append((net, to_p, to_n, abs(to_p - to_n)))
    return pairs, shared


def worst(rows, column):
    return max(rows, key=lambda row: row[column])


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            pairs, shared = balance(capacitors(handle.read()))
    except (OSError, NetlistError) as error:
        print(f"net_caps: {error}", file=sys.stderr)
        return 1
    print(f"{'pair':12} {'p fF':>9} {'n fF':>9} {'apart %':>8}")
    for p, n, cp, cn, apart in pairs:
        print(f"{p + '/' + n:12} {cp:9.1f} {cn:9.1f} {apart:8.2f}")
    print(f"\n{'shared':12} {'to p fF':>9} {'to n fF':>9} {'apart fF':>8}")
    for net, to_p, to_n, apart in shared:
        print(f"{net:12} {to_p:9.2f} {to_n:9.2f} {apart:8.2f}")
    pair = worst(pairs, 4)
    net = worst(shared, 3)
    print(f"\nworst pair {pair[0]}/{pair[1]} {pair[4]:.2f} %, worst shared net {net[0]} {net[3]:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
