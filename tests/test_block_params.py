import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import block_params  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
T = block_params.PERIOD


def test_read_printed_takes_print_and_meas_lines():
    text = "r1_ohm = 1.0889419323e+04\nx1_end              =  9.342591e-01\nnoise = 1\nr1_ohm = 1.1e4\n"
    found = block_params.read_printed(text, ["r1_ohm", "x1_end"])
    assert found == {"r1_ohm": pytest.approx(1.1e4), "x1_end": pytest.approx(0.9342591)}


def test_read_printed_fails_on_a_missing_or_garbled_value():
    with pytest.raises(RuntimeError):
        block_params.read_printed("r1_ohm = 1e4\n", ["r1_ohm", "r2_ohm"])
    with pytest.raises(RuntimeError):
        block_params.read_printed("r1_ohm = nan\n", ["r1_ohm"])


def test_unit_currents_from_the_steering_states():
    units = np.array([5.0, 5.1, 4.9, 5.2, 5.05, 4.95, 5.3]) * 1e-6
    high = np.array([1, 1, 1, 1, -1, -1, -1])
    states = [np.sum(2 * units * high)]
    for k in range(7):
        flipped = high.copy()
        flipped[k] = -flipped[k]
        states.append(np.sum(2 * units * flipped))
    assert block_params.unit_currents(states) == pytest.approx(units, rel=1e-9)


def test_unit_currents_of_the_slow_run():
    printed = block_params.read_printed((CASES / "model_dac_printed.txt").read_text(),
                                        [f"d{k}" for k in range(8)] + [f"e{k}" for k in range(8)])
    dac = block_params.unit_currents([printed[f"d{k}"] for k in range(8)])
    dac0 = block_params.unit_currents([printed[f"e{k}"] for k in range(8)])
    assert dac[0] == pytest.approx((1.045836e-05 + 1.046687e-05) / 4)
    assert dac[6] == pytest.approx((3.137581e-05 - 1.045836e-05) / 4)
    assert 1.3 < dac.mean() / dac0.mean() < 1.7


def test_unit_currents_fail_on_a_swapped_state_or_too_few():
    units = np.full(7, 5e-6)
    high = np.array([1, 1, 1, 1, -1, -1, -1])
    states = [np.sum(2 * units * high)] + [np.sum(2 * units * high) - 4 * units[k] * high[k] for k in range(7)]
    states[3] = -states[3]
    with pytest.raises(ValueError):
        block_params.unit_currents(states)
    with pytest.raises(ValueError):
        block_params.unit_currents(states[:7])


def test_thresholds_add_the_residuals_to_the_centres():
    centres = block_params.search_centres()
    assert centres[0] == pytest.approx(-3 * 48.8e-3)
    assert centres[3] == pytest.approx(0)
    residuals = np.array([-2, 1, 0, 3, -1, 2, 0.5]) * 1e-3
    assert block_params.thresholds(centres, residuals) == pytest.approx(centres + residuals)


def test_thresholds_fail_at_the_edge_of_the_range_or_out_of_order():
    centres = block_params.search_centres()
    with pytest.raises(ValueError):
        block_params.thresholds(centres, [0, 0, 0, 63.9e-3, 0, 0, 0])
    with pytest.raises(ValueError):
        block_params.thresholds(centres[::-1], np.zeros(7))
    with pytest.raises(ValueError):
        block_params.thresholds(centres, [0, 0, 0, math.nan, 0, 0, 0])


def test_limit_needs_a_saturated_output():
    assert block_params.limit(0.9409, 0.9343, "x1") == pytest.approx(0.9343)
    assert block_params.limit(-0.9409, -0.9343, "x1") == pytest.approx(0.9343)
    with pytest.raises(ValueError):
        block_params.limit(0.45, 0.9, "x1")
    with pytest.raises(ValueError):
        block_params.limit(0.01, 0.01, "x1")


