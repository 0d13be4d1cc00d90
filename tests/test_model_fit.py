import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import iip3  # noqa: E402
import keihold_fit  # noqa: E402
import model  # noqa: E402
from keihold_fit import FitError  # noqa: E402

CASES = os.path.join(HERE, "cases")


# TRANSIMPEDANCE ERROR
@pytest.mark.parametrize("model_db, transistor_db", [(80.3, 79.9), (79.5, 79.9)])
def test_zt_error_is_size_of_difference_either_sign(model_db, transistor_db):
    expected = abs(model_db - transistor_db)
    assert model.zt_error_db(model_db, transistor_db) == pytest.approx(expected)
    assert model.zt_error_db(transistor_db, model_db) == pytest.approx(expected)


def test_zt_db_of_complex_value():
    assert model.zt_db(-6e3, 8e3) == pytest.approx(80.0)
    with pytest.raises(FitError):
        model.zt_db(0.0, 0.0)


def test_phase_error_catches_a_sign_slip():
    assert model.phase_error_deg(complex(-1e4, 400), complex(-1e4, 400)) == pytest.approx(0.0)
    assert model.phase_error_deg(complex(0, -1e4), complex(-1e4, 0)) == pytest.approx(90.0)
    assert model.phase_error_deg(complex(-1e4, 0), complex(0, -1e4)) == pytest.approx(-90.0)
    assert abs(model.phase_error_deg(complex(1e4, -400), complex(-1e4, 400))) == pytest.approx(180.0)


def test_rf_short_moves_zt_by_the_expected_amount():
    error = model.zt_error_db(model.zt_db(10e3, 0), model.zt_db(8.75e3, 0))
    assert error == pytest.approx(20 * math.log10(10 / 8.75))
    assert error > 0.5


def test_parameter_figures_need_every_parameter():
    params = {"a0": 100.0, "f_z": 2e4, "f_q": 4e4, "f_p": 2e5, "f_p2": 2e7, "f_r": 6e7, "v_lin": 0.146, "v_sat": 1.5,
              "c_in": 2e-12, "r_f": 5e3, "c_f": 12.5e-12, "c_h": 20e-12, "vcm": 0.5, "r_bias": 45e3, "tau_int": 3.5e-6,
              "gm": 92e-6, "i_max": 18e-6, "n_gm": 5.0}
    figures = model.parameter_figures(params)
    assert figures["a0_db"] == pytest.approx(40.0)
    assert figures["c_f_pf"] == pytest.approx(12.5)
    assert figures["tau_int_us"] == pytest.approx(3.5)
    assert figures["v_lin_mv"] == pytest.approx(146.0)
    del params["gm"]
    with pytest.raises(FitError):
        model.parameter_figures(params)


# CANCELLATION
def decay(tau, start=-97.5e-3, final=-0.2e-3, step=10e-9):
    """v(outp, outn) of a first-order cancellation, held at start until the loop closes."""
    t = np.arange(0, model.END_S + step / 2, step)
    since = np.clip(t - model.CLOSE_S, 0, None)
    return t, final + (start - final) * np.exp(-since / tau)


@pytest.mark.parametrize("start", [-97.5e-3, 97.5e-3])
def test_time_constant_of_known_decay_either_sign(start):
    t, v = decay(3.9e-6, start=start, final=-0.01 * start)
    assert model.loop_time_constant(t, v, model.CLOSE_S, model.OPEN_S) == pytest.approx(3.9e-6, rel=2e-3)


def test_time_constant_tells_a_factor_of_two():
    t, v = decay(7.8e-6)
    assert model.loop_time_constant(t, v, model.CLOSE_S, model.OPEN_S) == pytest.approx(7.8e-6, rel=2e-3)


def test_loop_of_the_wrong_sign_gives_no_time_constant():
    # The output runs away from zero and settles where the correction's range ends.
    t, v = decay(3.9e-6, start=-97.5e-3, final=-280e-3)
    with pytest.raises(FitError, match="does not cancel"):
        model.loop_time_constant(t, v, model.CLOSE_S, model.OPEN_S)
    t, v = decay(-3.9e-6, start=-1e-3, final=0.0)
    with pytest.raises(FitError):
        model.loop_time_constant(t, np.clip(v, -0.5, 0.5), model.CLOSE_S, model.OPEN_S)


