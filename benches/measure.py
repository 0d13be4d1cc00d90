#!/usr/bin/env python3
"""Figures of the keihold testbenches, from the waveforms that each deck writes with wrdata."""

import math
import os
import sys

import numpy as np

BAND_V = 5e-3            # residual band of the cancellation time
NOT_CANCELLED_US = 1000.0  # printed when the output never settles inside the band before the switch opens
NOT_SETTLED_US = 1000.0    # printed when a start-up settles away from the common-mode reference, or never
START_BAND_V = 5e-3        # settling band of the start-up figures
START_CM_ERROR_V = 10e-3   # largest distance of the settled output common mode from v(vcm)
WAKE_WINDOW_S = 6e-6       # integrator followed from the reset's release
BLOCKS = ("ref", "bias", "tia", "int", "sw", "gm", "cmp")  # the bench current, then the probes of keihold_core
SWING_FREQUENCY = 100e3
SWING_SETTLE_PERIODS = 1   # periods left out after each amplitude step
COMPRESSION_DB = 1.0
PSRR_FREQUENCIES = (("100k", 100e3), ("1m", 1e6))


class MeasureError(Exception):
    pass


# WAVEFORM FILES
def load(path, names, scale="time", least_rows=2):
    """Read a wrdata file written with wr_singlescale and wr_vecnames; return the named columns.

    scale names the first column (None takes any), and a time scale must not run backwards."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable data ({error})") from None
    if not header or (scale is not None and header[0] != scale):
        raise MeasureError(f"{path}: the first column is not {scale}")
    if data.shape[0] < least_rows or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1]} columns for {len(header)} names, {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not a number")
    columns = dict(zip(header, data.T))
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if scale == "time" and np.any(np.diff(columns["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


# PRIMITIVES
def crossings(t, x, level):
    """Times where x crosses level, in either direction, by linear interpolation."""
    above = x > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    x0, x1 = x[index], x[index + 1]
    return t[index] + (level - x0) * (t[index + 1] - t[index]) / (x1 - x0)


def edge_time(t, x, level, rising=True, after=0.0):
    """First rising (or falling) crossing of level after a time."""
    above = x > level
    step = above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1]
    for i in np.nonzero(step)[0]:
        crossing = t[i] + (level - x[i]) * (t[i + 1] - t[i]) / (x[i + 1] - x[i])
        if crossing >= after:
            return crossing
    raise MeasureError(f"no {'rising' if rising else 'falling'} edge through {level:g} after {after:g} s")


def value_at(t, x, when):
    if when < t[0] or when > t[-1]:
        raise MeasureError(f"time {when:g} s is outside the run ({t[0]:g} to {t[-1]:g} s)")
    return float(np.interp(when, t, x))


def window_mean(t, x, start, stop):
    """Time-weighted mean over [start, stop]."""
    if not start < stop or start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the run")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, x)
    return float(np.trapezoid(values, times) / (stop - start))


# FIGURES
def cancel_time(t, v, closing, opening, band=BAND_V):
    """Last crossing of +-band between the switch closing and opening, counted from the closing.

    Returns None when there is no crossing, or when |v| is still outside the band as the switch opens.
    """
    if abs(value_at(t, v, opening)) > band:
        return None
    inside = (t >= closing) & (t <= opening)
    times = t[inside]
    values = v[inside]
    last = [c for level in (band, -band) for c in crossings(times, values, level)]
    if not last:
        return None
    return max(last) - closing


def phasor(t, x, frequency, start, stop, ramp=True):
    """Complex amplitude of x at one frequency, by a least-squares fit over whole periods.

    The fit takes out an offset and, with ramp, a linear drift. The ramp is not orthogonal to the harmonics, so a
    distorted waveform needs ramp=False, which gives the Fourier coefficient."""
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < 1:
        raise MeasureError("the tone window holds less than one period")
    stop = start + periods / frequency
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"tone window {start:g} to {stop:g} s is not inside the run")
    grid = np.linspace(start, stop, 64 * periods, endpoint=False)
    values = np.interp(grid, t, x)
    phase = 2 * math.pi * frequency * grid
    columns = [np.cos(phase), np.sin(phase), np.ones_like(grid)] + ([grid - start] if ramp else [])
    (a, b, *_), *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return complex(a, -b)


def gain_db(output, current):
    if abs(current) == 0:
        raise MeasureError("no input current at the tone frequency")
    return 20 * math.log10(abs(output) / abs(current))


def largest_change(t, x, start, stop):
    """Largest magnitude of x(t) - x(start) over [start, stop]."""
    reference = value_at(t, x, start)
    value_at(t, x, stop)
    inside = (t >= start) & (t <= stop)
    return float(np.max(np.abs(np.concatenate(([reference], x[inside])) - reference)))


def settle_time(t, x, start, final, band):
    """Time from start until x stays within band of final."""
    inside = t >= start
    times, values = t[inside], x[inside]
    if times.size == 0:
        raise MeasureError(f"nothing after {start:g} s")
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == times.size - 1:
        raise MeasureError("never settles inside the band")
    return float(times[last + 1] - start)


def vcm_step(t, vcm, when):
    """Lasting change of the common-mode reference across a power-up or power-down of the integrator, read 7 us
    after the edge, once the outputs' ties have settled."""
    return window_mean(t, vcm, when + 7e-6, when + 8.5e-6) - window_mean(t, vcm, when - 1e-6, when)


