import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROUTE = os.path.join(CASES, "flow_route.json")
REPORT = os.path.join(CASES, "flow_report.json")
OUTPUTS = ("q_flop", "q_buffered", "q_assigned", "q_gate", "q_two_buffers", "q_inverted")


def case(name):
    with open(os.path.join(CASES, name)) as text:
        return text.read()


@pytest.fixture
def cells():
    return flow.liberty_cells(case("flow_cells.lib"))


# METRICS
def test_route_violations_read():
    assert flow.read_metric(ROUTE, flow.ROUTE_ERRORS) == 3


def test_setup_and_hold_slack_read_apart_with_sign():
    assert flow.read_metric(REPORT, flow.SETUP_SLACK) == pytest.approx(397.897)
    assert flow.read_metric(REPORT, flow.HOLD_SLACK) == pytest.approx(-0.0125)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_metric(str(tmp_path / "6_report.json"), flow.SETUP_SLACK)


def test_missing_key_fails():
    with pytest.raises(flow.FlowError):
        flow.read_metric(ROUTE, flow.SETUP_SLACK)


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text(case("flow_report.json")[:60])
    with pytest.raises(flow.FlowError):
        flow.read_metric(str(path), flow.SETUP_SLACK)


@pytest.mark.parametrize("value", ["N/A", None, True, float("inf")])
def test_value_that_is_no_number_fails(tmp_path, value):
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps({flow.HOLD_SLACK: value}))
    with pytest.raises(flow.FlowError):
        flow.read_metric(str(path), flow.HOLD_SLACK)


# LIBERTY
def test_liberty_flops_and_buffers(cells):
    assert [name for name in cells if cells[name]["flop"]] == ["dff"]
    assert [name for name in cells if flow.is_buffer(cells[name])] == ["buf"]
    assert cells["dff"]["outputs"] == {"Q": "IQ"}
    assert cells["nand2"]["inputs"] == ["A", "B"]


def test_unbalanced_liberty_fails():
    with pytest.raises(flow.FlowError):
        flow.liberty_cells(case("flow_cells.lib").rstrip().rstrip("}"))


def test_liberty_without_cells_fails():
    with pytest.raises(flow.FlowError):
        flow.liberty_cells("library (empty) {\n}\n")


# NETLIST
def test_unregistered_outputs_counted(cells):
    assert flow.unregistered_outputs(case("flow_netlist.v"), cells, OUTPUTS) == 3


@pytest.mark.parametrize("output, count", [
    ("q_flop", 0), ("q_buffered", 0), ("q_assigned", 0),
    ("q_gate", 1), ("q_two_buffers", 1), ("q_inverted", 1),
])
def test_each_output(cells, output, count):
    assert flow.unregistered_outputs(case("flow_netlist.v"), cells, (output,)) == count


def test_missing_port_fails(cells):
    with pytest.raises(flow.FlowError):
        flow.unregistered_outputs(case("flow_netlist.v"), cells, ("busy",))


def test_unknown_cell_fails(cells):
    text = case("flow_netlist.v").replace("nand2 _10_", "nand9 _10_")
    with pytest.raises(flow.FlowError):
        flow.unregistered_outputs(text, cells, OUTPUTS)


def test_truncated_netlist_fails(cells):
    text = case("flow_netlist.v").replace("endmodule", "")
    with pytest.raises(flow.FlowError):
        flow.unregistered_outputs(text, cells, OUTPUTS)