def test_decay_too_slow_for_the_loop_fails():
    t, v = decay(40e-6, final=0.0)
    with pytest.raises(FitError):
        model.loop_time_constant(t, v, model.CLOSE_S, model.OPEN_S)


def test_time_constant_outside_the_run_fails():
    t, v = decay(3.9e-6)
    short = t < 30e-6
    with pytest.raises(FitError):
        model.loop_time_constant(t[short], v[short], model.CLOSE_S, model.OPEN_S)


def test_held_correction_is_the_mean_over_the_hold():
    t = np.linspace(0, model.END_S, 5701)
    vh = np.where(t < model.HOLD_S, 0.0, 108.6e-3) + 1e-3 * np.sin(2 * np.pi * 1e6 * t)
    assert model.held_correction(t, vh) == pytest.approx(108.6e-3, abs=1e-6)
    with pytest.raises(FitError):
        model.held_correction(t[t < 56e-6], vh[t < 56e-6])


@pytest.mark.parametrize("model_value, transistor, expected", [
    (110.0, 100.0, 10.0), (100.0, 110.0, 100 / 11), (217.3, 108.65, 100.0), (-108.9, 108.7, 100 * 217.6 / 108.7)])
def test_relative_error_against_the_transistors(model_value, transistor, expected):
    assert model.relative_error_pct(model_value, transistor) == pytest.approx(expected)


def test_relative_error_of_a_sign_slip_misses_the_row():
    assert model.relative_error_pct(-108.9, 108.7) > 3
    assert model.relative_error_pct(108.9, -108.7) > 3


@pytest.mark.parametrize("model_value, transistor", [(1.0, 0.0), (math.nan, 1.0), (1.0, math.inf)])
def test_relative_error_without_a_reference_fails(model_value, transistor):
    with pytest.raises(FitError):
        model.relative_error_pct(model_value, transistor)


def test_cancellation_file_round_trip(tmp_path):
    t, v = decay(3.9e-6)
    path = tmp_path / "cancel.txt"
    with open(path, "w") as handle:
        handle.write("time vd vh\n")
        np.savetxt(handle, np.column_stack([t, v, np.full_like(t, 0.1)]))
    time, vd, vh = model.read_run(str(path))
    assert model.loop_time_constant(time, vd, model.CLOSE_S, model.OPEN_S) == pytest.approx(3.9e-6, rel=2e-3)
    assert model.held_correction(time, vh) == pytest.approx(0.1)


@pytest.mark.parametrize("text", ["time vd\n0 1\n1 2\n2 3\n", "time vd vh\n0 1 2\n1 x 2\n2 3 4\n", ""])
def test_missing_or_garbled_cancellation_file_fails(tmp_path, text):
    path = tmp_path / "cancel.txt"
    path.write_text(text)
    with pytest.raises(FitError):
        model.read_run(str(path))
    with pytest.raises(FitError):
        model.read_run(str(tmp_path / "none.txt"))


# BUILT LIBRARIES
def aged(path, seconds):
    path.write_text("x")
    os.utime(path, (seconds, seconds))
    return str(path)


def test_library_newer_than_its_sources_passes(tmp_path):
    source = aged(tmp_path / "keihold.va", 1000)
    keihold_fit.require_built(aged(tmp_path / "keihold.osdi", 2000), [source], "make osdi")


def test_library_older_than_a_source_names_the_rule(tmp_path):
    sources = [aged(tmp_path / "a.sv", 1000), aged(tmp_path / "b.sv", 3000)]
    with pytest.raises(FitError, match="older than .*b.sv; run make rtl"):
        keihold_fit.require_built(aged(tmp_path / "lib.so", 2000), sources, "make rtl")


