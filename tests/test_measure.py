import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402


def quantized_sine(amplitude, bin_number=7, count=1024, noise=0.0, seed=1):
    phase = 2 * np.pi * bin_number * np.arange(count) / measure.RECORD
    rng = np.random.default_rng(seed)
    return amplitude * np.sin(phase + 0.3) + noise * rng.standard_normal(count)


def test_level_ends_and_middle():
    assert measure.level([0, 7]).tolist() == [-1, 1]
    assert measure.level([4])[0] == pytest.approx(1 / 7)


def test_sndr_of_sine_in_white_noise():
    amplitude, sigma = 0.5, 0.01
    expected = 10 * math.log10((amplitude**2 / 2) / (sigma**2 * 28 / 512))
    ratios = [10 ** (sndr_of_values(quantized_sine(amplitude, noise=sigma, seed=seed)) / 10) for seed in range(1, 17)]
    assert 10 * math.log10(np.mean(ratios)) == pytest.approx(expected, abs=0.5)


def sndr_of_values(values):
    return measure.spectrum_sndr_db(values)


def test_sndr_halves_with_double_noise():
    low = sndr_of_values(quantized_sine(0.5, noise=0.01))
    high = sndr_of_values(quantized_sine(0.5, noise=0.02))
    assert low - high == pytest.approx(6.0, abs=1.0)


def test_sndr_counts_an_in_band_tone_as_distortion():
    clean = quantized_sine(0.5, noise=0.001)
    spur = clean + 0.005 * np.sin(2 * np.pi * 20 * np.arange(1024) / 1024)
    assert sndr_of_values(clean) - sndr_of_values(spur) > 10


def test_sndr_ignores_a_tone_out_of_band():
    clean = quantized_sine(0.5, noise=0.001)
    spur = clean + 0.05 * np.sin(2 * np.pi * 200 * np.arange(1024) / 1024)
    assert sndr_of_values(spur) == pytest.approx(sndr_of_values(clean), abs=0.5)


def test_sndr_uses_the_last_record():
    values = np.concatenate([np.full(32, 3.0), quantized_sine(0.5, noise=0.01)])
    assert sndr_of_values(values) == pytest.approx(sndr_of_values(values[32:]), abs=1e-9)


def test_sndr_of_an_ideal_second_order_loop():
    codes = ideal_loop(quantized_sine(0.5, count=1056))
    assert 55 < measure.sndr_db(codes) < 66


def ideal_loop(inputs):
    """Error-feedback loop with the prototype's NTF (1 - z^-1)^2 and the eight-level quantizer."""
    last_error = older_error = 0.0
    codes = []
    for u in inputs:
        w = u - 2 * last_error + older_error
        k = int(np.clip(np.floor(w * 3.5 + 4), 0, 7))
        codes.append(k)
        last_error, older_error = (2 * k - 7) / 7 - w, last_error
    return codes


def test_harmonics_by_order_and_size():
    phase = 2 * np.pi * 7 * np.arange(1024) / 1024
    values = 0.5 * np.sin(phase + 0.3) + 0.005 * np.sin(3 * phase) + 0.0005 * np.sin(2 * phase + 1)
    assert measure.harmonic_dbc(values, 3) == pytest.approx(-40.0, abs=0.2)
    assert measure.harmonic_dbc(values, 2) == pytest.approx(-60.0, abs=0.2)


def test_harmonics_refuse_short_garbled_or_first_order():
    values = quantized_sine(0.5)
    with pytest.raises(ValueError):
        measure.harmonic_dbc(values[:500], 3)
    with pytest.raises(ValueError):
        measure.harmonic_dbc(np.where(np.arange(1024) == 9, np.nan, values), 3)
    with pytest.raises(ValueError):
        measure.harmonic_dbc(values, 1)


def test_sndr_refuses_short_or_garbled_records():
    with pytest.raises(ValueError):
        measure.sndr_db([3] * 100)
    with pytest.raises(ValueError):
        measure.sndr_db([3.5] * 1024)
    with pytest.raises(ValueError):
        measure.sndr_db([])
    with pytest.raises(ValueError):
        measure.sndr_db([9] * 1024)
    with pytest.raises(ValueError):
        measure.spectrum_sndr_db([float("nan")] * 1024)


