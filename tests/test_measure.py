import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)


# DECAY WITH A KNOWN SETTLING TIME
def decay(tau, start_mv, residual_mv, closing=10e-6, opening=58e-6, points=20000):
    t = np.linspace(0, 70e-6, points)
    v = np.full_like(t, start_mv * 1e-3)
    on = t >= closing
    v[on] = residual_mv * 1e-3 + (start_mv - residual_mv) * 1e-3 * np.exp(-(t[on] - closing) / tau)
    off = t >= opening
    v[off] = v[off][0]
    return t, v, closing, opening


def test_cancel_time_matches_exponential():
    t, v, closing, opening = decay(3.5e-6, -100, 1.0)
    expected = 3.5e-6 * math.log(101 / 6)
    assert measure.cancel_time(t, v, closing, opening) == pytest.approx(expected, rel=2e-3)


def test_cancel_time_positive_start_same_answer():
    t, v, closing, opening = decay(3.5e-6, 100, -1.0)
    expected = 3.5e-6 * math.log(101 / 6)
    assert measure.cancel_time(t, v, closing, opening) == pytest.approx(expected, rel=2e-3)


def test_cancel_time_takes_last_crossing_of_either_band():
    t, v, closing, opening = decay(3.5e-6, -100, 0.0)
    excursion = (t > 40e-6) & (t < 41e-6)
    v[excursion] = 8e-3
    result = measure.cancel_time(t, v, closing, opening)
    assert result == pytest.approx(41e-6 - closing, abs=0.05e-6)


def test_cancel_time_none_when_outside_band_at_opening():
    t, v, closing, opening = decay(30e-6, -100, 0.0)
    assert measure.cancel_time(t, v, closing, opening) is None


def test_cancel_time_none_without_crossing():
    t = np.linspace(0, 70e-6, 1000)
    v = np.full_like(t, 1e-3)
    assert measure.cancel_time(t, v, 10e-6, 58e-6) is None


def test_window_mean_of_ramp():
    t = np.linspace(0, 10, 101)
    assert measure.window_mean(t, 2 * t, 2.0, 4.0) == pytest.approx(6.0)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(t, t, 8.0, 12.0)


def test_phasor_amplitude_and_sign():
    t = np.linspace(0, 40e-6, 8001)
    v = 10e-3 * np.sin(2 * math.pi * 100e3 * t) + 3e-3
    i = -1e-6 * np.sin(2 * math.pi * 100e3 * t)
    pv = measure.phasor(t, v, 100e3, 10e-6, 30e-6)
    pi = measure.phasor(t, i, 100e3, 10e-6, 30e-6)
    assert abs(pv) == pytest.approx(10e-3, rel=1e-3)
    assert abs(pi) == pytest.approx(1e-6, rel=1e-3)
    assert (pv / pi).real == pytest.approx(-1e4, rel=1e-3)
    assert measure.gain_db(pv, pi) == pytest.approx(80.0, abs=0.01)


def test_largest_change_picks_magnitude_in_both_orders():
    t = np.linspace(0, 1, 11)
    down_first = np.array([0, -3, 1, 2, 0, 0, 0, 0, 0, 0, 0], float)
    up_first = -down_first[::-1]
    assert measure.largest_change(t, down_first, 0.0, 1.0) == pytest.approx(3.0)
    assert measure.largest_change(t, up_first, 0.0, 1.0) == pytest.approx(3.0)
    assert measure.largest_change(t, 5 + np.array([0, 1, 2, 3, 4, 3, 2, 1, 0, 0, 0], float), 0.0, 1.0) == pytest.approx(4.0)


def test_settle_time():
    t = np.linspace(0, 10e-6, 10001)
    x = 0.5 + 0.1 * np.exp(-t / 1e-6)
    assert measure.settle_time(t, x, 0.0, 0.5, 5e-3) == pytest.approx(1e-6 * math.log(20), rel=1e-3)


