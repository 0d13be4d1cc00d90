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
    params = {"a0": 100.0, "f_z": 2e4, "f_q": 4e4, "f_p": 2e5, "f_p2": 2e7, "v_sat": 1.5, "c_in": 2e-12, "r_f": 5e3, "c_f": 12.5e-12,
              "c_h": 20e-12, "vcm": 0.5, "r_bias": 45e3, "tau_int": 3.5e-6, "gm": 92e-6, "i_max": 18e-6,
              "n_gm": 5.0}
    figures = model.parameter_figures(params)
    assert figures["a0_db"] == pytest.approx(40.0)
    assert figures["c_f_pf"] == pytest.approx(12.5)
    assert figures["tau_int_us"] == pytest.approx(3.5)
    del params["gm"]
    with pytest.raises(FitError):
        model.parameter_figures(params)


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
