import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import keihold_sim  # noqa: E402


# ARGUMENTS
@pytest.mark.parametrize("text, volts", [("-25m", -0.025), ("-5m", -0.005), ("25m", 0.025), ("5m", 0.005)])
def test_offsets_of_both_signs_are_taken(text, volts):
    args = keihold_sim.parse(["tester", "--tm=1", f"--offset={text}"])
    assert args.offset == pytest.approx(volts)


@pytest.mark.parametrize("text", ["1", "-1", "150m", "-0.2"])
def test_offset_beyond_the_window_test_is_refused(text, capsys):
    with pytest.raises(SystemExit) as stop:
        keihold_sim.parse(["tester", "--tm=1", f"--offset={text}"])
    assert "beyond what the window test can mean" in str(stop.value)


def test_unknown_corner_lists_the_valid_ones():
    with pytest.raises(SystemExit) as stop:
        keihold_sim.parse(["channel", "--corner=nokit_tt"])
    assert "tt_1v20_27" in str(stop.value) and "ss_1v08_m40" in str(stop.value)


def test_garbled_offset_and_tm_are_refused():
    with pytest.raises(SystemExit):
        keihold_sim.parse(["tester", "--tm=1", "--offset=25 mm"])
    with pytest.raises(SystemExit):
        keihold_sim.parse(["tester", "--tm=2"])


# RUN FOLDERS
def test_each_call_gets_its_own_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(keihold_sim, "RUNS", str(tmp_path))
    first = keihold_sim.run_folder("tester")
    second = keihold_sim.run_folder("tester")
    assert first != second and os.path.isdir(first) and os.path.isdir(second)


def test_tester_deck_carries_the_offset_and_tm():
    deck = keihold_sim.tester_deck(True, -0.025)
    assert "-2.5e-06" in deck and "{offset/10k}" not in deck and "{tm*vdd}" not in deck
    assert "-2.5e-06" not in keihold_sim.tester_deck(False, -0.025)


# FAILED SIMULATIONS
def fake_run(returncode, write_waveform):
    def run(command, **kwargs):
        out = command[command.index("--out") + 1]
        folder = os.path.join(keihold_sim.ROOT, out, "spec", command[3], command[5])
        if write_waveform:
            os.makedirs(folder, exist_ok=True)
            with open(os.path.join(folder, f"{command[3]}.dat"), "w") as handle:
                handle.write("time vd\n0 0\n1 0\n")
        return subprocess.CompletedProcess(command, returncode, "", "ngspice: timestep too small\n")
    return run


def test_failed_simulation_fails_the_call(tmp_path, monkeypatch):
    monkeypatch.setattr(keihold_sim.subprocess, "run", fake_run(1, True))
    with pytest.raises(SystemExit) as stop:
        keihold_sim.simulate("signoff/keihold.toml", "tester", "tt_1v20_27", str(tmp_path))
    assert "exited with 1" in str(stop.value)


def test_simulation_without_waveform_fails_the_call(tmp_path, monkeypatch):
    monkeypatch.setattr(keihold_sim.subprocess, "run", fake_run(0, False))
    with pytest.raises(SystemExit) as stop:
        keihold_sim.simulate("signoff/keihold.toml", "tester", "tt_1v20_27", str(tmp_path))
    assert "wrote no waveform" in str(stop.value)


# SWEEP STATISTICS
def test_mismatch_statistics_known_answer():
    import sweeps
    mean, sigma = sweeps.statistics([1.0, -1.0, 3.0, 1.0])
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx((8 / 3) ** 0.5)
