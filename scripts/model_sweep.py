#!/usr/bin/env python3
"""Sweep the real-number model over input level, find its largest stable input and its recovery from an
overload, take a long spectrum, and write the results table and the SNDR plot."""

import argparse
import resource
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model_run  # noqa: E402

CODES = 16384
LONG = 65536
LEVELS = np.arange(-60.0, 0.1, 2.0)
FINE = np.arange(-6.0, 4.01, 0.5)
BURST_DBFS, AFTER_DBFS = 3.0, -6.0
WINDOW = 32
RECOVERED = 0.05
LIMIT_SHARE = 0.98
COLLAPSE_DB = 3.0


def read_limits(path):
    """The integrators' output limits from the parameter file."""
    values = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in ("vlim_1", "vlim_2"):
            values[fields[0]] = float(fields[1])
    if len(values) != 2:
        raise ValueError(f"{path} lacks vlim_1 or vlim_2")
    return values


def sine_run(params, folder, level, codes=CODES, **options):
    signal_bin = measure.sine_bin(codes)
    found, figures = model_run.simulate(params, codes, folder / "codes.txt", amplitude_dbfs=level,
                                        signal_bin=signal_bin, **options)
    return found, measure.sndr_db(found, codes, signal_bin), figures


def largest_stable(fine, limit):
    """The highest level before the first overloaded one. A level is overloaded when x2 reaches its output
    limit or the SNDR falls by more than COLLAPSE_DB from the level below."""
    stable = None
    for index, (level, sndr, x2_peak) in enumerate(fine):
        collapsed = index > 0 and sndr < fine[index - 1][1] - COLLAPSE_DB
        if x2_peak >= LIMIT_SHARE * limit or collapsed:
            return stable, level
        stable = level
    return stable, None


def burst_codes(codes=CODES, near=512):
    """A burst length near `near` codes that ends at a crest of the sine, where the integrators hold most."""
    signal_bin = measure.sine_bin(codes)
    cycles = np.floor(near * signal_bin / codes)
    return int(round((cycles + 0.25) * codes / signal_bin))


def recovery_clocks(burst, clean, start):
    """Clocks after the burst ends until every WINDOW-code mean of the difference from the clean run that
    begins there or later stays under RECOVERED of full scale."""
    difference = measure.level(burst) - measure.level(clean)
    mean = np.convolve(difference, np.ones(WINDOW) / WINDOW, mode="valid")
    above = np.flatnonzero(np.abs(mean[start:]) >= RECOVERED)
    if above.size and above[-1] + start >= mean.size - 4 * WINDOW:
        return None
    return int(above[-1] + 1) if above.size else 0


def baseline(clean, other):
    """The largest WINDOW-code mean of the difference between two clean runs with different noise draws."""
    difference = measure.level(clean) - measure.level(other)
    return float(np.max(np.abs(np.convolve(difference, np.ones(WINDOW) / WINDOW, mode="valid"))))


