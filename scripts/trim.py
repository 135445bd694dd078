#!/usr/bin/env python3
"""Production trim measurement: the first integrator's ramp on the test bus of the whole macro in tmode
at 27 C, sampled in a window counted in clock cycles from the integrator's reset release, and the code
that it picks. The picked code is then checked at the corner's temperature with the trim bench's runs."""

import argparse
import concurrent.futures
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim_bench  # noqa: E402
from loop_post import rising_edges  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PERIOD = 6.25e-9
START_CODE = 7
VIN = 0.06
RELEASE_EDGE = 98
WINDOW_EDGES = (3, 6)
# bank law of both integrators: C = C_nom (0.80 + 0.03 code)
BANK_BASE, BANK_STEP = 0.80, 0.03
# bus time constant over RC at the start code, typ at 27 C (trim_procedure run, see the datasheet)
RAMP_RATIO = 1.053


def window_tau(times, bus, clock, reset, pd_fall, vin, period=PERIOD, release_edge=RELEASE_EDGE,
               window=WINDOW_EDGES):
    """The time constant from the bus voltage sampled mid-cycle after the rising edges window[0] to
    window[1] counted from the reset release, which is the release_edge-th rising edge after pd falls.
    Also checks that the reset did fall in the cycle after that edge."""
    times, bus, clock, reset = (np.asarray(column, dtype=float) for column in (times, bus, clock, reset))
    if not (times.size == bus.size == clock.size == reset.size) or not np.all(np.isfinite(bus)):
        raise ValueError("bus samples are missing or garbled")
    edges = rising_edges(times, clock)
    edges = edges[edges > pd_fall]
    if edges.size < release_edge + window[1]:
        raise ValueError(f"the run ends after {edges.size} rising edges, before the window closes")
    release = edges[release_edge - 1]
    fallen = times[reset < reset.max() / 2]
    fallen = fallen[fallen > pd_fall]
    if fallen.size == 0 or not release < fallen[0] < release + period:
        raise ValueError("the integrator reset did not fall in the cycle after the counted edge")
    instants = edges[release_edge - 1 + np.arange(window[0], window[1] + 1)] + period / 2
    samples = np.interp(instants, times, bus)
    slope = np.polyfit(instants, samples, 1)[0]
    tau = vin / slope
    if not tau > 0:
        raise ValueError("the bus ramps against the input")
    return tau, instants, samples


def pick_code(tau, nominal=PERIOD, start_code=START_CODE, ratio=RAMP_RATIO):
    """The code that brings RC, the bus time constant measured at start_code over the ramp ratio,
    nearest the nominal by the bank law."""
    if not tau > 0 or not nominal > 0:
        raise ValueError("no time constant to trim")
    exact = (nominal * ratio / tau * (BANK_BASE + BANK_STEP * start_code) - BANK_BASE) / BANK_STEP
    return int(min(15, max(0, np.floor(exact + 0.5)))), exact


def bus_deck(vin):
    """The macro deck in tmode at 27 C at the start code with the given input."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    header = re.sub(r"(?m)^\.temp\s+\S+", f".temp {trim_bench.SEARCH_TEMP}", header)
    body = (ROOT / "benches" / "trim_macro.sp").read_text().split("\n", 1)[1]
    body = body.replace("../", f"{ROOT}/").replace(".include macro_rig.inc", f".include {ROOT}/benches/macro_rig.inc")
    body = body.replace(".control", f".param vin={vin}\n.control", 1)
    return f"trim procedure at 27 C\n{header}\n.include {os.environ['SIGNOFF_NETLIST']}\n.include {STDCELLS}\n{body}"


def read_bus(path, vin):
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 8:
        raise RuntimeError(f"{path.name}: expected 4 pairs of columns")
    times = table[:, 0]
    atp, atn, clock, reset = (table[:, 2 * column + 1] for column in range(4))
    pd_fall = PERIOD / 8 + 4 * PERIOD + PERIOD / 4
    return window_tau(times, atp - atn, clock, reset, pd_fall, vin)


def measure_bus(folder):
    """Runs the macro with both input polarities at once and returns the time constant of each."""
    names = {"bus_plus": VIN, "bus_minus": -VIN}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(trim_bench.run_deck, folder, name, bus_deck(vin).replace("wrdata bus.txt", f"wrdata {name}.txt"))
                for name, vin in names.items()]
        for run in runs:
            run.result()
    return [read_bus(folder / f"{name}.txt", vin) for name, vin in names.items()]


def combined_tau(plus, minus):
    """The time constant from both polarities, in which the input offset cancels: 2 vin over the
    difference of the slopes, which is the harmonic mean of the two time constants."""
    if not plus > 0 or not minus > 0:
        raise ValueError("a polarity gave no time constant")
    return 2 / (1 / plus + 1 / minus)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    (plus, instants, samples), (minus, _, _) = measure_bus(folder)
    tau = combined_tau(plus, minus)
    code, exact = pick_code(tau)
    start_rc = trim_bench.simulate(folder, "start", START_CODE, trim_bench.SEARCH_TEMP)[0]
    temp = float(os.environ["SIGNOFF_TEMP"])
    rc1, ramp1, rc2, ramp2 = trim_bench.simulate(folder, "picked", code, temp)
    production, ratio = trim_bench.include_code(folder)
    print("bus samples: " + " ".join(f"{t * 1e9:.3f}ns:{v * 1e3:.2f}mV" for t, v in zip(instants, samples)))
    print(f"bus_tau_plus_ns = {plus * 1e9:.4f}")
    print(f"bus_tau_minus_ns = {minus * 1e9:.4f}")
    print(f"bus_tau_ns = {tau * 1e9:.4f}")
    print(f"bus_ratio = {tau / start_rc:.4f}")
    print(f"exact_code = {exact:.3f}")
    print(f"trim_code = {code}")
    print(f"include_code = {production}")
    print(f"code_diff = {code - production}")
    print(f"passive_ratio = {ratio:.4f}")
    print(f"tau1_err_pct = {100 * (rc1 / trim_bench.TAU1 - 1):.3f}")
    print(f"tau2_err_pct = {100 * (rc2 / trim_bench.TAU2 - 1):.3f}")
    print(f"ramp1_err_pct = {100 * (ramp1 / trim_bench.TAU1 - 1):.3f}")
    print(f"ramp2_err_pct = {100 * (ramp2 / trim_bench.TAU2 - 1):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
