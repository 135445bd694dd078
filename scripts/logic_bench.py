#!/usr/bin/env python3
"""Sequencer bench around the model and the reset test of oriel_ctrl, in Icarus, from the sources."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
PARAMS = ROOT / "model/params_typ.txt"


class BenchError(Exception):
    pass


def count_figure(text, name):
    """The whole number printed once as 'name = N'."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"{name}: '{values[0]}' is not a count")
    return int(values[0])


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise BenchError(f"{command[0]} exited with {result.returncode} (see {log})")
    return result.stdout


def simulate(name, sources, work, defines=(), plusargs=()):
    """Compile with Icarus and run; the simulator's output."""
    binary = work / f"{name}.vvp"
    compile_command = ["iverilog", "-g2012", "-gno-specify", *[f"-D{d}" for d in defines],
                       "-o", str(binary), *map(str, sources)]
    run(compile_command, work / f"{name}_compile.log")
    return run(["vvp", "-n", str(binary), *plusargs], work / f"{name}.log")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic_bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        for path in (ROOT / "model/oriel_model.sv", PARAMS):
            if not path.is_file():
                raise BenchError(f"no {path.relative_to(ROOT)}")

        # the kit-cell netlist that the wake deck uses, which make logic builds
        netlist = ROOT / "build/logic/oriel_ctrl.v"
        if not netlist.is_file():
            raise BenchError("no build/logic/oriel_ctrl.v (make logic)")
        if any(netlist.stat().st_mtime < (ROOT / source).stat().st_mtime
               for source in ("rtl/oriel_ctrl.sv", "scripts/synth_ctrl.tcl")):
            raise BenchError("build/logic/oriel_ctrl.v is older than the RTL (make logic)")

        sequence = simulate("logic_tb", [ROOT / "model/oriel_model.sv", ROOT / "rtl/oriel_ctrl.sv",
                                         ROOT / "benches/logic_tb.sv"],
                            work, plusargs=[f"+params={PARAMS}"])
        failures = count_figure(sequence, "failures")

        reset_rtl = simulate("reset_rtl", [ROOT / "rtl/oriel_ctrl.sv", ROOT / "benches/reset_tb.sv"], work)
        reset_gates = simulate("reset_gates", [KIT_VERILOG / "sg13g2_udp.v", KIT_VERILOG / "sg13g2_stdcell.v",
                                               netlist, ROOT / "benches/reset_tb.sv"],
                               work, defines=["GATES"])
        unknowns = count_figure(reset_rtl, "unknowns") + count_figure(reset_gates, "unknowns")
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for line in (sequence + reset_rtl).splitlines():
        if line.startswith(("FAIL", "failed check", "UNKNOWN", "random power-up", "pd low at power-up")):
            print(line)
    for line in reset_gates.splitlines():
        if line.startswith("UNKNOWN"):
            print(f"gates: {line}")
    print(f"failures = {failures}")
    print(f"unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
