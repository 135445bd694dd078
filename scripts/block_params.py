#!/usr/bin/env python3
"""Block runs at the corner and sample that signoff gives, and the model's parameter file from them."""

import argparse
import contextlib
import fcntl
import hashlib
import io
import math
import os
import re
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_post  # noqa: E402
import measure  # noqa: E402
import trim_bench  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PERIOD = measure.PERIOD
LEVELS = measure.LEVELS
STEPS = 64
# the flash's threshold spacing at the summing node; the search spans +-64 mV about each
NODE_STEP = 48.8e-3
SEARCH_FULL = 64e-3
SEARCH_STEPS = 8
SEARCH_FIRST = 2
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

PARAMETER_NAMES = (
    ["period", "steps", "r1", "c1", "a0_1", "gbw_1", "vlim_1", "r2", "c2", "a0_2", "gbw_2", "vlim_2",
     "ra", "rb", "node_tau"]
    + [f"th_{k}" for k in range(LEVELS)]
    + [f"dac_{k}" for k in range(LEVELS)]
    + [f"dac0_{k}" for k in range(LEVELS)]
    + ["delay", "noise_psd", "seed"]
)


def read_printed(text, names):
    """The values that ngspice printed as `name = value`, the last of each; every name must be there."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\b", text):
        found[name.lower()] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"ngspice printed no {', '.join(missing)}")
    values = {name: found[name] for name in names}
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise RuntimeError(f"ngspice printed no number for {', '.join(bad)}")
    return values


def unit_currents(states):
    """Each unit's current from the eight steering states' differences: state 0 has units 1 to 4
    high, and state k flips unit k, which moves the difference by four unit currents."""
    states = np.asarray(states, dtype=float)
    if states.shape != (LEVELS + 1,) or not np.all(np.isfinite(states)):
        raise ValueError("eight steering states are needed")
    units = np.array([(states[0] - states[k]) / 4 if k <= 4 else (states[k] - states[0]) / 4
                      for k in range(1, LEVELS + 1)])
    average = units.mean()
    if not average > 0 or np.any(units < 0.5 * average) or np.any(units > 1.5 * average):
        raise ValueError("the unit currents are not seven similar positive currents: "
                         + " ".join(f"{unit:.4g}" for unit in units))
    return units


def search_centres(step=NODE_STEP):
    """Ideal thresholds at the summing node, t1 lowest."""
    return step * (np.arange(1, LEVELS + 1) - (LEVELS + 1) / 2)


def thresholds(centres, residuals, full=SEARCH_FULL):
    """Thresholds from the search's centres and its final residuals; a residual at the edge of
    the range means the search ran out of it."""
    centres, residuals = np.asarray(centres, dtype=float), np.asarray(residuals, dtype=float)
    if centres.shape != (LEVELS,) or residuals.shape != (LEVELS,) or not np.all(np.isfinite(residuals)):
        raise ValueError("seven thresholds are needed")
    if np.any(np.abs(residuals) > 0.98 * full):
        raise ValueError(f"a threshold lies outside the search range of +-{1e3 * full:.0f} mV")
    values = centres + residuals
    if np.any(np.diff(values) <= 0):
        raise ValueError("the thresholds do not rise from t1 to t7")
    return values


def limit(early, late, name):
    """An integrator's output limit, from two samples that must agree once it has saturated."""
    if not (math.isfinite(early) and math.isfinite(late)) or abs(late) < 0.1:
        raise ValueError(f"{name} did not reach a limit")
    if abs(late - early) > 0.02 * abs(late):
        raise ValueError(f"{name} still moved by {1e3 * abs(late - early):.1f} mV, so it had not saturated")
    return abs(late)


def loop_delay(path):
    """Mean time from each rise of ck to the midpoint of the DAC current's step that follows it."""
    times, table = measure.read_pairs(path, 3)
    clock, current = table[:, 0], table[:, 2] - table[:, 1]
    edges = loop_post.rising_edges(times, clock)
    edges = edges[(edges > 2 * PERIOD) & (edges + PERIOD < times[-1])]
    # the settled levels before each rise, because the switching spikes overshoot them
    swing = np.ptp(np.interp(edges - 0.2e-9, times, current))
    delays = loop_post.dac_steps(times, current, edges, swing / 4)
    if delays.size < 4:
        raise ValueError(f"only {delays.size} steps of the DAC current to time")
    return float(np.mean(delays)), float(np.ptp(delays))


