import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import iip3  # noqa: E402
import iip3_tran  # noqa: E402
from keihold_fit import FitError  # noqa: E402

STOP_S = iip3_tran.SETTLE_S + iip3.PERIOD_S


def two_tone_run(amplitude, cubic, points=120001, gain=10.0):
    """Output of a gain stage with a cubic term, on an uneven time grid that spans the settling and the period."""
    t = np.linspace(0.0, STOP_S, points)
    t[1:-1] += 0.3 * (STOP_S / (points - 1)) * np.sin(np.arange(1, points - 1))
    x = amplitude * (np.sin(2 * math.pi * iip3.F1_HZ * t) + np.sin(2 * math.pi * iip3.F2_HZ * t + 0.3))
    return t, gain * (x - cubic * x ** 3)


# HELD POINT
def point_values(**changes):
    values = {"hp_loop": 0.539, "hn_loop": 0.431, "unsettled_mv": 1e-4, "held_error_mv": 0.19}
    values.update(changes)
    return values


def test_held_point_gives_the_loop_voltages():
    assert iip3_tran.held_point(point_values()) == (0.539, 0.431)


@pytest.mark.parametrize("changes", [{"unsettled_mv": 0.5}, {"held_error_mv": 2.0}])
def test_held_point_refuses_an_unsettled_or_moved_hold(changes):
    with pytest.raises(FitError):
        iip3_tran.held_point(point_values(**changes))


# ONE LEVEL
def test_level_figures_of_a_known_cubic():
    amplitude, cubic, gain = 0.02, 0.5, 10.0
    t, vout = two_tone_run(amplitude, cubic, gain=gain)
    figures = iip3_tran.level_figures(t, vout, gain, -30.0)
    # each tone loses 9/4 c A^3 to compression, the 2 f1 - f2 product is 3/4 c A^3
    assert figures["out1"] == pytest.approx(gain * amplitude * (1 - 2.25 * cubic * amplitude ** 2), rel=1e-5)
    assert figures["out2"] == pytest.approx(figures["out1"], rel=1e-5)
    assert figures["im3_out"] == pytest.approx(gain * 0.75 * cubic * amplitude ** 3, rel=1e-3)
    assert figures["im3_in_dbm"] == pytest.approx(iip3.dbm(0.75 * cubic * amplitude ** 3), abs=0.01)


def test_level_figures_refer_im3_through_the_gain():
    t, vout = two_tone_run(0.02, 0.5)
    at_10 = iip3_tran.level_figures(t, vout, 10.0, -30.0)["im3_in_dbm"]
    at_20 = iip3_tran.level_figures(t, vout, 20.0, -30.0)["im3_in_dbm"]
    assert at_10 - at_20 == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_level_figures_refuse_bad_input():
    t, vout = two_tone_run(0.02, 0.5)
    with pytest.raises(FitError):
        iip3_tran.level_figures(t, vout, 0.0, -30.0)
    with pytest.raises(FitError):
        iip3_tran.level_figures(t[: len(t) // 2], vout[: len(t) // 2], 10.0, -30.0)
    garbled = vout.copy()
    garbled[5000] = np.nan
    with pytest.raises(FitError):
        iip3_tran.level_figures(t, garbled, 10.0, -30.0)
    with pytest.raises(FitError):
        iip3_tran.level_figures(t[::-1], vout, 10.0, -30.0)


# INTERCEPT
def levels(cubic):
    results = []
    for tone in iip3_tran.TONES_DBM:
        t, vout = two_tone_run(iip3.emf_peak(tone), cubic, points=60001)
        results.append(iip3_tran.level_figures(t, vout, 10.0, tone))
    return results


def test_intercept_of_a_known_cubic_in_either_order():
    cubic = 2.0
    expected = iip3.dbm(math.sqrt(4 / (3 * cubic)))
    results = levels(cubic)
    value, im3_slope = iip3_tran.intercept(results)
    assert value == pytest.approx(expected, abs=0.05)
    assert im3_slope == pytest.approx(3.0, abs=0.01)
    assert iip3_tran.intercept(results[::-1]) == pytest.approx((value, im3_slope))


def test_intercept_is_read_at_the_higher_level():
    high = {"tone_dbm": -30.0, "im3_in_dbm": -90.0}
    low = {"tone_dbm": -36.0, "im3_in_dbm": -108.6}
    assert iip3_tran.intercept([high, low])[0] == pytest.approx(0.0)
    assert iip3_tran.intercept([low, high])[0] == pytest.approx(0.0)


@pytest.mark.parametrize("low_im3", [-102.0, -114.0, -84.0])
def test_intercept_refuses_a_slope_off_three(low_im3):
    high = {"tone_dbm": -30.0, "im3_in_dbm": -90.0}
    low = {"tone_dbm": -36.0, "im3_in_dbm": low_im3}
    with pytest.raises(FitError):
        iip3_tran.intercept([high, low])


def test_intercept_needs_two_levels():
    with pytest.raises(FitError):
        iip3_tran.intercept([{"tone_dbm": -30.0, "im3_in_dbm": -90.0}])
    with pytest.raises(FitError):
        iip3_tran.intercept([{"tone_dbm": -30.0, "im3_in_dbm": -90.0}] * 2)


# MODEL AGAINST TRANSISTORS
@pytest.mark.parametrize("model_dbm, transistor_dbm", [(-4.4, -3.7), (-3.7, -4.4), (-5.0, 1.0)])
def test_model_error_is_size_of_difference_either_order(model_dbm, transistor_dbm):
    expected = abs(model_dbm - transistor_dbm)
    assert iip3_tran.model_error_db(model_dbm, transistor_dbm) == pytest.approx(expected)
    assert iip3_tran.model_error_db(transistor_dbm, model_dbm) == pytest.approx(expected)


def test_model_error_of_known_cubics():
    # cubics 2 and 4 give intercepts 10 log10(2) = 3.01 dB apart
    model_value, _ = iip3_tran.intercept(levels(4.0))
    transistor_value, _ = iip3_tran.intercept(levels(2.0))
    assert iip3_tran.model_error_db(model_value, transistor_value) == pytest.approx(10 * math.log10(2), abs=0.05)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_model_error_refuses_a_missing_figure(bad):
    with pytest.raises(FitError):
        iip3_tran.model_error_db(bad, -3.7)
    with pytest.raises(FitError):
        iip3_tran.model_error_db(-3.7, bad)
