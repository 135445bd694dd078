#!/usr/bin/env python3
"""Wake-up time and mean codes from the code and valid pins that the wake bench wrote."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

PERIOD, FIRST_RISE = measure.PERIOD, measure.FIRST_RISE
RELEASE = FIRST_RISE + 4 * PERIOD + PERIOD / 4
STEP, STEP_DCIN = 1.26e-6, 0.5
AFTER_VALID, SETTLE, AFTER_STEP = 64, 32, 64


def read_pins(path):
    return measure.read_pairs(path, 4)


def pin_codes(times, pins, cycles, supply):
    """Codes on the pins half a period after each rising edge of the given cycles."""
    samples = FIRST_RISE + np.asarray(cycles) * PERIOD + PERIOD / 2
    return measure.sample_high(times, pins, samples, supply / 2) @ np.array([1, 2, 4])


def valid_time(times, valid, supply):
    high = np.flatnonzero(valid > supply / 2)
    if high.size == 0 or valid[-1] < supply / 2:
        raise ValueError("valid never rose, or fell again")
    if np.any(valid[high[0]:] < supply / 2):
        raise ValueError("valid fell again after rising")
    index = high[0]
    before, after = valid[index - 1], valid[index]
    return times[index - 1] + (supply / 2 - before) / (after - before) * (times[index] - times[index - 1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    times, pins = read_pins(folder / "pins.txt")
    supply = float(os.environ["SIGNOFF_VDD"])
    valid_at = valid_time(times, pins[:, 3], supply)
    first = int(np.ceil((valid_at - FIRST_RISE) / PERIOD))
    if FIRST_RISE + (first + AFTER_VALID) * PERIOD > STEP:
        raise ValueError("valid came too late for 64 codes before the input step")
    zero = pin_codes(times, pins[:, :3], range(first, first + AFTER_VALID), supply)
    step_first = int(np.ceil((STEP - FIRST_RISE) / PERIOD)) + SETTLE
    stepped = pin_codes(times, pins[:, :3], range(step_first, step_first + AFTER_STEP), supply)
    print(f"valid_us = {(valid_at - RELEASE) * 1e6:.4f}")
    print(f"err_pct = {measure.dc_error_pct(zero, 0.0):.4f}")
    print(f"step_err_pct = {measure.dc_error_pct(stepped, STEP_DCIN):.4f}")


if __name__ == "__main__":
    main()
