#!/usr/bin/env python3
"""The fitted Verilog-A model against the transistor core: transimpedance at 100 kHz with the loop held, and the
correction and time constant of one cancellation."""

import cmath
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import keihold_fit  # noqa: E402
import measure  # noqa: E402
from keihold_fit import FitError  # noqa: E402

AC_BENCH = os.path.join(ROOT, "benches", "ac.sp")
OSDI = os.path.join(ROOT, "build", "model", "keihold.osdi")
MODEL_SOURCE = os.path.join(ROOT, "model", "keihold.va")
PHASE_LIMIT_DEG = 90   # beyond it the model's output has the wrong sign, and no dB error means anything

# cancellation timing: a preset with the switch closed, then the sequencer's LOOP, RELEASE and hold
PRESET_S = 2e-6        # switch closed through the preset, which empties C_H
CLOSE_S = 4e-6         # int_rst falls and loop rises
OPEN_S = 52e-6         # 96 cycles of LOOP
HOLD_S = 53e-6         # two cycles of RELEASE, then int_en falls
END_S = 57e-6
EDGE_S = 1e-9
HELD_WINDOW_S = (55e-6, 57e-6)
DECAY_LEVELS = (0.5, 0.05)  # fractions of the output at the closing between which the time constant is read

# DECKS
# The transistors are the ac testbench itself. The model sees its source and load, held with the integrator off
# and the switch open. A DC operating point keeps no charge on the model's hold capacitors, so the source's 10 mV
# offset is left out and the output sits near zero, where the transistors' held correction puts it.
BENCH = """vdd vdd 0 {vdd}
iref vdd ibias 10u
vsrc srcp srcn dc 0
rsrcp srcp inp 500
rsrcn srcn inn 500
cinp inp 0 2p
cinn inn 0 2p
iin inn inp dc 0 ac 1
coutp outp 0 1p
coutn outn 0 1p
rload outp outn 20k
vloop loop 0 0
vint_en int_en 0 0
vint_rst int_rst 0 0
"""

MODEL_DECK = """model keihold_va
.include {header}

{bench}
n1 inp inn outp outn ibias loop int_en int_rst vdd 0 keihold_fit
{card}

.control
ac lin 1 100k 100k
let zt = (v(outp) - v(outn)) / (1 + (v(srcp) - v(inp)) / 500)
let zt_re = real(zt)
let zt_im = imag(zt)
print zt_re zt_im
.endc
.end
"""

# One cancellation of the 10 mV source, the same text for the transistors and the model. The preset holds the
# integrator's outputs at vcm with the switch closed, so C_H is emptied and the loop closes on zero correction.
CANCEL_BENCH = """vdd vdd 0 {{vdd}}
iref vdd ibias 10u
vsrc srcp srcn dc 10m
rsrcp srcp inp 500
rsrcn srcn inn 500
cinp inp 0 2p
cinn inn 0 2p
coutp outp 0 1p
coutn outn 0 1p
rload outp outn 20k
vint_en int_en 0 pwl(0 {{vdd}} {hold:g} {{vdd}} {hold_edge:g} 0)
vint_rst int_rst 0 pwl(0 {{vdd}} {close:g} {{vdd}} {close_edge:g} 0)
vloop loop 0 pwl(0 {{vdd}} {preset:g} {{vdd}} {preset_edge:g} 0 {close:g} 0 {close_edge:g} {{vdd}} {open:g} {{vdd}}
+ {open_edge:g} 0)
""".format(preset=PRESET_S, preset_edge=PRESET_S + EDGE_S, close=CLOSE_S, close_edge=CLOSE_S + EDGE_S,
           open=OPEN_S, open_edge=OPEN_S + EDGE_S, hold=HOLD_S, hold_edge=HOLD_S + EDGE_S)

CANCEL_CONTROL = """.control
save outp outn {hp} {hn}
tran 20n {end:g} 0 50n
let vd = v(outp) - v(outn)
let vh = v({hp}) - v({hn})
set wr_singlescale
set wr_vecnames
wrdata {name}.txt vd vh
.endc
.end
"""

CORE_CANCEL_DECK = """cancellation on transistors
.include {header}
.include {netlist}
.include {root}/cells/keihold_core.sp

{bench}vcmp_en cmp_en 0 0
vstrobe strobe 0 0
xcore inp inn outp outn outp outn intp intn intp intn ibias int_en int_rst loop cmp_en strobe hi lo hp hn vdd 0
+ keihold_core

{control}"""