def vcm_glitch(t, vcm, when):
    """Largest excursion of the common-mode reference, either sign, within 8.5 us of an edge."""
    before = window_mean(t, vcm, when - 1e-6, when)
    value_at(t, vcm, when + 8.5e-6)
    inside = (t >= when) & (t <= when + 8.5e-6)
    excursion = vcm[inside] - before
    return float(excursion[np.argmax(np.abs(excursion))])


def plateaus(t, drive):
    """Spans of constant drive as (start, stop, level), split where the drive steps.

    A step may fall between two samples or span a few; its time is where the drive crosses halfway."""
    tolerance = 1e-6 * float(np.max(np.abs(drive)))
    if tolerance == 0:
        raise MeasureError("the drive is zero throughout")
    changing = np.nonzero(np.abs(np.diff(drive)) > tolerance)[0]
    groups = np.split(changing, np.nonzero(np.diff(changing) > 1)[0] + 1) if changing.size else []
    edges = []
    for group in groups:
        first, last = group[0], group[-1] + 1
        edges.append(crossings(t[first:last + 1], drive[first:last + 1], (drive[first] + drive[last]) / 2)[0])
    bounds = [float(t[0])] + edges + [float(t[-1])]
    return [(start, stop, float(np.median(drive[(t > start) & (t < stop)])))
            for start, stop in zip(bounds, bounds[1:])]


def compression_point(inputs, outputs, compression=COMPRESSION_DB):
    """Output amplitude at which the gain has fallen by compression dB below the first level's, interpolated
    linearly between levels. Returns (amplitude, True), or (largest amplitude, False) when no level compresses
    that far."""
    gains = [output / current for current, output in zip(inputs, outputs)]
    loss = [20 * math.log10(gains[0] / gain) for gain in gains]
    for k in range(1, len(loss)):
        if loss[k] >= compression:
            share = (compression - loss[k - 1]) / (loss[k] - loss[k - 1])
            return outputs[k - 1] + share * (outputs[k] - outputs[k - 1]), True
    return max(outputs), False


# TESTBENCHES
def channel(folder):
    w = load(os.path.join(folder, "channel.dat"), ["vd", "loop", "isrc", "idd", "supply", "vcm", "int_en"]
             + [f"idd_{block}" for block in BLOCKS])
    t, vd = w["time"], w["vd"]
    half = w["supply"][0] / 2
    closing = edge_time(t, w["loop"], half, rising=True)
    opening = edge_time(t, w["loop"], half, rising=False, after=closing)
    settled = cancel_time(t, vd, closing, opening)
    residual = window_mean(t, vd, opening + 3e-6, opening + 5e-6)
    current = window_mean(t, w["idd"], opening + 5e-6, opening + 9e-6)
    blocks = {block: window_mean(t, w[f"idd_{block}"], opening + 5e-6, opening + 9e-6) for block in BLOCKS}
    unprobed = current - sum(blocks.values())
    if abs(unprobed) > 1e-6:
        raise MeasureError(f"the block currents miss {unprobed * 1e6:.2f} uA of the supply current")
    tone = opening + 10e-6
    zt = gain_db(phasor(t, vd, 100e3, tone + 10e-6, tone + 30e-6),
                 phasor(t, w["isrc"], 100e3, tone + 10e-6, tone + 30e-6))
    wake = edge_time(t, w["int_en"], half, rising=True)
    hold = edge_time(t, w["int_en"], half, rising=False, after=wake)
    return {
        "residual_mv": abs(residual) * 1e3,
        "residual_signed_mv": residual * 1e3,
        "cancel_us": NOT_CANCELLED_US if settled is None else settled * 1e6,
        "idd_hold_ma": current * 1e3,
        **{f"idd_{block}_ua": value * 1e6 for block, value in blocks.items()},
        "zt_db": zt,
        "loop_us": (opening - closing) * 1e6,
        "vcm_wake_step_mv": vcm_step(t, w["vcm"], wake) * 1e3,
        "vcm_hold_step_mv": vcm_step(t, w["vcm"], hold) * 1e3,
        "vcm_hold_glitch_mv": vcm_glitch(t, w["vcm"], hold) * 1e3,
    }


