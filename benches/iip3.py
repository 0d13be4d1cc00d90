#!/usr/bin/env python3
"""Out-of-band IIP3 of the fitted model: tones at 10 and 19.9 MHz, IM3 read at 100 kHz with the loop held."""

import math
import os
import sys

import numpy as np
from scipy.interpolate import CubicSpline

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import keihold_fit  # noqa: E402
from keihold_fit import FitError  # noqa: E402

F1_HZ = 10e6
F2_HZ = 19.9e6
F_IM3_HZ = 2 * F1_HZ - F2_HZ
PERIOD_S = 10e-6            # common period of the two tones and the IM3 product
SETTLE_S = 2e-6
# At 0.25 ns the time step alone left 35 uV at 100 kHz on a linear model, above the IM3 it reads. At 0.05 ns with
# trap it is 1.5 nV.
STEP_S = 0.05e-9
SAMPLES = 40000             # points of the resampled window, 0.25 ns apart
R_SOURCE = 1000.0           # differential source resistance, 500 Ohm in each leg
TONES_DBM = (-30.0, -36.0)  # two levels, 6 dB apart, for the IM3 slope
SLOPE_RANGE = (2.7, 3.3)

# Power convention: each tone's level is the available power of that tone alone from the differential source,
# (emf peak)^2 / (8 * R_SOURCE). IM3 is referred to the source through the in-band gain at 100 kHz.


# DECKS
# Two tones and an offset through 500 Ohm and 2 pF per side, with the channel's 1 pF and 20 kOhm load. Both the
# model's testbench and the transistors' fill it in. The transistors cancel the channel's 10 mV offset and hold the
# correction. The model is held with its integrator off, and a DC operating point keeps no charge on its hold
# capacitors, so it takes no offset and its output sits near zero as the transistors' does.
SOURCE_LOAD = """vtone1 srcp mid1 dc 0 sin(0 {amplitude:.9g} {f1:g})
vtone2 mid1 mid2 dc 0 sin(0 {amplitude:.9g} {f2:g})
voffset mid2 srcn dc {offset} ac 1
rsrcp srcp inp 500
rsrcn srcn inn 500
cinp inp 0 2p
cinn inn 0 2p
coutp outp 0 1p
coutn outn 0 1p
rload outp outn 20k
"""

DECK = """iip3 on the model
.include {header}
.option reltol=1e-7 vntol=1e-10 abstol=1e-15 method=trap

vdd vdd 0 {{vdd}}
iref vdd ibias 10u
{source}vloop loop 0 0
vint_en int_en 0 0
vint_rst int_rst 0 0
n1 inp inn outp outn ibias loop int_en int_rst vdd 0 keihold_fit
{card}

.control
set wr_singlescale
set wr_vecnames
ac lin 1 {fim:g} {fim:g}
let gain_re = real(v(outp) - v(outn))
let gain_im = imag(v(outp) - v(outn))
print gain_re gain_im
tran {step:g} {stop:g} 0 {step:g}
let vout = v(outp) - v(outn)
wrdata {name}.txt vout
.endc
.end
"""


# MEASUREMENT
def emf_peak(dbm):
    return math.sqrt(8 * R_SOURCE * 1e-3 * 10 ** (dbm / 10))


def dbm(emf):
    if not emf > 0:
        raise FitError("a tone of zero amplitude has no power")
    return 10 * math.log10(emf ** 2 / (8 * R_SOURCE) / 1e-3)


