import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import net_caps  # noqa: E402


def netlist(extra=(), drop=()):
    """Every named net with 10 fF to vss, plus the extra capacitors."""
    nets = [net for net in (*net_caps.SIDE_P, *net_caps.SIDE_N, *net_caps.SHARED) if net not in drop]
    lines = ["* test", ".subckt tia_opamp inp inn outp outn vcm ib hb vdd vss"]
    lines += [f"Cw{k} {net} vss 1e-14" for k, net in enumerate(nets)]
    lines += [f"Cx{k} {a} {b} {value}" for k, (a, b, value) in enumerate(extra)]
    return "\n".join(lines + [".ends"])


# VALUES
@pytest.mark.parametrize("text, farads", [("2.5e-15", 2.5e-15), ("2.5f", 2.5e-15), ("3p", 3e-12), ("4fF", 4e-15)])
def test_values_with_and_without_suffix(text, farads):
    assert net_caps.farads(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["", "abc", "1.0x", "--1"])
def test_garbled_value_is_refused(text):
    with pytest.raises(net_caps.NetlistError):
        net_caps.farads(text)


# PAIRS
def test_pair_apart_is_against_the_smaller_side():
    pairs, _ = net_caps.balance(net_caps.capacitors(netlist([("x1n", "vss", "1e-14")])))
    row = next(row for row in pairs if row[0] == "x1p")
    assert row[2] == pytest.approx(10.0) and row[3] == pytest.approx(20.0)
    assert row[4] == pytest.approx(100.0)


def test_coupling_counts_on_both_nets():
    pairs, _ = net_caps.balance(net_caps.capacitors(netlist([("x1p", "outp", "5f")])))
    totals = {row[0]: row[2] for row in pairs}
    assert totals["x1p"] == pytest.approx(15.0) and totals["outp"] == pytest.approx(15.0)


@pytest.mark.parametrize("first, second", [("x1p", "outn"), ("outn", "x1p")])
def test_worst_pair_in_either_order(first, second):
    extra = [(first, "vss", "2f"), (second, "vss", "5f")]
    pairs, _ = net_caps.balance(net_caps.capacitors(netlist(extra)))
    expected = {"x1p": ("x1p", "x1n"), "outn": ("outp", "outn")}[second]
    assert net_caps.worst(pairs, 4)[:2] == expected
    assert net_caps.worst(pairs, 4)[4] == pytest.approx(50.0)


# SHARED NETS
def test_shared_coupling_goes_to_its_own_side():
    extra = [("cms", "outp", "30f"), ("cms", "outn", "2f"), ("x1cm", "zn", "4f")]
    _, shared = net_caps.balance(net_caps.capacitors(netlist(extra)))
    rows = {row[0]: row for row in shared}
    assert rows["cms"][1:] == pytest.approx((30.0, 2.0, 28.0))
    assert rows["x1cm"][1:] == pytest.approx((0.0, 4.0, 4.0))


@pytest.mark.parametrize("first, second", [("cms", "pcm"), ("pcm", "cms")])
def test_worst_shared_net_in_either_order(first, second):
    extra = [(first, "x1p", "3f"), (second, "x1n", "7f")]
    _, shared = net_caps.balance(net_caps.capacitors(netlist(extra)))
    assert net_caps.worst(shared, 3)[0] == second


# BROKEN INPUT
def test_missing_net_is_refused():
    with pytest.raises(net_caps.NetlistError, match="x1n"):
        net_caps.balance(net_caps.capacitors(netlist(drop=("x1n",))))


def test_netlist_without_capacitors_is_refused():
    with pytest.raises(net_caps.NetlistError):
        net_caps.capacitors("* nothing\n.subckt a b\nR1 a b 1k\n.ends\n")


def test_short_capacitor_line_is_refused():
    with pytest.raises(net_caps.NetlistError):
        net_caps.capacitors(netlist() + "\nC9 x1p 1f\n")


def test_missing_file_fails(tmp_path, capsys):
    assert net_caps.main([str(tmp_path / "none.spice")]) == 1
    assert "net_caps" in capsys.readouterr().err


def test_report_prints_every_pair(tmp_path, capsys):
    path = tmp_path / "cell.spice"
    path.write_text(netlist([("x1n", "vss", "1f")]))
    assert net_caps.main([str(path)]) == 0
    text = capsys.readouterr().out
    assert "x1p/x1n" in text and "worst pair x1p/x1n 10.00 %" in text
