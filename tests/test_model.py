import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import model_run  # noqa: E402

IDEAL = ROOT / "tests" / "cases" / "model_ideal.txt"
TYPICAL = ROOT / "model" / "params_typ.txt"
FULL_SCALE = 0.8


def prototype(inputs):
    """Discrete-time loop with NTF (1 - z^-1)^2 and the eight-level quantizer, in units of full scale."""
    last_error = older_error = 0.0
    codes = []
    for u in inputs:
        w = u - 2 * last_error + older_error
        k = int(np.clip(np.floor(w * 3.5 + 4), 0, 7))
        codes.append(k)
        last_error, older_error = (2 * k - 7) / 7 - w, last_error
    return codes


def power_mean_db(values):
    return 10 * math.log10(np.mean([10 ** (value / 10) for value in values]))


def edited(tmp_path, source, changes, drop=()):
    lines = []
    for line in source.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in drop:
            continue
        if fields and fields[0] in changes:
            line = f"{fields[0]} {changes[fields[0]]}"
        lines.append(line)
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def sine_sndr(params, tmp_path, codes=4096, phase=0.0):
    signal_bin = measure.sine_bin(codes)
    found, _ = model_run.simulate(params, codes, tmp_path / "codes.txt", amplitude_dbfs=-6,
                                  signal_bin=signal_bin, phase=phase)
    return measure.sndr_db(found, codes, signal_bin)


def test_ideal_model_matches_the_prototype(tmp_path):
    # one 4096-code record spreads by about 4 dB over the input phase, so both are averaged over eight
    codes, signal_bin, amplitude = 4096, measure.sine_bin(4096), 10 ** (-6 / 20)
    phases = 0.1 + np.arange(8) * 2 * np.pi / 8
    model = [sine_sndr(IDEAL, tmp_path, codes, phase) for phase in phases]
    count = np.arange(32 + codes) - 32
    reference = [measure.sndr_db(prototype(amplitude * np.sin(2 * np.pi * signal_bin * count / codes + phase))[32:],
                                 codes, signal_bin) for phase in phases]
    assert 57 < power_mean_db(reference) < 63
    assert power_mean_db(model) == pytest.approx(power_mean_db(reference), abs=1.0)


@pytest.mark.parametrize("params", [IDEAL, TYPICAL])
def test_dc_mirrors_about_mid_scale(params, tmp_path):
    errors = []
    for dc in (0.5, -0.5):
        codes, _ = model_run.simulate(params, 4096, tmp_path / "codes.txt", dc=dc)
        errors.append(measure.dc_error_pct(codes, dc))
        assert np.mean(codes) == pytest.approx(3.5 + 3.5 * dc, abs=0.007)
    assert all(abs(error) < 0.2 for error in errors)


def test_a_doubled_dac_unit_costs_several_db(tmp_path):
    clean = sine_sndr(TYPICAL, tmp_path)
    doubled = sine_sndr(edited(tmp_path, TYPICAL, {"dac_4": 2 * 5.7143e-6}), tmp_path)
    assert clean > 55
    assert clean - doubled > 6


def test_noise_lowers_sndr_by_its_budget(tmp_path):
    quiet = sine_sndr(edited(tmp_path, TYPICAL, {"noise_psd": 0}), tmp_path, 16384)
    loud = sine_sndr(edited(tmp_path, TYPICAL, {"noise_psd": 8.6e-8 / 5e6}), tmp_path, 16384)
    # noise equal to the quantization budget halves the SNDR's ratio
    assert quiet - loud == pytest.approx(3.0, abs=1.2)


@pytest.mark.parametrize("drop, changes", [(("delay",), {}), ((), {"th_3": "0.0.1"}), ((), {"steps": "64.5"}),
                                           ((), {"delay": "7e-9"})])