def write_delay_case(path, delay, swing=22e-6):
    """ck rising at T/8 + k T with 50 ps edges, and the DAC's difference stepping delay after each rise
    with a 0.1 ns edge and an overshoot, alternating every clock."""
    times = np.arange(0, 10 * T, 10e-12)
    phase = (times - T / 8) % T
    clock = np.clip(np.where(phase < T / 2, phase / 50e-12, (T - phase) / 50e-12), 0, 1) * 1.2
    clock[times < T / 8 - 25e-12] = 0
    # the clock crosses half its level 25 ps after T/8
    switches = T / 8 + 25e-12 + np.arange(10) * T + delay
    levels = np.where(np.arange(10) % 2 == 0, swing / 2, -swing / 2)
    current = np.full_like(times, -swing / 2)
    for k, at in enumerate(switches):
        previous = current[np.searchsorted(times, at - 0.2e-9)]
        after = times >= at - 0.05e-9
        step = np.clip((times - at) / 0.1e-9 + 0.5, 0, 1)
        overshoot = 0.3 * (levels[k] - previous) * np.exp(-np.clip(times - at - 0.05e-9, 0, None) / 0.2e-9) * (times > at + 0.05e-9)
        current = np.where(after, previous + (levels[k] - previous) * step + overshoot, current)
    table = np.column_stack([times, clock, times, np.zeros_like(times), times, current])
    np.savetxt(path, table)


def test_loop_delay_of_a_known_step(tmp_path):
    write_delay_case(tmp_path / "delay.txt", 3.3e-9)
    delay, spread = block_params.loop_delay(tmp_path / "delay.txt")
    assert delay == pytest.approx(3.3e-9, abs=0.02e-9)
    assert spread < 0.02e-9


def test_loop_delay_tells_two_delays_apart(tmp_path):
    write_delay_case(tmp_path / "early.txt", 3.15e-9)
    write_delay_case(tmp_path / "late.txt", 3.6e-9)
    assert block_params.loop_delay(tmp_path / "late.txt")[0] - block_params.loop_delay(tmp_path / "early.txt")[0] \
        == pytest.approx(0.45e-9, abs=0.03e-9)


def test_loop_delay_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "delay.txt").write_text("0 1 0\n1e-9 0.5 x\n")
    with pytest.raises(ValueError):
        block_params.loop_delay(tmp_path / "delay.txt")


def write_noise_case(folder, density, tau=6.25e-9):
    frequencies = np.logspace(5, 7, 21)
    gain = 2 / (2 * np.pi * frequencies * tau)
    np.savetxt(folder / "onoise.txt", np.column_stack([frequencies, np.sqrt(density) * gain / 2]))
    np.savetxt(folder / "gain.txt", np.column_stack([frequencies, gain]))


def test_noise_density_refers_the_output_to_u(tmp_path):
    write_noise_case(tmp_path, 1.2e-15)
    assert block_params.noise_density(tmp_path / "onoise.txt", tmp_path / "gain.txt") == pytest.approx(1.2e-15)


def test_noise_density_fails_on_other_frequencies_or_missing_values(tmp_path):
    write_noise_case(tmp_path, 1.2e-15)
    gain = np.loadtxt(tmp_path / "gain.txt")
    np.savetxt(tmp_path / "gain.txt", gain[:-1])
    with pytest.raises(ValueError):
        block_params.noise_density(tmp_path / "onoise.txt", tmp_path / "gain.txt")
    gain[:, 0] *= 1.1
    np.savetxt(tmp_path / "gain.txt", gain)
    with pytest.raises(ValueError):
        block_params.noise_density(tmp_path / "onoise.txt", tmp_path / "gain.txt")


def test_parameter_file_round_trip_and_missing_names(tmp_path):
    params = {name: 1.0 for name in block_params.PARAMETER_NAMES}
    params.update(steps=64, seed=3, th_0=-0.15)
    block_params.write_params(tmp_path / "p.txt", params, ["generated by scripts/block_params.py"])
    text = (tmp_path / "p.txt").read_text()
    assert text.startswith("# generated by scripts/block_params.py")
    assert "\nsteps 64\n" in text
    assert block_params.read_params(tmp_path / "p.txt") == pytest.approx(params)
    del params["dac0_6"]
    with pytest.raises(ValueError):
        block_params.write_params(tmp_path / "q.txt", params, [])


def test_threshold_deck_searches_every_comparator_about_its_centre():
    deck = block_params.threshold_deck(block_params.search_centres())
    for k in range(1, 8):
        assert f"xc{k} vdda 0 ck qp{k} qn{k}" in deck
        assert f"meas tran residual{k} find v(acc{k})" in deck
    assert "bin1 din1 0 v = -0.1464 +" in deck
    assert "xc4 vdda 0 ck qp4 qn4 t0 t0" in deck
    assert "xc7 vdda 0 ck qp7 qn7 tp3 tm3" in deck
