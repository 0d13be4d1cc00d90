#!/usr/bin/env python3
"""Out-of-band IIP3 of the transistor core, held, and of the model fitted at the same corner: tones at 10 and 19.9 MHz,
IM3 read at 100 kHz."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import iip3  # noqa: E402
import keihold_fit  # noqa: E402
from keihold_fit import FitError  # noqa: E402

SETTLE_S = 2e-6
# At tt_1v20_27, trap at 0.05 ns with reltol 1e-6 gave 930.5 and 99.06 uV of IM3 at -30 and -36 dBm in 30 minutes
# a level. Gear at 0.5 ns with reltol 1e-4 gives 931.3 and 99.16 uV (+0.01 dB) in 2.5 minutes, and gear at 1 ns
# already 913.2 uV (-0.16 dB). At ff_1v32_85 and -42 dBm, where the IM3 is smallest, gear gave 12.72 uV at 0.25 ns
# and 12.73 uV at 0.5 ns.
STEP_S = 0.5e-9
TRAN_OPTIONS = "reltol=1e-4 method=gear"
SAMPLES = 40000
# At -30 and -36 dBm the IM3 slope was 3.59 at ss_1v08_m40 and 3.26 at ff_1v32_85, so the intercept is drawn lower.
# At ss_1v08_m40 it read -3.50, -1.74, -1.46 and -1.33 dBm from -30, -36, -39 and -42 dBm.
TONES_DBM = (-36.0, -42.0)
HELD_ERROR_MV = 1.0        # largest move of the held gates between the loop point and the held point
UNSETTLED_MV = 0.1         # largest differential drop across R_int left at the loop point
HOLD_DROOP_MV = 1.0        # largest move of v(hp, hn) over the transient

# DECKS
# The source is the channel's, with 10 mV of input offset through 500 Ohm per side. A closed loop cancels it
# first, and the hold capacitors start at the loop's voltages by .ic, so the gm stage carries its 10 uA of
# correction as in use.
CIRCUIT = """.include {header}
.include {netlist}
.include {root}/cells/keihold_core.sp

vdd vdd 0 {{vdd}}
iref vdd ibias 10u

* SOURCE AND LOAD
{source}
* CONTROL
vint_en int_en 0 {int_en}
vint_rst int_rst 0 0
vloop loop 0 {loop}
vcmp_en cmp_en 0 0
vstrobe strobe 0 0

xcore inp inn outp outn outp outn intp intn intp intn ibias int_en int_rst loop cmp_en strobe hi lo hp hn vdd 0
+ keihold_core
"""

# Loop point, then held point and in-band gain, as in the ac testbench.
POINT_DECK = """iip3_tran point
{circuit}
* HOLD TIES
rtiep hp tiep 1e12
rtien hn tien 1e12
vtiep tiep 0 0
vtien tien 0 0

.control
optran 1 1 1 100n 100u 0
op
set loopplot = $curplot
let hp_loop = v(hp)
let hn_loop = v(hn)
let unsettled_mv = 1e3 * abs(v(outp) - v(xcore.sumn) - v(outn) + v(xcore.sump))

alter vint_en dc = 0
alter vloop dc = 0
alter vtiep dc = hp_loop
alter vtien dc = hn_loop
alter rtiep = 10meg
alter rtien = 10meg
op
set heldplot = $curplot
let vout_mv = 1e3 * (v(outp) - v(outn))
let held_error_mv = 1e3 * max(abs(v(hp) - {{$loopplot}}.hp_loop), abs(v(hn) - {{$loopplot}}.hn_loop))

ac lin 1 {fim:g} {fim:g}
let gain_re = real(v(outp) - v(outn))
let gain_im = imag(v(outp) - v(outn))

