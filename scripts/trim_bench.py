#!/usr/bin/env python3
"""Trim searches at 27 C on integ1's schematic and on its extraction, then both time constants at the
corner's temperature: on the schematic at each search's code, and on the extraction at its own."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "build" / "xschem" / "integ1.spice"
TAU1, TAU2 = 6.25e-9, 12.5e-9
RELEASE = 5e-9
WINDOW = (RELEASE + 2e-9, RELEASE + 18e-9)
SEARCH_TEMP = 27
FAILURE = re.compile(r"(?im)^\s*(error\b|.*\berror:|.*timestep too small|.*simulation\(s\) aborted)")
# an operating point found only by ngspice's transient fallback may hold an integrator latched
FALLBACK = re.compile(r"(?m)^Note: Transient op started")


def check_log(text, name):
    """Raises unless ngspice ran the deck cleanly and found its operating point by itself."""
    if FAILURE.search(text):
        raise RuntimeError(f"ngspice failed; see {name}.log")
    if FALLBACK.search(text):
        raise RuntimeError(f"the operating point was found only by the transient fallback; see {name}.log")


def run_deck(folder, name, text):
    """Writes and runs one deck in the folder, keeps its log and returns what ngspice printed."""
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice stopped on {name}.sp; see {name}.log")
    check_log(done.stdout + done.stderr, name)
    return done.stdout


def read_include_code(text):
    """The code and passive ratio that the include-code deck printed."""
    found = dict(re.findall(r"(?m)^v\((pick|ratio)\)\s*=\s*(\S+)", text))
    if set(found) != {"pick", "ratio"}:
        raise RuntimeError("the include-code deck printed no code or ratio")
    pick = float(found["pick"])
    if pick != round(pick) or not 0 <= pick <= 15:
        raise RuntimeError(f"the include gave code {pick}, not a whole number from 0 to 15")
    return int(pick), float(found["ratio"])


def schematic_subckt(netlist, cell):
    """A cell's xschem netlist as a subcircuit: its commented .subckt line made live, without .end."""
    lines = netlist.splitlines()
    heads = [line for line in lines if line.split()[:2] == ["**.subckt", cell]]
    if len(heads) != 1 or "**.ends" not in lines:
        raise RuntimeError(f"the xschem netlist of {cell} has no .subckt and .ends lines")
    devices = [line for line in lines if line.strip() and not line.startswith("*") and line.strip() != ".end"]
    if not devices or any(line.startswith(".") for line in devices):
        raise RuntimeError(f"the xschem netlist of {cell} holds no devices or other dot lines")
    return "\n".join([heads[0][2:], *devices, f".ends {cell}"]) + "\n"


def replace_subckt(cells, cell, subckt):
    """The cells file with one cell's subcircuit replaced by another of the same ports."""
    pattern = re.compile(rf"(?ms)^\.subckt {cell}\s.*?^\.ends\b[^\n]*\n?")
    found = pattern.findall(cells)
    if len(found) != 1:
        raise RuntimeError(f"the bench's cells hold {len(found)} subcircuits {cell}, not one")
    if found[0].split("\n", 1)[0].split() != subckt.split("\n", 1)[0].split():
        raise RuntimeError(f"the schematic of {cell} has other ports than its extraction")
    return pattern.sub(lambda _: subckt, cells)


def schematic_cells(folder):
    """The bench's cells with integ1's schematic in place of its extraction."""
    if not SCHEMATIC.exists():
        raise RuntimeError(f"no schematic netlist {SCHEMATIC.relative_to(ROOT)}; run make netlists")
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    path = folder / "cells_schematic.spice"
    path.write_text(replace_subckt(cells, "integ1", schematic_subckt(SCHEMATIC.read_text(), "integ1")))
    return path


