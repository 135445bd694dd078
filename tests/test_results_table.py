import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import results_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SPECS = [
    {"name": "power", "figure": "sine.power_mw", "max": 6, "unit": "mW"},
    {"name": "dc_mean", "figure": "dc.err_pct", "min": -1, "max": 1, "unit": "%FS"},
    {"name": "pd_current", "figure": "pd.idd_ua", "max": 10, "unit": "uA"},
    {"name": "flash_gain", "figure": "flash.gain", "min": 0.8, "max": 1.2},
]


def line(text, name):
    return next(row for row in text.splitlines() if row.startswith(f"| {name} |")).split(" | ")


def test_each_figure_lands_in_its_corner():
    text = results_table.table(SPECS, results_table.read_values(CASES / "values_run.csv"))
    power, dc, pd = line(text, "power"), line(text, "dc_mean"), line(text, "pd_current")
    assert power[2:5] == ["1.621", "", ""]
    assert dc[2:5] == ["", "0.2232, -0.4464", "0"]
    assert pd[2:5] == ["", "", "3.457"]
    assert power[1] == "at most 6 mW" and dc[1] == "-1 to 1 %FS"
    assert dc[5] == "transistors, integ1 extracted" and dc[6] == "dc |"


def test_model_and_compared_rows_name_their_source():
    assert results_table.source({"name": "sndr_model", "figure": "model.sndr_db"}) == "model, from block runs"
    assert results_table.source({"name": "model_agree", "figure": "dc.diff_pct"}) == "model against transistors"
    assert results_table.source({"name": "ota2_pm", "figure": "ota2_loop.pm_deg"}) == "transistors, schematic"
    assert results_table.source({"name": "tau1_trim", "figure": "trim.tau1_err_pct"}) == "transistors, schematic"
    assert results_table.source({"name": "tau1_extracted", "figure": "trim.tau1_ext_err_pct"}) == \
        "transistors, integ1 extracted"
    with pytest.raises(ValueError):
        results_table.source({"name": "odd", "figure": "unknown.x"})


def test_rst_table_has_every_cell():
    text = results_table.table(SPECS, results_table.read_values(CASES / "values_run.csv"), "rst")
    block = text.split("* - dc_mean", 1)[1].split("* -", 1)[0].splitlines()
    assert [entry.strip() for entry in block[1:8]] == [
        "- -1 to 1 %FS", "-", "- 0.2232, -0.4464", "- 0", "- transistors, integ1 extracted", "- dc", ""]


def test_row_without_figures_says_so():
    text = results_table.table(SPECS, results_table.read_values(CASES / "values_run.csv"))
    assert line(text, "flash_gain")[5] == "not measured"


def test_garbled_values_and_unknown_corner_fail(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text("row;value\npower;1.6\n")
    with pytest.raises(ValueError):
        results_table.read_values(garbled)
    odd = tmp_path / "odd.csv"
    odd.write_text("row,where,value,unit,netlist\npower,warm,1.6,mW,schematic\n")
    with pytest.raises(ValueError):
        results_table.table(SPECS, results_table.read_values(odd))


def test_splice_needs_both_markers():
    text = f"a\n{results_table.BEGIN}\nold\n{results_table.END}\nb\n"
    assert results_table.splice(text, "new\n") == f"a\n{results_table.BEGIN}\nnew\n{results_table.END}\nb\n"
    with pytest.raises(ValueError):
        results_table.splice("a\nb\n", "new\n")
    begin, end = results_table.MARKERS["rst"]
    with pytest.raises(ValueError):
        results_table.splice(text, "new\n", "rst")
    assert results_table.splice(f"a\n{begin}\nold\n{end}\n", "new\n", "rst") == f"a\n{begin}\n\nnew\n{end}\n"