MODEL_CANCEL_DECK = """cancellation on the model
.include {header}

{bench}n1 inp inn outp outn ibias loop int_en int_rst vdd 0 keihold_fit
{card}

{control}"""


# FIGURES
def zt_db(real, imag):
    magnitude = math.hypot(real, imag)
    if not magnitude > 0:
        raise FitError("transimpedance is zero")
    return 20 * math.log10(magnitude)


def zt_error_db(model_db, transistor_db):
    """Size of the model's transimpedance error in dB, whatever its sign."""
    return abs(model_db - transistor_db)


def phase_error_deg(model, transistor):
    """Phase of the model's complex transimpedance against the transistors', from -180 to 180 degrees."""
    if model == 0 or transistor == 0:
        raise FitError("transimpedance is zero")
    return math.degrees(cmath.phase(model / transistor))


def relative_error_pct(model, transistor):
    """Model's error against the transistors' value, in percent of the transistors' value."""
    if not (math.isfinite(model) and math.isfinite(transistor)):
        raise FitError("a value to compare is not a number")
    if transistor == 0:
        raise FitError("the transistors' value is zero, so no relative error can be taken")
    return 100 * abs(model - transistor) / abs(transistor)


class NoDecay(FitError):
    """The loop ran and did not cancel, so it has no time constant."""