def test_dc_error_sign_and_size():
    assert measure.dc_error_pct([5] * 128, 0.5) == pytest.approx(100 * (3 / 7 - 0.5))
    assert measure.dc_error_pct([2] * 128, -0.5) == pytest.approx(100 * (-3 / 7 + 0.5))
    assert measure.dc_error_pct([4, 5] * 64, 0.0) == pytest.approx(100 * 2 / 7)


def test_dc_error_refuses_missing_codes():
    with pytest.raises(ValueError):
        measure.dc_error_pct([], 0.5)
    with pytest.raises(ValueError):
        measure.dc_error_pct([float("nan")] * 4, 0.5)


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([0.2, -0.7]) == -0.7
    assert measure.worst([-0.7, 0.2]) == -0.7
    assert measure.worst([0.3, -0.1]) == 0.3
    assert measure.worst([-0.1, 0.3]) == 0.3
    with pytest.raises(ValueError):
        measure.worst([])


def test_tau_from_a_known_ramp():
    times = np.linspace(0, 100e-9, 101)
    volts = 0.6 - 0.1 * times / 6.25e-9
    assert measure.tau_from_ramp(times, volts, 0.1, 10e-9, 90e-9) == pytest.approx(6.25e-9, rel=1e-6)
    assert measure.tau_from_ramp(times, 0.6 - (volts - 0.6), -0.1, 10e-9, 90e-9) == pytest.approx(6.25e-9, rel=1e-6)


def test_tau_refuses_a_ramp_the_wrong_way_or_missing():
    times = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError):
        measure.tau_from_ramp(times, 0.6 + 0.1 * times / 6.25e-9, 0.1, 10e-9, 90e-9)
    with pytest.raises(ValueError):
        measure.tau_from_ramp(times, np.full(101, np.nan), 0.1, 10e-9, 90e-9)
    with pytest.raises(ValueError):
        measure.tau_from_ramp(times, times, 0.1, 200e-9, 300e-9)


def test_pick_trim_nearest_in_both_orders():
    assert measure.pick_trim({6: 6.0, 7: 6.3, 8: 6.6}, 6.25) == 7
    assert measure.pick_trim({8: 6.6, 7: 6.3, 6: 6.0}, 6.25) == 7
    assert measure.pick_trim({3: 5.0, 4: 7.5}, 6.25) == 3
    assert measure.pick_trim({4: 7.5, 3: 5.0}, 6.25) == 3
    with pytest.raises(ValueError):
        measure.pick_trim({}, 6.25)


def linear_taus(start, step):
    return {code: start + step * code for code in range(16)}


def test_search_trim_matches_the_full_scan():
    for nominal in np.linspace(4.0, 9.0, 101):
        taus = linear_taus(5.0, 0.19)
        calls = []

        def tau_of(code):
            calls.append(code)
            return taus[code]

        code, seen = measure.search_trim(tau_of, nominal)
        assert code == measure.pick_trim(taus, nominal)
        assert len(calls) <= 5 and set(seen) == set(calls)


def test_search_trim_known_codes():
    taus = linear_taus(5.0, 0.19)
    assert measure.search_trim(taus.get, 6.25)[0] == 7
    assert measure.search_trim(taus.get, 5.8)[0] == 4
    assert measure.search_trim(taus.get, 1.0)[0] == 0
    assert measure.search_trim(taus.get, 20.0)[0] == 15


def test_search_trim_refuses_a_falling_or_missing_time_constant():
    falling = linear_taus(8.0, -0.19)
    with pytest.raises(ValueError):
        measure.search_trim(falling.get, 6.25)
    with pytest.raises(ValueError):
        measure.search_trim(lambda code: float("nan"), 6.25)


def test_trim_log_check_refuses_errors_and_the_transient_fallback():
    import trim_bench

    trim_bench.check_log("Note: Starting source stepping\nNote: Source stepping completed\n", "search7")
    with pytest.raises(RuntimeError):
        trim_bench.check_log("Note: Transient op started\nNote: Transient op finished successfully\n", "search7")
    with pytest.raises(RuntimeError):
        trim_bench.check_log("Error: measure failed\n", "search7")
    with pytest.raises(RuntimeError):
        trim_bench.check_log("doAnalyses: TRAN:  Timestep too small\n", "search7")


