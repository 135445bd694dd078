import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_verdict_on_each_side_of_both_bounds():
    assert crossings.verdict(209.9, 210, None) == "missed"
    assert crossings.verdict(210.1, 210, None) == "met"
    assert crossings.verdict(10.1, None, 10) == "missed"
    assert crossings.verdict(-10.1, -5, 5) == "missed"
    assert crossings.verdict(4.9, -5, 5) == "met"


def test_table_marks_the_missed_row():
    figures = crossings.read_values(CASES / "values_ota1.csv")
    text = crossings.table([("ota1_loop", "fast_low", figures)], {"ota1_ugb": (210, None, False), "ota1_pm": (55, None, False)})
    ugb = text.split("ota1_ugb")[1].split("* -")[0]
    pm = text.split("ota1_pm")[1]
    assert "205.5 MHz" in ugb and "missed" in ugb
    assert "65.4688 deg" in pm and "met" in pm


def test_failed_run_is_written_as_failed():
    text = crossings.table([("pd", "slow_bcs", "no figures")], {})
    assert "failed: no figures" in text


def test_unknown_row_and_garbled_table_fail(tmp_path):
    figures = crossings.read_values(CASES / "values_ota1.csv")
    with pytest.raises(ValueError):
        crossings.table([("ota1_loop", "slow", figures)], {"ota1_pm": (55, None, False)})
    garbled = tmp_path / "values.csv"
    garbled.write_text("name;figure\nota1_pm;65\n")
    with pytest.raises(ValueError):
        crossings.read_values(garbled)


def test_limits_read_the_locked_rows():
    rows = crossings.limits()
    assert rows["ota1_ugb"][0] == 210
    assert rows["pd_current"][1] == 10
