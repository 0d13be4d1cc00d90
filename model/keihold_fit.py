"""Parameters of the keihold_va model, fitted from the leaf cells and the kit's units at one corner.

fit(folder) simulates in folder at the corner of the environment (SIGNOFF_HEADER, SIGNOFF_NETLIST and the
rest, as signoff sets them) and returns the parameters in SI units, keyed by the names of model/keihold.va.
model_card(params) gives the .model line. Either raises FitError when a simulation or a fit fails.
"""

import math
import os
import subprocess
import sys

import numpy as np
from scipy.optimize import least_squares

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

# counts of the units in keihold_core, per side
RF_UNITS = 4
CF_PLATES = 2
CH_PLATES = 4

IBIAS_A = 10e-6
POLE_BAND_HZ = (1e3, 10e6)    # op-amp gain fitted up to the lower out-of-band tone
SWING_FIT_V = 0.4             # largest |v(outp, outn)| in the output-swing fit, the cubic region
PAIR_SWEEP_V = 0.1            # source sweep of the input pair's deck, about +-95 mV across the pair
PAIR_FIT_V = 0.05             # largest |v(inn, inp)| in the input pair's fit, about both tones' peak at -30 dBm
TAU_BAND_HZ = (5e3, 50e3)     # integrating region of the integrator
CIN_HZ = 10e6                 # input capacitance read where the out-of-band tones sit
GM_FIT_V = 0.5                # largest |v(hp, hn)| in the transconductor fit


class FitError(Exception):
    pass


# DECKS
# The TIA op-amp with the channel's source, feedback and load, shared by the gain and the input pair's decks
TIA_CIRCUIT = """.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
iref vdd ibias 10u
xbias ibias vcm ib_tia vdd vdd vdd vdd 0 bias

rsrcp srcp inp 500
rsrcn srcn inn 500
vsrc srcp srcn dc 0
cinp inp 0 2p
cinn inn 0 2p
iin inn inp dc 0 ac 1

xrfp1 outp rfp1 0 rppd w=2u l=9.4u b=0
xrfp2 rfp1 rfp2 0 rppd w=2u l=9.4u b=0
xrfp3 rfp2 rfp3 0 rppd w=2u l=9.4u b=0
xrfp4 rfp3 inp 0 rppd w=2u l=9.4u b=0
xrfn1 outn rfn1 0 rppd w=2u l=9.4u b=0
xrfn2 rfn1 rfn2 0 rppd w=2u l=9.4u b=0
xrfn3 rfn2 rfn3 0 rppd w=2u l=9.4u b=0
xrfn4 rfn3 inn 0 rppd w=2u l=9.4u b=0
xcfp1 outp inp cap_cmim w=64.5u l=64.5u
xcfp2 outp inp cap_cmim w=64.5u l=64.5u
xcfn1 outn inn cap_cmim w=64.5u l=64.5u
xcfn2 outn inn cap_cmim w=64.5u l=64.5u

coutp outp 0 1p
coutn outn 0 1p
rload outp outn 20k
rintp outp vcm 175k
rintn outn vcm 175k

* zero-volt probes in the op-amp's input leads
vprobep inp ainp dc 0
vproben inn ainn dc 0
xtia ainn ainp outp outn vcm ib_tia 0 0 vdd 0 tia_opamp
"""

TIA_DECK = """fit tia_opamp
{circuit}
.control
set wr_singlescale
set wr_vecnames
op
let vcm_out = (v(outp) + v(outn)) / 2
let x1p_v = v(xtia.x1p)
let x1n_v = v(xtia.x1n)
print vcm_out x1p_v x1n_v

ac dec 20 1k 100meg
let freq = real(frequency)
let gain = (v(outp) - v(outn)) / (v(inn) - v(inp))
let gain_re = real(gain)
let gain_im = imag(gain)
let admittance = (i(vproben) - i(vprobep)) / 2 / (v(inn) - v(inp))
let yin_re = real(admittance)
let yin_im = imag(admittance)
wrdata tia_ac.txt freq gain_re gain_im yin_re yin_im

* tighter tolerances, because v(inn, inp) is a few hundred microvolts
option reltol=1e-6 vntol=1e-9 abstol=1e-14
dc iin -120u 120u 2u
let vod = v(outp) - v(outn)
let vid = v(inn) - v(inp)
wrdata tia_dc.txt vod vid
.endc
.end
"""

