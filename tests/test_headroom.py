import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import headroom  # noqa: E402

NETLIST = """
.subckt amp a b vdd vss
XM1 a b vdd vdd sg13_lv_pmos w=1u l=1u
+ ng=1
xr1 a b vss rppd w=1u l=1u b=0
.ends amp
.subckt int_opamp a vdd vss
xmrstp a a vss vss sg13_lv_nmos w=1u l=1u
xm5 a a vss vss sg13_lv_nmos w=1u l=1u
.ends int_opamp
.subckt keihold_core a b vdd vss
xamp a b vdd vss amp
xint a vdd vss int_opamp
.ends keihold_core
"""

PROBES = [("@n.xcore.xamp.xm1.nsg13_lv_pmos", "xcore.xamp.xm1"), ("@n.xcore.xint.xm5.nsg13_lv_nmos", "xcore.xint.xm5")]


def log(values):
    """A log with every state; values maps device name to (vds, vdss, ids), the same in each state."""
    lines = []
    for offset in headroom.OFFSETS_V:
        for kind in ("loop", "held"):
            lines.append(f"state {kind} {offset:g}")
            if kind == "held":
                lines.append("held_error = 1.000000e-04")
            for probe, name in PROBES:
                vds, vdss, ids = values[name]
                lines += [f"{probe}[vds] = {vds:e}", f"{probe}[vdss] = {vdss:e}", f"{probe}[ids] = {ids:e}"]
    return "\n".join(lines)


def test_devices_found_through_hierarchy_and_continuations():
    found = headroom.devices(headroom.subcircuits([NETLIST]), "keihold_core", "xcore")
    assert [(path, model) for path, _, _, model in found] == [
        ("xcore.xamp.xm1", "sg13_lv_pmos"), ("xcore.xint.xmrstp", "sg13_lv_nmos"), ("xcore.xint.xm5", "sg13_lv_nmos")]


def test_reset_switch_is_exempt_and_amplifier_is_not():
    assert headroom.exempt("int_opamp", "xmrstp")
    assert not headroom.exempt("int_opamp", "xm5")
    assert not headroom.exempt("tia_opamp", "xm1")


def test_missing_top_cell_fails():
    with pytest.raises(headroom.HeadroomError):
        headroom.devices(headroom.subcircuits([NETLIST]), "keihold", "xdut")


@pytest.mark.parametrize("order", [0, 1])
def test_worst_margin_in_both_orders_with_pmos_signs(order):
    small, large = (-0.30, -0.22, -20e-6), (0.45, 0.10, 40e-6)   # 80 mV and 350 mV
    values = {PROBES[0][1]: small, PROBES[1][1]: large} if order == 0 else \
        {PROBES[0][1]: large, PROBES[1][1]: small}
    rows, held_error = headroom.margins(log(values), PROBES)
    worst = min(rows)
    assert worst[0] == pytest.approx(0.08)
    assert worst[2] == (PROBES[0][1] if order == 0 else PROBES[1][1])
    assert held_error == pytest.approx(1e-4)


def test_triode_device_gives_negative_margin():
    rows, _ = headroom.margins(log({PROBES[0][1]: (-0.05, -0.12, -10e-6), PROBES[1][1]: (0.4, 0.1, 1e-5)}), PROBES)
    assert min(rows)[0] == pytest.approx(-0.07)


def test_device_that_is_off_is_not_judged():
    rows, _ = headroom.margins(log({PROBES[0][1]: (-0.001, -0.1, -1e-9), PROBES[1][1]: (0.4, 0.1, 1e-5)}), PROBES)
    assert {row[2] for row in rows} == {PROBES[1][1]}


def test_missing_state_or_device_or_garbled_value_fails():
    values = {PROBES[0][1]: (-0.3, -0.1, -1e-5), PROBES[1][1]: (0.4, 0.1, 1e-5)}
    text = log(values)
    with pytest.raises(headroom.HeadroomError):
        headroom.margins(text.replace("state held -0.015", "state other"), PROBES)
    with pytest.raises(headroom.HeadroomError):
        headroom.margins("\n".join(line for line in text.splitlines() if "xm5.nsg13_lv_nmos[vdss]" not in line),
                         PROBES)
    with pytest.raises(headroom.HeadroomError):
        headroom.margins(text.replace("[ids] = 1.000000e-05", "[ids] = nan(x)", 1), PROBES)
    with pytest.raises(headroom.HeadroomError):
        headroom.margins(text.replace("[ids] = 1.000000e-05", "[ids] = nan", 1), PROBES)
    with pytest.raises(headroom.HeadroomError):
        headroom.margins(text.replace("held_error = 1.000000e-04", "", 1), PROBES)