def integrator_power(t, wake_step, hold_step):
    """int_en from 3.5 us to 56.5 us, with vcm stepping at each edge."""
    int_en = np.where((t >= 3.5e-6) & (t < 56.5e-6), 1.2, 0.0)
    vcm = 0.5 + np.where(t >= 3.5e-6, wake_step, 0.0) + np.where(t >= 56.5e-6, hold_step, 0.0)
    return {"vcm": vcm, "int_en": int_en}


BLOCK_SHARES = {"ref": 0.01, "bias": 0.04, "tia": 0.7, "int": 0.0, "sw": 0.01, "gm": 0.14, "cmp": 0.1}


def block_currents(t, total):
    """Unequal supply currents of the core's blocks that add up to the total."""
    return {f"idd_{block}": np.full_like(t, share * total) for block, share in BLOCK_SHARES.items()}


def test_channel_figures_from_known_waveform(tmp_path):
    t, v, closing, opening = decay(3.5e-6, -100, 2.0, closing=7.5e-6, opening=55.5e-6, points=40001)
    t = np.linspace(0, 100e-6, 40001)
    _, v, _, _ = decay(3.5e-6, -100, 2.0, closing=7.5e-6, opening=55.5e-6, points=40001)
    v = np.interp(t, np.linspace(0, 70e-6, 40001), v)
    tone = t >= 65.5e-6
    v[tone] += 10e-3 * np.sin(2 * math.pi * 100e3 * (t[tone] - 65.5e-6))
    isrc = np.where(tone, -1e-6 * np.sin(2 * math.pi * 100e3 * (t - 65.5e-6)), 0.0)
    loop = np.where((t >= closing) & (t < opening), 1.2, 0.0)
    idd = np.full_like(t, 0.6e-3)
    write(tmp_path / "channel.dat", {"time": t, "vd": v, "loop": loop, "isrc": isrc, "idd": idd,
                                     "supply": np.full_like(t, 1.2), **integrator_power(t, 3e-3, -2e-3),
                                     **block_currents(t, 0.6e-3)})
    figures = measure.channel(str(tmp_path))
    assert figures["vcm_wake_step_mv"] == pytest.approx(3.0, rel=1e-3)
    assert figures["vcm_hold_step_mv"] == pytest.approx(-2.0, rel=1e-3)
    assert figures["vcm_hold_glitch_mv"] == pytest.approx(-2.0, rel=1e-3)
    assert figures["residual_mv"] == pytest.approx(2.0, rel=1e-2)
    assert figures["cancel_us"] == pytest.approx(3.5 * math.log(102 / 7), rel=1e-2)
    assert figures["idd_hold_ma"] == pytest.approx(0.6, rel=1e-3)
    assert figures["idd_tia_ua"] == pytest.approx(420.0, rel=1e-3)
    assert figures["idd_gm_ua"] == pytest.approx(84.0, rel=1e-3)
    assert figures["idd_cmp_ua"] == pytest.approx(60.0, rel=1e-3)
    assert figures["zt_db"] == pytest.approx(80.0, abs=0.05)


def test_block_currents_that_miss_the_total_fail(tmp_path):
    t = np.linspace(0, 100e-6, 4001)
    loop = np.where((t >= 7.5e-6) & (t < 55.5e-6), 1.2, 0.0)
    blocks = block_currents(t, 0.6e-3)
    blocks["idd_tia"] = blocks["idd_tia"] - 10e-6
    write(tmp_path / "channel.dat", {"time": t, "vd": np.zeros_like(t), "loop": loop, "isrc": np.zeros_like(t),
                                     "idd": np.full_like(t, 0.6e-3), "supply": np.full_like(t, 1.2),
                                     **integrator_power(t, 0.0, 0.0), **blocks})
    with pytest.raises(measure.MeasureError):
        measure.channel(str(tmp_path))