# The first stage's outputs are pinned at their quiescent level, so the sweep reaches tens of millivolts across the
# input pair without railing x1, and the pins take the pair's differential current. The 1 TOhm shunts let the
# pinned operating point converge without the transient fallback. A netlist without the x1p and x1n names leaves
# each pin on a node of its own, and the fit then refuses the zero current.
PAIR_DECK = """fit tia_opamp input pair
{circuit}
.option rshunt=1e12
vpinp xtia.x1p 0 dc {x1p:.10g}
vpinn xtia.x1n 0 dc {x1n:.10g}

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-6 vntol=1e-9 abstol=1e-14
dc vsrc -{sweep:g} {sweep:g} 1m
let vid = v(inn) - v(inp)
let ipair = (i(vpinn) - i(vpinp)) / 2
wrdata pair_dc.txt vid ipair
.endc
.end
"""

GM_DECK = """fit gm
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
iref vdd ibias 10u
xbias ibias vcm vdd vdd ib_gm vdd vdd 0 bias

* gates around vcm, outputs held at a buffered copy of it as the TIA inputs hold them
ecm vcmc 0 vcm 0 1
vd vd 0 dc 0
ehp hp vcmc vd 0 0.5
ehn hn vcmc vd 0 -0.5
voutp outp vcmc dc 0
voutn outn vcmc dc 0
xgm hp hn outp outn vcm ib_gm vdd 0 gm

.control
set wr_singlescale
set wr_vecnames
dc vd -0.5 0.5 10m
let vin = v(hp) - v(hn)
let iout = (i(voutp) - i(voutn)) / 2
wrdata gm_dc.txt vin iout
.endc
.end
"""

INT_DECK = """fit int_opamp
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
iref vdd ibias 10u
xbias ibias vcm vdd ib_int vdd vdd vdd 0 bias
ven en 0 {{vdd}}
vrst rst 0 0

ecm vcmc 0 vcm 0 1
vsrc srcd 0 dc 0 ac 1
esp srcp vcmc srcd 0 0.5
esn srcn vcmc srcd 0 -0.5

* R_int and C_H at full size, five units and four plates per side, wired as in keihold_core with the closed
* switch left out. A single unit and plate, scaled up by twenty, scaled the op-amp's own delay of about 15 ns too.
xrp1 srcp rp1 0 rppd w=0.5u l=67.3u b=0
xrp2 rp1 rp2 0 rppd w=0.5u l=67.3u b=0
xrp3 rp2 rp3 0 rppd w=0.5u l=67.3u b=0
xrp4 rp3 rp4 0 rppd w=0.5u l=67.3u b=0
xrp5 rp4 sumn 0 rppd w=0.5u l=67.3u b=0
xrn1 srcn rn1 0 rppd w=0.5u l=67.3u b=0
xrn2 rn1 rn2 0 rppd w=0.5u l=67.3u b=0
xrn3 rn2 rn3 0 rppd w=0.5u l=67.3u b=0
xrn4 rn3 rn4 0 rppd w=0.5u l=67.3u b=0
xrn5 rn4 sump 0 rppd w=0.5u l=67.3u b=0
xint sump sumn intp intn vcm ib_int en rst vdd 0 int_opamp
xcp1 sumn intp cap_cmim w=57.7u l=57.7u
xcp2 sumn intp cap_cmim w=57.7u l=57.7u
xcp3 sumn intp cap_cmim w=57.7u l=57.7u
xcp4 sumn intp cap_cmim w=57.7u l=57.7u
xcn1 sump intn cap_cmim w=57.7u l=57.7u
xcn2 sump intn cap_cmim w=57.7u l=57.7u
xcn3 sump intn cap_cmim w=57.7u l=57.7u
xcn4 sump intn cap_cmim w=57.7u l=57.7u
* DC feedback, so that the operating point does not rail. The inductors open it across the fit band, and the
* 10 MOhm keeps the input common mode at vcm, where a plain short let it follow the outputs up to vdd.
lfbp intp fbp 1e6
lfbn intn fbn 1e6
rfbp fbp sumn 10meg
rfbn fbn sump 10meg

.control
set wr_singlescale
set wr_vecnames
op
let vint_out = v(intp) - v(intn)
print vint_out
ac dec 20 1k 1meg
let freq = real(frequency)
let gain = (v(intp) - v(intn)) / v(srcd)
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata int_ac.txt freq gain_re gain_im
.endc
.end
"""

