#!/usr/bin/env python3
"""Figures of the flash and of the loop parameters, from runs of the loop of transistors."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

PERIOD = measure.PERIOD
LEVELS = measure.LEVELS
NODE_FULL_SCALE = 0.2
DECISION = (100e-12, 300e-12)
# The node is read before ck starts to rise, because the comparators' clock couples into their
# gates from the start of the edge, and its slope over the span before that carries it to the edge.
SAMPLE_LEAD = 0.1e-9
SLOPE_SPAN = 0.2e-9


def rising_edges(times, clock):
    """Times at which the clock rises through half its high level."""
    half = clock.max() / 2
    above = clock > half
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (half - clock[index]) / (clock[index + 1] - clock[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def at_edges(times, values, edges):
    """Values carried from before each edge to the edge along their slope."""
    early = np.interp(edges - SAMPLE_LEAD, times, values)
    earlier = np.interp(edges - SAMPLE_LEAD - SLOPE_SPAN, times, values)
    return early + (early - earlier) * SAMPLE_LEAD / SLOPE_SPAN


def ideal_thresholds(scale):
    """Thresholds at the summing node for a ladder at `scale` of the prototype's."""
    return scale * NODE_FULL_SCALE * (2 * np.arange(1, LEVELS + 1) - LEVELS - 1) / LEVELS


def threshold(values, high):
    """The boundary between the values decided low and high, with the width of the interval it
    lies in. Where the two sets overlap, the boundary is taken where the fewest decisions disagree."""
    order = np.argsort(values)
    values, high = values[order], high[order]
    if high.all() or not high.any():
        raise ValueError("the comparator decided one way only, so the ramp did not cross its threshold")
    # wrong decisions with the boundary just above values[k - 1], for k = 0 .. n
    wrong = np.concatenate([[0], np.cumsum(high)]) + np.concatenate([np.cumsum((~high)[::-1])[::-1], [0]])
    best = np.nonzero(wrong == wrong.min())[0]
    first, last = best[0], best[-1]
    lower = values[first - 1] if first > 0 else values[0]
    upper = values[last] if last < values.size else values[-1]
    return (lower + upper) / 2, upper - lower, int(wrong.min())


def flash_figures(node_path, bits_path, scale, release):
    times, node = measure.read_pairs(node_path, 10)
    clock, qp, qn, middle, taps = node[:, 0], node[:, 1], node[:, 2], node[:, 3], node[:, 4:]
    edges = rising_edges(times, clock)
    edges = edges[(edges > release + PERIOD) & (edges + PERIOD < times[-1])]
    if edges.size < 16:
        raise ValueError(f"only {edges.size} clock edges after the release")

    difference = at_edges(times, qp - qn, edges)
    bit_times, bits = measure.read_pairs(bits_path, LEVELS)
    high = measure.sample_high(bit_times, bits, edges + 7 * PERIOD / 8, bits.max() / 2)

    ideal = ideal_thresholds(scale)
    found, measured, widths, disagree = [], [], [], 0
    for column in range(LEVELS):
        if high[:, column].all() or not high[:, column].any():
            print(f"comparator {column + 1} decided one way only, so its threshold is not found")
            continue
        value, width, wrong = threshold(difference, high[:, column])
        found.append(column)
        measured.append(value)
        widths.append(width)
        disagree += wrong
    if len(found) < 5:
        raise ValueError(f"only {len(found)} of the {LEVELS} thresholds were crossed")
    measured, widths = np.array(measured), np.array(widths)
    figures = {}
    for column, value in zip(found, measured):
        figures[f"th{column + 1}_mv"] = 1e3 * value
        figures[f"th{column + 1}_fs"] = value / (scale * NODE_FULL_SCALE)
    figures["gain"] = 1 / np.polyfit(ideal[found], measured, 1)[0]
    if found[0] == 0 and found[-1] == LEVELS - 1:
        figures["gain_span"] = (ideal[-1] - ideal[0]) / (measured[-1] - measured[0])
    figures["offset_mv"] = 1e3 * np.max(np.abs(measured - ideal[found]))
    figures["resolution_mv"] = 1e3 * float(np.median(widths))
    figures["resolution_worst_mv"] = 1e3 * float(widths.max())
    figures["disagree"] = disagree

    # common modes while the comparators decide
    window = np.concatenate([np.linspace(edge + DECISION[0], edge + DECISION[1], 9) for edge in edges])
    node_cm = np.interp(window, times, (qp + qn) / 2)
    tap_cm = np.column_stack([np.interp(window, times, taps[:, column]) for column in range(taps.shape[1])]
                             + [np.interp(window, times, middle)])
    figures["node_cm_v"] = float(node_cm.mean())
    figures["tap_cm_v"] = float(tap_cm.mean())
    # each reference pair's common mode: taps k and -k, and the middle reference
    pairs = np.column_stack([(tap_cm[:, k] + tap_cm[:, 5 - k]) / 2 for k in range(3)] + [tap_cm[:, 6]]).mean(axis=0)
    figures["pair_cm_low_v"] = float(pairs.min())
    figures["pair_cm_high_v"] = float(pairs.max())
    figures["cm_gap_mv"] = 1e3 * (figures["tap_cm_v"] - figures["node_cm_v"])

    # the ladder's own span, read just before each rise
    settled = np.column_stack([at_edges(times, taps[:, column], edges) for column in range(taps.shape[1])])
    figures["ladder_span_mv"] = 1e3 * 2 * float(np.mean(settled[:, 0] - settled[:, 5]))
    figures["cycles"] = edges.size
    return figures


