import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402
import model_bench  # noqa: E402
import sine_bench  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


class Capture:
    def deck(self, name, body, title=None):
        self.name, self.body, self.title = name, body, title
        return "printed"


def test_transistor_deck_makes_includes_absolute_and_sets_the_input():
    runs = Capture()
    assert model_bench.transistor_deck(runs, "dc", dcin=-0.5) == "printed"
    assert runs.title.startswith("dc:")
    assert f".include {ROOT}/spice/oriel_core.spice" in runs.body
    assert f".include {ROOT}/benches/core_rig.inc" in runs.body
    assert ".include ../" not in runs.body
    assert runs.body.index(".param dcin=-0.5") < runs.body.index(".control")
    assert runs.body.index(".param period=6.25n release=20n dcin=0.5") < runs.body.index(".param dcin=-0.5")


def test_first_phase_of_the_sine_record():
    # reset released at 20 ns, so the first whole cycle starts at edge 4, and 32 codes settle
    expected = 2 * math.pi * 7 / 1024 * (1 / 8 + 36)
    assert sine_bench.first_phase() == pytest.approx(expected)
    assert sine_bench.AMPLITUDE_DBFS == pytest.approx(-6.0206, abs=1e-4)


def test_run_model_fails_on_a_parameter_file_that_lacks_a_name(tmp_path):
    lines = [line for line in (ROOT / "model" / "params_typ.txt").read_text().splitlines()
             if not line.startswith("dac0_6")]
    (tmp_path / "params.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(RuntimeError):
        model_bench.run_model(tmp_path / "params.txt", tmp_path / "codes.txt", "--codes", 64, "--dc", 0.5)


def test_run_model_reads_the_dc_figures(tmp_path):
    figures = model_bench.run_model(ROOT / "model" / "params_typ.txt", tmp_path / "codes.txt", "--codes", 256,
                                    "--dc", 0.5)
    assert figures["mean_code"] == pytest.approx(3.5 + 0.5 * 3.5, abs=0.05)
    assert abs(figures["dc_err_pct"]) < 1
    assert measure.worst([figures["dc_err_pct"], -2 * abs(figures["dc_err_pct"]) - 0.1]) < 0