def simulate(folder, name, code, temp, netlist=None):
    """One ramp run; returns each integrator's RC (from the capacitor's ramp against the resistor's
    voltage) and its effective time constant (from the output's ramp against the input), in seconds."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    header = re.sub(r"(?m)^\.temp\s+\S+", f".temp {temp}", header)
    body = (ROOT / "benches" / "trim.sp").read_text().split("\n", 1)[1]
    body = body.replace(".control", f".param code={code}\n.control", 1).replace("wrdata ramp.txt", f"wrdata {name}.txt")
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    run_deck(folder, name, f"trim run {name}\n{header}\n.include {netlist}\n{body}")
    table = np.loadtxt(folder / f"{name}.txt", ndmin=2)
    if table.shape[1] != 20:
        raise RuntimeError(f"{name}.txt: expected 10 pairs of columns")
    times = table[:, 0]
    o1p, o1n, g1p, g1n, o2p, o2n, g2p, g2n, inp, inn = (table[:, 2 * column + 1] for column in range(10))
    inside = (times >= WINDOW[0]) & (times <= WINDOW[1])

    def taus(outp, outn, groundp, groundn):
        across_r = float(np.mean(((inp - groundp) - (inn - groundn))[inside]))
        across_c = (outp - groundp) - (outn - groundn)
        rc = measure.tau_from_ramp(times, across_c, across_r, *WINDOW)
        effective = measure.tau_from_ramp(times, outp - outn, float(np.mean((inp - inn)[inside])), *WINDOW)
        return rc, effective

    return taus(o1p, o1n, g1p, g1n) + taus(o2p, o2n, g2p, g2n)


def include_code(folder):
    """The code that the loop and macro benches take from this corner's rppd and cmim."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    printed = run_deck(folder, "include_code", f"trim code from the corner's passives\n{header}\n"
                       f".include {ROOT / 'benches' / 'trim_code.inc'}\n"
                       "vpick pick 0 {code}\nvratio ratio 0 {trim_ratio}\nrpick pick 0 1k\nrratio ratio 0 1k\n"
                       ".control\nop\nprint v(pick) v(ratio)\n.endc\n.end\n")
    return read_include_code(printed)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlists = {"extracted": None, "schematic": schematic_cells(folder)}
    # (netlist, code, temp): rc1, ramp1, rc2, ramp2
    runs = {}

    def run(netlist, code, temp):
        if (netlist, code, temp) not in runs:
            name = f"{netlist}{code}" + ("" if temp == SEARCH_TEMP else f"_{temp:g}C")
            runs[netlist, code, temp] = simulate(folder, name, code, temp, netlists[netlist])
        return runs[netlist, code, temp]

    searches = {netlist: measure.search_trim(lambda code: run(netlist, code, SEARCH_TEMP)[0], TAU1)
                for netlist in netlists}
    code, schematic_code = searches["extracted"][0], searches["schematic"][0]
    if "--full-scan" in sys.argv[1:]:
        scan = {other: run("extracted", other, SEARCH_TEMP)[0] for other in range(16)}
        print("full scan at 27 C: " + " ".join(f"{key}:{value * 1e9:.3f}ns" for key, value in scan.items()))
        print(f"full_scan_code = {measure.pick_trim(scan, TAU1)}")
    temp = float(os.environ["SIGNOFF_TEMP"])
    tau1, ramp1, tau2, ramp2 = run("schematic", schematic_code, temp)
    production = run("schematic", code, temp)
    extracted = run("extracted", code, temp)
    include, ratio = include_code(folder)
    for netlist, (_, search) in searches.items():
        print(f"{netlist} search at 27 C: " + " ".join(f"{key}:{value * 1e9:.3f}ns" for key, value in sorted(search.items())))
    print(f"trim_code = {code}")
    print(f"schematic_code = {schematic_code}")
    print(f"include_code = {include}")
    print(f"code_diff = {include - code}")
    print(f"passive_ratio = {ratio:.4f}")
    print(f"tau1_ns = {tau1 * 1e9:.4f}")
    print(f"tau2_ns = {tau2 * 1e9:.4f}")
    print(f"ramp1_ns = {ramp1 * 1e9:.4f}")
    print(f"ramp2_ns = {ramp2 * 1e9:.4f}")
    print(f"tau1_err_pct = {100 * (tau1 / TAU1 - 1):.3f}")
    print(f"tau2_err_pct = {100 * (tau2 / TAU2 - 1):.3f}")
    print(f"tau1_production_err_pct = {100 * (production[0] / TAU1 - 1):.3f}")
    print(f"tau2_production_err_pct = {100 * (production[2] / TAU2 - 1):.3f}")
    print(f"tau1_ext_err_pct = {100 * (extracted[0] / TAU1 - 1):.3f}")
    print(f"tau2_ext_err_pct = {100 * (extracted[2] / TAU2 - 1):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