def dac_steps(times, current, edges, unit):
    """Midpoint crossings of the current's steps after each falling edge, with the rising edge
    before it. Only steps of at least 1.5 units are kept."""
    found = []
    for rise, fall, after in zip(edges, edges[1:] - PERIOD / 2, edges[1:] + PERIOD / 2):
        before_level = np.interp(fall - 0.2e-9, times, current)
        after_level = np.interp(after - 0.2e-9, times, current)
        if abs(after_level - before_level) < 1.5 * unit:
            continue
        middle = (before_level + after_level) / 2
        inside = (times > fall - 0.2e-9) & (times < after - 0.2e-9)
        span_times, span = times[inside], current[inside] - middle
        sign = np.sign(after_level - before_level)
        crossing = np.nonzero((sign * span[:-1] < 0) & (sign * span[1:] >= 0))[0]
        if crossing.size == 0:
            continue
        k = crossing[0]
        found.append(span_times[k] - span[k] * (span_times[k + 1] - span_times[k]) / (span[k + 1] - span[k]) - rise)
    return np.array(found)


def regression(target, columns):
    """Least-squares weights of the columns that best give the target, and the rms residual."""
    matrix = np.column_stack(columns)
    # columns differ by many decades (volts, amps, volts per second), so each is scaled first
    scale = np.sqrt(np.mean(matrix**2, axis=0))
    scale[scale == 0] = 1
    weights, *_ = np.linalg.lstsq(matrix / scale, target, rcond=None)
    weights = weights / scale
    return weights, float(np.sqrt(np.mean((matrix @ weights - target) ** 2)))


def params_figures(path, release, step=5e-12):
    names = ["ck", "qp", "qn", "o1p", "o1n", "o2p", "o2n", "inp", "inn", "idacp", "idacn", "idac0p", "idac0n"]
    times, table = measure.read_pairs(path, len(names))
    wave = dict(zip(names, table.T))
    edges = rising_edges(times, wave["ck"])
    edges = edges[(edges > release + 2 * PERIOD) & (edges + PERIOD < times[-1])]
    if edges.size < 8:
        raise ValueError(f"only {edges.size} clock edges after the release")
    figures = {}

    # loop delay, sampling edge to the midpoint of each dac step
    dac = wave["idacp"] - wave["idacn"]
    dac0 = wave["idac0p"] - wave["idac0n"]
    for name, current in (("delay", dac), ("delay0", dac0)):
        unit = (np.percentile(current, 99) - np.percentile(current, 1)) / (2 * LEVELS)
        delays = dac_steps(times, current, edges, unit)
        if delays.size < 4:
            raise ValueError(f"only {delays.size} steps of the dac current to time")
        figures[f"{name}_ns"] = 1e9 * float(np.mean(delays))
        figures[f"{name}_spread_ns"] = 1e9 * float(np.ptp(delays))
        figures[f"{name}_steps"] = int(delays.size)

    # The summing node as the comparators sample it: q = w1 x1 + w2 x2 + r0 i0, with x1 and x2
    # seen through the node's pole, which delays their ramps by its time constant
    sample = edges - SAMPLE_LEAD
    before = sample - SLOPE_SPAN

    def at(name, when):
        return np.interp(when, times, wave[name])

    q = at("qp", sample) - at("qn", sample)
    x1, x2 = at("o1n", sample) - at("o1p", sample), at("o2n", sample) - at("o2p", sample)
    slope1 = (x1 - at("o1n", before) + at("o1p", before)) / SLOPE_SPAN
    slope2 = (x2 - at("o2n", before) + at("o2p", before)) / SLOPE_SPAN
    i0 = at("idac0p", sample) - at("idac0n", sample)
    weights = np.array([0.5, 0.5])
    for _ in range(3):
        slope = (weights[0] * slope1 + weights[1] * slope2) / weights.sum()
        fitted, residual = regression(q, [x1, x2, i0, -slope])
        weights = fitted[:2]
    figures["node_x1_weight"], figures["node_x2_weight"] = float(fitted[0]), float(fitted[1])
    figures["node_kohm"] = 1e-3 * float(fitted[2])
    figures["node_tau_ns"] = 1e9 * float(fitted[3] / weights.sum())
    figures["node_fit_mv"] = 1e3 * residual
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["flash", "params"])
    parser.add_argument("--scale", type=float, help="ladder's threshold scale against the prototype (flash)")
    parser.add_argument("--release", type=float, default=10e-9, help="integrator reset release, s")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if args.bench == "flash":
        if args.scale is None:
            parser.error("flash needs --scale")
        figures = flash_figures(folder / "node.txt", folder / "thermometer.txt", args.scale, args.release)
    else:
        figures = params_figures(folder / "loop.txt", args.release)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
