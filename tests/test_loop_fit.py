import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import loop_fit  # noqa: E402

T = 6.25e-9


def test_ideal_filter_gives_the_prototype_weights():
    result = loop_fit.fit(T, T, 2 * T, 0, 0, 0, T / 2)
    assert result["a1"] == pytest.approx(2, abs=1e-3)
    assert result["a2"] == pytest.approx(2, abs=1e-3)
    assert result["k0"] == pytest.approx(7 / 8, abs=1e-3)
    assert result["residual"] < 1e-3


def test_slow_second_integrator_doubles_its_weight():
    result = loop_fit.fit(T, T, 4 * T, 0, 0, 0, T / 2)
    assert result["a2"] == pytest.approx(4, abs=1e-3)
    assert result["a1"] == pytest.approx(2, abs=1e-3)


def test_longer_delay_needs_a_stronger_direct_path():
    late = loop_fit.fit(T, T, 2 * T, 0, 0, 0, 0.6 * T)
    assert late["k0"] > 7 / 8 + 0.05
    early = loop_fit.fit(T, T, 2 * T, 0, 0, 0, 0.4 * T)
    assert early["k0"] < 7 / 8 - 0.05


def test_lags_are_absorbed_with_a_small_residual():
    result = loop_fit.fit(T, T, 2 * T, 0.3e-9, 0.5e-9, 0.3e-9, T / 2)
    assert result["residual"] < 0.05
    assert result["k0"] > 7 / 8


def test_components_of_the_prototype():
    parts = loop_fit.components(2, 2, 7 / 8)
    assert parts["ra_ohm"] == pytest.approx(8e3)
    assert parts["rb_ohm"] == pytest.approx(8e3)
    assert parts["threshold_scale"] == pytest.approx(1)
    assert parts["dac0_unit_a"] == pytest.approx(3.125e-6)
    assert parts["segment_ohm"] == pytest.approx(0.2 / 7 / 10e-6)


def test_unequal_weights_in_both_orders():
    first = loop_fit.components(2.2, 1.8, 7 / 8)
    second = loop_fit.components(1.8, 2.2, 7 / 8)
    assert first["ra_ohm"] < first["rb_ohm"]
    assert second["ra_ohm"] > second["rb_ohm"]
    assert first["ra_ohm"] == pytest.approx(second["rb_ohm"])


def test_missing_measurement_fails(tmp_path):
    (tmp_path / "m.json").write_text('{"period": 6.25e-9}')
    assert loop_fit.main([str(tmp_path / "m.json")]) == 1
