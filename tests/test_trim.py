import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import trim  # noqa: E402

T = trim.PERIOD
PD_FALL = T / 8 + 4 * T + T / 4


def macro_run(tau, vin=0.06, release_edge=trim.RELEASE_EDGE, reset_delay=0.2e-9, stop_edge=106):
    """A clock, a reset that falls just after the counted edge and a bus that ramps from there."""
    times = np.arange(0, PD_FALL + stop_edge * T, T / 64)
    clock = np.where(((times - T / 8) % T) < T / 2, 1.2, 0.0)
    first = T / 8 + 5 * T
    release = first + (release_edge - 1) * T
    reset = np.where(times < release + reset_delay, 1.2, 0.0)
    bus = np.where(times > release, vin * (times - release) / tau, 0.0)
    return times, bus, clock, reset


def test_window_reads_the_ramp():
    tau, instants, samples = trim.window_tau(*macro_run(6.6e-9), PD_FALL, 0.06)
    assert tau == pytest.approx(6.6e-9, rel=1e-3)
    assert len(instants) == 4
    assert instants[0] == pytest.approx(T / 8 + 5 * T + 100 * T + T / 2, abs=T / 64)


def test_window_catches_half_the_input():
    tau, _, _ = trim.window_tau(*macro_run(6.6e-9), PD_FALL, 0.03)
    assert tau == pytest.approx(3.3e-9, rel=1e-3)


def test_a_reset_released_an_edge_late_fails():
    with pytest.raises(ValueError, match="reset"):
        trim.window_tau(*macro_run(6.6e-9, release_edge=99), PD_FALL, 0.06)


def test_a_falling_bus_fails():
    times, bus, clock, reset = macro_run(6.6e-9)
    with pytest.raises(ValueError, match="against"):
        trim.window_tau(times, -bus, clock, reset, PD_FALL, 0.06)


def test_a_short_run_fails():
    with pytest.raises(ValueError, match="before the window"):
        trim.window_tau(*macro_run(6.6e-9, stop_edge=102), PD_FALL, 0.06)


def test_garbled_samples_fail():
    times, bus, clock, reset = macro_run(6.6e-9)
    bus[10] = np.nan
    with pytest.raises(ValueError, match="garbled"):
        trim.window_tau(times, bus, clock, reset, PD_FALL, 0.06)
    with pytest.raises(ValueError, match="garbled"):
        trim.window_tau(times[:-1], bus, clock, reset, PD_FALL, 0.06)


def test_pick_code_by_the_bank_law():
    # RC at the start code 7 is 1.01 C_nom R; a part 10% slow needs 1.01/1.1 of C_nom
    code, exact = trim.pick_code(1.1 * T * trim.RAMP_RATIO)
    assert exact == pytest.approx((1.01 / 1.1 - 0.80) / 0.03, abs=1e-6)
    assert code == 4
    fast_code, _ = trim.pick_code(0.9 * T * trim.RAMP_RATIO)
    assert fast_code == 11


def test_pick_code_clips_and_refuses_nonsense():
    assert trim.pick_code(2 * T * trim.RAMP_RATIO)[0] == 0
    assert trim.pick_code(0.5 * T * trim.RAMP_RATIO)[0] == 15
    with pytest.raises(ValueError):
        trim.pick_code(0.0)


def test_both_polarities_cancel_the_offset():
    # an offset of 3 mV adds to +vin and subtracts from -vin
    plus = trim.window_tau(*macro_run(6.6e-9, vin=0.063), PD_FALL, 0.06)[0]
    minus = trim.window_tau(*macro_run(6.6e-9, vin=0.057), PD_FALL, 0.06)[0]
    assert plus == pytest.approx(6.6e-9 / 1.05, rel=1e-3)
    assert trim.combined_tau(plus, minus) == pytest.approx(6.6e-9, rel=2e-3)
    with pytest.raises(ValueError):
        trim.combined_tau(plus, -minus)