def drift(folder):
    w = load(os.path.join(folder, "drift.dat"), ["vd", "loop", "supply"])
    t, vd = w["time"], w["vd"]
    half = w["supply"][0] / 2
    closing = edge_time(t, w["loop"], half, rising=True)
    opening = edge_time(t, w["loop"], half, rising=False, after=closing)
    start = opening + 3e-6
    return {
        "drift_mv": largest_change(t, vd, start, start + 200e-6) * 1e3,
        "drift_end_mv": (value_at(t, vd, start + 200e-6) - value_at(t, vd, start)) * 1e3,
        "held_mv": value_at(t, vd, start) * 1e3,
    }


FLAG_CASES = (("p5mv", 5e-3), ("m5mv", -5e-3), ("p25mv", 25e-3), ("m25mv", -25e-3))


def flag(folder):
    """Four test-mode runs in one transient, in the order of FLAG_CASES."""
    w = load(os.path.join(folder, "flag.dat"), ["vd", "loop", "strobe", "busy", "flag", "supply"])
    t, vd = w["time"], w["vd"]
    half = w["supply"][0] / 2
    figures = {}
    after = 0.0
    for name, _ in FLAG_CASES:
        closing = edge_time(t, w["loop"], half, rising=True, after=after)
        opening = edge_time(t, w["loop"], half, rising=False, after=closing)
        done = edge_time(t, w["busy"], half, rising=False, after=opening)
        strobe = edge_time(t, w["strobe"], half, rising=True, after=opening)
        if strobe > done:
            raise MeasureError(f"run {name} ended at {done:g} s without a strobe")
        before = window_mean(t, vd, opening + 0.2e-6, opening + 0.9e-6)
        at_strobe = window_mean(t, vd, strobe - 0.5e-6, strobe)
        figures[f"flag_{name}"] = 1 if value_at(t, w["flag"], done - 0.05e-6) > half else 0
        figures[f"step_{name}"] = (at_strobe - before) * 1e3
        figures[f"cmp_{name}"] = at_strobe * 1e3
        after = done
    return figures


def tester(folder):
    """One cancellation from the tester deck, with or without the window test."""
    w = load(os.path.join(folder, "tester.dat"), ["vd", "loop", "strobe", "busy", "flag", "supply"])
    t, vd = w["time"], w["vd"]
    half = w["supply"][0] / 2
    closing = edge_time(t, w["loop"], half, rising=True)
    opening = edge_time(t, w["loop"], half, rising=False, after=closing)
    done = edge_time(t, w["busy"], half, rising=False, after=opening)
    flag_value = 1 if value_at(t, w["flag"], done - 0.05e-6) > half else 0
    if np.max(w["strobe"][t > opening]) < half:
        return {"tested": False, "flag": flag_value,
                "residual_mv": window_mean(t, vd, opening + 0.2e-6, opening + 0.9e-6) * 1e3}
    strobe = edge_time(t, w["strobe"], half, rising=True, after=opening)
    before = window_mean(t, vd, opening + 0.2e-6, opening + 0.9e-6)
    at_strobe = window_mean(t, vd, strobe - 0.5e-6, strobe)
    return {"tested": True, "flag": flag_value, "step_mv": (at_strobe - before) * 1e3, "cmp_mv": at_strobe * 1e3}