def noise_density(noise_path, gain_path, band=(1e6, 5e6)):
    """Mean input-referred density over the band, differential V^2/Hz: the output noise over the
    gain from u, where u is twice the source that both runs drive."""
    noise = np.loadtxt(noise_path, ndmin=2)
    gain = np.loadtxt(gain_path, ndmin=2)
    if noise.shape[1] != 2 or gain.shape[1] != 2 or noise.shape[0] != gain.shape[0] or noise.shape[0] < 3:
        raise ValueError("noise and gain runs must give one value at each of the same frequencies")
    if not (np.all(np.isfinite(noise)) and np.all(np.isfinite(gain))):
        raise ValueError("the noise or gain run wrote something that is not a number")
    if not np.allclose(noise[:, 0], gain[:, 0], rtol=1e-6):
        raise ValueError("the noise and gain runs used different frequencies")
    inside = (noise[:, 0] >= band[0] * 0.999) & (noise[:, 0] <= band[1] * 1.001)
    if inside.sum() < 2 or np.any(gain[inside, 1] <= 0) or np.any(noise[inside, 1] <= 0):
        raise ValueError("no usable points in the band")
    return float(np.mean(noise[inside, 1] ** 2 / (gain[inside, 1] / 2) ** 2))


def ota_figures(printed, number):
    """An OTA's loop figures, which must describe a working amplifier: an operating point found
    by the transient fallback could hold it latched."""
    if not (20 <= printed["a0_db"] <= 100 and 20 <= printed["ugb_mhz"] <= 2000 and 0 < printed["pm_deg"] <= 180):
        raise ValueError(f"OTA {number} reads A0 {printed['a0_db']:.3g} dB, UGB {printed['ugb_mhz']:.4g} MHz and "
                         f"PM {printed['pm_deg']:.3g} deg, which is no working integrator")
    return printed


