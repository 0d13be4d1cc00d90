import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import seq  # noqa: E402

VDD = 1.2
STEP_S = 5e-9
CYCLES = 140
START_EDGE = 2      # start rises 10 ns after this edge, so WAKE is cycle 5
RESET_EDGE = 125    # rst_n low for two cycles from 300 ns after this edge
EVENTS = (seq.Event("start", 1, 5e-3), seq.Event("reset", state="IDLE"))
CHECKS = 19
VECTORS = {state: bits for bits, state in seq.DECODE.items()}


# SYNTHETIC RUN
def table_run(lengths=None):
    """Per-cycle states of one test-mode run from cycle 5, IDLE around it."""
    lengths = dict(seq.LENGTHS, **(lengths or {}))
    states = ["IDLE"] * (START_EDGE + seq.SYNC_EDGES)
    for name in seq.SEQUENCE:
        states += [name] * lengths[name]
    return states + ["IDLE"] * (CYCLES - len(states))


def waves(states, vd=5e-3, flag_cycle=None):
    """Waveforms on a 5 ns grid: outputs move 1 ns after each clock edge, flag rises in flag_cycle (DONE when
    not given) and the reset clears every output."""
    t = np.arange(0, CYCLES * seq.CLOCK_S, STEP_S)
    edge = 2.5e-9
    cycle = np.clip(((t - edge - 1e-9) // seq.CLOCK_S).astype(int), 0, CYCLES - 1)
    phase = (t - edge) % seq.CLOCK_S
    start = START_EDGE * seq.CLOCK_S + edge + 10e-9
    reset = RESET_EDGE * seq.CLOCK_S + edge + 300e-9
    in_reset = (t > reset) & (t < reset + 2 * seq.CLOCK_S)
    flag_cycle = states.index("DONE") if flag_cycle is None else flag_cycle

    w = {"time": t, "clk": VDD * ((t >= edge) & (phase < seq.CLOCK_S / 2))}
    w["rst_n"] = VDD * ~in_reset
    w["start"] = VDD * ((t > start) & (t < start + 2 * seq.CLOCK_S))
    w["tm"] = w["start"].copy()
    w["hi"] = np.zeros_like(t)
    w["lo"] = np.zeros_like(t)
    bits = np.array([VECTORS.get(state, (1,) * 6) for state in states])[cycle]
    for index, name in enumerate(seq.OUTPUTS):
        w[name] = VDD * bits[:, index] * ~(in_reset | (t > reset))
    w["flag"] = VDD * ((cycle >= flag_cycle) & (t < reset))
    w["vd"] = np.full_like(t, vd)
    return w


def judge(w, checks=CHECKS):
    return seq.judge(w, VDD, events=EVENTS, checks=checks, end=CYCLES * seq.CLOCK_S - 1e-6)


# STATE LENGTHS
def test_run_by_the_table_passes():
    tally, _ = judge(waves(table_run()))
    assert tally.failures == []
    assert tally.checks == CHECKS


def test_run_figure_from_start_to_busy_fall():
    events = (seq.Event("start", 1, 5e-3, figure="run_tm_us"), EVENTS[1])
    _, figures = seq.judge(waves(table_run()), VDD, events=events, checks=CHECKS, end=CYCLES * seq.CLOCK_S - 1e-6)
    assert figures["run_tm_us"] == pytest.approx(59.49, abs=0.02)


@pytest.mark.parametrize("name, cycles", [("LOOP", 95), ("WAKE", 16), ("TEST", 7), ("RELEASE", 3)])
def test_state_off_by_one_or_doubled_fails(name, cycles):
    tally, _ = judge(waves(table_run({name: cycles})))
    assert any(f"{name} for {cycles} cycles" in failure for failure in tally.failures)


def test_missing_strobe_fails():
    tally, _ = judge(waves(table_run({"STROBE": 0})))
    assert any("expected STROBE" in failure for failure in tally.failures)


def test_start_through_one_flop_fails():
    states = table_run()
    states = states[1:] + ["IDLE"]
    tally, _ = judge(waves(states))
    assert any("WAKE began on clock edge 2" in failure for failure in tally.failures)


def test_outputs_of_no_state_fail():
    states = table_run()
    states[60] = "GLITCH"
    tally, _ = judge(waves(states))
    assert any("1 cycles with outputs that no state gives" in failure for failure in tally.failures)


def test_fewer_checks_than_fixed_fails():
    tally, _ = judge(waves(table_run()), checks=CHECKS + 1)
    assert tally.failures == [f"{CHECKS} checks made, {CHECKS + 1} expected"]


# FLAG
@pytest.mark.parametrize("vd", [25e-3, -25e-3])
def test_flag_set_outside_window_fails(vd):
    tally, _ = judge(waves(table_run(), vd=vd))
    assert any(f"flag 1 with v(outp, outn) = {vd * 1e3:.2f} mV" in failure for failure in tally.failures)


@pytest.mark.parametrize("vd", [4e-3, -4e-3])
def test_flag_clear_inside_window_fails(vd):
    states = table_run()
    tally, _ = judge(waves(states, vd=vd, flag_cycle=len(states)))
    assert any(f"flag 0 with v(outp, outn) = {vd * 1e3:.2f} mV" in failure for failure in tally.failures)


def test_flag_before_strobe_fails():
    tally, _ = judge(waves(table_run(), flag_cycle=40))
    assert any("flag high before the strobe" in failure for failure in tally.failures)


# RESET
def test_output_left_high_in_reset_fails():
    w = waves(table_run())
    reset = RESET_EDGE * seq.CLOCK_S + 2.5e-9 + 300e-9
    w["busy"][(w["time"] > reset) & (w["time"] < reset + seq.CLOCK_S)] = VDD
    tally, _ = judge(w)
    assert any("busy still high" in failure for failure in tally.failures)


# BAD RUNS
def test_stuck_cosim_outputs_fail():
    w = waves(table_run())
    for name in seq.OUTPUTS + ("flag",):
        w[name][:] = 0
    with pytest.raises(seq.BenchError, match="d_cosim"):
        judge(w)


def test_short_transient_fails():
    w = {name: values[: len(values) // 2] for name, values in waves(table_run()).items()}
    with pytest.raises(seq.BenchError, match="stopped"):
        judge(w)


def test_stimulus_unlike_the_events_fails():
    w = waves(table_run())
    w["rst_n"][:] = VDD
    with pytest.raises(seq.BenchError, match="do not match"):
        judge(w)


def write(path, w, names):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([w[name] for name in names]))


def test_waveform_file_round_trip(tmp_path):
    w = waves(table_run())
    write(tmp_path / "seq.dat", w, ("time",) + seq.COLUMNS)
    tally, _ = judge(seq.read(str(tmp_path / "seq.dat")))
    assert tally.failures == []


def test_missing_waveform_fails(tmp_path):
    w = waves(table_run())
    write(tmp_path / "seq.dat", w, ("time",) + tuple(name for name in seq.COLUMNS if name != "busy"))
    with pytest.raises(measure.MeasureError, match="busy"):
        seq.read(str(tmp_path / "seq.dat"))


def test_garbled_waveform_fails(tmp_path):
    w = waves(table_run())
    write(tmp_path / "seq.dat", w, ("time",) + seq.COLUMNS)
    text = (tmp_path / "seq.dat").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "seq.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError):
        seq.read(str(tmp_path / "seq.dat"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no waveform file"):
        seq.read(str(tmp_path / "seq.dat"))


# BUILT LIBRARIES
def aged(path, seconds):
    path.write_text("x")
    os.utime(path, (seconds, seconds))
    return str(path)


@pytest.mark.parametrize("stale, rule", [("cosim", "make rtl"), ("osdi", "make osdi")])
def test_stale_library_is_refused_with_its_rule(monkeypatch, tmp_path, capsys, stale, rule):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", aged(tmp_path / "header.spice", 1000))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(seq, "RTL", aged(tmp_path / "keihold_seq.sv", 2000))
    monkeypatch.setattr(seq, "MODEL_SOURCE", aged(tmp_path / "keihold.va", 2000))
    monkeypatch.setattr(seq, "COSIM", aged(tmp_path / "keihold_cosim.so", 1000 if stale == "cosim" else 3000))
    monkeypatch.setattr(seq, "OSDI", aged(tmp_path / "keihold.osdi", 1000 if stale == "osdi" else 3000))
    monkeypatch.setattr(seq, "simulate", lambda folder, header: pytest.fail("simulated with a stale library"))
    assert seq.main() == 1
    assert f"run {rule}" in capsys.readouterr().err


def test_missing_library_is_refused(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", aged(tmp_path / "header.spice", 1000))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(seq, "COSIM", str(tmp_path / "keihold_cosim.so"))
    monkeypatch.setattr(seq, "simulate", lambda folder, header: pytest.fail("simulated without a library"))
    assert seq.main() == 1
    assert "run make rtl" in capsys.readouterr().err
