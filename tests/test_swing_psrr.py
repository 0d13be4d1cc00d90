import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

FREQUENCY = 100e3
PERIODS = 2


from test_measure import write  # noqa: E402


# SWING STAIRCASE
def staircase(currents, respond, periods=PERIODS, step=20e-9, input_harmonic=0.0):
    """Drive levels of a few periods each, stepped at zero crossings like the deck, 1 kOhm source.

    respond maps the input current's fundamental to v(outp, outn). input_harmonic adds a third harmonic, that
    share of each level, to the input current alone."""
    stop = len(currents) * periods / FREQUENCY
    t = np.arange(0, stop + step / 2, step)
    index = np.minimum((t * FREQUENCY / periods).astype(int), len(currents) - 1)
    amplitude = np.asarray(currents)[index]
    isrc = amplitude * np.sin(2 * math.pi * FREQUENCY * t)
    distorted = isrc + input_harmonic * amplitude * np.sin(3 * 2 * math.pi * FREQUENCY * t)
    return {"time": t, "vd": respond(isrc, index), "isrc": distorted, "drive": amplitude * 1e3}


def clipped_fundamental(amplitude, limit):
    """Fundamental of a sine of this amplitude clipped at +-limit."""
    if amplitude <= limit:
        return amplitude
    x = limit / amplitude
    return amplitude * 2 / math.pi * (math.asin(x) + x * math.sqrt(1 - x * x))


def clipped_1db(limit):
    """Output fundamental where a sine clipped at +-limit has lost 1 dB, by bisection on the amplitude."""
    low, high = limit, 10 * limit
    for _ in range(100):
        middle = (low + high) / 2
        if clipped_fundamental(middle, limit) / middle > 10 ** (-1 / 20):
            low = middle
        else:
            high = middle
    return clipped_fundamental(low, limit)


def test_swing_known_gains(tmp_path):
    currents = [10e-6, 40e-6, 60e-6, 80e-6, 100e-6]
    losses = np.array([0.0, 0.1, 0.5, 1.5, 3.0])
    gains = 1e4 * 10 ** (-losses / 20)

    def respond(isrc, index):
        # inverting, with a third harmonic and an offset that the fit must ignore
        t = np.arange(isrc.size) * 20e-9
        return -gains[index] * isrc + 20e-3 * np.sin(3 * 2 * math.pi * FREQUENCY * t) + 5e-3

    write(tmp_path / "swing.dat", staircase(currents, respond, input_harmonic=0.2))
    figures = measure.swing(str(tmp_path))
    below, above = gains[2] * 60e-6, gains[3] * 80e-6
    assert figures["out_1db_vpk"] == pytest.approx(below + 0.5 * (above - below), rel=2e-3)
    assert figures["zt_small_db"] == pytest.approx(80.0, abs=0.01)
    assert figures["compression_largest_db"] == pytest.approx(3.0, abs=0.01)
    assert figures["out_max_vpk"] == pytest.approx(gains[4] * 100e-6, rel=2e-3)
    assert figures["in_largest_ua"] == pytest.approx(100.0, rel=1e-3)


def test_swing_hard_clip_matches_theory(tmp_path):
    limit = 0.62
    currents = np.arange(10e-6, 120e-6, 2e-6)
    write(tmp_path / "swing.dat", staircase(currents, lambda isrc, index: np.clip(1e4 * isrc, -limit, limit)))
    figures = measure.swing(str(tmp_path))
    assert figures["out_1db_vpk"] == pytest.approx(clipped_1db(limit), rel=0.01)
    assert figures["out_peak_v"] == pytest.approx(limit, rel=1e-6)
    assert figures["compression_largest_db"] > 1


def test_swing_without_1db_reports_largest_amplitude(tmp_path):
    currents = [10e-6, 50e-6, 100e-6]
    gains = np.array([1e4, 1e4, 1e4 * 10 ** (-0.3 / 20)])
    write(tmp_path / "swing.dat", staircase(currents, lambda isrc, index: gains[index] * isrc))
    figures = measure.swing(str(tmp_path))
    assert figures["compression_largest_db"] == pytest.approx(0.3, abs=0.01)
    assert figures["out_1db_vpk"] == figures["out_max_vpk"]
    assert figures["out_max_vpk"] == pytest.approx(gains[2] * 100e-6, rel=2e-3)