def test_negative_residual_is_reported_as_magnitude(tmp_path):
    t = np.linspace(0, 100e-6, 40001)
    v = np.where(t < 30e-6, -100e-3 * np.exp(-(t - 7.5e-6).clip(0) / 3.5e-6), -9e-3)
    v = np.where(t < 7.5e-6, -100e-3, v)
    loop = np.where((t >= 7.5e-6) & (t < 55.5e-6), 1.2, 0.0)
    tone = t >= 65.5e-6
    isrc = np.where(tone, 1e-6 * np.sin(2 * math.pi * 100e3 * t), 0.0)
    v = v + np.where(tone, -10e-3 * np.sin(2 * math.pi * 100e3 * t), 0.0)
    write(tmp_path / "channel.dat", {"time": t, "vd": v, "loop": loop, "isrc": isrc,
                                     "idd": np.full_like(t, 1e-3), "supply": np.full_like(t, 1.2),
                                     **integrator_power(t, -1e-3, 1e-3), **block_currents(t, 1e-3)})
    figures = measure.channel(str(tmp_path))
    assert figures["residual_mv"] == pytest.approx(9.0, rel=1e-3)
    assert figures["residual_signed_mv"] == pytest.approx(-9.0, rel=1e-3)
    assert figures["cancel_us"] == measure.NOT_CANCELLED_US


def test_drift_negative_change_counts(tmp_path):
    t = np.linspace(0, 300e-6, 3001)
    loop = np.where((t >= 7.5e-6) & (t < 55.5e-6), 1.2, 0.0)
    start = 58.5e-6
    vd = np.where(t > start, 1e-3 - 3e-3 * (t - start) / 200e-6, 1e-3)
    write(tmp_path / "drift.dat", {"time": t, "vd": vd, "loop": loop, "supply": np.full_like(t, 1.2)})
    figures = measure.drift(str(tmp_path))
    assert figures["drift_mv"] == pytest.approx(3.0, rel=1e-3)
    assert figures["drift_end_mv"] == pytest.approx(-3.0, rel=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.channel(str(tmp_path))


def test_garbled_file_fails(tmp_path):
    (tmp_path / "channel.dat").write_text("time vd loop isrc idd vdd\n0 1 2 x 4 5\n1 1 2 3 4 5\n")
    with pytest.raises(measure.MeasureError):
        measure.channel(str(tmp_path))


def test_missing_column_fails(tmp_path):
    write(tmp_path / "drift.dat", {"time": np.linspace(0, 1, 5), "vd": np.zeros(5)})
    with pytest.raises(measure.MeasureError):
        measure.drift(str(tmp_path))


def test_cli_exit_codes(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "channel"]) == 1
    assert measure.main(["measure.py", "nothing"]) == 2


# FLAG RUNS
def flag_waveform(levels, flags, strobes=(True, True, True, True)):
    """Four runs of 62 us: loop 6..54 us, forced step at 55 us, strobe at 59 us, busy 1..60 us."""
    t = np.arange(0, 250e-6, 0.05e-6)
    columns = {name: np.zeros_like(t) for name in ("vd", "loop", "strobe", "busy", "flag")}
    columns["supply"] = np.full_like(t, 1.2)
    for run, (level, value, strobed) in enumerate(zip(levels, flags, strobes)):
        base = run * 62e-6
        local = t - base
        columns["busy"][(local > 1e-6) & (local < 60e-6)] = 1.2
        columns["loop"][(local > 6e-6) & (local < 54e-6)] = 1.2
        if strobed:
            columns["strobe"][(local > 59e-6) & (local < 59.5e-6)] = 1.2
        columns["vd"][(local > 55e-6) & (local < 61e-6)] = level
        columns["flag"][(local > 59.5e-6) & (local < 64e-6)] = 1.2 * value
    return {"time": t, **columns}


def test_flag_figures_in_run_order(tmp_path):
    write(tmp_path / "flag.dat", flag_waveform((4e-3, -6e-3, 24e-3, -26e-3), (1, 0, 0, 1)))
    figures = measure.flag(str(tmp_path))
    assert [figures[f"flag_{name}"] for name, _ in measure.FLAG_CASES] == [1, 0, 0, 1]
    assert figures["step_p5mv"] == pytest.approx(4.0, abs=1e-6)
    assert figures["cmp_m5mv"] == pytest.approx(-6.0, abs=1e-6)
    assert figures["step_m25mv"] == pytest.approx(-26.0, abs=1e-6)


