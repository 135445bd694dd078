import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402
import wake_phases  # noqa: E402

PERIOD, FIRST_RISE = measure.PERIOD, measure.FIRST_RISE
SUPPLY = 1.2


def pins(valid_edge, zero_code, step_code):
    """Pin waveforms: valid 1 ns after a given rising edge, one code before the step and another after."""
    times = np.arange(0, 1.9e-6, 0.1e-9)
    codes = np.where(times < wake_phases.wake_post.STEP, zero_code, step_code)
    bits = np.column_stack([(codes >> bit) & 1 for bit in range(3)]) * SUPPLY
    valid_at = FIRST_RISE + valid_edge * PERIOD + 1e-9
    valid = np.clip((times - valid_at) / 500e-12 + 0.5, 0, 1) * SUPPLY
    return times, np.column_stack([bits, valid])


def test_release_times_step_by_an_eighth():
    assert wake_phases.release_time(0) == pytest.approx(FIRST_RISE + 4 * PERIOD)
    assert wake_phases.release_time(2) == pytest.approx(FIRST_RISE + 4 * PERIOD + PERIOD / 4)
    assert wake_phases.release_time(7) - wake_phases.release_time(6) == pytest.approx(PERIOD / 8)
    with pytest.raises(ValueError):
        wake_phases.release_time(8)


def test_figures_of_a_known_wake():
    times, columns = pins(valid_edge=133, zero_code=4, step_code=5)
    release = wake_phases.release_time(2)
    result = wake_phases.figures(times, columns, release, SUPPLY)
    assert result["valid_us"] == pytest.approx((FIRST_RISE + 133 * PERIOD + 1e-9 - release) * 1e6, abs=1e-6)
    assert result["edges"] == 129
    assert result["err_pct"] == pytest.approx(100 / 7)
    assert result["step_err_pct"] == pytest.approx(100 * (3 / 7 - 0.5))


def test_later_release_counts_fewer_edges():
    times, columns = pins(valid_edge=133, zero_code=3, step_code=5)
    early = wake_phases.figures(times, columns, wake_phases.release_time(7) - PERIOD, SUPPLY)
    late = wake_phases.figures(times, columns, wake_phases.release_time(1), SUPPLY)
    assert early["edges"] == late["edges"] + 1
    assert early["valid_us"] > late["valid_us"]


def test_valid_that_never_rises_fails():
    times, columns = pins(valid_edge=133, zero_code=3, step_code=5)
    columns[:, 3] = 0
    with pytest.raises(ValueError):
        wake_phases.figures(times, columns, wake_phases.release_time(0), SUPPLY)


def test_run_folder_needs_one_run_with_its_release(tmp_path):
    with pytest.raises(ValueError):
        wake_phases.run_folder(tmp_path)
    run = tmp_path / "spec/wake_phase/typ_release_2.578125e-08"
    run.mkdir(parents=True)
    (run / "run.sp").write_text("* deck\n.param vdd=1.2\n.param release=2.578125e-08\n")
    folder, release = wake_phases.run_folder(tmp_path)
    assert folder == run and release == pytest.approx(2.578125e-8)
    (run / "run.sp").write_text("* deck\n.param vdd=1.2\n")
    with pytest.raises(ValueError):
        wake_phases.run_folder(tmp_path)


def test_percent_drops_the_sign_of_a_rounded_zero():
    assert wake_phases.percent(-1e-17) == "0.000"
    assert wake_phases.percent(-0.4464) == "-0.446"
    assert wake_phases.percent(0.4464) == "0.446"