def test_phasor_without_ramp_gives_fourier_coefficient():
    t = np.arange(0, 20e-6, 20e-9)
    clipped = np.clip(0.9 * np.sin(2 * math.pi * FREQUENCY * t), -0.62, 0.62)
    fundamental = measure.phasor(t, clipped, FREQUENCY, 10e-6, 20e-6, ramp=False)
    assert abs(fundamental) == pytest.approx(clipped_fundamental(0.9, 0.62), rel=1e-3)


def test_compression_point_takes_first_crossing():
    inputs = [1.0, 2.0, 3.0, 4.0, 5.0]
    losses = [0.0, 0.0, 2.0, 0.5, 3.0]
    outputs = [current * 10 ** (-loss / 20) for current, loss in zip(inputs, losses)]
    amplitude, reached = measure.compression_point(inputs, outputs)
    assert reached
    assert amplitude == pytest.approx(outputs[1] + 0.5 * (outputs[2] - outputs[1]))


def test_compression_point_gain_expansion_is_no_compression():
    inputs = [1.0, 2.0, 3.0]
    outputs = [1.0, 2.5, 4.0]
    amplitude, reached = measure.compression_point(inputs, outputs)
    assert not reached
    assert amplitude == 4.0


def test_plateaus_split_between_samples():
    t = np.linspace(0, 60e-6, 3001)
    drive = np.where(t < 20.001e-6, 0.01, np.where(t < 40.001e-6, 0.05, 0.1))
    spans = measure.plateaus(t, drive)
    assert [round(level, 6) for _, _, level in spans] == [0.01, 0.05, 0.1]
    assert spans[1][0] == pytest.approx(20e-6, abs=0.03e-6)
    assert spans[1][1] == pytest.approx(40e-6, abs=0.03e-6)


def test_swing_falling_levels_fail(tmp_path):
    write(tmp_path / "swing.dat", staircase([50e-6, 20e-6, 80e-6], lambda isrc, index: 1e4 * isrc))
    with pytest.raises(measure.MeasureError, match="do not rise"):
        measure.swing(str(tmp_path))


def test_swing_too_few_levels_fail(tmp_path):
    write(tmp_path / "swing.dat", staircase([10e-6, 20e-6], lambda isrc, index: 1e4 * isrc))
    with pytest.raises(measure.MeasureError):
        measure.swing(str(tmp_path))


def test_swing_level_of_broken_periods_fails(tmp_path):
    columns = staircase([10e-6, 20e-6, 30e-6], lambda isrc, index: 1e4 * isrc)
    columns["drive"] = np.where(columns["time"] < 23e-6, 10.0, np.where(columns["time"] < 40e-6, 20.0, 30.0)) * 1e-3
    write(tmp_path / "swing.dat", columns)
    with pytest.raises(measure.MeasureError, match="periods"):
        measure.swing(str(tmp_path))


def test_swing_silent_output_fails(tmp_path):
    write(tmp_path / "swing.dat", staircase([10e-6, 20e-6, 30e-6], lambda isrc, index: 0 * isrc))
    with pytest.raises(measure.MeasureError):
        measure.swing(str(tmp_path))


def test_swing_zero_drive_fails(tmp_path):
    columns = staircase([10e-6, 20e-6, 30e-6], lambda isrc, index: 1e4 * isrc)
    columns["drive"] = np.zeros_like(columns["time"])
    write(tmp_path / "swing.dat", columns)
    with pytest.raises(measure.MeasureError):
        measure.swing(str(tmp_path))