def test_flag_run_without_strobe_fails(tmp_path):
    write(tmp_path / "flag.dat", flag_waveform((5e-3, -5e-3, 25e-3, -25e-3), (1, 1, 0, 0), (True, True, False, True)))
    with pytest.raises(measure.MeasureError, match="without a strobe"):
        measure.flag(str(tmp_path))


# START-UP
def startup_trace(vcmo=None, intp=None, intn=None, vcm=0.5, first=(-250, 4.0), held=(-0.18, 0.11)):
    """Supply ramp, output common mode settling at vcm with 2 us, integrator wake at 30 us and release at 34 us.
    The second core's loop runs from 34 to 82 us, its output decaying from first = (mV, tau in us) and its held
    correction moving from one value of held to the other."""
    t = np.arange(0, 86e-6, 0.01e-6)
    if vcmo is None:
        vcmo = vcm * (1 - np.exp(-t / 2e-6))
    after = t > 34e-6
    if intp is None:
        intp = np.where(after, vcm + 0.1 * np.exp(-(t - 34e-6) / 0.5e-6), vcm + 0.1)
    if intn is None:
        intn = np.where(after, vcm - 0.1 * np.exp(-(t - 34e-6) / 1e-6), vcm - 0.1)
    loop2 = (t > 34e-6) & (t < 82e-6)
    level, tau = first
    vd2 = np.where(t > 34e-6, level * 1e-3 * np.exp(-(t - 34e-6) / (tau * 1e-6)), level * 1e-3)
    vhold2 = np.where(t > 40e-6, held[1], held[0])
    return {"time": t, "vcmo": vcmo, "vcm": np.full_like(t, vcm), "intp": intp, "intn": intn,
            "int_en": np.where(t > 30e-6, 1.2, 0.0), "int_rst": np.where((t > 30e-6) & ~after, 1.2, 0.0),
            "supply": np.full_like(t, 1.2), "vd2": vd2, "vhold2": vhold2, "loop2": np.where(loop2, 1.2, 0.0)}


def test_startup_times(tmp_path):
    write(tmp_path / "startup.dat", startup_trace())
    figures = measure.startup(str(tmp_path))
    assert figures["power_up_us"] == pytest.approx(2 * math.log(100), rel=0.01)
    # the slower output settles to within 5 mV of its value at the end of the run
    assert figures["int_wake_us"] == pytest.approx(math.log(0.1 / (5e-3 + 0.1 * math.exp(-6))), rel=0.01)


@pytest.mark.parametrize("level, tau", [(-250, 4.0), (250, 8.0)])
def test_startup_first_cancellation_time(tmp_path, level, tau):
    write(tmp_path / "startup.dat", startup_trace(first=(level, tau)))
    figures = measure.startup(str(tmp_path))
    assert figures["cancel_us"] == pytest.approx(tau * math.log(50), rel=1e-2)
    assert figures["cancel_held_start_mv"] == pytest.approx(-180)
    assert figures["cancel_held_end_mv"] == pytest.approx(110)


def test_startup_first_cancellation_unsettled_reads_not_cancelled(tmp_path):
    write(tmp_path / "startup.dat", startup_trace(first=(-250, 30.0)))
    assert measure.startup(str(tmp_path))["cancel_us"] == measure.NOT_CANCELLED_US


@pytest.mark.parametrize("held", [(0.11, 0.11), (-0.18, -0.02)])
def test_startup_first_cancellation_without_opposite_start_fails(tmp_path, held):
    write(tmp_path / "startup.dat", startup_trace(held=held))
    with pytest.raises(measure.MeasureError, match="across zero"):
        measure.startup(str(tmp_path))