def test_a_missing_or_garbled_parameter_fails(tmp_path, drop, changes):
    params = edited(tmp_path, TYPICAL, changes, drop)
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_run.py"), "--params", str(params),
                             "--codes", "64", "--dc", "0", "--out", str(tmp_path / "codes.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "dc_err_pct" not in result.stdout


def test_an_unknown_name_fails(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text(TYPICAL.read_text() + "gain_1 3\n")
    with pytest.raises(RuntimeError):
        model_run.simulate(params, 64, tmp_path / "codes.txt", dc=0.0)


def test_runner_reads_exactly_the_codes_asked_for(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("3\n4\n")
    assert model_run.read_codes(path, 2).tolist() == [3, 4]
    with pytest.raises(ValueError):
        model_run.read_codes(path, 3)
    path.write_text("3\n9\n")
    with pytest.raises(ValueError):
        model_run.read_codes(path, 2)
    path.write_text("3\nx\n")
    with pytest.raises(ValueError):
        model_run.read_codes(path, 2)


def test_tmode_freezes_the_bits_and_holds_integ2(tmp_path):
    bench = tmp_path / "tmode_tb.sv"
    bench.write_text(f"""`timescale 1ns/1ps
module tmode_tb;
  logic clk = 0, tmode = 0, rst1 = 1, rst2 = 1, dac_en = 1;
  real u = 0.1;
  logic [6:0] therm, held;
  real x1, x2, start;
  int failures = 0;
  oriel_model loop (.*);
  initial begin
    wait (loop.ready);
    forever #3.125 clk = ~clk;
  end
  initial begin
    wait (loop.ready);
    repeat (4) @(posedge clk);
    rst1 = 0;
    rst2 = 0;
    repeat (40) @(posedge clk);
    tmode = 1;
    rst1 = 1;
    held = therm;
    repeat (4) @(posedge clk);
    rst1 = 0;
    start = x1;
    repeat (8) begin
      @(posedge clk);
      if (therm !== held || x2 != 0.0) failures++;
    end
    // 8 clocks of 0.1 V into 10 kohm and 666 fF ramp x1 by about 0.75 V, less the OTA's finite gain
    if (!(x1 - start > 0.6 && x1 - start < 0.8)) failures++;
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
""")
    program = tmp_path / "tmode.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "model" / "oriel_model.sv"), str(bench)],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(program), f"+params={TYPICAL}"], capture_output=True, text=True)
    assert result.returncode == 0
    assert "failures = 0" in result.stdout


def quantized_sine(amplitude, signal_bin, count, noise, seed):
    rng = np.random.default_rng(seed)
    return amplitude * np.sin(2 * np.pi * signal_bin * np.arange(count) / count + 0.3) + noise * rng.standard_normal(count)


def test_sndr_of_any_record_against_white_noise():
    count, amplitude, sigma = 16384, 0.5, 0.002
    signal_bin = measure.sine_bin(count)
    noise_bins = (signal_bin - 2 - 2 + 1) + (count // 32 - signal_bin - 2 + 1)
    expected = 10 * math.log10((amplitude**2 / 2) / (sigma**2 * noise_bins / (count / 2)))
    ratios = [10 ** (measure.spectrum_sndr_db(quantized_sine(amplitude, signal_bin, count, sigma, seed), count,
                                              *measure.tone_bins(count, signal_bin)) / 10) for seed in range(1, 9)]
    assert 10 * math.log10(np.mean(ratios)) == pytest.approx(expected, abs=0.3)
    doubled = measure.spectrum_sndr_db(quantized_sine(amplitude, signal_bin, count, 2 * sigma, 1), count,
                                       *measure.tone_bins(count, signal_bin))
    assert 10 * math.log10(ratios[0]) - doubled == pytest.approx(6.0, abs=0.5)


def test_sine_bins_follow_the_sine_bench():
    assert measure.sine_bin(1024) == 7
    assert measure.tone_bins(1024, 7) == (measure.SIGNAL_BINS, measure.NOISE_BINS)
    assert measure.sine_bin(16384) == 113
    assert measure.tone_bins(16384, 113) == ((112, 114), ((2, 111), (115, 512)))


def test_sndr_refuses_a_tone_outside_the_band_or_a_short_record():
    values = quantized_sine(0.5, 113, 16384, 0.001, 1)
    with pytest.raises(ValueError):
        measure.tone_bins(16384, 600)
    with pytest.raises(ValueError):
        measure.sndr_db(np.zeros(1000, dtype=int), 4096)
    with pytest.raises(ValueError):
        measure.spectrum_sndr_db(np.where(np.arange(16384) == 5, np.nan, values), 16384, *measure.tone_bins(16384, 113))