UNIT_DECK = """fit units
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
iref vdd ibias 10u
xbias ibias vcm vdd vdd vdd vdd vdd 0 bias

* each unit between a driven node and a probe, both at vcm
ecm vcmc 0 vcm 0 1
vdrive drive vcmc dc 0 ac 1
vprf prf vcmc dc 0
vpcf pcf vcmc dc 0
vpch pch vcmc dc 0
xrf drive prf 0 rppd w=2u l=9.4u b=0
xcf drive pcf cap_cmim w=64.5u l=64.5u
xch drive pch cap_cmim w=57.7u l=57.7u

.control
op
let vcm_v = v(vcm)
let vibias_v = v(ibias)
print vcm_v vibias_v
ac lin 1 100k 100k
let w = 2 * pi * real(frequency)
let rf_unit = real(1 / i(vprf))
let cf_plate = imag(i(vpcf)) / w
let ch_plate = imag(i(vpch)) / w
print rf_unit cf_plate ch_plate
.endc
.end
"""


# RUNNING AND READING
def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise FitError(f"{', '.join(missing)} not set; the fit runs under signoff")
    for name in names:
        if not os.path.isfile(os.environ[name]):
            raise FitError(f"{name} names no file: {os.environ[name]}")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def require_built(library, sources, rule):
    """Refuse a built library that is missing or older than one of its sources, naming the make rule that
    rebuilds it."""
    name = os.path.relpath(library, ROOT)
    if not sources:
        raise FitError(f"no sources given for {name}")
    if not os.path.isfile(library):
        raise FitError(f"no {name}; run {rule}")
    built = os.path.getmtime(library)
    newer = []
    for source in sources:
        if not os.path.isfile(source):
            raise FitError(f"no {os.path.relpath(source, ROOT)}, a source of {name}")
        if os.path.getmtime(source) > built:
            newer.append(os.path.relpath(source, ROOT))
    if newer:
        raise FitError(f"{name} is older than {', '.join(newer)}; run {rule}")


def complete(path, *lines):
    """A testbench deck of the project with lines put after its title, and $ROOT made the project's root."""
    if not os.path.isfile(path):
        raise FitError(f"no testbench {path}")
    with open(path) as handle:
        body = handle.read().replace("$ROOT", ROOT).splitlines()
    return "\n".join(body[:1] + list(lines) + body[1:]) + "\n"


def run(folder, name, deck):
    """Run one deck with ngspice in folder; return its output."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise FitError(f"ngspice exited with {result.returncode} on {name}.sp; see {name}.log")
    for line in log.splitlines():
        lower = line.lower()
        if lower.startswith("error") or "fatal" in lower or "timestep too small" in lower:
            raise FitError(f"{name}.sp: {line.strip()}")
    return log


def printed(log, names, source="log"):
    """Values printed as 'name = number'; every name must appear once, as a finite number."""
    values = {}
    for line in log.splitlines():
        words = line.split("=")
        if len(words) != 2:
            continue
        key = words[0].strip()
        if key in names:
            if key in values:
                raise FitError(f"{source}: {key} printed twice")
            try:
                values[key] = float(words[1])
            except ValueError:
                raise FitError(f"{source}: unreadable value in '{line.strip()}'") from None
            if not math.isfinite(values[key]):
                raise FitError(f"{source}: {key} is not a number")
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError(f"{source}: nothing printed for {', '.join(missing)}")
    return values


def table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        return measure.load(path, names, scale=None, least_rows=3)
    except measure.MeasureError as error:
        raise FitError(str(error)) from None


# FITS
def fit_poles(freq, gain):
    """(a0, f_p, f_p2, worst) of a0 / ((1 + j f / f_p) (1 + j f / f_p2)) fitted to complex gain in relative error."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(freq) < 4 or np.any(freq <= 0) or np.any(gain == 0):
        raise FitError("pole fit needs four or more positive frequencies and nonzero gains")

    def response(p, f):
        return 10 ** p[0] / ((1 + 1j * f / 10 ** p[1]) * (1 + 1j * f / 10 ** p[2]))

    def residual(p):
        error = response(p, freq) / gain - 1
        return np.concatenate((error.real, error.imag))

    # start from the low-frequency gain, the -3 dB point and two decades above it
    low = abs(gain[np.argmin(freq)])
    corner = freq[np.argmin(abs(abs(gain) - low / math.sqrt(2)))]
    result = least_squares(residual, [math.log10(low), math.log10(corner), math.log10(corner) + 2])
    if not result.success:
        raise FitError(f"pole fit failed: {result.message}")
    a0, f_p, f_p2 = 10 ** result.x
    if f_p2 < f_p:
        f_p, f_p2 = f_p2, f_p
    worst = float(np.max(abs(response(result.x, freq) / gain - 1)))
    return float(a0), float(f_p), float(f_p2), worst