def test_include_code_is_read_whole():
    import trim_bench

    assert trim_bench.read_include_code("v(pick) = 1.400000e+01\nv(ratio) = 8.100000e-01\n") == (14, 0.81)
    with pytest.raises(RuntimeError):
        trim_bench.read_include_code("v(ratio) = 1.0\n")
    with pytest.raises(RuntimeError):
        trim_bench.read_include_code("v(pick) = 6.5\nv(ratio) = 1.0\n")
    with pytest.raises(RuntimeError):
        trim_bench.read_include_code("v(pick) = 16\nv(ratio) = 1.0\n")


XSCHEM_CELL = """** sch_path: cells/cell.sch
**.subckt cell a b vssa
*.ipin a
XR1 a mid vssa rppd w=1u l=4u m=1 b=0
XC1 mid b cap_cmim w=3u l=3u m=2
**.ends
.end
"""
EXTRACTED = """* The cells of bench trim
* cell, extracted by Magic
.subckt cell a b vssa
X0 a b cap_cmim l=3u w=3u
C0 a b 1.5f
.ends cell

* other
.subckt other a vssa
X1 a vssa cap_cmim l=3u w=3u
.ends other
"""


def test_schematic_subckt_wraps_the_xschem_netlist():
    import trim_bench

    assert trim_bench.schematic_subckt(XSCHEM_CELL, "cell") == (
        ".subckt cell a b vssa\nXR1 a mid vssa rppd w=1u l=4u m=1 b=0\nXC1 mid b cap_cmim w=3u l=3u m=2\n.ends cell\n")
    with pytest.raises(RuntimeError):
        trim_bench.schematic_subckt(XSCHEM_CELL, "other")
    with pytest.raises(RuntimeError):
        trim_bench.schematic_subckt(XSCHEM_CELL.replace("**.ends\n", ""), "cell")
    with pytest.raises(RuntimeError):
        trim_bench.schematic_subckt(XSCHEM_CELL.replace("XC1", ".include x.spice\nXC1"), "cell")


def test_replace_subckt_swaps_one_cell_only():
    import trim_bench

    schematic = trim_bench.schematic_subckt(XSCHEM_CELL, "cell")
    cells = trim_bench.replace_subckt(EXTRACTED, "cell", schematic)
    assert "C0 a b 1.5f" not in cells and "XR1 a mid vssa" in cells
    assert cells.count(".subckt cell ") == 1 and ".subckt other a vssa\nX1 a vssa" in cells
    with pytest.raises(RuntimeError):
        trim_bench.replace_subckt(EXTRACTED, "cell", schematic.replace("a b vssa", "b a vssa", 1))
    with pytest.raises(RuntimeError):
        trim_bench.replace_subckt(EXTRACTED, "missing", schematic)
    with pytest.raises(RuntimeError):
        trim_bench.replace_subckt(EXTRACTED + EXTRACTED, "cell", schematic)


def write_thermometer(path, codes_per_cycle, period=6.25e-9, first_rise=6.25e-9 / 8, points=8):
    """Retimed bits that change half a period after each rise, sampled `points` times a cycle."""
    rows = []
    for cycle, code in enumerate(codes_per_cycle):
        for step in range(points):
            time = first_rise + (cycle + step / points) * period
            shown = codes_per_cycle[cycle - 1] if step < points // 2 and cycle else code
            rows.append([value for bit in range(7) for value in (time, 1.2 * (bit < shown))])
    np.savetxt(path, rows)


def test_thermometer_codes_sample_before_the_next_rise(tmp_path):
    import codes_post

    pattern = [0, 7, 3, 5, 1] * 4
    write_thermometer(tmp_path / "t.txt", pattern)
    codes = codes_post.thermometer_codes(tmp_path / "t.txt", 10, release=0.0)
    assert codes.tolist() == pattern[:10]


def test_thermometer_codes_skip_cycles_before_release(tmp_path):
    import codes_post

    pattern = list(range(8)) * 3
    write_thermometer(tmp_path / "t.txt", pattern)
    codes = codes_post.thermometer_codes(tmp_path / "t.txt", 5, release=20e-9)
    assert codes.tolist() == pattern[4:9]


def test_thermometer_codes_refuse_short_or_garbled_files(tmp_path):
    import codes_post

    write_thermometer(tmp_path / "t.txt", [3] * 4)
    with pytest.raises(ValueError):
        codes_post.thermometer_codes(tmp_path / "t.txt", 10, release=0.0)
    (tmp_path / "bad.txt").write_text("0 1 2\n3 4 5\n")
    with pytest.raises(ValueError):
        codes_post.thermometer_codes(tmp_path / "bad.txt", 1, release=0.0)