def write_params(path, params, comment):
    """The model's parameter file: one name and value a line, every name present."""
    missing = [name for name in PARAMETER_NAMES if name not in params]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    lines = [f"# {line}" for line in comment]
    for name in PARAMETER_NAMES:
        value = params[name]
        if not math.isfinite(value):
            raise ValueError(f"{name} is not a number")
        lines.append(f"{name} {int(value)}" if name in ("steps", "seed") else f"{name} {value:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """A parameter file back as a dictionary."""
    params = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, value = line.split()
        params[name] = float(value)
    return params


class Runs:
    """Decks run through the corner's header and netlist in one folder, with the CPU time of each."""

    def __init__(self, folder):
        self.folder = folder
        self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.cpu = {}

    def timed(self, name, action, *args):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            return action(*args)
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            self.cpu[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
            print(f"# cpu {name}: {self.cpu[name]:.1f} s", flush=True)

    def deck(self, name, body, title=None, small_signal=False):
        """Runs a deck and returns what ngspice printed. A small-signal deck may take its operating
        point from ngspice's transient fallback, as ota1_loop does, and says so."""
        title = title or f"{name} run"
        text = f"{title}\n{self.header}\n.include {self.netlist}\n{body}"
        try:
            return self.timed(name, trim_bench.run_deck, self.folder, name, text)
        except RuntimeError as error:
            if not small_signal or "transient fallback" not in str(error):
                raise
            print(f"# {name} found its operating point by the transient fallback")
            return (self.folder / f"{name}.log").read_text()

    def bench(self, name, code, small_signal=False, **params):
        """A deck of benches/, after its title line, at the trim code and with parameters set."""
        title, body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)
        settings = " ".join(f"{key}={value}" for key, value in {"code": code, **params}.items())
        return self.deck(name, body.replace(".control", f".param {settings}\n.control", 1), title, small_signal)


def threshold_deck(centres, full=SEARCH_FULL, steps=SEARCH_STEPS, first=SEARCH_FIRST):
    """Seven comparators on the ladder, each on a summing node of its own, each searching for its
    threshold by successive approximation as the comparator offset bench does for the middle one."""
    references = [("tm3", "tp3"), ("tm2", "tp2"), ("tm1", "tp1"), ("t0", "t0"),
                  ("tp1", "tm1"), ("tp2", "tm2"), ("tp3", "tm3")]
    prime = -(full + 16e-3)
    lines = [
        f".param period=6.25n first={first} steps={steps} full={full} prime={prime}",
        "",
        "* supplies and reference through their source resistance",
        "vsa vdda_s 0 {vdd}", "rsa vdda_s vdda 0.5", "cda vdda 0 10p",
        "vsd vddd_s 0 {vdd}", "rsd vddd_s vddd 0.5", "cdd vddd 0 10p",
        "vrs vref_s 0 0.6", "rref vref_s vref 50", "cref vref 0 100p",
        "",
        "* clock with 50 ps edges, rises at period/8 + k period, and ten logic flops on ck",
        "vclk clk_s 0 pulse(0 {vdd} {period/8-25p} 50p 50p {period/2-50p} {period})",
        "rclk clk_s clk 50", "cclk clk 0 50f", "vpd pd 0 0",
        "xclock vddd 0 clk pd 0 ck ckb clkgen", "cck ck 0 30f",
        "",
        "* bias with both DACs on, and the ladder",
        "vbias bias_en 0 {vdd}", "vfast fast_charge 0 0", "vdac dac_en 0 {vdd}",
        "xbias vdda 0 vref bias_en fast_charge dac_en ib1 ib2 dbp dbpc dbnc dbn replica replica bias",
        "xladder vdda 0 vref dbp dbn tp3 tp2 tp1 t0 tm1 tm2 tm3 ladder",
        "",
        "* Each comparator sits on a seventh of the summing node: seven times Ra and Rb, and a seventh",
        "* of its wire and dac0 capacitance. Its kickback then moves its node as the seven comparators'",
        "* move the real one, which sets the common mode of the input pair against the reference pair's.",
        "",
        "* Each search primes its node below the range on edges first, first + 2, ..., so that the",
        "* comparator decides low before every trial, and moves d against each trial's decision",
        "* by full/2^j, 1 to 2 ns after the edge.",
        ".func edge(t) {floor((t - period/8)/period)}",
        ".func after(t) {t - period/8 - period*edge(t)}",
        "vcm cm 0 0.6",
    ]
    for k, ((refp, refn), centre) in enumerate(zip(references, centres), start=1):
        lines += [
            "",
            f"* comparator {k}",
            f"cacc{k} acc{k} 0 1p", f"racc{k} acc{k} 0 1e12",
            f"bacc{k} 0 acc{k} i = (edge(time) >= first && edge(time) < first + 2*steps"
            " && edge(time) - first - 2*floor((edge(time) - first)/2) > 0.5 && after(time) > 1n && after(time) < 2n)",
            f"+ ? (v(d{k}) > vdd/2 ? -1 : 1)*1p*full/pow(2, floor((edge(time) - first)/2) + 1)/1n : 0",
            f"bin{k} din{k} 0 v = {centre:.6g} + v(acc{k}) + ((edge(time - 1.5n) + 1 < first"
            " || edge(time - 1.5n) + 1 - first - 2*floor((edge(time - 1.5n) + 1 - first)/2) < 0.5) ? prime : 0)",
            f"edp{k} dp{k} cm din{k} 0 0.5", f"edn{k} dn{k} cm cm dp{k} 1",
            f"rap{k} dp{k} qp{k} 52.7k", f"ran{k} dn{k} qn{k} 52.7k",
            f"rbp{k} dp{k} qp{k} 59.7k", f"rbn{k} dn{k} qn{k} 59.7k",
            f"cqp{k} qp{k} 0 7f", f"cqn{k} qn{k} 0 7f",
            f"xc{k} vdda 0 ck qp{k} qn{k} {refp} {refn} d{k} db{k} comparator",
            f"xs{k} s{k} ckb d{k} vddd 0 sg13g2_nand2_1", f"xr{k} r{k} ckb db{k} vddd 0 sg13g2_nand2_1",
            f"xt{k} t{k} s{k} tb{k} vddd 0 sg13g2_nand2_1", f"xtb{k} tb{k} r{k} t{k} vddd 0 sg13g2_nand2_1",
            f"ct{k} t{k} 0 15f", f"ctb{k} tb{k} 0 15f",
        ]
    end = PERIOD / 8 + PERIOD * (first + 2 * steps - 1) + 2.5e-9
    lines += [
        "",
        ".save " + " ".join(f"v(acc{k})" for k in range(1, LEVELS + 1)),
        ".tran 0.05n {period*(first+2*steps+1)}",
        "",
        ".control",
        "run",
    ]
    lines += [f"meas tran residual{k} find v(acc{k}) at={end:.6g}" for k in range(1, LEVELS + 1)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sumnet_deck():
    return "\n".join([
        "* every input 0.1 V from the node, which is held at 0.6 V",
        "vx1p x1p 0 0.7", "vx1n x1n 0 0.5", "vx2p x2p 0 0.5", "vx2n x2n 0 0.7",
        "vqp qp 0 0.6", "vqn qn 0 0.6",
        "xsum x1p x1n x2p x2n qp qn 0 sumnet",
        ".control", "op",
        "let ra_ohm = (0.1/(-i(vx1p)) + 0.1/i(vx1n))/2",
        "let rb_ohm = (0.1/i(vx2p) + 0.1/(-i(vx2n)))/2",
        "print ra_ohm rb_ohm", ".endc", ".end", ""])


def measure_blocks(runs, seed):
    folder = runs.folder
    figures = {}

    # trim search at 27 C, time constants at the corner's temperature
    searched = {}

    def search_tau(code):
        searched[code] = runs.timed(f"search{code}", trim_bench.simulate, folder, f"search{code}", code,
                                    trim_bench.SEARCH_TEMP)
        return searched[code][0]

    code, _ = measure.search_trim(search_tau, trim_bench.TAU1)
    temp = float(os.environ["SIGNOFF_TEMP"])
    if temp == trim_bench.SEARCH_TEMP:
        taus = searched[code]
    else:
        taus = runs.timed("corner", trim_bench.simulate, folder, "corner", code, temp)
    figures["trim_code"] = code
    tau1, tau2 = taus[0], taus[2]

    # input resistors and output limits
    printed = read_printed(runs.bench("model_integ", code),
                           ["r1_ohm", "r2_ohm", "x1_early", "x1_end", "x2_early", "x2_end"])
    r1, r2 = printed["r1_ohm"], printed["r2_ohm"]
    vlim1 = limit(printed["x1_early"], printed["x1_end"], "x1")
    vlim2 = limit(printed["x2_early"], printed["x2_end"], "x2")

    # summing resistors
    printed = read_printed(runs.deck("model_sumnet", sumnet_deck()), ["ra_ohm", "rb_ohm"])
    ra, rb = printed["ra_ohm"], printed["rb_ohm"]

    # OTAs with their next stages
    ota = {}
    for n in (1, 2):
        printed = read_printed(runs.bench(f"model_ota{n}", code, small_signal=True), ["ugb_mhz", "pm_deg", "a0_db"])
        ota[n] = ota_figures(printed, n)
        figures[f"pm{n}_deg"] = printed["pm_deg"]

    # DAC and dac0 units
    printed = read_printed(runs.bench("model_dac", code),
                           [f"d{k}" for k in range(LEVELS + 1)] + [f"e{k}" for k in range(LEVELS + 1)])
    dac = unit_currents([printed[f"d{k}"] for k in range(LEVELS + 1)])
    dac0 = unit_currents([printed[f"e{k}"] for k in range(LEVELS + 1)])

    # thresholds
    centres = search_centres()
    printed = read_printed(runs.deck("model_flash", threshold_deck(centres), "model_flash: thresholds of the seven "
                                     "comparators at the summing node, by successive approximation"),
                           [f"residual{k}" for k in range(1, LEVELS + 1)])
    levels = thresholds(centres, [printed[f"residual{k}"] for k in range(1, LEVELS + 1)])

    # loop delay and the node's pole, about the middle comparator's own threshold
    printed = read_printed(runs.bench("model_delay", code, centre=f"{levels[3]:.6g}"), ["node_tau_ns"])
    node_tau = 1e-9 * printed["node_tau_ns"]
    delay, delay_spread = loop_delay(folder / "delay.txt")
    figures["delay_spread_ns"] = 1e9 * delay_spread

    # noise of integ1, its resistors and the DAC
    runs.bench("model_noise", code)
    noise = noise_density(folder / "onoise.txt", folder / "gain.txt")

    # The loop gain's unity crossing stands for each OTA's gain-bandwidth, because the model has no
    # virtual-ground capacitance to divide it by.
    params = {
        "period": PERIOD, "steps": STEPS,
        "r1": r1, "c1": tau1 / r1, "a0_1": 10 ** (ota[1]["a0_db"] / 20), "gbw_1": 1e6 * ota[1]["ugb_mhz"],
        "vlim_1": vlim1,
        "r2": r2, "c2": tau2 / r2, "a0_2": 10 ** (ota[2]["a0_db"] / 20), "gbw_2": 1e6 * ota[2]["ugb_mhz"],
        "vlim_2": vlim2,
        "ra": ra, "rb": rb, "node_tau": node_tau,
        "delay": delay, "noise_psd": noise, "seed": seed,
    }
    for k in range(LEVELS):
        params[f"th_{k}"] = levels[k]
        params[f"dac_{k}"] = dac[k]
        params[f"dac0_{k}"] = dac0[k]
    figures["tau1_ns"], figures["tau2_ns"] = 1e9 * tau1, 1e9 * tau2
    return params, figures


def print_figures(params, figures):
    """Every measured parameter as a figure line in everyday units."""
    lines = {
        "trim_code": figures["trim_code"],
        "tau1_ns": figures["tau1_ns"], "tau2_ns": figures["tau2_ns"],
        "r1_kohm": 1e-3 * params["r1"], "c1_ff": 1e15 * params["c1"],
        "r2_kohm": 1e-3 * params["r2"], "c2_ff": 1e15 * params["c2"],
        "a0_1_db": 20 * math.log10(params["a0_1"]), "ugb1_mhz": 1e-6 * params["gbw_1"], "pm1_deg": figures["pm1_deg"],
        "a0_2_db": 20 * math.log10(params["a0_2"]), "ugb2_mhz": 1e-6 * params["gbw_2"], "pm2_deg": figures["pm2_deg"],
        "vlim1_v": params["vlim_1"], "vlim2_v": params["vlim_2"],
        "ra_kohm": 1e-3 * params["ra"], "rb_kohm": 1e-3 * params["rb"], "node_tau_ns": 1e9 * params["node_tau"],
        "delay_ns": 1e9 * params["delay"], "delay_spread_ns": figures["delay_spread_ns"],
    }
    for k in range(LEVELS):
        lines[f"th{k + 1}_mv"] = 1e3 * params[f"th_{k}"]
    for k in range(LEVELS):
        lines[f"dac{k + 1}_ua"] = 1e6 * params[f"dac_{k}"]
    for k in range(LEVELS):
        lines[f"dac0_{k + 1}_ua"] = 1e6 * params[f"dac0_{k}"]
    lines["noise_psd_v2hz"] = params["noise_psd"]
    for name, value in lines.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    print("# noise_psd is an estimate: white, from .noise of integ1 with its input resistors and the DAC "
          "at one static code, averaged over 1 to 5 MHz")


def block_key(header, netlist, seed):
    """What the block runs depend on: the header and netlist without comments, the seed, and the
    project's decks and scripts. The dc bench's input level reaches no block deck, so it is left out."""
    lines = [line for line in f"{header}\n{netlist}".splitlines()
             if line.strip() and not line.startswith("*") and not line.startswith(".param dcin=")]
    digest = hashlib.sha256("\n".join(lines).encode())
    digest.update(f"seed {seed}".encode())
    for path in sorted([*(ROOT / "benches").glob("*.sp"), *(ROOT / "benches").glob("*.inc"),
                        *(ROOT / "scripts").glob("*.py")]):
        digest.update(path.read_bytes())
    return digest.hexdigest()[:20]


def run(out, seed=1):
    """Runs the blocks, writes the parameter file and prints the figures; returns the parameters.
    Benches at one corner and sample share their block runs. The first takes a lock and runs them,
    and the others wait for its parameter file."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    runs = Runs(folder)
    key = block_key(runs.header, Path(runs.netlist).read_text(), seed)
    store = ROOT / "build" / "block_runs" / key
    store.mkdir(parents=True, exist_ok=True)
    with open(store / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (store / "params.txt").is_file() and (store / "printed.txt").is_file():
            shutil.copyfile(store / "params.txt", out)
            print(f"# block runs shared with {(store / 'folder.txt').read_text().strip()}")
            print((store / "printed.txt").read_text(), end="")
            return read_params(out)

        params, figures = measure_blocks(runs, seed)
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        sample = os.environ.get("SIGNOFF_SEED") or "none (nominal devices)"
        write_params(out, params, [
            f"generated by scripts/block_params.py from block runs at corner {corner}, mismatch seed {sample}",
            f"trim code {figures['trim_code']} from the search at 27 C"])
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            print_figures(params, figures)
            print(f"# cpu blocks: {sum(runs.cpu.values()):.1f} s in {len(runs.cpu)} runs")
        print(printed.getvalue(), end="")
        shutil.copyfile(out, store / "params.txt")
        (store / "folder.txt").write_text(f"{folder.resolve()}\n")
        (store / "printed.txt").write_text(printed.getvalue())
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="params.txt", help="parameter file to write")
    parser.add_argument("--seed", type=int, default=1, help="the model's noise seed")
    args = parser.parse_args(argv)
    run(args.out, args.seed)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"block_params: {error}", file=sys.stderr)
        sys.exit(1)
