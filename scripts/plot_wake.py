#!/usr/bin/env python3
"""Plot the wake-up sequence from the code and valid pins that the wake bench wrote (pins.txt)."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import wake_post  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pins", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--supply", type=float, default=1.2)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    times, pins = wake_post.read_pins(args.pins)
    valid_at = wake_post.valid_time(times, pins[:, 3], args.supply)
    cycles = np.arange(int((times[-1] - measure.FIRST_RISE) / measure.PERIOD) - 1)
    codes = wake_post.pin_codes(times, pins[:, :3], cycles, args.supply)
    sampled = measure.FIRST_RISE + cycles * measure.PERIOD + measure.PERIOD / 2

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 3.4), dpi=100,
                                         gridspec_kw={"height_ratios": [1, 2]})
    top.plot(times * 1e6, pins[:, 3], linewidth=0.8)
    top.axvline(wake_post.RELEASE * 1e6, color="grey", linestyle="--", linewidth=0.8)
    top.set_ylabel("valid (V)")
    bottom.step(sampled * 1e6, codes, where="post", linewidth=0.8)
    bottom.axvline(valid_at * 1e6, color="grey", linestyle="--", linewidth=0.8)
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (us); pd falls at the first dashed line, valid rises at the second")
    bottom.set_ylim(-0.5, 7.5)
    top.set_title(f"{args.title} valid {(valid_at - wake_post.RELEASE) * 1e6:.3f} us after pd falls", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
