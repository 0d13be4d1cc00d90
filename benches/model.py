#!/usr/bin/env python3
"""Transimpedance at 100 kHz of the fitted Verilog-A model against the transistor core, loop held."""

import cmath
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import keihold_fit  # noqa: E402
from keihold_fit import FitError  # noqa: E402

AC_BENCH = os.path.join(ROOT, "benches", "ac.sp")
HELD_ERROR_MV = 1.0    # largest move of the held gates between the two operating points
PHASE_LIMIT_DEG = 90   # beyond it the model's output has the wrong sign, and no dB error means anything

# DECKS
# The transistors are the ac testbench itself. The model sees its source, load and two-step held state.
BENCH = """vdd vdd 0 {{vdd}}
iref vdd ibias 10u
vsrc srcp srcn dc 10m
rsrcp srcp inp 500
rsrcn srcn inn 500
cinp inp 0 2p
cinn inn 0 2p
iin inn inp dc 0 ac 1
coutp outp 0 1p
coutn outn 0 1p
rload outp outn 20k
vloop loop 0 {{vdd}}
"""

MODEL_DECK = """model keihold_va
.include {header}

{bench}
n1 inp inn outp outn ibias loop vdd 0 keihold_fit
{card}

.control
op
set loopplot = $curplot
let hd_loop = v(n1#hp) - v(n1#hn)

alter vloop dc = 0
op
let vhold_mv = 1e3 * (v(n1#hp) - v(n1#hn))
let held_error_mv = 1e3 * abs(v(n1#hp) - v(n1#hn) - {{$loopplot}}.hd_loop)
print held_error_mv vhold_mv

ac lin 1 100k 100k
let zt = (v(outp) - v(outn)) / (1 + (v(srcp) - v(inp)) / 500)
let zt_re = real(zt)
let zt_im = imag(zt)
print zt_re zt_im
.endc
.end
"""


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


def parameter_figures(params):
    """Fitted parameters under names of their own, in the units a designer reads them in."""
    scales = {"a0": ("a0_db", None), "f_z": ("f_z_khz", 1e-3), "f_q": ("f_q_khz", 1e-3),
              "f_p": ("f_p_khz", 1e-3), "f_p2": ("f_p2_mhz", 1e-6),
              "v_sat": ("v_sat_v", 1.0), "c_in": ("c_in_pf", 1e12), "r_f": ("r_f_kohm", 1e-3),
              "c_f": ("c_f_pf", 1e12), "c_h": ("c_h_pf", 1e12), "vcm": ("vcm_v", 1.0),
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
    try:
        header, netlist = keihold_fit.environment()
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise FitError("SIGNOFF_DIR not set; the model testbench runs under signoff")

        params = keihold_fit.fit(os.path.join(folder, "fit"))

        deck = keihold_fit.complete(AC_BENCH, f".include {header}", f".include {netlist}")
        log = keihold_fit.run(folder, "core", deck)
        core = keihold_fit.printed(log, ["zt_db", "held_error_mv", "vhold_mv", "zt_re", "zt_im"], "core.log")
        if not core["zt_db"] > 0:
            raise FitError("the ac testbench found the loop point unsettled or the held gates moved; see core.log")

        card = keihold_fit.model_card(params)
        log = keihold_fit.run(folder, "model", MODEL_DECK.format(header=header, bench=BENCH, card=card))
        model = keihold_fit.printed(log, ["held_error_mv", "vhold_mv", "zt_re", "zt_im"], "model.log")
        if model["held_error_mv"] > HELD_ERROR_MV:
            raise FitError(f"model hold moved {model['held_error_mv']:.3f} mV from the loop point")

        transistor_db = core["zt_db"]
        model_db = zt_db(model["zt_re"], model["zt_im"])
        phase_deg = phase_error_deg(complex(model["zt_re"], model["zt_im"]), complex(core["zt_re"], core["zt_im"]))
        if abs(phase_deg) > PHASE_LIMIT_DEG:
            raise FitError(f"model transimpedance is {phase_deg:.1f} degrees off the transistors', a sign slip")
        figures = parameter_figures(params)
    except (FitError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"zt_transistor_db = {transistor_db:.4f}")
    print(f"zt_model_db = {model_db:.4f}")
    print(f"zt_error_db = {zt_error_db(model_db, transistor_db):.4f}")
    print(f"zt_phase_error_deg = {phase_deg:.3f}")
    print(f"vhold_transistor_mv = {core['vhold_mv']:.3f}")
    print(f"vhold_model_mv = {model['vhold_mv']:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
