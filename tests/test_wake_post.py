import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import wake_post  # noqa: E402

T = wake_post.PERIOD


def pins_for(codes, valid_at, points=8, supply=1.2):
    """Code pins that change at each rising edge, valid rising at valid_at."""
    times = wake_post.FIRST_RISE + np.arange(len(codes) * points) * T / points
    cycle = np.floor((times - wake_post.FIRST_RISE) / T).astype(int)
    code = np.asarray(codes)[cycle]
    bits = [supply * ((code >> bit) & 1) for bit in range(3)]
    valid = supply * np.clip((times - valid_at) / 50e-12 + 0.5, 0, 1)
    return times, np.column_stack(bits + [valid])


def test_pin_codes_weigh_the_bits():
    times, pins = pins_for([1, 2, 4, 6, 3], 0.0)
    assert wake_post.pin_codes(times, pins[:, :3], range(5), 1.2).tolist() == [1, 2, 4, 6, 3]


def test_pin_codes_see_swapped_bits():
    times, pins = pins_for([1, 1, 1], 0.0)
    swapped = pins[:, [2, 1, 0]]
    assert wake_post.pin_codes(times, swapped[:, :3], range(3), 1.2).tolist() == [4, 4, 4]


def test_valid_time_by_crossing():
    times, pins = pins_for([0] * 200, 800e-9)
    assert wake_post.valid_time(times, pins[:, 3], 1.2) == pytest.approx(800e-9, abs=1e-12)


def test_valid_that_never_rises_or_falls_again_fails():
    times, pins = pins_for([0] * 20, 1.0)
    with pytest.raises(ValueError):
        wake_post.valid_time(times, pins[:, 3], 1.2)
    valid = np.where((times > 20e-9) & (times < 40e-9), 1.2, 0.0)
    valid[-1] = 1.2
    with pytest.raises(ValueError):
        wake_post.valid_time(times, valid, 1.2)


def test_garbled_pin_file_fails(tmp_path):
    (tmp_path / "pins.txt").write_text("0 1 2\n")
    with pytest.raises(ValueError):
        wake_post.read_pins(tmp_path / "pins.txt")


def test_samples_past_the_end_fail():
    times, pins = pins_for([3] * 4, 0.0)
    with pytest.raises(ValueError):
        wake_post.pin_codes(times, pins[:, :3], range(10), 1.2)