def test_startup_first_cancellation_without_loop_fails(tmp_path):
    trace = startup_trace()
    trace["loop2"] = np.zeros_like(trace["time"])
    write(tmp_path / "startup.dat", trace)
    with pytest.raises(measure.MeasureError):
        measure.startup(str(tmp_path))
    del trace["loop2"]
    write(tmp_path / "startup.dat", trace)
    with pytest.raises(measure.MeasureError):
        measure.startup(str(tmp_path))


def test_startup_latched_outputs_fail(tmp_path):
    trace = startup_trace()
    t = trace["time"]
    trace["vcmo"] = np.where(t > 2e-6, 1.2, 0.6 * t / 1e-6)
    trace["intp"] = np.zeros_like(t)
    trace["intn"] = np.zeros_like(t)
    write(tmp_path / "startup.dat", trace)
    figures = measure.startup(str(tmp_path))
    assert figures["power_up_us"] == measure.NOT_SETTLED_US
    assert figures["int_wake_us"] == measure.NOT_SETTLED_US


def test_startup_starved_output_fails(tmp_path):
    t = startup_trace()["time"]
    write(tmp_path / "startup.dat", startup_trace(vcmo=0.1 * (1 - np.exp(-t / 2e-6))))
    assert measure.startup(str(tmp_path))["power_up_us"] == measure.NOT_SETTLED_US


@pytest.mark.parametrize("error", [45e-3, -45e-3])
def test_startup_settled_off_vcm_fails_in_both_signs(tmp_path, error):
    t = startup_trace()["time"]
    write(tmp_path / "startup.dat", startup_trace(vcmo=(0.5 + error) * (1 - np.exp(-t / 2e-6))))
    figures = measure.startup(str(tmp_path))
    assert figures["power_up_us"] == measure.NOT_SETTLED_US
    assert figures["vcmo_error_mv"] == pytest.approx(error * 1e3, rel=0.01)


def test_startup_integrator_off_vcm_or_unbalanced_fails(tmp_path):
    t = startup_trace()["time"]
    write(tmp_path / "startup.dat", startup_trace(intp=np.full_like(t, 0.52), intn=np.full_like(t, 0.52)))
    assert measure.startup(str(tmp_path))["int_wake_us"] == measure.NOT_SETTLED_US
    write(tmp_path / "startup.dat", startup_trace(intp=np.full_like(t, 0.504), intn=np.full_like(t, 0.496)))
    assert measure.startup(str(tmp_path))["int_wake_us"] == measure.NOT_SETTLED_US


def test_startup_counts_wake_from_reset_release(tmp_path):
    trace = startup_trace()
    t = trace["time"]
    # settled long before the release: the wake is zero, not the 4 us of reset
    trace["intp"] = np.where(t > 30e-6, 0.5, 0.6)
    trace["intn"] = np.where(t > 30e-6, 0.5, 0.4)
    write(tmp_path / "startup.dat", trace)
    assert measure.startup(str(tmp_path))["int_wake_us"] == 0.0


def test_startup_without_release_fails(tmp_path):
    trace = startup_trace()
    trace["int_rst"] = np.where(trace["time"] > 30e-6, 1.2, 0.0)
    write(tmp_path / "startup.dat", trace)
    with pytest.raises(measure.MeasureError):
        measure.startup(str(tmp_path))


# TESTER CYCLE
def test_tester_reads_one_tested_run(tmp_path):
    waveform = flag_waveform((-24e-3, 0, 0, 0), (0, 0, 0, 0))
    write(tmp_path / "tester.dat", waveform)
    result = measure.tester(str(tmp_path))
    assert result["tested"] and result["flag"] == 0
    assert result["step_mv"] == pytest.approx(-24.0, abs=1e-6)


def test_tester_without_strobe_reports_no_test(tmp_path):
    waveform = flag_waveform((3e-3, 0, 0, 0), (1, 0, 0, 0), (False, False, False, False))
    write(tmp_path / "tester.dat", waveform)
    result = measure.tester(str(tmp_path))
    assert not result["tested"]