def fit_shelf(freq, gain):
    """(a0, f_z, f_q, f_p, f_p2, worst) of a0 (1 + j f / f_z) / ((1 + j f / f_q) (1 + j f / f_p) (1 + j f / f_p2))
    fitted to complex gain in relative error. f_z < f_q is a step up in gain by f_q / f_z, as a capacitive level
    shift in the output stage gives."""
    a0, f_p, f_p2, _ = fit_poles(freq, gain)
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)

    def response(p, f):
        return (10 ** p[0] * (1 + 1j * f / 10 ** p[1])
                / ((1 + 1j * f / 10 ** p[2]) * (1 + 1j * f / 10 ** p[3]) * (1 + 1j * f / 10 ** p[4])))

    def residual(p):
        error = response(p, freq) / gain - 1
        return np.concatenate((error.real, error.imag))

    start = [math.log10(a0), math.log10(min(f_p, 2e4)), math.log10(min(f_p, 2e4)) + 0.2, math.log10(f_p),
             math.log10(f_p2)]
    result = least_squares(residual, start)
    if not result.success:
        raise FitError(f"shelf fit failed: {result.message}")
    a0, f_z, f_q, f_p, f_p2 = 10 ** result.x
    if f_p2 < f_p:
        f_p, f_p2 = f_p2, f_p
    worst = float(np.max(abs(response(result.x, freq) / gain - 1)))
    return float(a0), float(f_z), float(f_q), float(f_p), float(f_p2), worst


def fit_opamp(freq, gain):
    """(a0, f_z, f_q, f_p, f_p2, f_r, worst) of the shelf of fit_shelf times (1 - j f / f_r), fitted to complex gain
    in relative error. The right-half-plane zero carries the excess phase that the op-amp shows near the out-of-band
    tones without the fall in gain that a third pole would give."""
    a0, f_z, f_q, f_p, f_p2, _ = fit_shelf(freq, gain)
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)

    def response(p, f):
        return (10 ** p[0] * (1 + 1j * f / 10 ** p[1]) * (1 - 1j * f / 10 ** p[5])
                / ((1 + 1j * f / 10 ** p[2]) * (1 + 1j * f / 10 ** p[3]) * (1 + 1j * f / 10 ** p[4])))

    def residual(p):
        error = response(p, freq) / gain - 1
        return np.concatenate((error.real, error.imag))

    start = [math.log10(value) for value in (a0, f_z, f_q, f_p, f_p2, 2 * f_p2)]
    result = least_squares(residual, start)
    if not result.success:
        raise FitError(f"op-amp gain fit failed: {result.message}")
    a0, f_z, f_q, f_p, f_p2, f_r = 10 ** result.x
    if f_p2 < f_p:
        f_p, f_p2 = f_p2, f_p
    worst = float(np.max(abs(response(result.x, freq) / gain - 1)))
    return float(a0), float(f_z), float(f_q), float(f_p), float(f_p2), float(f_r), worst