let hp_loop = {{$loopplot}}.hp_loop
let hn_loop = {{$loopplot}}.hn_loop
let unsettled_mv = {{$loopplot}}.unsettled_mv
let vout_mv = {{$heldplot}}.vout_mv
let held_error_mv = {{$heldplot}}.held_error_mv
print hp_loop hn_loop unsettled_mv vout_mv held_error_mv gain_re gain_im
.endc
.end
"""

LEVEL_DECK = """iip3_tran {name}
{circuit}
.ic v(hp)={hp:.9g} v(hn)={hn:.9g}
.option {options}
* The integrator is off and its summing nodes have no DC path. Without 1 TOhm on every node the held operating
* point failed at ff_1v32_85, and the transient fallback started from 77 mV of held correction, not the .ic's 111.
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save outp outn hp hn
tran {step:g} {stop:g} 0 {step:g}
let vout = v(outp) - v(outn)
let droop_mv = 1e3 * abs(v(hp)[length(time) - 1] - v(hn)[length(time) - 1] - {hd:.9g})
print droop_mv
wrdata {name}.txt vout
.endc
.end
"""


# MEASUREMENT
def held_point(values):
    """Hold voltages of a settled loop point whose gates kept still once held."""
    if values["unsettled_mv"] > UNSETTLED_MV:
        raise FitError(f"loop point not settled: {values['unsettled_mv']:.3f} mV left across R_int")
    if values["held_error_mv"] > HELD_ERROR_MV:
        raise FitError(f"held gates moved {values['held_error_mv']:.3f} mV from the loop point")
    return values["hp_loop"], values["hn_loop"]


def level_figures(time, vout, inband, tone_dbm):
    """Output tones and IM3 over one common period after the settling time, IM3 referred to the source."""
    if not inband > 0:
        raise FitError("no in-band gain to refer the IM3 to the source")
    signal = iip3.window(time, vout, SETTLE_S, iip3.PERIOD_S, SAMPLES)
    out1, out2, im3 = iip3.tone_amplitudes(signal, iip3.PERIOD_S, [iip3.F1_HZ, iip3.F2_HZ, iip3.F_IM3_HZ])
    return {"tone_dbm": tone_dbm, "out1": out1, "out2": out2, "im3_out": im3, "im3_in_dbm": iip3.dbm(im3 / inband)}


def model_error_db(model_dbm, transistor_dbm):
    """Size of the model's IIP3 error in dB, whatever its sign."""
    if not (math.isfinite(model_dbm) and math.isfinite(transistor_dbm)):
        raise FitError("an IIP3 to compare is not a number")
    return abs(model_dbm - transistor_dbm)


def intercept(results):
    """IIP3 at the higher tone level and the IM3 slope between the two levels; a slope off 3 draws none."""
    if len(results) != 2:
        raise FitError(f"{len(results)} tone levels, not two")
    tones = [result["tone_dbm"] for result in results]
    im3_slope = iip3.slope(tones, [result["im3_in_dbm"] for result in results])
    if not iip3.SLOPE_RANGE[0] <= im3_slope <= iip3.SLOPE_RANGE[1]:
        raise FitError(f"IM3 slope {im3_slope:.2f} is off 3, so no intercept can be drawn from it")
    high = max(results, key=lambda result: result["tone_dbm"])
    return iip3.iip3_dbm(high["tone_dbm"], high["im3_in_dbm"]), im3_slope


# RUNS
def circuit(header, netlist, amplitude, held):
    source = iip3.SOURCE_LOAD.format(amplitude=amplitude, f1=iip3.F1_HZ, f2=iip3.F2_HZ, offset="10m")
    return CIRCUIT.format(header=header, netlist=netlist, root=ROOT, source=source,
                          int_en="0" if held else "{vdd}", loop="0" if held else "{vdd}")


def point(folder, header, netlist):
    deck = POINT_DECK.format(circuit=circuit(header, netlist, 0.0, held=False), fim=iip3.F_IM3_HZ)
    log = keihold_fit.run(folder, "point", deck)
    values = keihold_fit.printed(log, ["hp_loop", "hn_loop", "unsettled_mv", "vout_mv", "held_error_mv", "gain_re",
                                       "gain_im"], "point.log")
    hp, hn = held_point(values)
    return hp, hn, math.hypot(values["gain_re"], values["gain_im"]), values["vout_mv"]