def test_missing_library_or_source_fails(tmp_path):
    source = aged(tmp_path / "keihold.va", 1000)
    with pytest.raises(FitError, match="run make osdi"):
        keihold_fit.require_built(str(tmp_path / "keihold.osdi"), [source], "make osdi")
    library = aged(tmp_path / "keihold.osdi", 2000)
    with pytest.raises(FitError):
        keihold_fit.require_built(library, [str(tmp_path / "gone.va")], "make osdi")
    with pytest.raises(FitError):
        keihold_fit.require_built(library, [], "make osdi")


def test_model_bench_refuses_a_stale_model(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", aged(tmp_path / "header.spice", 1000))
    monkeypatch.setenv("SIGNOFF_NETLIST", aged(tmp_path / "cells.spice", 1000))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(model, "MODEL_SOURCE", aged(tmp_path / "keihold.va", 3000))
    monkeypatch.setattr(model, "OSDI", aged(tmp_path / "keihold.osdi", 2000))
    monkeypatch.setattr(keihold_fit, "fit", lambda folder: pytest.fail("the fit ran on a stale model"))
    assert model.main() == 1
    assert "run make osdi" in capsys.readouterr().err


# TONE READER AND INTERCEPT
def two_tones(amplitude, cubic, samples=40000, period=10e-6):
    t = period * np.arange(samples) / samples
    x = amplitude * (np.sin(2 * math.pi * iip3.F1_HZ * t) + np.sin(2 * math.pi * iip3.F2_HZ * t + 0.3))
    return x - cubic * x ** 3


def test_tone_amplitudes_of_known_signal():
    t = 10e-6 * np.arange(40000) / 40000
    signal = (0.02 + 0.2 * np.sin(2 * math.pi * 10e6 * t) + 0.1 * np.cos(2 * math.pi * 19.9e6 * t)
              + 3e-6 * np.sin(2 * math.pi * 100e3 * t + 1.0))
    out1, out2, im3 = iip3.tone_amplitudes(signal, 10e-6, [10e6, 19.9e6, 100e3])
    assert out1 == pytest.approx(0.2, rel=1e-9)
    assert out2 == pytest.approx(0.1, rel=1e-9)
    assert im3 == pytest.approx(3e-6, rel=1e-6)


def test_tone_off_the_grid_fails():
    with pytest.raises(FitError):
        iip3.tone_amplitudes(np.zeros(1000), 10e-6, [150e3 + 1.0])


def test_window_resamples_uneven_steps():
    rng = np.random.default_rng(1)
    t = np.sort(np.concatenate(([0.0, 13e-6], rng.uniform(0, 13e-6, 200000))))
    signal = iip3.window(t, 0.1 * np.sin(2 * math.pi * 10e6 * t), 2e-6, 10e-6, 40000)
    assert iip3.tone_amplitudes(signal, 10e-6, [10e6])[0] == pytest.approx(0.1, rel=1e-4)


def test_window_outside_the_run_fails():
    t = np.linspace(0, 5e-6, 1000)
    with pytest.raises(FitError):
        iip3.window(t, np.zeros_like(t), 2e-6, 10e-6, 4000)


def test_intercept_of_known_cubic():
    cubic = 0.1
    amplitudes, im3_levels = [], []
    for amplitude in (0.05, 0.025):
        _, _, im3 = iip3.tone_amplitudes(two_tones(amplitude, cubic), 10e-6, [iip3.F1_HZ, iip3.F2_HZ, iip3.F_IM3_HZ])
        assert im3 == pytest.approx(0.75 * cubic * amplitude ** 3, rel=1e-6)
        amplitudes.append(iip3.dbm(amplitude))
        im3_levels.append(iip3.dbm(im3))
    expected = iip3.dbm(math.sqrt(4 / (3 * cubic)))
    assert iip3.iip3_dbm(amplitudes[0], im3_levels[0]) == pytest.approx(expected, abs=1e-6)
    assert iip3.iip3_dbm(amplitudes[1], im3_levels[1]) == pytest.approx(expected, abs=1e-6)
    assert iip3.slope(amplitudes, im3_levels) == pytest.approx(3.0, abs=1e-6)
    assert iip3.slope(amplitudes[::-1], im3_levels[::-1]) == pytest.approx(3.0, abs=1e-6)


def test_available_power_convention():
    # 1 mW available from 1 kOhm is sqrt(8) V peak
    assert iip3.dbm(math.sqrt(8.0)) == pytest.approx(0.0)
    assert iip3.emf_peak(-30.0) == pytest.approx(math.sqrt(8e-3))
    with pytest.raises(FitError):
        iip3.dbm(0.0)


# FITS
def test_two_pole_fit_recovers_known_gain():
    freq = np.logspace(3, math.log10(2e6), 60)
    gain = 430.0 / ((1 + 1j * freq / 250e3) * (1 + 1j * freq / 20e6))
    a0, f_p, f_p2, worst = keihold_fit.fit_poles(freq, gain)
    assert a0 == pytest.approx(430.0, rel=1e-6)
    assert f_p == pytest.approx(250e3, rel=1e-6)
    assert f_p2 == pytest.approx(20e6, rel=1e-4)
    assert worst < 1e-6


def test_shelf_fit_recovers_known_gain_step():
    freq = np.logspace(3, math.log10(2e6), 80)
    gain = (300.0 * (1 + 1j * freq / 15e3)
            / ((1 + 1j * freq / 33e3) * (1 + 1j * freq / 120e3) * (1 + 1j * freq / 40e6)))
    a0, f_z, f_q, f_p, f_p2, worst = keihold_fit.fit_shelf(freq, gain)
    assert a0 == pytest.approx(300.0, rel=1e-4)
    assert (f_z, f_q, f_p) == pytest.approx((15e3, 33e3, 120e3), rel=1e-3)
    assert worst < 1e-4


def test_shelf_fit_of_a_gain_without_step_has_equal_corners():
    freq = np.logspace(3, math.log10(2e6), 60)
    gain = 430.0 / ((1 + 1j * freq / 250e3) * (1 + 1j * freq / 20e6))
    a0, f_z, f_q, _, _, worst = keihold_fit.fit_shelf(freq, gain)
    assert a0 == pytest.approx(430.0, rel=1e-3)
    assert f_q / f_z == pytest.approx(1.0, rel=1e-2)
    assert worst < 1e-3


def opamp_gain(freq, f_r):
    return (300.0 * (1 + 1j * freq / 15e3) * (1 - 1j * freq / f_r)
            / ((1 + 1j * freq / 33e3) * (1 + 1j * freq / 120e3) * (1 + 1j * freq / 40e6)))


def test_opamp_fit_recovers_a_right_half_plane_zero():
    freq = np.logspace(3, 7, 90)
    a0, f_z, f_q, f_p, f_p2, f_r, worst = keihold_fit.fit_opamp(freq, opamp_gain(freq, 60e6))
    assert a0 == pytest.approx(300.0, rel=1e-4)
    assert (f_z, f_q, f_p) == pytest.approx((15e3, 33e3, 120e3), rel=1e-3)
    assert (f_p2, f_r) == pytest.approx((40e6, 60e6), rel=1e-2)
    assert worst < 1e-4


def test_opamp_fit_does_not_take_a_left_half_plane_zero():
    # a zero with its sign swapped leads in phase, which a right-half-plane zero and a pole cannot give
    freq = np.logspace(3, 7, 90)
    *_, f_r, worst = keihold_fit.fit_opamp(freq, opamp_gain(freq, -60e6))
    assert f_r > 1e9
    *_, worst = keihold_fit.fit_opamp(freq, opamp_gain(freq, -20e6))
    assert worst > 0.02


PAIR_I = 1e-4
PAIR_V_LIN = 0.146


def pair_sweep(v_lin=PAIR_V_LIN, span=0.095):
    vid = np.linspace(-span, span, 191)
    return vid, PAIR_I * np.tanh(vid / v_lin)


def test_pair_range_of_known_tanh():
    assert keihold_fit.pair_range(*pair_sweep()) == pytest.approx(PAIR_V_LIN, rel=1e-6)
    assert keihold_fit.pair_range(*pair_sweep(2 * PAIR_V_LIN)) == pytest.approx(2 * PAIR_V_LIN, rel=1e-6)


def test_pair_range_refuses_crossed_pins():
    vid, ipair = pair_sweep()
    with pytest.raises(FitError):
        keihold_fit.pair_range(vid, -ipair)


def test_pair_range_refuses_a_short_sweep():
    with pytest.raises(FitError):
        keihold_fit.pair_range(*pair_sweep(span=0.03))


def test_pair_range_refuses_a_current_that_is_no_tanh():
    vid, _ = pair_sweep()
    with pytest.raises(FitError):
        keihold_fit.pair_range(vid, PAIR_I * np.clip(vid / 0.02, -1, 1))


def test_pair_range_refuses_missing_or_garbled_points():
    vid, ipair = pair_sweep()
    garbled = ipair.copy()
    garbled[95] = np.nan
    with pytest.raises(FitError):
        keihold_fit.pair_range(vid, garbled)
    with pytest.raises(FitError):
        keihold_fit.pair_range(vid, ipair[:-1])
    with pytest.raises(FitError):
        keihold_fit.pair_range(vid, np.zeros_like(vid))


def test_tanh_fit_recovers_known_swing():
    x = np.linspace(-0.8, 0.8, 81)
    slope, limit, offset, worst = keihold_fit.fit_tanh(x, 1.7 * np.tanh(x / 1.7))
    assert (slope, limit) == pytest.approx((1.0, 1.7), rel=1e-6)
    assert offset == pytest.approx(0.0, abs=1e-9)
    assert worst < 1e-9


@pytest.mark.parametrize("sign", [1, -1])
def test_clip_fit_keeps_the_sign(sign):
    x = np.linspace(-0.5, 0.5, 101)
    y = sign * 18e-6 * keihold_fit.soft_clip(92e-6 * x / 18e-6, 5.0)
    slope, limit, sharpness, worst = keihold_fit.fit_clip(x, y)
    assert slope == pytest.approx(sign * 92e-6, rel=1e-5)
    assert limit == pytest.approx(18e-6, rel=1e-5)
    assert sharpness == pytest.approx(5.0, rel=1e-4)
    assert worst < 1e-6


def test_integrator_fit_and_polarity():
    freq = np.logspace(math.log10(5e3), math.log10(5e4), 10)
    gain = -1 / (2j * math.pi * freq * 0.35e-6)
    tau, spread = keihold_fit.fit_integrator(freq, gain)
    assert tau == pytest.approx(0.35e-6, rel=1e-9)
    assert spread < 1e-9
    with pytest.raises(FitError):
        keihold_fit.fit_integrator(freq, -gain)


# BAD INPUT
def test_garbled_value_in_log_fails():
    with open(os.path.join(CASES, "fit_units_garbled.log")) as handle:
        log = handle.read()
    assert keihold_fit.printed(log, ["vcm_v", "rf_unit"])["rf_unit"] == pytest.approx(1249.7136031)
    with pytest.raises(FitError):
        keihold_fit.printed(log, ["rint_unit"])


def test_missing_value_in_log_fails():
    with pytest.raises(FitError):
        keihold_fit.printed("vcm_v = 0.5\n", ["vcm_v", "rf_unit"])


def test_short_row_in_table_fails():
    with pytest.raises(FitError):
        keihold_fit.table(os.path.join(CASES, "gm_dc_short_row.txt"), ["vin", "iout"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(FitError):
        keihold_fit.table(str(tmp_path / "gm_dc.txt"), ["vin", "iout"])


def test_model_card_refuses_a_non_number():
    card = keihold_fit.model_card({"a0": 431.8, "gm": 92.8e-6})
    assert card == ".model keihold_fit keihold_va a0=431.8 gm=9.28e-05"
    with pytest.raises(FitError):
        keihold_fit.model_card({"a0": math.nan})
    with pytest.raises(FitError):
        keihold_fit.model_card({})


def test_fit_outside_signoff_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(FitError):
        keihold_fit.fit(str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "nokit_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(FitError):
        keihold_fit.fit(str(tmp_path))


def test_model_bench_outside_signoff_exits_nonzero(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model.main() == 1
    assert iip3.main() == 1