def fit_tanh(x, y):
    """(slope, limit, offset, worst) of y = limit * tanh(slope * (x - offset) / limit) fitted to x, y."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 4:
        raise FitError("tanh fit needs four or more points")
    middle = np.argsort(abs(x))[:3]
    slope = np.polyfit(x[middle], y[middle], 1)[0]
    if slope == 0:
        raise FitError("tanh fit: no slope at the middle of the data")
    scale = max(abs(y))

    def residual(p):
        return (p[1] * np.tanh(p[0] * (x - p[2]) / p[1]) - y) / scale

    result = least_squares(residual, [slope, 2 * scale, 0.0])
    if not result.success:
        raise FitError(f"tanh fit failed: {result.message}")
    slope, limit, offset = result.x
    worst = float(np.max(abs(residual(result.x))))
    return float(slope), float(abs(limit)), float(offset), worst


def soft_clip(u, sharpness):
    return u / (1 + abs(u) ** sharpness) ** (1 / sharpness)


def fit_clip(x, y):
    """(slope, limit, sharpness, worst) of y = limit * soft_clip(slope * x / limit, sharpness) fitted to x, y."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 5:
        raise FitError("clip fit needs five or more points")
    middle = np.argsort(abs(x))[:3]
    slope = np.polyfit(x[middle], y[middle], 1)[0]
    if slope == 0:
        raise FitError("clip fit: no slope at the middle of the data")
    scale = max(abs(y))

    def residual(p):
        return (p[1] * soft_clip(p[0] * x / p[1], p[2]) - y) / scale

    result = least_squares(residual, [slope, scale, 2.0], bounds=([-np.inf, 0.1 * scale, 1.0], [np.inf, 10 * scale, 20.0]))
    if not result.success:
        raise FitError(f"clip fit failed: {result.message}")
    worst = float(np.max(abs(residual(result.x))))
    return float(result.x[0]), float(result.x[1]), float(result.x[2]), worst


