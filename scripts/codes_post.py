#!/usr/bin/env python3
"""Figures of the codes that the sine and dc benches wrote as thermometer samples."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

PERIOD, FIRST_RISE = measure.PERIOD, measure.FIRST_RISE
RELEASE = 20e-9
SETTLE = 32


def thermometer_codes(path, count, first_rise=FIRST_RISE, release=RELEASE):
    """Comparators high at the end of each cycle, for the cycles that begin after the reset is released.

    The retimed bits change on the falling edge, so the sample is taken an eighth of a period
    before the next rise, where the logic registers them.
    """
    times, bits = measure.read_pairs(path, measure.LEVELS)
    first = int(np.ceil((release - first_rise) / PERIOD))
    samples = first_rise + (first + np.arange(count)) * PERIOD + 7 * PERIOD / 8
    return measure.sample_high(times, bits, samples, bits.max() / 2).sum(axis=1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["sine", "dc"])
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if args.bench == "sine":
        codes = thermometer_codes(folder / "thermometer.txt", SETTLE + measure.RECORD)
        print(f"sndr_db = {measure.sndr_db(codes):.3f}")
        levels = measure.level(codes)
        print(f"h2_dbc = {measure.harmonic_dbc(levels, 2):.2f}")
        print(f"h3_dbc = {measure.harmonic_dbc(levels, 3):.2f}")
    else:
        codes = thermometer_codes(folder / "thermometer.txt", SETTLE + 128)
        print(f"err_pct = {measure.dc_error_pct(codes[SETTLE:], float(os.environ['SIGNOFF_DCIN'])):.4f}")
    print("histogram: " + " ".join(map(str, np.bincount(codes[SETTLE:], minlength=8))))
    np.savetxt(folder / "codes.txt", codes, fmt="%d")


if __name__ == "__main__":
    main()
