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
import measure  # noqa: E402
import trim_bench  # noqa: E402
import wake_post  # noqa: E402
from loop_post import rising_edges  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PERIOD = 6.25e-9
# the ramp is measured at two codes, whose difference cancels the OTA's own lag
CODES = (3, 12)
VIN = 0.06
TEST_SUPPLY = 1.2
RELEASE_EDGE = 98
WINDOW_EDGES = (3, 6)
CODE_COUNT = 16
# integ1's bank extracted at typical, code by code, because its wiring adds 41 to 54 fF that
# does not follow the code
BANK_TABLE = ROOT / "scripts" / "trim_bank_typ.txt"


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


def read_bank(path=BANK_TABLE):
    """The bank's capacitance at codes 0 to 15 in farads, the mean of both halves."""
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            fields = line.split()
            if len(fields) != 3:
                raise ValueError(f"{path}: expected a code and two capacitances in '{line}'")
            rows.append([float(field) for field in fields])
    table = np.array(rows)
    if table.shape != (CODE_COUNT, 3) or not np.array_equal(table[:, 0], np.arange(CODE_COUNT)):
        raise ValueError(f"{path}: expected codes 0 to {CODE_COUNT - 1} in order")
    bank = table[:, 1:].mean(axis=1) * 1e-15
    if not np.all(np.isfinite(bank)) or not np.all(np.diff(bank) > 0) or not bank[0] > 0:
        raise ValueError(f"{path}: the capacitance does not rise with the code")
    return bank


def resistance(tau_low, tau_high, bank, codes=CODES):
    """The input resistor from the bus time constants at two codes. Each is R C(code) plus a lag of
    the OTA and the bus that does not depend on the code, so their difference is R times the
    difference of the bank's capacitance."""
    low, high = codes
    if not tau_low > 0 or not tau_high > 0 or high <= low:
        raise ValueError("no time constants to trim from")
    value = (tau_high - tau_low) / (bank[high] - bank[low])
    if not value > 0:
        raise ValueError("the time constant does not rise with the code")
    return value


def pick_code(resistor, bank, nominal=PERIOD):
    """The code whose R C lies nearest the nominal, and that R C."""
    if not resistor > 0 or not nominal > 0:
        raise ValueError("no resistance to trim")
    taus = resistor * np.asarray(bank)
    code = int(np.argmin(np.abs(taus - nominal)))
    return code, float(taus[code])


def tester_header(header):
    """The corner's header at 27 C and the tester's supply, whatever the corner's."""
    header = re.sub(r"(?m)^\.temp\s+\S+", f".temp {trim_bench.SEARCH_TEMP}", header)
    return re.sub(r"(?m)^\.param\s+vdd=\S+", f".param vdd={TEST_SUPPLY}", header)


def bus_deck(code, vin):
    """The macro deck in tmode at 27 C and 1.2 V at the given code and input."""
    header = tester_header(Path(os.environ["SIGNOFF_HEADER"]).read_text())
    body = (ROOT / "benches" / "trim_macro.sp").read_text().split("\n", 1)[1]
    body = body.replace("../", f"{ROOT}/").replace(".include macro_rig.inc", f".include {ROOT}/benches/macro_rig.inc")
    body = body.replace(".control", f".param code={code} vin={vin}\n.control", 1)
    return f"trim procedure at 27 C\n{header}\n.include {os.environ['SIGNOFF_NETLIST']}\n.include {STDCELLS}\n{body}"


def read_bus(path, vin):
    times, columns = measure.read_pairs(path, 4)
    atp, atn, clock, reset = columns.T
    return window_tau(times, atp - atn, clock, reset, wake_post.RELEASE, vin)


RUNS = {(code, sign): f"bus{code}_{'plus' if sign > 0 else 'minus'}" for code in CODES for sign in (1, -1)}


def read_records(folder):
    """For each code, the time constant of each polarity with the samples of the positive one."""
    return {code: [read_bus(Path(folder) / f"{RUNS[code, sign]}.txt", sign * VIN) for sign in (1, -1)]
            for code in CODES}


def measure_bus(folder):
    """Runs the macro at both codes with both input polarities at once."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(RUNS)) as pool:
        started = [pool.submit(trim_bench.run_deck, folder, name,
                               bus_deck(code, sign * VIN).replace("wrdata bus.txt", f"wrdata {name}.txt"))
                   for (code, sign), name in RUNS.items()]
        for run in started:
            run.result()
    return read_records(folder)


def combined_tau(plus, minus):
    """The time constant from both polarities, in which the input offset cancels: 2 vin over the
    difference of the slopes, which is the harmonic mean of the two time constants."""
    if not plus > 0 or not minus > 0:
        raise ValueError("a polarity gave no time constant")
    return 2 / (1 / plus + 1 / minus)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", type=Path,
                        help="take the bus records of an earlier run from this folder and only pick the code")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    measured = read_records(args.records) if args.records else measure_bus(folder)
    taus = {code: combined_tau(plus[0], minus[0]) for code, (plus, minus) in measured.items()}
    bank = read_bank()
    resistor = resistance(*(taus[code] for code in CODES), bank)
    code, predicted = pick_code(resistor, bank)
    for low_or_high in CODES:
        _, instants, samples = measured[low_or_high][0]
        print(f"code {low_or_high} bus samples: "
              + " ".join(f"{t * 1e9:.3f}ns:{v * 1e3:.2f}mV" for t, v in zip(instants, samples)))
        print(f"bus_tau{low_or_high}_plus_ns = {measured[low_or_high][0][0] * 1e9:.4f}")
        print(f"bus_tau{low_or_high}_minus_ns = {measured[low_or_high][1][0] * 1e9:.4f}")
        print(f"bus_tau{low_or_high}_ns = {taus[low_or_high] * 1e9:.4f}")
    print(f"resistor_kohm = {resistor * 1e-3:.4f}")
    print(f"bank_rc_ns = {predicted * 1e9:.4f}")
    print(f"trim_code = {code}")
    if args.records:
        return

    temp = float(os.environ["SIGNOFF_TEMP"])
    rc1, ramp1, rc2, ramp2 = trim_bench.simulate(folder, "picked", code, temp)
    production, ratio = trim_bench.include_code(folder)
    for low_or_high in CODES:
        rc_here = trim_bench.simulate(folder, f"code{low_or_high}", low_or_high, trim_bench.SEARCH_TEMP)[0]
        print(f"bus_lag{low_or_high}_ns = {(taus[low_or_high] - rc_here) * 1e9:.4f}")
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
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
