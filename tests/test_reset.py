import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import reset  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

WINDOW_COMP = """* comparator
.subckt window_comp inp inn en
+ strobe hi lo ib vdd vss
xm1 hi inp vss vss sg13_lv_nmos w=1u l=1u
.ends window_comp
"""


@pytest.fixture
def clean_log():
    with open(os.path.join(CASES, "reset_gates.log")) as text:
        return text.read()


def replace_sample(log, phase, bits):
    lines = log.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith(f"sample {phase} "))
    lines[index] = f"sample {phase} {bits}"
    return "\n".join(lines)


# COUNTING
def test_clean_log_has_no_unknowns(clean_log):
    assert reset.count_unknowns(clean_log) == 0


def test_x_and_z_are_counted(clean_log):
    log = replace_sample(clean_log, "release", "0x0000z")
    log = replace_sample(log, "edge20", "xxx0000")
    assert reset.count_unknowns(log) == 5


def test_output_stuck_at_x_counts_every_sample(clean_log):
    lines = [line[:-2] + "x" + line[-1] if line.startswith("sample") else line for line in clean_log.splitlines()]
    assert reset.count_unknowns("\n".join(lines)) == reset.SAMPLES


# BAD INPUT
def test_garbled_sample_fails(clean_log):
    with pytest.raises(reset.ResetError):
        reset.count_unknowns(replace_sample(clean_log, "edge3", "00?0000"))


def test_wrong_width_fails(clean_log):
    with pytest.raises(reset.ResetError):
        reset.count_unknowns(replace_sample(clean_log, "edge3", "000000"))


def test_missing_end_fails(clean_log):
    with pytest.raises(reset.ResetError):
        reset.count_unknowns(clean_log.replace("done 24", ""))


def test_missing_samples_fail(clean_log):
    lines = [line for line in clean_log.splitlines() if not line.startswith("sample edge20 ")]
    with pytest.raises(reset.ResetError):
        reset.count_unknowns("\n".join(lines).replace("done 24", "done 23"))


def test_empty_output_fails():
    with pytest.raises(reset.ResetError):
        reset.count_unknowns("")


# CORE PINS
def test_pins_read_across_continuation():
    assert reset.subcircuit_pins(WINDOW_COMP)["window_comp"] == [
        "inp", "inn", "en", "strobe", "hi", "lo", "ib", "vdd", "vss"]


def test_core_pins_pass(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(WINDOW_COMP)
    reset.check_core_pins(str(netlist))


def test_missing_pin_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(WINDOW_COMP.replace(" hi ", " high "))
    with pytest.raises(reset.ResetError):
        reset.check_core_pins(str(netlist))


def test_missing_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(WINDOW_COMP.replace("window_comp", "other"))
    with pytest.raises(reset.ResetError):
        reset.check_core_pins(str(netlist))