def startup(folder):
    """Supply ramp from 0 at t = 0, then an integrator wake from hold, and beside it a second core's first
    cancellation, which must begin with the held correction of the sign opposite to the one it ends with.

    A settled level that is not the common-mode reference (a latched or starved circuit) reads NOT_SETTLED_US.
    """
    w = load(os.path.join(folder, "startup.dat"), ["vcmo", "vcm", "intp", "intn", "int_en", "int_rst", "supply",
                                                  "vd2", "vhold2", "loop2"])
    t = w["time"]
    half = w["supply"][-1] / 2
    enable = edge_time(t, w["int_en"], half, rising=True)
    release = edge_time(t, w["int_rst"], half, rising=False, after=enable)
    before = t < enable

    final = value_at(t, w["vcmo"], enable - 0.1e-6)
    power_error = final - value_at(t, w["vcm"], enable - 0.1e-6)
    try:
        power_up = settle_time(t[before], w["vcmo"][before], 0.0, final, START_BAND_V)
    except MeasureError:
        power_up = None
    if power_up is None or abs(power_error) > START_CM_ERROR_V:
        power_up = NOT_SETTLED_US * 1e-6

    # Settled by the end of the wake window, with the common mode at vcm and no difference left.
    value_at(t, w["intp"], release + WAKE_WINDOW_S)
    after = (t >= release) & (t <= release + WAKE_WINDOW_S)
    intp, intn = w["intp"][after], w["intn"][after]
    wake_error = max(abs((intp[-1] + intn[-1]) / 2 - w["vcm"][after][-1]) / START_CM_ERROR_V,
                     abs(intp[-1] - intn[-1]) / START_BAND_V)
    outside = np.nonzero((np.abs(intp - intp[-1]) > START_BAND_V) | (np.abs(intn - intn[-1]) > START_BAND_V))[0]
    wake = float(t[after][outside[-1] + 1] - release) if outside.size else 0.0
    if wake_error > 1 or (outside.size and outside[-1] == intp.size - 1):
        wake = NOT_SETTLED_US * 1e-6

    # first cancellation
    closing = edge_time(t, w["loop2"], half, rising=True)
    opening = edge_time(t, w["loop2"], half, rising=False, after=closing)
    held_start = value_at(t, w["vhold2"], closing)
    held_end = value_at(t, w["vhold2"], opening)
    if held_start * held_end >= 0:
        raise MeasureError(f"the first cancellation runs from {held_start:g} V to {held_end:g} V of held "
                           "correction, not across zero")
    settled = cancel_time(t, w["vd2"], closing, opening)
    return {
        "power_up_us": power_up * 1e6,
        "int_wake_us": wake * 1e6,
        "vcmo_error_mv": power_error * 1e3,
        "int_cm_error_mv": float((intp[-1] + intn[-1]) / 2 - w["vcm"][after][-1]) * 1e3,
        "int_difference_mv": float(intp[-1] - intn[-1]) * 1e3,
        "cancel_us": NOT_CANCELLED_US if settled is None else settled * 1e6,
        "cancel_held_start_mv": held_start * 1e3,
        "cancel_held_end_mv": held_end * 1e3,
    }


# Starts of the restart testbench in their order: name, kind, the state the start finds the channel in, and the
# v(intp, intn) that the integrator is forced to in WAKE. "first" and "changed" starts are
# judged by their cancellation time, counted to the loop's last opening of the run, restarts included, and
# "unchanged" starts by their excursion. The in-LOOP start is printed only, because its offset changed at the start
# of the run that it interrupts.
RESTART_CASES = (
    ("first", "first", "idle", None),
    ("from_hold", "unchanged", "idle", None),
    ("tested", "unchanged", "idle", None),
    ("in_test", "unchanged", "test", None),
    ("forced_zero", "unchanged", "idle", 0.0),
    ("forced_full", "unchanged", "idle", -0.18),
    ("step_m10", "changed", "idle", None),
    ("step_p10", "changed", "idle", None),
    ("in_loop", "in_loop", "loop", None),
    ("step_p15", "changed", "idle", None),
    ("held_p15", "unchanged", "idle", None),
    ("step_m15", "changed", "idle", None),
    ("held_m15", "unchanged", "idle", None),
)
HOLD_SETTLE_S = 2e-6     # output followed past the end of a run, for the step into hold
FORCE_TOLERANCE_V = 20e-3


def rising_edges(t, x, level):
    above = x > level
    index = np.nonzero(above[1:] & ~above[:-1])[0]
    return [float(t[i] + (level - x[i]) * (t[i + 1] - t[i]) / (x[i + 1] - x[i])) for i in index]


def falling_edges(t, x, level):
    return rising_edges(t, -x, -level)


