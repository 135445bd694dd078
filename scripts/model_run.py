#!/usr/bin/env python3
"""Run the real-number model of the loop on a sine or a DC input and print its figures."""

import argparse
import hashlib
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "oriel_model.sv", ROOT / "model" / "model_tb.sv"]
BUILD = ROOT / "build" / "model"
FAILURE = re.compile(r"FATAL|%Error|%Fatal|^ERROR|VVP ERROR|error:", re.MULTILINE)


def build(simulator):
    """The model's testbench built once for each version of its sources, in a folder named by their hash,
    so that runs side by side share it."""
    digest = hashlib.sha256()
    for source in SOURCES:
        digest.update(source.read_bytes())
    folder = BUILD / f"{simulator}-{digest.hexdigest()[:12]}"
    program = folder / ("model_tb.vvp" if simulator == "icarus" else "Vmodel_tb")
    if program.exists():
        return program
    BUILD.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix=f"{simulator}-", dir=BUILD))
    if simulator == "icarus":
        command = ["iverilog", "-g2012", "-o", str(scratch / program.name)] + [str(s) for s in SOURCES]
    else:
        # loops are left rolled, which keeps the build near ten seconds
        command = ["verilator", "--binary", "--timing", "--unroll-count", "1", "--sched-zero-delay", "-Wno-WIDTHTRUNC",
                   "-Wno-WIDTHEXPAND", "-j", "2", "--top-module", "model_tb", "-Mdir", str(scratch)]
        command += [str(s) for s in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not (scratch / program.name).exists():
        shutil.rmtree(scratch, ignore_errors=True)
        raise RuntimeError(f"{simulator} build failed:\n{result.stdout}{result.stderr}")
    try:
        scratch.rename(folder)
    except OSError:
        shutil.rmtree(scratch, ignore_errors=True)
    return program


def read_codes(path, count):
    """The codes that the testbench wrote, exactly `count` of them, each 0 to 7."""
    try:
        text = Path(path).read_text().split()
        codes = np.array([int(word) for word in text], dtype=int)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: codes missing or garbled ({error})") from None
    if codes.size != count:
        raise ValueError(f"{path}: {codes.size} codes written, {count} asked for")
    measure.level(codes)
    return codes


def noise_psd(path):
    """The noise density in a parameter file, for the report line; the model itself checks the file."""
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "noise_psd":
            return float(fields[1])
    raise ValueError(f"{path} has no noise_psd")


def simulate(params, codes, out, simulator="verilator", amplitude_dbfs=None, signal_bin=None, dc=None,
             burst_dbfs=None, burst_codes=0, phase=0.0):
    """Run the testbench, return its codes and the lines that it printed."""
    program = build(simulator)
    plusargs = [f"+params={Path(params).resolve()}", f"+codes={codes}", f"+out={Path(out).resolve()}"]
    if dc is None:
        plusargs += [f"+amplitude_dbfs={amplitude_dbfs}", f"+bin={signal_bin}", f"+phase={phase}"]
    else:
        plusargs += [f"+dc={dc}"]
    if burst_dbfs is not None:
        plusargs += [f"+burst_dbfs={burst_dbfs}", f"+burst_codes={burst_codes}"]
    command = (["vvp", "-n", str(program)] if simulator == "icarus" else [str(program)]) + plusargs
    Path(out).unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = result.stdout + result.stderr
    if result.returncode != 0 or FAILURE.search(output):
        raise RuntimeError(f"{simulator} run failed (exit {result.returncode}):\n{output}")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    if not {"x1_peak_v", "x2_peak_v"} <= figures.keys():
        raise RuntimeError(f"{simulator} run printed no peaks of x1 and x2:\n{output}")
    figures["cpu_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return read_codes(out, codes), figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, type=Path)
    parser.add_argument("--codes", required=True, type=int)
    stimulus = parser.add_mutually_exclusive_group(required=True)
    stimulus.add_argument("--amplitude-dbfs", type=float)
    stimulus.add_argument("--dc", type=float, help="DC input in units of full scale")
    parser.add_argument("--bin", type=int, help="the sine's bin (by default the odd bin nearest 1.1 MHz)")
    parser.add_argument("--phase", type=float, default=0.0, help="the sine's phase at the first recorded code, rad")
    parser.add_argument("--burst-dbfs", type=float, help="another sine level over the first codes")
    parser.add_argument("--burst-codes", type=int, default=0)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--simulator", choices=["verilator", "icarus"], default="verilator")
    args = parser.parse_args(argv)

    try:
        if args.codes < 1:
            raise ValueError("--codes must be at least 1")
        signal_bin = None
        if args.dc is None:
            signal_bin = args.bin if args.bin is not None else measure.sine_bin(args.codes)
            measure.tone_bins(args.codes, signal_bin)
        density = noise_psd(args.params)
        codes, figures = simulate(args.params, args.codes, args.out, args.simulator, args.amplitude_dbfs,
                                  signal_bin, args.dc, args.burst_dbfs, args.burst_codes, args.phase)
        if args.dc is None:
            print(f"sndr_db = {measure.sndr_db(codes, args.codes, signal_bin):.3f}")
            print(f"signal_bin = {signal_bin}")
        else:
            print(f"mean_code = {codes.mean():.5f}")
            print(f"dc_err_pct = {measure.dc_error_pct(codes, args.dc):.4f}")
    except (OSError, ValueError, RuntimeError) as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 1
    for name in ("x1_peak_v", "x2_peak_v"):
        print(f"{name.replace('_v', '_fs')} = {float(figures[name]) / 0.8:.4f}")
    print("histogram: " + " ".join(map(str, np.bincount(codes, minlength=8))))
    if density > 0:
        print(f"# thermal noise: a seeded input source of {density:.3g} V^2/Hz, an estimate")
    else:
        print("# thermal noise: off")
    print(f"# {args.simulator}: {figures['cpu_s']:.2f} CPU-s for {args.codes} codes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