def loop_time_constant(t, v, closing, opening, levels=DECAY_LEVELS):
    """Time constant of the output's decay once the loop closes, taken as an exponential towards a constant.

    The output is read where it first falls through the two fractions of its value at the closing and halfway
    between, and three equally spaced points of an exponential give its time constant whatever the constant.
    Raises when the output does not fall below the lower fraction before the switch opens, so that a loop that
    runs to a rail gives no figure."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    upper, lower = levels
    if not 0 < lower < upper < 1:
        raise FitError(f"decay levels {levels} are not two falling fractions")
    try:
        start = measure.value_at(t, v, closing)
        end = measure.value_at(t, v, opening)
    except measure.MeasureError as error:
        raise FitError(f"cancellation: {error}") from None
    if start == 0:
        raise FitError("cancellation: the output is zero as the loop closes")
    if abs(end) > lower * abs(start):
        raise NoDecay(f"cancellation: the output goes from {1e3 * start:.2f} mV to {1e3 * end:.2f} mV, so the loop "
                      "does not cancel")
    try:
        first = measure.edge_time(t, v / start, upper, rising=False, after=closing)
        last = measure.edge_time(t, v / start, lower, rising=False, after=first)
    except measure.MeasureError as error:
        raise NoDecay(f"cancellation: the output does not decay ({error})") from None
    middle = (first + last) / 2
    points = [measure.value_at(t, v, when) for when in (first, middle, last)]
    ratio = (points[1] - points[2]) / (points[0] - points[1])
    if not 0 < ratio < 1:
        raise NoDecay("cancellation: the output does not decay as an exponential")
    return (middle - first) / -math.log(ratio)


def held_correction(t, vh, window=HELD_WINDOW_S):
    """Mean of v(hp, hn) over the hold window."""
    try:
        return measure.window_mean(np.asarray(t, dtype=float), np.asarray(vh, dtype=float), *window)
    except measure.MeasureError as error:
        raise FitError(f"hold: {error}") from None


def read_run(path):
    """Waveforms of one cancellation run: time, v(outp, outn) and v(hp, hn)."""
    columns = keihold_fit.table(path, ["time", "vd", "vh"])
    return columns["time"], columns["vd"], columns["vh"]


def cancellation(folder, name, deck):
    keihold_fit.run(folder, name, deck)
    return read_run(os.path.join(folder, f"{name}.txt"))


def parameter_figures(params):
    """Fitted parameters under names of their own, in the units a designer reads them in."""
    scales = {"a0": ("a0_db", None), "f_z": ("f_z_khz", 1e-3), "f_q": ("f_q_khz", 1e-3),
              "f_p": ("f_p_khz", 1e-3), "f_p2": ("f_p2_mhz", 1e-6), "f_r": ("f_r_mhz", 1e-6),
              "v_lin": ("v_lin_mv", 1e3), "v_sat": ("v_sat_v", 1.0), "c_in": ("c_in_pf", 1e12),
              "r_f": ("r_f_kohm", 1e-3), "c_f": ("c_f_pf", 1e12), "c_h": ("c_h_pf", 1e12), "vcm": ("vcm_v", 1.0),
              "r_bias": ("r_bias_kohm", 1e-3), "tau_int": ("tau_int_us", 1e6), "gm": ("gm_us", 1e6),
              "i_max": ("i_max_ua", 1e6), "n_gm": ("n_gm", 1.0)}
    missing = [key for key in scales if key not in params]
    if missing:
        raise FitError(f"the fit returned no {', '.join(missing)}")
    figures = {}
    for key, (name, scale) in scales.items():
        figures[name] = 20 * math.log10(params[key]) if scale is None else params[key] * scale
    return figures


def main():
    figures = {}
    try:
        header, netlist = keihold_fit.environment()
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise FitError("SIGNOFF_DIR not set; the model testbench runs under signoff")
        keihold_fit.require_built(OSDI, [MODEL_SOURCE], "make osdi")

        params = keihold_fit.fit(os.path.join(folder, "fit"))

        # transimpedance, held
        deck = keihold_fit.complete(AC_BENCH, f".include {header}", f".include {netlist}")
        log = keihold_fit.run(folder, "core", deck)
        core = keihold_fit.printed(log, ["zt_db", "held_error_mv", "vhold_mv", "zt_re", "zt_im"], "core.log")
        if not core["zt_db"] > 0:
            raise FitError("the ac testbench found the loop point unsettled or the held gates moved; see core.log")

        card = keihold_fit.model_card(params)
        log = keihold_fit.run(folder, "model", MODEL_DECK.format(header=header, bench=BENCH, card=card))
        model = keihold_fit.printed(log, ["zt_re", "zt_im"], "model.log")

        model_db = zt_db(model["zt_re"], model["zt_im"])
        phase_deg = phase_error_deg(complex(model["zt_re"], model["zt_im"]), complex(core["zt_re"], core["zt_im"]))
        if abs(phase_deg) > PHASE_LIMIT_DEG:
            raise FitError(f"model transimpedance is {phase_deg:.1f} degrees off the transistors', a sign slip")
        figures["zt_transistor_db"] = core["zt_db"]
        figures["zt_model_db"] = model_db
        figures["zt_error_db"] = zt_error_db(model_db, core["zt_db"])
        figures["zt_phase_error_deg"] = phase_deg
        figures["vhold_transistor_mv"] = core["vhold_mv"]

        # cancellation
        control = CANCEL_CONTROL.format(hp="hp", hn="hn", end=END_S, name="cancel_core")
        core_run = cancellation(folder, "cancel_core", CORE_CANCEL_DECK.format(
            header=header, netlist=netlist, root=ROOT, bench=CANCEL_BENCH, control=control))
        control = CANCEL_CONTROL.format(hp="n1#hp", hn="n1#hn", end=END_S, name="cancel_model")
        model_run = cancellation(folder, "cancel_model", MODEL_CANCEL_DECK.format(
            header=header, bench=CANCEL_BENCH, card=card, control=control))
        correction_core = held_correction(core_run[0], core_run[2])
        correction_model = held_correction(model_run[0], model_run[2])
        figures["correction_transistor_mv"] = 1e3 * correction_core
        figures["correction_model_mv"] = 1e3 * correction_model
        figures["correction_error_pct"] = relative_error_pct(correction_model, correction_core)

        # A loop that does not cancel leaves its time-constant rows unmeasured, which fails them, while the held
        # correction row is judged on its figure.
        try:
            tau_core = loop_time_constant(core_run[0], core_run[1], CLOSE_S, OPEN_S)
            tau_model = loop_time_constant(model_run[0], model_run[1], CLOSE_S, OPEN_S)
            figures["tau_loop_transistor_us"] = 1e6 * tau_core
            figures["tau_loop_model_us"] = 1e6 * tau_model
            figures["tau_loop_error_pct"] = relative_error_pct(tau_model, tau_core)
        except NoDecay as error:
            print(f"model: {error}", file=sys.stderr)
        figures.update(parameter_figures(params))
    except (FitError, OSError) as error:
        # what was measured before the failure, for the log
        show(figures)
        print(f"model: {error}", file=sys.stderr)
        return 1

    show(figures)
    return 0


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    sys.exit(main())