def test_swing_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.swing(str(tmp_path))
    (tmp_path / "swing.dat").write_text("time vd isrc drive\n0 0 0 0.01\n1e-6 nan 0 0.01\n2e-6 0 0 0.01\n")
    with pytest.raises(measure.MeasureError):
        measure.swing(str(tmp_path))
    columns = staircase([10e-6, 20e-6, 30e-6], lambda isrc, index: 1e4 * isrc)
    del columns["drive"]
    write(tmp_path / "swing.dat", columns)
    with pytest.raises(measure.MeasureError, match="no column drive"):
        measure.swing(str(tmp_path))


# SUPPLY REJECTION
def sweep(dm, cm, ripple=1.0):
    """Ten points from 100 kHz to 1 MHz, dm and cm given at the two ends and geometric between."""
    frequency = np.linspace(100e3, 1e6, 10)
    share = np.linspace(0, 1, 10)
    return {"frequency": frequency, "dm": dm[0] * (dm[1] / dm[0]) ** share, "cm": cm[0] * (cm[1] / cm[0]) ** share,
            "ripple": np.full(10, ripple)}


def test_psrr_known_values_both_orders(tmp_path):
    write(tmp_path / "psrr.dat", sweep((1e-4, 1e-3), (0.5, 2.0)))
    figures = measure.psrr(str(tmp_path))
    assert figures["psrr_dm_100k_db"] == pytest.approx(80.0, abs=1e-6)
    assert figures["psrr_dm_1m_db"] == pytest.approx(60.0, abs=1e-6)
    assert figures["psrr_dm_db"] == pytest.approx(60.0, abs=1e-6)
    assert figures["cm_100k_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert figures["cm_gain_db"] == pytest.approx(6.0206, abs=1e-3)

    write(tmp_path / "psrr.dat", sweep((1e-3, 1e-4), (2.0, 0.5)))
    figures = measure.psrr(str(tmp_path))
    assert figures["psrr_dm_db"] == pytest.approx(60.0, abs=1e-6)
    assert figures["psrr_dm_1m_db"] == pytest.approx(80.0, abs=1e-6)
    assert figures["cm_gain_db"] == pytest.approx(6.0206, abs=1e-3)
    assert figures["cm_1m_db"] == pytest.approx(-6.0206, abs=1e-3)


def test_psrr_scales_with_ripple(tmp_path):
    write(tmp_path / "psrr.dat", sweep((5e-5, 5e-4), (0.25, 0.25), ripple=0.5))
    figures = measure.psrr(str(tmp_path))
    assert figures["psrr_dm_db"] == pytest.approx(60.0, abs=1e-6)
    assert figures["cm_gain_db"] == pytest.approx(-6.0206, abs=1e-3)


def test_psrr_missing_frequency_fails(tmp_path):
    columns = sweep((1e-4, 1e-3), (0.5, 0.5))
    columns = {name: values[:-1] for name, values in columns.items()}
    write(tmp_path / "psrr.dat", columns)
    with pytest.raises(measure.MeasureError, match="1e\\+06"):
        measure.psrr(str(tmp_path))


@pytest.mark.parametrize("column", ["dm", "cm", "ripple"])
def test_psrr_zero_column_fails(tmp_path, column):
    columns = sweep((1e-4, 1e-3), (0.5, 0.5))
    columns[column] = np.zeros(10)
    write(tmp_path / "psrr.dat", columns)
    with pytest.raises(measure.MeasureError):
        measure.psrr(str(tmp_path))


def test_psrr_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.psrr(str(tmp_path))
    (tmp_path / "psrr.dat").write_text("frequency dm cm ripple\n1e5 1e-4 0.5 1\n1e6 x 0.5 1\n")
    with pytest.raises(measure.MeasureError):
        measure.psrr(str(tmp_path))
    columns = sweep((1e-4, 1e-3), (0.5, 0.5))
    columns["time"] = columns.pop("frequency")
    write(tmp_path / "psrr.dat", {"time": columns.pop("time"), **columns})
    with pytest.raises(measure.MeasureError, match="not frequency"):
        measure.psrr(str(tmp_path))


def test_cli_fails_without_waveforms(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "swing"]) == 1
    assert measure.main(["measure.py", "psrr"]) == 1