def state_at(w, when, half):
    """idle, loop or test (the integrator off while busy) at one time."""
    busy, loop, int_en = (value_at(w["time"], w[name], when) > half for name in ("busy", "loop", "int_en"))
    if not busy:
        return "idle"
    if loop:
        return "loop"
    return "busy" if int_en else "test"


def forced_state(w, start, stop, half):
    """Mean v(intp, intn) over the middle half of the forcing pulse between start and stop."""
    t = w["time"]
    on = edge_time(t, w["forced"], half, rising=True, after=start)
    off = edge_time(t, w["forced"], half, rising=False, after=on)
    if off > stop:
        raise MeasureError(f"the integrator is still forced at {stop:g} s")
    quarter = (off - on) / 4
    return window_mean(t, w["vint"], on + quarter, off - quarter)


def restart(folder):
    w = load(os.path.join(folder, "restart.dat"), ["vd", "vhold", "vint", "start", "busy", "loop", "int_en",
                                                  "forced", "supply"])
    t, vd = w["time"], w["vd"]
    supply = w["supply"][0]
    half = supply / 2
    starts = rising_edges(t, w["start"], half)
    if len(starts) != len(RESTART_CASES):
        raise MeasureError(f"{len(starts)} starts for {len(RESTART_CASES)} cases")
    figures = {}
    excursions, cancels = [], []
    for index, (name, kind, found, forced) in enumerate(RESTART_CASES):
        start = starts[index]
        following = starts[index + 1] if index + 1 < len(starts) else float(t[-1])
        state = state_at(w, start, half)
        if state != found:
            raise MeasureError(f"start {name} at {start:g} s finds the channel in {state}, not {found}")
        done = edge_time(t, w["busy"], half, rising=False, after=start)
        figures[f"{name}_held_mv"] = value_at(t, w["vhold"], start) * 1e3
        if forced is not None:
            state_v = forced_state(w, start, min(done, following), half)
            if abs(state_v - forced) > FORCE_TOLERANCE_V:
                raise MeasureError(f"start {name}: the integrator was forced to {state_v:g} V, not {forced:g} V")
            figures[f"{name}_state_mv"] = state_v * 1e3
        if kind in ("unchanged", "in_loop"):
            stop = min(done + HOLD_SETTLE_S, following)
            excursion = largest_change(t, vd, start, stop) * 1e3
            figures[f"{name}_excursion_mv"] = excursion
            if kind == "unchanged":
                excursions.append(excursion)
        else:
            closing = edge_time(t, w["loop"], half, rising=True, after=start)
            openings = [edge for edge in falling_edges(t, w["loop"], half) if closing < edge < done]
            if not openings:
                raise MeasureError(f"start {name}: the loop does not open before busy falls")
            settled = cancel_time(t, vd, closing, openings[-1])
            cancel = NOT_CANCELLED_US if settled is None else settled * 1e6
            figures[f"{name}_cancel_us"] = cancel
            if kind == "changed":
                cancels.append(cancel)
    figures["excursion_mv"] = max(excursions)
    figures["cancel_us"] = max(cancels)
    return figures


NOISE_BLOCKS = (("gm_pa", ".xcore.xgm."), ("tia_pa", ".xcore.xtia."), ("rf_pa", ".xcore.xrf"))


def noise(folder):
    """Input-referred noise of each block at the noise testbench's one frequency, from ngspice's contributions.

    Every source of a device is listed after the device's own total (name_flicker after name), so the totals are
    the names that extend no other name. Their root sum of squares must give the total output noise.
    """
    path = os.path.join(folder, "noise_parts.txt")
    if not os.path.isfile(path):
        raise MeasureError(f"no noise contributions {path}")
    values = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            name, equals, text = line.partition("=")
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path}: unreadable line '{line.strip()}'") from None
            if not equals or not math.isfinite(value):
                raise MeasureError(f"{path}: unreadable line '{line.strip()}'")
            values.setdefault(name.strip(), value)
    try:
        output, referred = values["onoise_spectrum"], values["inoise_spectrum"]
    except KeyError as error:
        raise MeasureError(f"{path}: no {error.args[0]}") from None
    if not output > 0 or not referred > 0:
        raise MeasureError(f"{path}: the total noise is not positive")
    names = set(values) - {"onoise_spectrum", "inoise_spectrum", "frequency"}
    sources = {name for name in names if any(name.startswith(other + "_") for other in names if other != name)}
    totals = {name: values[name] for name in names - sources if name.startswith("onoise_")}
    if not totals:
        raise MeasureError(f"{path}: no device contributions")
    power = sum(value ** 2 for value in totals.values())
    if abs(math.sqrt(power) / output - 1) > 0.01:
        raise MeasureError(f"{path}: the contributions add up to {math.sqrt(power):.4g} V/rtHz, not {output:.4g}")
    gain = output / referred
    figures = {}
    shared = 0.0
    for figure, mark in NOISE_BLOCKS:
        block = sum(value ** 2 for name, value in totals.items() if mark in name)
        shared += block
        figures[figure] = math.sqrt(block) / gain * 1e12
    figures["rest_pa"] = math.sqrt(max(power - shared, 0.0)) / gain * 1e12
    return figures


