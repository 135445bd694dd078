#!/usr/bin/env python3
"""The dc deck on transistors at the corner and input that signoff gives, then block runs and the model at the same input."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import block_params  # noqa: E402
import model_bench  # noqa: E402

# The transistor deck averages 128 codes, so its mean moves in steps of 0.22 %FS with the window.
# The model averages 4096, so that the difference carries only the transistor window's error.
CODES = 4096


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    dcin = float(os.environ["SIGNOFF_DCIN"])
    runs = block_params.Runs(folder)

    # transistors
    model_bench.transistor_deck(runs, "dc", dcin=dcin)
    transistors = block_params.read_printed(model_bench.post("codes_post.py", "dc"), ["err_pct"])["err_pct"]

    # block runs and the model
    params = folder / "params.txt"
    block_params.run(params)
    model = model_bench.run_model(params, folder / "model_dc.txt", "--codes", CODES, "--dc", dcin)
    print(f"model_err_pct = {model['dc_err_pct']:.4f}")
    print(f"diff_pct = {model['dc_err_pct'] - transistors:.4f}")
    print(f"# cpu transistor deck: {runs.cpu['dc']:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"dc: {error}", file=sys.stderr)
        sys.exit(1)
