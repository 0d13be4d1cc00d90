#!/usr/bin/env python3
"""Self-checking testbench of the keihold sequencer, run in ngspice through d_cosim around the channel model."""

import glob
import os
import sys
from collections import namedtuple

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import keihold_fit  # noqa: E402
import measure  # noqa: E402

DECK = os.path.join(ROOT, "benches", "seq.sp")
COSIM = os.path.join(ROOT, "build", "cosim", "keihold_cosim.so")
OSDI = os.path.join(ROOT, "build", "model", "keihold.osdi")
RTL = os.path.join(ROOT, "rtl", "*.sv")
MODEL_SOURCE = os.path.join(ROOT, "model", "keihold.va")

CLOCK_S = 0.5e-6
SAMPLE_S = 150e-9      # outputs are read this long after each rising clock edge
EDGE_S = 20e-9         # allowed offset of an output edge from the clock edge or reset that makes it
RESET_READ_S = 30e-9   # outputs must be low this long after rst_n falls
WINDOW_V = 15e-3
SYNC_EDGES = 3         # two synchroniser flops, then the state register
END_S = 772e-6         # the deck's transient must reach this

LENGTHS = {"WAKE": 8, "LOOP": 96, "RELEASE": 2, "TEST": 8, "STROBE": 1, "DONE": 1}
SEQUENCE = ("WAKE", "LOOP", "RELEASE", "TEST", "STROBE", "DONE")
OUTPUTS = ("int_en", "int_rst", "loop", "cmp_en", "strobe", "busy")
DECODE = {
    (0, 0, 0, 0, 0, 0): "IDLE",
    (1, 1, 0, 0, 0, 1): "WAKE",
    (1, 0, 1, 0, 0, 1): "LOOP",
    (1, 0, 0, 0, 0, 1): "RELEASE",
    (0, 0, 0, 1, 0, 1): "TEST",
    (0, 0, 0, 1, 1, 1): "STROBE",
    (0, 0, 0, 0, 0, 1): "DONE",
}
COLUMNS = ("clk", "rst_n", "start", "tm", "hi", "lo") + OUTPUTS + ("flag", "vd")

# STIMULUS
# The events of benches/seq.sp in time order. A restart is a start while busy in the named state, and a reset is
# rst_n asserted in it.
Event = namedtuple("Event", "kind tm offset state figure", defaults=(0, None, None, None))
EVENTS = (
    Event("start", 1, 5e-3, figure="run_tm_us"),
    Event("start", 0, figure="run_us"),
    Event("start", 1, -5e-3),
    Event("start", 1, 25e-3),
    Event("start", 1, -25e-3),
    Event("start", 0),
    Event("restart", 0, state="LOOP"),
    Event("start", 1),
    Event("restart", 1, state="RELEASE"),
    Event("reset", state="IDLE"),
    Event("start", 0),
    Event("reset", state="WAKE"),
    Event("start", 0),
    Event("reset", state="LOOP"),
    Event("start", 1),
    Event("reset", state="RELEASE"),
    Event("start", 1),
    Event("reset", state="TEST"),
    Event("start", 1),
    Event("reset", state="STROBE"),
    Event("start", 1),
    Event("reset", state="DONE"),
)
CHECKS = 208           # what EVENTS must give; fewer or more is a failure


class BenchError(Exception):
    pass


# WAVEFORMS
def pulses(t, x, level):
    """(rise, fall) of every interval where x is above level; an interval open at either end of the run runs to
    -inf or +inf."""
    above = x > level
    edges = measure.crossings(t, x, level)
    intervals = []
    rise = -np.inf if above[0] else None
    for time in edges:
        if rise is None:
            rise = time
        else:
            intervals.append((rise, time))
            rise = None
    if rise is not None:
        intervals.append((rise, np.inf))
    return intervals


def rises(t, x, level):
    return [rise for rise, _ in pulses(t, x, level) if np.isfinite(rise)]


def falls(t, x, level):
    return [fall for _, fall in pulses(t, x, level) if np.isfinite(fall)]


def cycles(waves, edges, vdd):
    """State name and flag read in every clock cycle, SAMPLE_S after its rising edge."""
    t = waves["time"]
    times = edges + SAMPLE_S
    bits = np.column_stack([np.interp(times, t, waves[name]) > vdd / 2 for name in OUTPUTS]).astype(int)
    states = [DECODE.get(tuple(row), "ILLEGAL") for row in bits]
    flags = np.interp(times, t, waves["flag"]) > vdd / 2
    return states, flags