def model_level(folder, header, card, tone_dbm):
    """One level of the model's two-tone run, the deck of the iip3 testbench."""
    result = iip3.level(folder, header, card, tone_dbm)
    result["tone_dbm"] = tone_dbm
    return result


def level(folder, header, netlist, tone_dbm, hp, hn, inband):
    name = f"tran_{abs(tone_dbm):g}dbm"
    deck = LEVEL_DECK.format(name=name, circuit=circuit(header, netlist, iip3.emf_peak(tone_dbm), held=True),
                             hp=hp, hn=hn, hd=hp - hn, options=TRAN_OPTIONS, step=STEP_S,
                             stop=SETTLE_S + iip3.PERIOD_S)
    log = keihold_fit.run(folder, name, deck)
    droop = keihold_fit.printed(log, ["droop_mv"], f"{name}.log")["droop_mv"]
    if droop > HOLD_DROOP_MV:
        raise FitError(f"{name}: the held gates moved {droop:.3f} mV during the tones")
    columns = keihold_fit.table(os.path.join(folder, f"{name}.txt"), ["time", "vout"])
    return level_figures(columns["time"], columns["vout"], inband, tone_dbm)


def main():
    try:
        header, netlist = keihold_fit.environment()
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise FitError("SIGNOFF_DIR not set; the iip3_tran testbench runs under signoff")
        model_folder = os.path.join(folder, "model")
        os.makedirs(model_folder, exist_ok=True)

        # one ngspice thread for each run, two at once; the model's short levels go first
        with ThreadPoolExecutor(max_workers=2) as pool:
            fitted = pool.submit(keihold_fit.fit, os.path.join(folder, "fit"))
            hp, hn, inband, vout_mv = point(folder, header, netlist)
            params = fitted.result()
            card = keihold_fit.model_card(params)
            model_runs = [pool.submit(model_level, model_folder, header, card, tone) for tone in TONES_DBM]
            runs = [pool.submit(level, folder, header, netlist, tone, hp, hn, inband) for tone in TONES_DBM]
            model_results = [run.result() for run in model_runs]
            results = [run.result() for run in runs]
        iip3_value, im3_slope = intercept(results)
        model_value, model_slope = intercept(model_results)
        error_db = model_error_db(model_value, iip3_value)
    except (FitError, OSError) as error:
        print(f"iip3_tran: {error}", file=sys.stderr)
        return 1

    high, low = sorted(results, key=lambda result: result["tone_dbm"], reverse=True)
    print(f"tone_dbm = {high['tone_dbm']:.1f}")
    print(f"vhold_mv = {1e3 * (hp - hn):.3f}")
    print(f"vout_held_mv = {vout_mv:.3f}")
    print(f"inband_gain_db = {20 * math.log10(inband):.3f}")
    print(f"out_10mhz_mv = {1e3 * high['out1']:.4f}")
    print(f"out_19p9mhz_mv = {1e3 * high['out2']:.4f}")
    print(f"im3_out_uv = {1e6 * high['im3_out']:.4f}")
    print(f"im3_out_low_uv = {1e6 * low['im3_out']:.4f}")
    print(f"im3_in_dbm = {high['im3_in_dbm']:.2f}")
    print(f"im3_slope = {im3_slope:.3f}")
    print(f"iip3_dbm = {iip3_value:.2f}")
    print(f"iip3_low_dbm = {iip3.iip3_dbm(low['tone_dbm'], low['im3_in_dbm']):.2f}")
    print(f"model_v_lin_mv = {1e3 * params['v_lin']:.2f}")
    print(f"model_im3_out_uv = {1e6 * max(model_results, key=lambda result: result['tone_dbm'])['im3_out']:.4f}")
    print(f"model_im3_slope = {model_slope:.3f}")
    print(f"model_iip3_dbm = {model_value:.2f}")
    print(f"iip3_model_error_db = {error_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
