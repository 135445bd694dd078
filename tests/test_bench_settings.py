import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def setting(text, name):
    values = re.findall(rf"(?<![\w.]){name}\s*=\s*([^\s\"]+)", text)
    assert len(values) == 1, f"{name}: {values}"
    return float(values[0])


def test_wake_deck_keeps_the_projects_trtol():
    # XSPICE cuts trtol to 1 unless xtrtol is set, so the wake deck repeats the project's value
    options = tomllib.loads((ROOT / "signoff" / "oriel.toml").read_text())["spice"]["options"]
    wake = (ROOT / "benches" / "wake_run.inc").read_text()
    assert setting(wake, "xtrtol") == setting(options, "trtol")


def test_setting_reads_one_value_only():
    assert setting("reltol=1e-4 trtol=20 method=gear", "trtol") == 20
    assert setting("set xtrtol=40", "xtrtol") == 40
    for text in ["set xtrtol=20", "trtol=20 trtol=40", "reltol=1e-4"]:
        with pytest.raises(AssertionError):
            setting(text, "trtol")