def runs_of(states):
    """Run-length list of (state, cycles)."""
    segments = []
    for state in states:
        if segments and segments[-1][0] == state:
            segments[-1][1] += 1
        else:
            segments.append([state, 1])
    return [tuple(segment) for segment in segments]


def expected_segments(tm, cycles=None):
    """The table's states of one run, cut after a number of cycles when one is given."""
    segments = [(name, LENGTHS[name]) for name in SEQUENCE if tm or name not in ("TEST", "STROBE")]
    if cycles is None:
        return segments
    cut = []
    for name, length in segments:
        if cycles <= 0:
            break
        cut.append((name, min(length, cycles)))
        cycles -= length
    return cut


def stimulus(waves, vdd):
    """Start rises and rst_n falls of the run, in time order, as (kind, time)."""
    t = waves["time"]
    found = [("start", time) for time in rises(t, waves["start"], vdd / 2)]
    found += [("reset", time) for time in falls(t, waves["rst_n"], vdd / 2)]
    return sorted(found, key=lambda item: item[1])


# CHECKS
class Tally:
    def __init__(self):
        self.checks = 0
        self.failures = []

    def check(self, passed, text):
        self.checks += 1
        if not passed:
            self.failures.append(text)


def first_edge_after(edges, time):
    index = int(np.searchsorted(edges, time, side="right"))
    if index >= len(edges):
        raise BenchError(f"no clock edge after {time * 1e6:.3f} us")
    return index


def wake_cycle(edges, start):
    return first_edge_after(edges, start) + SYNC_EDGES - 1


def reset_cycle(edges, reset):
    """The cycle in which rst_n falls, read before the fall."""
    return int(np.searchsorted(edges + SAMPLE_S, reset, side="left")) - 1


def read(path):
    return measure.load(path, COLUMNS)


def judge(waves, vdd, events=EVENTS, checks=CHECKS, end=END_S):
    """Every check of the run; returns the tally and the figures."""
    t = waves["time"]
    half = vdd / 2
    if t[-1] < end:
        raise BenchError(f"the transient stopped at {t[-1] * 1e6:.3f} us, before {end * 1e6:.0f} us")
    if max(np.max(waves[name]) for name in OUTPUTS + ("flag",)) < half:
        raise BenchError("no sequencer output ever rose: the d_cosim library did not load or never ran")
    edges = np.array(rises(t, waves["clk"], half))
    if len(edges) < 2 or not np.allclose(np.diff(edges), CLOCK_S, atol=EDGE_S):
        raise BenchError("the clock is not a steady 2 MHz")
    states, flags = cycles(waves, edges, vdd)

    found = stimulus(waves, vdd)
    kinds = ["reset" if event.kind == "reset" else "start" for event in events]
    if [kind for kind, _ in found] != kinds:
        raise BenchError(f"the deck gives {len(found)} start and reset edges that do not match the "
                         f"{len(events)} events of the testbench")

    # where each event takes effect
    effects = []
    for (kind, time), event in zip(found, events):
        if kind == "start":
            tm = np.interp(edges[first_edge_after(edges, time)], t, waves["tm"]) > half
            if tm != bool(event.tm):
                raise BenchError(f"tm at the start at {time * 1e6:.3f} us is not {event.tm}")
            effects.append(wake_cycle(edges, time))
        else:
            effects.append(reset_cycle(edges, time) + 1)
    effects.append(len(states))

    tally = Tally()
    figures = {}
    for number, ((kind, time), event) in enumerate(zip(found, events)):
        where = f"event {number + 1} ({describe(event)}, {time * 1e6:.2f} us)"
        if kind == "start":
            run(tally, figures, waves, edges, states, flags, vdd, event, time, effects[number],
                effects[number + 1], events[number + 1] if number + 1 < len(events) else None, where)
        else:
            reset(tally, waves, states, flags, vdd, event, time, effects[number], effects[number + 1], where)

    if tally.checks != checks:
        tally.failures.append(f"{tally.checks} checks made, {checks} expected")
    return tally, figures


def describe(event):
    if event.kind == "reset":
        return f"rst_n in {event.state}"
    text = f"tm={event.tm}"
    if event.offset is not None:
        text += f", {event.offset * 1e3:+g} mV"
    if event.kind == "restart":
        text = f"start in {event.state}, " + text
    return text


