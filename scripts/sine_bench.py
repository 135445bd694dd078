#!/usr/bin/env python3
"""The sine deck on transistors, then block runs and the model on the same stimulus."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import block_params  # noqa: E402
import codes_post  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402

SINE_BIN = 7
# 0.2 V on each input about 0.6 V, 0.4 V differential against 0.8 V full scale
AMPLITUDE_DBFS = 20 * math.log10(0.5)


def first_phase():
    """The input's phase at the sampling edge of the first recorded code of the transistor run."""
    first = math.ceil((codes_post.RELEASE - measure.FIRST_RISE) / measure.PERIOD) + codes_post.SETTLE
    frequency = SINE_BIN / measure.RECORD / measure.PERIOD
    return math.fmod(2 * math.pi * frequency * (measure.FIRST_RISE + first * measure.PERIOD), 2 * math.pi)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    runs = block_params.Runs(folder)

    # transistors
    printed = model_bench.transistor_deck(runs, "sine")
    figures = block_params.read_printed(printed, ["power_mw", "x1_peak_fs", "x2_peak_fs"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    transistors = block_params.read_printed(model_bench.post("codes_post.py", "sine"), ["sndr_db"])["sndr_db"]

    # block runs and the model on the same record
    params = folder / "params.txt"
    block_params.run(params)
    model = model_bench.run_model(params, folder / "model_sine.txt", "--codes", measure.RECORD, "--bin", SINE_BIN,
                                  "--amplitude-dbfs", f"{AMPLITUDE_DBFS:.6f}", "--phase", f"{first_phase():.6f}")
    print(f"model_sndr_db = {model['sndr_db']:.3f}")
    print(f"sndr_diff_db = {model['sndr_db'] - transistors:.3f}")
    print(f"# cpu transistor deck: {runs.cpu['sine']:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"sine: {error}", file=sys.stderr)
        sys.exit(1)