def fit_integrator(freq, gain):
    """tau of -1/(s tau) from the imaginary part of -1/gain, the mean over the given band."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(freq) < 2 or np.any(gain == 0):
        raise FitError("integrator fit needs two or more nonzero points")
    taus = np.imag(-1 / gain) / (2 * math.pi * freq)
    if np.any(taus <= 0):
        raise FitError("integrator fit: the integrator does not invert")
    spread = float((taus.max() - taus.min()) / taus.mean())
    return float(taus.mean()), spread


# BLOCKS
def band(columns, low, high):
    inside = (columns["freq"] >= low) & (columns["freq"] <= high)
    if np.count_nonzero(inside) < 3:
        raise FitError(f"fewer than three points between {low:g} and {high:g} Hz")
    return inside


def pair_range(vid, ipair):
    """v_lin of ipair = limit * tanh(vid / v_lin), fitted over |vid| <= PAIR_FIT_V."""
    vid = np.asarray(vid, dtype=float)
    ipair = np.asarray(ipair, dtype=float)
    if len(vid) != len(ipair) or not np.all(np.isfinite(vid)) or not np.all(np.isfinite(ipair)):
        raise FitError("input pair sweep has missing or unreadable points")
    if vid.min() > -PAIR_FIT_V or vid.max() < PAIR_FIT_V:
        raise FitError(f"input pair sweep spans {vid.min():.4f} to {vid.max():.4f} V, short of +-{PAIR_FIT_V:g} V")
    inside = abs(vid) <= PAIR_FIT_V
    slope, limit, _, worst = fit_tanh(vid[inside], ipair[inside])
    if slope <= 0:
        raise FitError("input pair current falls as v(inn, inp) rises: its pins or inputs are crossed")
    if worst > 0.01:
        raise FitError(f"tanh leaves a {100 * worst:.1f}% error in the input pair's current")
    return limit / slope


def fit_tia(folder, header, netlist):
    circuit = TIA_CIRCUIT.format(header=header, netlist=netlist)
    log = run(folder, "fit_tia", TIA_DECK.format(circuit=circuit))
    ac = table(os.path.join(folder, "tia_ac.txt"), ["freq", "gain_re", "gain_im", "yin_re", "yin_im"])
    dc = table(os.path.join(folder, "tia_dc.txt"), ["vod", "vid"])
    x1 = printed(log, ["vcm_out", "x1p_v", "x1n_v"], "fit_tia.log")

    run(folder, "fit_pair", PAIR_DECK.format(circuit=circuit, x1p=x1["x1p_v"], x1n=x1["x1n_v"], sweep=PAIR_SWEEP_V))
    pair = table(os.path.join(folder, "pair_dc.txt"), ["vid", "ipair"])
    v_lin = pair_range(pair["vid"], pair["ipair"])

    inside = band(ac, *POLE_BAND_HZ)
    gain = ac["gain_re"] + 1j * ac["gain_im"]
    a0, f_z, f_q, f_p, f_p2, f_r, worst = fit_opamp(ac["freq"][inside], gain[inside])
    if worst > 0.02:
        raise FitError(f"a gain step, two poles and a zero leave a {100 * worst:.1f}% error in the TIA op-amp gain")

    index = int(np.argmin(abs(ac["freq"] - CIN_HZ)))
    c_in = float(ac["yin_im"][index] / (2 * math.pi * ac["freq"][index]))
    if c_in < 0:
        raise FitError("TIA op-amp input admittance is not capacitive")

    # output swing: v(outp, outn) against the gain after the input pair's tanh, at DC
    swing = abs(dc["vod"]) <= SWING_FIT_V
    _, v_sat, _, worst = fit_tanh(a0 * v_lin * np.tanh(dc["vid"][swing] / v_lin), dc["vod"][swing])
    if worst > 0.05:
        raise FitError(f"tanh leaves a {100 * worst:.1f}% error in the TIA output swing")
    return {"a0": a0, "f_z": f_z, "f_q": f_q, "f_p": f_p, "f_p2": f_p2, "f_r": f_r, "c_in": c_in, "v_lin": v_lin,
            "v_sat": v_sat}


def fit_gm(folder, header, netlist):
    run(folder, "fit_gm", GM_DECK.format(header=header, netlist=netlist))
    dc = table(os.path.join(folder, "gm_dc.txt"), ["vin", "iout"])
    inside = abs(dc["vin"]) <= GM_FIT_V
    gm, i_max, n_gm, worst = fit_clip(dc["vin"][inside], dc["iout"][inside])
    if gm <= 0:
        raise FitError("transconductor drives current out of inn for a positive v(hp, hn)")
    if worst > 0.02:
        raise FitError(f"the range fit leaves a {100 * worst:.1f}% error in the transconductor")
    return {"gm": gm, "i_max": i_max, "n_gm": n_gm}


def fit_int(folder, header, netlist):
    log = run(folder, "fit_int", INT_DECK.format(header=header, netlist=netlist))
    out = printed(log, ["vint_out"], "fit_int.log")["vint_out"]
    if abs(out) > 0.1:
        raise FitError(f"integrator output sits at {out:.3f} V, off its linear range")
    ac = table(os.path.join(folder, "int_ac.txt"), ["freq", "gain_re", "gain_im"])
    inside = band(ac, *TAU_BAND_HZ)
    tau, spread = fit_integrator(ac["freq"][inside], ac["gain_re"][inside] + 1j * ac["gain_im"][inside])
    if spread > 0.02:
        raise FitError(f"integrator tau varies by {100 * spread:.1f}% over the band")
    return {"tau_int": tau}


def fit_units(folder, header, netlist):
    log = run(folder, "fit_units", UNIT_DECK.format(header=header, netlist=netlist))
    values = printed(log, ["vcm_v", "vibias_v", "rf_unit", "cf_plate", "ch_plate"], "fit_units.log")
    for name in ("vibias_v", "rf_unit", "cf_plate", "ch_plate"):
        if values[name] <= 0:
            raise FitError(f"fit_units.log: {name} = {values[name]:g} is not positive")
    return {"r_f": RF_UNITS * values["rf_unit"], "c_f": CF_PLATES * values["cf_plate"],
            "c_h": CH_PLATES * values["ch_plate"], "vcm": values["vcm_v"],
            "r_bias": values["vibias_v"] / IBIAS_A}


def fit(folder):
    """Simulate the leaf cells and units at the environment's corner in folder, and fit the model to them."""
    header, netlist = environment()
    os.makedirs(folder, exist_ok=True)
    params = {}
    for step in (fit_units, fit_tia, fit_gm, fit_int):
        params.update(step(folder, header, netlist))
    return params


def model_card(params, name="keihold_fit"):
    """The .model line of keihold_va with the given parameters."""
    if not params:
        raise FitError("no parameters for the model card")
    words = []
    for key, value in params.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"parameter {key} is {value!r}, not a finite number")
        words.append(f"{key}={value:.10g}")
    return f".model {name} keihold_va " + "\n+ ".join(" ".join(words[i:i + 6]) for i in range(0, len(words), 6))