# OFFSET ARGUMENT
def test_spice_number_suffixes_and_sign():
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
    import keihold_sim
    assert keihold_sim.spice_number("25m") == pytest.approx(0.025)
    assert keihold_sim.spice_number("-5m") == pytest.approx(-0.005)
    assert keihold_sim.spice_number("2e-3") == pytest.approx(0.002)
    with pytest.raises(ValueError):
        keihold_sim.spice_number("25 mm")


# NOISE SHARES
def noise_parts(path, gm, tia, rf, rest, zt=1e4, total=None):
    """Output densities in V/rtHz for one device of each block, with sub-sources listed after each device."""
    lines = []
    output = math.sqrt(gm ** 2 + tia ** 2 + rf ** 2 + rest ** 2) if total is None else total
    lines += ["frequency = 1.0e+06", f"inoise_spectrum = {output / zt:.10e}"]
    for name, value in (("n.xcore.xgm.xm1.nsg13_lv_pmos", gm), ("n.xcore.xtia.xm1.nsg13_lv_pmos", tia),
                        ("n.xcore.xrfp1.nr1", rf), ("r.rtiep", rest)):
        lines.append(f"onoise_{name} = {value:.10e}")
        lines.append(f"onoise_{name}_flicker = {value / 2:.10e}")
        lines.append(f"onoise_{name}_flicker = 0.0")
    lines.append(f"onoise_spectrum = {output:.10e}")
    path.write_text("\n".join(lines) + "\n")


def test_noise_shares_known_answer(tmp_path):
    noise_parts(tmp_path / "noise_parts.txt", 2e-8, 1e-8, 1.5e-8, 0.2e-8)
    figures = measure.noise(str(tmp_path))
    assert figures["gm_pa"] == pytest.approx(2.0, rel=1e-6)
    assert figures["tia_pa"] == pytest.approx(1.0, rel=1e-6)
    assert figures["rf_pa"] == pytest.approx(1.5, rel=1e-6)
    assert figures["rest_pa"] == pytest.approx(0.2, rel=1e-4)


def test_noise_shares_follow_their_blocks_in_both_orders(tmp_path):
    noise_parts(tmp_path / "noise_parts.txt", 1e-8, 2e-8, 1.5e-8, 0.2e-8)
    figures = measure.noise(str(tmp_path))
    assert figures["gm_pa"] == pytest.approx(1.0, rel=1e-6)
    assert figures["tia_pa"] == pytest.approx(2.0, rel=1e-6)


def test_noise_contributions_that_miss_the_total_fail(tmp_path):
    noise_parts(tmp_path / "noise_parts.txt", 2e-8, 1e-8, 1.5e-8, 0.2e-8, total=5e-8)
    with pytest.raises(measure.MeasureError):
        measure.noise(str(tmp_path))


def test_noise_missing_or_garbled_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.noise(str(tmp_path))
    noise_parts(tmp_path / "noise_parts.txt", 2e-8, 1e-8, 1.5e-8, 0.2e-8)
    text = (tmp_path / "noise_parts.txt").read_text()
    (tmp_path / "noise_parts.txt").write_text(text.replace("onoise_spectrum = ", "onoise_spectrum = x"))
    with pytest.raises(measure.MeasureError):
        measure.noise(str(tmp_path))
    (tmp_path / "noise_parts.txt").write_text(text.replace("inoise_spectrum", "noise_spectrum"))
    with pytest.raises(measure.MeasureError):
        measure.noise(str(tmp_path))


@pytest.mark.parametrize("sign", [1, -1])
def test_vcm_glitch_takes_the_largest_excursion_of_either_sign(sign):
    t = np.linspace(0, 20e-6, 20001)
    vcm = 0.5 + np.where((t > 5e-6) & (t < 5.2e-6), sign * 0.1, 0.0) \
        + np.where((t > 6e-6) & (t < 7e-6), -sign * 0.03, 0.0)
    assert measure.vcm_glitch(t, vcm, 5e-6) == pytest.approx(sign * 0.1)
    assert measure.vcm_step(t, vcm, 5e-6) == pytest.approx(0.0, abs=1e-9)


