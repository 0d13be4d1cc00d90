import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet  # noqa: E402


# WORST OF A ROW
def test_worst_of_a_max_row_in_both_orders():
    values = [(1.0, "tt"), (3.0, "ss"), (2.0, "ff")]
    assert datasheet.worst(values, high=5) == (3.0, "ss")
    assert datasheet.worst(values[::-1], high=5) == (3.0, "ss")


def test_worst_of_a_min_row_in_both_orders():
    values = [(74.2, "ss"), (56.0, "ff"), (80.0, "tt")]
    assert datasheet.worst(values, low=45) == (56.0, "ff")
    assert datasheet.worst(values[::-1], low=45) == (56.0, "ff")


def test_worst_of_a_two_sided_row_is_the_nearest_bound():
    # 79.2 is 1.2 dB from 78, 80.7 is 1.3 dB from 82
    values = [(80.7, "ss"), (79.2, "ff")]
    assert datasheet.worst(values, low=78, high=82) == (79.2, "ff")
    assert datasheet.worst(values[::-1], low=78, high=82) == (79.2, "ff")
    assert datasheet.worst([(81.9, "ss"), (78.5, "ff")], low=78, high=82) == (81.9, "ss")


def test_worst_needs_values_and_a_bound():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst([], high=1)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst([(1.0, "tt")])


def test_meets_both_bounds():
    assert datasheet.meets(79.0, 78, 82)
    assert not datasheet.meets(77.9, 78, 82)
    assert not datasheet.meets(0.6, high=0.5)
    assert datasheet.meets(-0.6, low=-1)


# LOGS AND TABLES
def test_figures_from_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 27.000000\nvcm_out_mv = 4.8424534631e+02\n"
                   "zt_db = 79.97\nrun_us=54.75\nzt_db = 80.01\nnoise: nan\n")
    figures = datasheet.read_figures(str(log))
    assert figures["vcm_out_mv"] == pytest.approx(484.245, rel=1e-5)
    assert figures["run_us"] == pytest.approx(54.75)
    assert figures["zt_db"] == pytest.approx(80.01)
    assert "TEMP" not in figures


def test_missing_log_and_missing_figure_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_figures(str(tmp_path / "none.log"))
    (tmp_path / "run.log").write_text("zt_db = garbage\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.log_figure(str(tmp_path), "run.log", "zt_db")


def test_values_table(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nresidual_offset,tt_1v20_27 sample 1,0.56,mV,schematic\n")
    assert datasheet.read_values(str(path)) == [("residual_offset", "tt_1v20_27 sample 1", 0.56, "mV", "schematic")]


def test_garbled_or_missing_values_table_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(str(tmp_path / "values.csv"))
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit\nresidual_offset,tt_1v20_27,n/a,mV\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(str(path))
    path.write_text("a,b\n1,2\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(str(path))


def test_curve_reader(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" frequency zt zin\n 1e4 79.8 80.0\n 1e5 79.7 79.9\n")
    curve = datasheet.read_curve(str(path), ["frequency", "zin"])
    assert list(curve["zin"]) == [80.0, 79.9]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_curve(str(path), ["in_curve"])
    path.write_text(" frequency zt\n 1e4 79.8 80.0\n 1e5 79.7 79.9\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_curve(str(path), ["zt"])


# ROW TEXT
def test_limit_text():
    assert datasheet.limit_text({"min": 78, "max": 82, "unit": "dBohm"}) == "78 to 82 dBohm"
    assert datasheet.limit_text({"max": 0}) == "at most 0"
    assert datasheet.limit_text({"min": 45, "unit": "deg"}) == "at least 45 deg"


def test_conditions_name_the_testbench_source_of_the_tia_margin():
    corners = ["tt_1v20_27", "ss_1v08_m40", "ff_1v32_85"]
    rows = {row["name"]: row for row in datasheet.load_rows()}
    assert datasheet.conditions_text(rows["stability_tia"], corners) == \
        "Phase margin, TIA differential loop, 500 Ohm source per side; every corner"
    assert datasheet.conditions_text({"name": "drift", "about": "Drift", "corners": ["ff_1v32_85"]}, corners) == \
        "Drift; ff_1v32_85"


def test_pending_keys(tmp_path):
    path = tmp_path / "pending"
    path.write_text("keihold:spec:tia_gain_dc   unmet after three attempts\nstretch_bandwidth  stretch\n")
    assert list(datasheet.pending_rows(str(path))) == ["keihold:spec:tia_gain_dc", "stretch_bandwidth"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.pending_rows(str(tmp_path / "none"))


def test_rows_of_the_configuration_include_the_locked_file():
    names = [row["name"] for row in datasheet.load_rows()]
    assert "main_typical" in names and "headroom" in names
    with pytest.raises(datasheet.DatasheetError):
        datasheet.load_rows(os.path.join(datasheet.ROOT, "signoff", "nokit.toml"))


# LAYOUT OF THE RUN
def test_gds_against_the_run(tmp_path):
    gds = tmp_path / "tia_opamp.gds"
    gds.write_bytes(b"layout")
    digest = __import__("hashlib").sha256(b"layout").hexdigest()
    key = os.path.relpath(str(gds), datasheet.ROOT)
    assert datasheet.same_gds({"inputs": {key: digest}}, str(gds))
    assert not datasheet.same_gds({"inputs": {key: "0" * 64}}, str(gds))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.same_gds({"inputs": {}}, str(gds))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.same_gds({"inputs": {key: digest}}, str(tmp_path / "none.gds"))