def run(tally, figures, waves, edges, states, flags, vdd, event, start, wake, stop, following, where):
    t = waves["time"]
    half = vdd / 2
    natural = sum(LENGTHS[name] for name, _ in expected_segments(event.tm))
    length = min(natural, stop - wake)
    expected = expected_segments(event.tm, length)
    actual = runs_of(states[wake:wake + length])
    begin = {}
    position = wake
    for name, cycles_in in expected:
        begin.setdefault(name, position)
        position += cycles_in
    complete = [name for name, _ in expected] if length == natural else [name for name, _ in expected[:-1]]

    # start synchronised
    before = "IDLE" if event.kind == "start" else event.state
    first = next((k for k in range(wake - SYNC_EDGES, len(states)) if states[k] == "WAKE"), None)
    edge = "none" if first is None else first - wake + SYNC_EDGES
    tally.check(states[wake - 1] == before and states[wake] == "WAKE",
                f"{where}: WAKE began on clock edge {edge} after start, from {states[wake - 1]}; expected edge "
                f"{SYNC_EDGES} from {before}")

    # state lengths
    for index, (name, cycles_in) in enumerate(expected):
        got = actual[index] if index < len(actual) else ("nothing", 0)
        tally.check(got == (name, cycles_in),
                    f"{where}: state {index + 1} was {got[0]} for {got[1]} cycles, expected {name} for {cycles_in}")
    if length == natural:
        after = "IDLE"
    else:
        after = "WAKE" if following is not None and following.kind == "restart" else "IDLE"
    got = states[wake + length] if wake + length < len(states) else "the end of the run"
    tally.check(got == after, f"{where}: {got} after the run's last cycle, expected {after}")
    illegal = sum(state == "ILLEGAL" for state in states[wake:wake + length])
    tally.check(illegal == 0, f"{where}: {illegal} cycles with outputs that no state gives")

    # analog edges
    span = (edges[wake], edge_or_end(edges, wake + length))
    cut = length < natural and after == "IDLE"
    reset_time = reset_after(waves, vdd, edges[wake]) if cut else None
    high = within(pulses(t, waves["int_rst"], half), span)
    if "WAKE" in begin:
        wake_end = reset_time if cut and "LOOP" not in begin else edges[wake + LENGTHS["WAKE"]]
        spans = [(edges[wake], wake_end)]
    else:
        spans = []
    tally.check(len(high) == len(spans) and all(near(a, b) for a, b in zip(high, spans)),
                f"{where}: int_rst high {intervals_text(high)}, expected only in WAKE {intervals_text(spans)}")

    high = within(pulses(t, waves["loop"], half), span)
    if "LOOP" in begin:
        loop_cycles = dict(expected)["LOOP"]
        loop_end = edges[begin["LOOP"] + loop_cycles]
        if cut and list(dict(expected))[-1] == "LOOP":
            loop_end = reset_time
        spans = [(edges[begin["LOOP"]], loop_end)]
    else:
        spans = []
    tally.check(len(high) == len(spans) and all(near(a, b) for a, b in zip(high, spans)),
                f"{where}: loop high {intervals_text(high, cycles=True)}, expected "
                f"{intervals_text(spans, cycles=True)}")
    if "RELEASE" in complete:
        loop_fall = falls_between(t, waves["loop"], half, span)
        int_en_fall = falls_between(t, waves["int_en"], half, span)
        gap = (int_en_fall[-1] - loop_fall[-1]) / CLOCK_S if loop_fall and int_en_fall else float("nan")
        tally.check(abs(gap - LENGTHS["RELEASE"]) * CLOCK_S < EDGE_S,
                    f"{where}: int_en fell {gap:.3f} cycles after loop, expected {LENGTHS['RELEASE']}")

    # test mode
    tail = (start, span[1])
    if not event.tm:
        inside = (t >= tail[0]) & (t <= tail[1])
        peak = max(np.max(waves["cmp_en"][inside]), np.max(waves["strobe"][inside]))
        tally.check(peak < half, f"{where}: cmp_en or strobe reached {peak:.3f} V without tm")

    # flag
    cleared_until = begin.get("DONE", wake + length) if event.tm else wake + length
    low = not np.any(flags[wake:cleared_until])
    tally.check(low, f"{where}: flag high before the strobe of the run")
    if event.tm and dict(expected).get("DONE"):
        strobe_end = edges[begin["STROBE"] + 1]
        vd = float(np.interp(strobe_end - EDGE_S, t, waves["vd"]))
        inside = abs(vd) < WINDOW_V
        flag = bool(flags[begin["DONE"]])
        tally.check(flag == inside, f"{where}: flag {int(flag)} with v(outp, outn) = {vd * 1e3:.2f} mV at the strobe")
        if event.offset is not None:
            tally.check(inside == (abs(event.offset) < WINDOW_V),
                        f"{where}: v(outp, outn) = {vd * 1e3:.2f} mV at the strobe with a forced "
                        f"{event.offset * 1e3:+g} mV")
    if length == natural:
        held = flags[begin["DONE"]:stop]
        tally.check(len(held) > 0 and np.all(held == held[0]),
                    f"{where}: flag changed between DONE and the next start or reset")
        busy_fall = [fall for fall in falls(t, waves["busy"], half) if fall > start]
        if event.figure and busy_fall:
            figures[event.figure] = (busy_fall[0] - start) * 1e6


