#!/usr/bin/env python3
"""Refit the summing weights and the direct path so that the sampled loop response is h[n] = n + 1.

The measured filter is: each integrator with its effective time constant and a first-order lag
(the OTA's closed-loop bandwidth), the summing node's pole, and the DAC pulse from d to 1 + d
periods after the sampling edge.
"""

import argparse
import json
import sys

import numpy as np

SAMPLES = 12
NODE_OHM = 4e3
FULL_SCALE = 0.8
LEVELS = 7
LADDER_AMPS = 10e-6


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.linalg.norm(matrix, 1)
    squarings = max(0, int(np.ceil(np.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2**squarings
    result, term = np.eye(len(matrix)), np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def basis_responses(period, tau1, tau2, lag1, lag2, node_tau, delay, samples=SAMPLES, sample_delay=0.0):
    """Sampled responses of x1, x2 and the direct path, each through the summing node, to one DAC pulse."""
    small = period * 1e-6
    lag1, lag2, node_tau = max(lag1, small), max(lag2, small), max(node_tau, small)
    # states: x1, lagged x1, x2, lagged x2, then the node's view of lagged x1, lagged x2 and the pulse
    system = np.zeros((7, 7))
    drive = np.zeros(7)
    drive[0], drive[6] = 1 / tau1, 1 / node_tau
    system[1, 0], system[1, 1] = 1 / lag1, -1 / lag1
    system[2, 1] = 1 / tau2
    system[3, 2], system[3, 3] = 1 / lag2, -1 / lag2
    system[4, 1], system[4, 4] = 1 / node_tau, -1 / node_tau
    system[5, 3], system[5, 5] = 1 / node_tau, -1 / node_tau
    system[6, 6] = -1 / node_tau

    def advance(state, duration, pulse):
        if duration <= 0:
            return state
        block = np.zeros((8, 8))
        block[:7, :7], block[:7, 7] = system, drive * pulse
        return (expm(block * duration) @ np.append(state, 1.0))[:7]

    edges = sorted({delay, delay + period})
    times = [n * period + sample_delay for n in range(1, samples + 1)]
    state, now, found = np.zeros(7), 0.0, []
    for time in times:
        for edge in [e for e in edges if now < e < time] + [time]:
            state = advance(state, edge - now, 1.0 if delay <= now < delay + period else 0.0)
            now = edge
        found.append(state[4:7].copy())
    return np.array(found)


def fit(period, tau1, tau2, lag1, lag2, node_tau, delay, sample_delay=0.0):
    """Weights a1, a2 and k0 that best match h[n] = n + 1 for n = 1 to SAMPLES."""
    basis = basis_responses(period, tau1, tau2, lag1, lag2, node_tau, delay, sample_delay=sample_delay)
    target = np.arange(2, SAMPLES + 2, dtype=float)
    weights, *_ = np.linalg.lstsq(basis, target, rcond=None)
    residual = float(np.max(np.abs(basis @ weights - target)))
    return {"a1": weights[0], "a2": weights[1], "k0": weights[2], "residual": residual}


def components(a1, a2, k0, node_ohm=NODE_OHM):
    """Ra, Rb, the threshold scale, the ladder segment and the dac0 unit current that give a1, a2 and
    k0 at a fixed node resistance."""
    threshold_scale = 4 / (a1 + a2)
    return {
        "ra_ohm": 4 * node_ohm / (a1 * threshold_scale),
        "rb_ohm": 4 * node_ohm / (a2 * threshold_scale),
        "threshold_scale": threshold_scale,
        # a step of 2/7 FS on q is two segments at the node, which sees a quarter of q differentially
        "segment_ohm": threshold_scale * FULL_SCALE / (4 * LEVELS * LADDER_AMPS),
        "dac0_unit_a": k0 * threshold_scale * FULL_SCALE / (4 * 2 * LEVELS * node_ohm),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("measured", help="JSON with period, tau1, tau2, lag1, lag2, node_tau, delay (seconds)")
    args = parser.parse_args(argv)
    with open(args.measured) as handle:
        measured = json.load(handle)
    keys = ("period", "tau1", "tau2", "lag1", "lag2", "node_tau", "delay")
    missing = [key for key in keys if not isinstance(measured.get(key), (int, float))]
    if missing:
        print(f"loop_fit: {args.measured} lacks {', '.join(missing)}", file=sys.stderr)
        return 1
    result = fit(*(measured[key] for key in keys), sample_delay=measured.get("sample_delay", 0.0))
    result |= components(result["a1"], result["a2"], result["k0"])
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
