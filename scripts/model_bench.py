#!/usr/bin/env python3
"""Block runs at the corner and sample, then the real-number model at -6 dBFS and at -0.5 and +0.5 FS."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import block_params  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SINE_CODES = 16384
DC_CODES = 4096
DC_LEVELS = (-0.5, 0.5)


def run_model(params, out, *stimulus):
    """One run of the model through its runner; returns the figures that it printed."""
    command = [sys.executable, str(ROOT / "scripts" / "model_run.py"), "--params", str(params), "--out", str(out),
               *map(str, stimulus)]
    done = subprocess.run(command, capture_output=True, text=True)
    log = Path(out).with_suffix(".log")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"the model stopped; see {log}")
    for line in done.stdout.splitlines():
        if line.startswith("#"):
            print(line)
    names = ["sndr_db"] if "--amplitude-dbfs" in stimulus else ["mean_code", "dc_err_pct"]
    return block_params.read_printed(done.stdout, names)


def transistor_deck(runs, name, **params):
    """A macro deck of benches/ run as signoff runs a plain deck, with its includes made absolute
    because the run's folder is elsewhere, and with parameters set after its own."""
    title, body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)
    body = body.replace(".include ../spice/", f".include {ROOT}/spice/")
    body = body.replace(".include core_rig.inc", f".include {ROOT}/benches/core_rig.inc")
    if params:
        settings = " ".join(f"{key}={value}" for key, value in params.items())
        body = body.replace(".control", f".param {settings}\n.control", 1)
    return runs.deck(name, body, title)


def post(name, *args):
    """A post script run on the deck's output in the run's folder; returns what it printed."""
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / name), *args], capture_output=True, text=True)
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{name} failed")
    print(done.stdout, end="")
    return done.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    params = folder / "params.txt"
    block_params.run(params)

    sine = run_model(params, folder / "model_sine.txt", "--codes", SINE_CODES, "--amplitude-dbfs", -6)
    print(f"sndr_db = {sine['sndr_db']:.3f}")

    errors = {}
    for level in DC_LEVELS:
        errors[level] = run_model(params, folder / f"model_dc{level:+.1f}.txt", "--codes", DC_CODES, "--dc", level)["dc_err_pct"]
        print(f"dc_err{'_neg' if level < 0 else '_pos'}_pct = {errors[level]:.4f}")
    print(f"dc_err_pct = {measure.worst(errors.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