def reset(tally, waves, states, flags, vdd, event, time, after, stop, where):
    t = waves["time"]
    before = states[after - 1]
    tally.check(before == event.state, f"{where}: rst_n fell in {before}, expected in {event.state}")
    late = [name for name in OUTPUTS + ("flag",) if np.interp(time + RESET_READ_S, t, waves[name]) > 0.1 * vdd]
    tally.check(not late, f"{where}: {', '.join(late) or 'nothing'} still high "
                f"{RESET_READ_S * 1e9:.0f} ns after rst_n fell")
    rest = states[after:stop]
    busy = sum(state != "IDLE" for state in rest) + int(np.count_nonzero(flags[after:stop]))
    tally.check(len(rest) > 0 and busy == 0,
                f"{where}: {busy} cycles not IDLE with flag low between the reset and the next start")


def edge_or_end(edges, index):
    return edges[index] if index < len(edges) else np.inf


def reset_after(waves, vdd, time):
    fall = [fall for fall in falls(waves["time"], waves["rst_n"], vdd / 2) if fall > time]
    if not fall:
        raise BenchError(f"no reset after {time * 1e6:.3f} us")
    return fall[0]


def within(intervals, span):
    """Intervals that overlap the span by more than an edge's allowance at either end."""
    return [(rise, fall) for rise, fall in intervals if fall > span[0] + EDGE_S and rise < span[1] - EDGE_S]


def falls_between(t, x, level, span):
    return [fall for fall in falls(t, x, level) if span[0] < fall < span[1]]


def near(actual, expected):
    return abs(actual[0] - expected[0]) < EDGE_S and abs(actual[1] - expected[1]) < EDGE_S


def intervals_text(intervals, cycles=False):
    if not intervals:
        return "never"
    parts = []
    for rise, fall in intervals:
        text = f"{rise * 1e6:.3f} to {fall * 1e6:.3f} us"
        if cycles:
            text += f" ({(fall - rise) / CLOCK_S:.2f} cycles)"
        parts.append(text)
    return ", ".join(parts)


# SIMULATION
def built():
    """Refuse a sequencer or model library older than its sources."""
    try:
        keihold_fit.require_built(COSIM, sorted(glob.glob(RTL)), "make rtl")
        keihold_fit.require_built(OSDI, [MODEL_SOURCE], "make osdi")
    except keihold_fit.FitError as error:
        raise BenchError(str(error)) from None


def simulate(folder, header):
    try:
        params = keihold_fit.fit(os.path.join(folder, "fit"))
        deck = keihold_fit.complete(DECK, f".include {header}", keihold_fit.model_card(params))
        keihold_fit.run(folder, "seq", deck)
    except (keihold_fit.FitError, OSError) as error:
        raise BenchError(str(error)) from None


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"seq: {error.args[0]} is not set; run under signoff", file=sys.stderr)
        return 2
    try:
        built()
        os.makedirs(os.path.join(folder, "fit"), exist_ok=True)
        simulate(folder, header)
        waves = read(os.path.join(folder, "seq.dat"))
        tally, figures = judge(waves, vdd)
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"seq: {error}", file=sys.stderr)
        return 1

    for failure in tally.failures:
        print(f"FAIL {failure}")
    missing = [event.figure for event in EVENTS if event.figure and event.figure not in figures]
    print(f"failures = {len(tally.failures)}")
    print(f"checks = {tally.checks}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    if missing:
        print(f"seq: no busy fall for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