# RESTARTS
RESTART_STARTS_US = (2.01, 62.01, 122.01, 177.51, 238.01, 298.01, 358.01, 418.01, 443.51, 504.01, 564.01, 624.01,
                     684.01)
TESTED_RUN = 2


def sequencer_states(t, starts, tested):
    """The sequencer's busy, loop and int_en for starts at the given times, a later start cutting a run short."""
    events = []
    for index, start in enumerate(starts):
        run = [(1.5, "wake"), (5.5, "loop"), (53.5, "release")]
        run += [(54.5, "test"), (59.5, "idle")] if index == tested else [(54.5, "done"), (55.0, "idle")]
        cut = starts[index + 1] + 1.5e-6 if index + 1 < len(starts) else math.inf
        events += [(start + delay * 1e-6, state) for delay, state in run if start + delay * 1e-6 < cut]
    times = np.array([time for time, _ in events])
    states = [state for _, state in events]
    current = [states[i] if i >= 0 else "idle" for i in np.searchsorted(times, t, side="right") - 1]
    level = {name: np.array([1.2 * (state in on) for state in current])
             for name, on in (("busy", ("wake", "loop", "release", "test", "done")), ("loop", ("loop",)),
                              ("int_en", ("wake", "loop", "release")))}
    return level


def restart_trace(bumps, decays, force_full=-0.18, starts_us=RESTART_STARTS_US, tested=TESTED_RUN):
    """Hold at zero output with a bump of known height after each unchanged start, and an exponential decay from
    each changed start's loop closing. bumps maps case names to mV, decays to (start mV, tau in us)."""
    t = np.arange(0, 743e-6, 0.05e-6)
    starts = [start * 1e-6 for start in starts_us]
    columns = sequencer_states(t, starts, tested)
    names = [name for name, *_ in measure.RESTART_CASES]
    vd = np.zeros_like(t)
    for name, height in bumps.items():
        start = starts[names.index(name)]
        vd[(t > start + 7e-6) & (t < start + 8e-6)] = height * 1e-3
    for name, (level, tau) in decays.items():
        index = names.index(name)
        closing = starts[index] + 5.5e-6
        # held at zero once the loop opens, or at the next start when a start in LOOP carries the run on
        stop = closing + 48e-6
        if measure.RESTART_CASES[index + 1][1] == "in_loop":
            stop = starts[index + 2]
        running = (t >= closing) & (t < stop)
        vd[running] = level * 1e-3 * np.exp(-(t[running] - closing) / (tau * 1e-6))
    start = np.zeros_like(t)
    forced = np.zeros_like(t)
    vint = np.full_like(t, 0.1)
    for begin in starts:
        start[(t > begin) & (t < begin + 1e-6)] = 1.2
    for name, level in (("forced_zero", 0.0), ("forced_full", force_full)):
        wake = starts[names.index(name)] + 1.5e-6
        on = (t > wake) & (t < wake + 1e-6)
        forced[on] = 1.2
        vint[on] = level
    vhold = np.where(t > 300e-6, 0.108, -0.05)
    return {"time": t, "vd": vd, "vhold": vhold, "vint": vint, "start": start, "forced": forced,
            "supply": np.full_like(t, 1.2), **columns}


RESTART_BUMPS = {"from_hold": 3.0, "tested": -4.0, "in_test": 2.0, "forced_zero": 1.0, "forced_full": -7.0,
                 "held_p15": 5.0, "held_m15": -6.0}
RESTART_DECAYS = {"first": (-100, 10.0), "step_m10": (-200, 3.5), "step_p10": (200, 8.0), "step_p15": (50, 3.5),
                  "step_m15": (-300, 4.0)}