def swing(folder):
    """Fundamental of the output and of the input current at each drive level, and the 1 dB compression point.

    out_peak_v is the largest |v(outp, outn)| of the measured periods, where the peaks flatten."""
    w = load(os.path.join(folder, "swing.dat"), ["vd", "isrc", "drive"])
    t = w["time"]
    levels = plateaus(t, w["drive"])
    if len(levels) < 3:
        raise MeasureError(f"{len(levels)} drive levels, at least 3 needed")
    if any(later[2] <= earlier[2] for earlier, later in zip(levels, levels[1:])) or levels[0][2] <= 0:
        raise MeasureError("the drive levels do not rise")
    inputs, outputs, peaks = [], [], []
    for start, stop, _ in levels:
        periods = (stop - start) * SWING_FREQUENCY
        whole = round(periods)
        if abs(periods - whole) > 0.05 or whole <= SWING_SETTLE_PERIODS:
            raise MeasureError(f"the level from {start:g} s lasts {periods:.3f} periods")
        # anchored at the end, so the window ends on the step and not past the run
        first = stop - (whole - SWING_SETTLE_PERIODS) / SWING_FREQUENCY
        inputs.append(abs(phasor(t, w["isrc"], SWING_FREQUENCY, first, stop, ramp=False)))
        outputs.append(abs(phasor(t, w["vd"], SWING_FREQUENCY, first, stop, ramp=False)))
        peaks.append(float(np.max(np.abs(w["vd"][(t >= first) & (t <= stop)]))))
    if min(inputs) == 0 or min(outputs) == 0:
        raise MeasureError("no tone at a drive level")
    # With no level compressed by 1 dB, out_1db_vpk is out_max_vpk, a lower bound.
    out_1db, _ = compression_point(inputs, outputs)
    gains = [output / current for current, output in zip(inputs, outputs)]
    return {
        "out_1db_vpk": out_1db,
        "out_max_vpk": max(outputs),
        "out_peak_v": max(peaks),
        "zt_small_db": 20 * math.log10(gains[0]),
        "compression_largest_db": 20 * math.log10(gains[0] / gains[-1]),
        "in_largest_ua": inputs[-1] * 1e6,
    }


def psrr(folder):
    """Supply ripple over the differential output, and output common mode over the supply ripple, in dB."""
    w = load(os.path.join(folder, "psrr.dat"), ["dm", "cm", "ripple"], scale="frequency")
    figures = {}
    for name, frequency in PSRR_FREQUENCIES:
        rows = np.nonzero(np.isclose(w["frequency"], frequency, rtol=1e-6, atol=0))[0]
        if rows.size != 1:
            raise MeasureError(f"{rows.size} points at {frequency:g} Hz")
        ripple, dm, cm = (float(w[column][rows[0]]) for column in ("ripple", "dm", "cm"))
        if not ripple > 0:
            raise MeasureError(f"no supply ripple at {frequency:g} Hz")
        if not dm > 0 or not cm > 0:
            raise MeasureError(f"no output ripple at {frequency:g} Hz, so no ratio can be taken")
        figures[f"psrr_dm_{name}_db"] = 20 * math.log10(ripple / dm)
        figures[f"cm_{name}_db"] = 20 * math.log10(cm / ripple)
    figures["psrr_dm_db"] = min(figures[f"psrr_dm_{name}_db"] for name, _ in PSRR_FREQUENCIES)
    figures["cm_gain_db"] = max(figures[f"cm_{name}_db"] for name, _ in PSRR_FREQUENCIES)
    return figures


BENCHES = {"channel": channel, "drift": drift, "flag": flag, "startup": startup, "noise": noise, "swing": swing,
           "psrr": psrr, "restart": restart}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