def window(time, value, start, period, samples):
    """value resampled on samples equal steps over [start, start + period), by cubic spline."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 4 or np.any(np.diff(time) <= 0):
        raise FitError("waveform time does not increase")
    if len(value) != len(time) or not np.all(np.isfinite(value)):
        raise FitError("waveform values are missing or not numbers")
    if time[0] > start or time[-1] < start + period:
        raise FitError(f"waveform ({time[0]:g} to {time[-1]:g} s) does not cover {start:g} to {start + period:g} s")
    grid = start + period * np.arange(samples) / samples
    return CubicSpline(time, value)(grid)


def tone_amplitudes(signal, period, freqs):
    """Peak amplitude of each frequency in a signal that spans exactly one period, by FFT."""
    signal = np.asarray(signal, dtype=float)
    if len(signal) < 8 or not np.all(np.isfinite(signal)):
        raise FitError("no usable signal for the FFT")
    spectrum = np.fft.rfft(signal) / len(signal)
    amplitudes = []
    for freq in freqs:
        index = freq * period
        if abs(index - round(index)) > 1e-6 or not 0 < round(index) < len(spectrum):
            raise FitError(f"{freq:g} Hz is not a whole number of cycles in {period:g} s")
        amplitudes.append(2 * abs(spectrum[int(round(index))]))
    return amplitudes


def iip3_dbm(tone_dbm, im3_dbm):
    """Third-order intercept from a tone level and the IM3 level referred to the same input."""
    return tone_dbm + (tone_dbm - im3_dbm) / 2


def slope(tone_dbm, im3_dbm):
    """IM3 level change per dB of tone level between two levels."""
    if tone_dbm[0] == tone_dbm[1]:
        raise FitError("the two tone levels are equal")
    return (im3_dbm[0] - im3_dbm[1]) / (tone_dbm[0] - tone_dbm[1])


def level(folder, header, card, tone):
    name = f"iip3_{abs(tone):g}dbm"
    source = SOURCE_LOAD.format(amplitude=emf_peak(tone), f1=F1_HZ, f2=F2_HZ, offset=0)
    deck = DECK.format(header=header, card=card, source=source, fim=F_IM3_HZ, step=STEP_S,
                       stop=SETTLE_S + PERIOD_S, name=name)
    log = keihold_fit.run(folder, name, deck)
    gain = keihold_fit.printed(log, ["gain_re", "gain_im"], f"{name}.log")
    inband = math.hypot(gain["gain_re"], gain["gain_im"])
    columns = keihold_fit.table(os.path.join(folder, f"{name}.txt"), ["time", "vout"])
    signal = window(columns["time"], columns["vout"], SETTLE_S, PERIOD_S, SAMPLES)
    out1, out2, im3 = tone_amplitudes(signal, PERIOD_S, [F1_HZ, F2_HZ, F_IM3_HZ])
    return {"inband": inband, "out1": out1, "out2": out2, "im3_out": im3, "im3_in_dbm": dbm(im3 / inband)}


def main():
    try:
        header, _ = keihold_fit.environment()
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise FitError("SIGNOFF_DIR not set; the iip3 testbench runs under signoff")
        card = keihold_fit.model_card(keihold_fit.fit(os.path.join(folder, "fit")))
        results = [level(folder, header, card, tone) for tone in TONES_DBM]
        im3_slope = slope(TONES_DBM, [result["im3_in_dbm"] for result in results])
        if not SLOPE_RANGE[0] <= im3_slope <= SLOPE_RANGE[1]:
            raise FitError(f"IM3 slope {im3_slope:.2f} is off 3, so no intercept can be drawn from it")
    except (FitError, OSError) as error:
        print(f"iip3: {error}", file=sys.stderr)
        return 1

    high = results[0]
    print(f"tone_dbm = {TONES_DBM[0]:.1f}")
    print(f"inband_gain_db = {20 * math.log10(high['inband']):.3f}")
    print(f"out_10mhz_mv = {1e3 * high['out1']:.4f}")
    print(f"out_19p9mhz_mv = {1e3 * high['out2']:.4f}")
    print(f"im3_out_uv = {1e6 * high['im3_out']:.4f}")
    print(f"im3_out_low_uv = {1e6 * results[1]['im3_out']:.4f}")
    print(f"im3_in_dbm = {high['im3_in_dbm']:.2f}")
    print(f"im3_slope = {im3_slope:.3f}")
    print(f"oob_iip3_dbm = {iip3_dbm(TONES_DBM[0], high['im3_in_dbm']):.2f}")
    print(f"oob_iip3_low_dbm = {iip3_dbm(TONES_DBM[1], results[1]['im3_in_dbm']):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