def test_restart_figures_from_known_waveform(tmp_path):
    write(tmp_path / "restart.dat", restart_trace(RESTART_BUMPS, RESTART_DECAYS))
    figures = measure.restart(str(tmp_path))
    for name, height in RESTART_BUMPS.items():
        assert figures[f"{name}_excursion_mv"] == pytest.approx(abs(height), rel=1e-6)
    assert figures["step_m10_cancel_us"] == pytest.approx(3.5 * math.log(40), rel=1e-2)
    assert figures["step_p15_cancel_us"] == pytest.approx(3.5 * math.log(10), rel=1e-2)
    assert figures["step_m15_cancel_us"] == pytest.approx(4.0 * math.log(60), rel=1e-2)
    # the cancellation after the step to +10 mV runs on through the start in LOOP
    assert figures["step_p10_cancel_us"] == pytest.approx(8.0 * math.log(40), rel=1e-2)
    assert figures["in_loop_excursion_mv"] == pytest.approx(200 * math.exp(-20 / 8), rel=1e-2)
    assert figures["first_cancel_us"] == pytest.approx(10.0 * math.log(20), rel=1e-2)
    assert figures["forced_full_state_mv"] == pytest.approx(-180, rel=1e-6)
    assert figures["forced_zero_state_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["from_hold_held_mv"] == pytest.approx(-50)
    assert figures["held_p15_held_mv"] == pytest.approx(108)
    # worst unchanged and changed starts, the first cancellation and the in-LOOP start left out
    assert figures["excursion_mv"] == pytest.approx(7.0, rel=1e-6)
    assert figures["cancel_us"] == pytest.approx(8.0 * math.log(40), rel=1e-2)


def test_restart_worst_in_the_other_order(tmp_path):
    bumps = dict(RESTART_BUMPS, from_hold=-7.5, forced_full=2.0)
    decays = dict(RESTART_DECAYS, step_m10=(-200, 9.0), step_p10=(200, 3.5))
    write(tmp_path / "restart.dat", restart_trace(bumps, decays))
    figures = measure.restart(str(tmp_path))
    assert figures["excursion_mv"] == pytest.approx(7.5, rel=1e-6)
    assert figures["cancel_us"] == pytest.approx(9.0 * math.log(40), rel=1e-2)


def test_restart_unsettled_change_reads_not_cancelled(tmp_path):
    decays = dict(RESTART_DECAYS, step_m15=(-300, 40.0))
    write(tmp_path / "restart.dat", restart_trace(RESTART_BUMPS, decays))
    figures = measure.restart(str(tmp_path))
    assert figures["step_m15_cancel_us"] == measure.NOT_CANCELLED_US
    assert figures["cancel_us"] == measure.NOT_CANCELLED_US


def test_restart_force_short_of_full_scale_fails(tmp_path):
    write(tmp_path / "restart.dat", restart_trace(RESTART_BUMPS, RESTART_DECAYS, force_full=-0.09))
    with pytest.raises(measure.MeasureError, match="forced"):
        measure.restart(str(tmp_path))


def test_restart_missing_start_fails(tmp_path):
    write(tmp_path / "restart.dat", restart_trace({}, {}, starts_us=RESTART_STARTS_US[:-1]))
    with pytest.raises(measure.MeasureError, match="starts"):
        measure.restart(str(tmp_path))


def test_restart_start_in_the_wrong_state_fails(tmp_path):
    # with no window test the fourth start finds the channel idle, not in TEST
    write(tmp_path / "restart.dat", restart_trace(RESTART_BUMPS, RESTART_DECAYS, tested=None))
    with pytest.raises(measure.MeasureError, match="not test"):
        measure.restart(str(tmp_path))


def test_restart_missing_or_garbled_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.restart(str(tmp_path))
    trace = restart_trace(RESTART_BUMPS, RESTART_DECAYS)
    del trace["forced"]
    write(tmp_path / "restart.dat", trace)
    with pytest.raises(measure.MeasureError):
        measure.restart(str(tmp_path))
    (tmp_path / "restart.dat").write_text("time vd\n0 0\n1e-6 nan\n2e-6 0\n")
    with pytest.raises(measure.MeasureError):
        measure.restart(str(tmp_path))