def write_plot(path, sweep, params):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    points = sorted({(level, sndr) for level, sndr, _ in sweep if sndr is not None})
    levels = [level for level, _ in points]
    sndrs = [sndr for _, sndr in points]
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(levels, sndrs, marker="o", markersize=3, linewidth=0.8)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 5 MHz (dB)")
    axes.set_title(f"model at typ, {params}, {CODES} codes a level", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, type=Path)
    parser.add_argument("--results", required=True, type=Path)
    parser.add_argument("--plot", required=True, type=Path)
    args = parser.parse_args(argv)

    started = time.process_time()
    rows, failures, sweep = [], [], []
    folder = Path(tempfile.mkdtemp(prefix="model_sweep_"))

    def attempt(name, action):
        try:
            return action()
        except (OSError, ValueError, RuntimeError) as error:
            failures.append(name)
            rows.append((name, "failed", str(error).splitlines()[0]))
            return None

    limits = read_limits(args.params)
    for level in np.concatenate([LEVELS, FINE]):
        result = attempt(f"sine at {level:+.1f} dBFS", lambda: sine_run(args.params, folder, level))
        sweep.append((float(level), None if result is None else result[1],
                      None if result is None else float(result[2]["x2_peak_v"])))
    coarse = sorted({(level, sndr, x2) for level, sndr, x2 in sweep if level in LEVELS and sndr is not None})
    fine = sorted({(level, sndr, x2) for level, sndr, x2 in sweep if level in FINE and sndr is not None})
    best = max(coarse, key=lambda entry: entry[1]) if coarse else None
    if best:
        rows.append(("peak SNDR, -60 to 0 dBFS in 2 dB steps", f"{best[1]:.2f} dB", f"at {best[0]:+.0f} dBFS"))
    at_six = [sndr for level, sndr, _ in fine if level == -6.0]
    if at_six:
        rows.append(("SNDR at -6 dBFS", f"{at_six[0]:.2f} dB", f"{CODES} codes"))

    stable, overloaded = largest_stable(fine, limits["vlim_2"])
    if stable is None:
        failures.append("largest stable input")
        rows.append(("largest stable input", "failed", "overloaded at -6 dBFS"))
    else:
        reason = "no overload up to +4 dBFS" if overloaded is None else f"overloaded at {overloaded:+.1f} dBFS"
        rows.append(("largest stable input, 0.5 dB steps", f"{stable:+.1f} dBFS",
                     f"{reason} (x2 at {LIMIT_SHARE:.0%} of vlim_2 = {limits['vlim_2']} V, "
                     f"or the SNDR {COLLAPSE_DB:.0f} dB below the level before)"))

    def recovery():
        clean, _, _ = sine_run(args.params, folder, AFTER_DBFS)
        burst, _, _ = sine_run(args.params, folder, AFTER_DBFS, burst_dbfs=BURST_DBFS, burst_codes=burst_codes())
        other = Path(folder / "other.txt")
        text = args.params.read_text().splitlines()
        other.write_text("\n".join("seed 2" if line.split()[:1] == ["seed"] else line for line in text) + "\n")
        second, _, _ = sine_run(other, folder, AFTER_DBFS)
        floor = baseline(clean, second)
        if floor >= RECOVERED:
            raise ValueError(f"two clean runs differ by {floor:.3f} FS, over the {RECOVERED} FS criterion")
        clocks = recovery_clocks(burst, clean, burst_codes())
        if clocks is None:
            raise ValueError("the loop did not recover within the record")
        return clocks, floor

    found = attempt("overload recovery", recovery)
    if found is not None:
        rows.append((f"recovery from {BURST_DBFS:+.0f} dBFS", f"{found[0]} clocks",
                     f"after {burst_codes()} clocks ending at a crest, until every {WINDOW}-code mean is within "
                     f"{RECOVERED} FS of a clean run at {AFTER_DBFS:+.0f} dBFS (two clean runs: {found[1]:.3f} FS)"))

    long_run = attempt("long spectrum", lambda: sine_run(args.params, folder, -6.0, LONG))
    if long_run is not None:
        rows.append(("SNDR at -6 dBFS, long record", f"{long_run[1]:.2f} dB", f"{LONG} codes, bin {measure.sine_bin(LONG)}"))

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - started + children.ru_utime + children.ru_stime
    write_plot(args.plot, sweep, args.params)
    write_results(args.results, rows, args.params, cpu)
    for name, value, note in rows:
        print(f"{name}: {value} ({note})")
    print(f"failures = {len(failures)}")
    return 1 if failures else 0


def write_results(path, rows, params, cpu):
    widths = [max(len(row[column]) for row in rows + [("Figure", "Value", "Run")]) for column in range(3)]
    rule = "  ".join("=" * width for width in widths)
    lines = [f".. generated by scripts/model_sweep.py (make model-sweep) from {params}", "",
             f"The model was run at typical from ``{params}`` with a -6 dBFS sine at the odd bin nearest 1.1 MHz",
             "unless stated, a Hann window and the record's own bins to 5 MHz. The level sweep and the",
             f"largest stable input use {CODES} codes a level. The whole sweep took {cpu:.0f} CPU-s.", "", rule,
             "  ".join(title.ljust(width) for title, width in zip(("Figure", "Value", "Run"), widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines += [rule, ""]
    path.write_text("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
