#!/usr/bin/env python3
"""Plot the output spectrum of a sine run's codes (codes.txt from the sine bench's run folder)."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="")
    parser.add_argument("--record", type=int, default=measure.RECORD, help="codes in the record, the last ones")
    parser.add_argument("--bin", type=int, help="the tone's bin (by default the sine bench's for the record)")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = np.loadtxt(args.codes, dtype=int)
    record = args.record
    signal_bin = args.bin if args.bin is not None else measure.sine_bin(record)
    sndr = measure.sndr_db(codes, record, signal_bin)
    values = measure.level(codes)[-record:]
    window = np.hanning(record + 1)[:-1]
    power = np.abs(np.fft.rfft(values * window)) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-20)
    frequency_mhz = np.arange(power.size) / (record * measure.PERIOD) / 1e6

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.semilogx(frequency_mhz[1:], power_db[1:], linewidth=0.8)
    axes.axvline(5, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dB, signal at 0)")
    axes.set_ylim(-140 if record > measure.RECORD else -120, 5)
    axes.set_title(f"{args.title}  SNDR {sndr:.1f} dB in 5 MHz", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
