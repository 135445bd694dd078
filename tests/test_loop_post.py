import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import loop_post  # noqa: E402

T = loop_post.PERIOD


def test_threshold_midway_between_the_decisions():
    values = np.array([-0.03, -0.01, 0.02, 0.05])
    middle, width, wrong = loop_post.threshold(values, values > 0)
    assert middle == pytest.approx(0.005)
    assert width == pytest.approx(0.03)
    assert wrong == 0


def test_threshold_with_one_disagreement():
    values = np.array([-0.04, -0.02, -0.01, 0.01, 0.03, 0.06])
    high = np.array([False, False, True, False, True, True])
    middle, width, wrong = loop_post.threshold(values, high)
    assert wrong == 1
    assert -0.02 <= middle <= 0.03


def test_threshold_needs_both_decisions():
    with pytest.raises(ValueError):
        loop_post.threshold(np.array([0.1, 0.2]), np.array([True, True]))


def test_ideal_thresholds_of_the_prototype():
    ideal = loop_post.ideal_thresholds(1.0)
    assert ideal[3] == pytest.approx(0)
    assert ideal[-1] == pytest.approx(0.2 * 6 / 7)


def test_rising_edges_interpolate_the_crossing():
    times = np.arange(0, 4 * T, T / 100)
    clock = 1.2 * ((times % T) > T / 8)
    edges = loop_post.rising_edges(times, clock)
    assert edges[:3] == pytest.approx(T / 8 + np.arange(3) * T, abs=T / 100)


def test_dac_steps_time_the_midpoint():
    times = np.arange(0, 6 * T, 5e-12)
    edges = T / 8 + np.arange(6) * T
    unit = 1e-6
    # the current steps by two units 0.3 ns after every falling edge
    first = edges[0] + T / 2 + 0.3e-9
    level = np.floor((times - first) / T) % 2
    current = np.where(times < first, 0.0, 2 * unit * (1 - level))
    delays = loop_post.dac_steps(times, current, edges, unit)
    assert delays.size >= 3
    assert delays == pytest.approx(T / 2 + 0.3e-9, abs=10e-12)


def test_regression_recovers_the_weights():
    rng = np.random.default_rng(3)
    a, b = rng.standard_normal(200), rng.standard_normal(200)
    weights, residual = loop_post.regression(0.5 * a - 2 * b, [a, b])
    assert weights == pytest.approx([0.5, -2])
    assert residual < 1e-12


def test_regression_of_columns_decades_apart():
    rng = np.random.default_rng(4)
    volts, amps, slope = 0.1 * rng.standard_normal(300), 1e-5 * rng.standard_normal(300), 1e8 * rng.standard_normal(300)
    weights, _ = loop_post.regression(0.5 * volts + 4e3 * amps - 0.5e-9 * slope, [volts, amps, slope])
    assert weights == pytest.approx([0.5, 4e3, -0.5e-9], rel=1e-6)
