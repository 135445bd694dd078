import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import trim  # noqa: E402
import trim_bank  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

T = trim.PERIOD
PD_FALL = T / 8 + 4 * T + T / 4


def macro_run(tau, vin=0.06, release_edge=trim.RELEASE_EDGE, reset_delay=0.2e-9, stop_edge=106):
    """A clock, a reset that falls just after the counted edge and a bus that ramps from there."""
    times = np.arange(0, PD_FALL + stop_edge * T, T / 64)
    clock = np.where(((times - T / 8) % T) < T / 2, 1.2, 0.0)
    first = T / 8 + 5 * T
    release = first + (release_edge - 1) * T
    reset = np.where(times < release + reset_delay, 1.2, 0.0)
    bus = np.where(times > release, vin * (times - release) / tau, 0.0)
    return times, bus, clock, reset


def test_window_reads_the_ramp():
    tau, instants, samples = trim.window_tau(*macro_run(6.6e-9), PD_FALL, 0.06)
    assert tau == pytest.approx(6.6e-9, rel=1e-3)
    assert len(instants) == 4
    assert instants[0] == pytest.approx(T / 8 + 5 * T + 100 * T + T / 2, abs=T / 64)


def test_window_catches_half_the_input():
    tau, _, _ = trim.window_tau(*macro_run(6.6e-9), PD_FALL, 0.03)
    assert tau == pytest.approx(3.3e-9, rel=1e-3)


def test_a_reset_released_an_edge_late_fails():
    with pytest.raises(ValueError, match="reset"):
        trim.window_tau(*macro_run(6.6e-9, release_edge=99), PD_FALL, 0.06)


def test_a_falling_bus_fails():
    times, bus, clock, reset = macro_run(6.6e-9)
    with pytest.raises(ValueError, match="against"):
        trim.window_tau(times, -bus, clock, reset, PD_FALL, 0.06)


def test_a_short_run_fails():
    with pytest.raises(ValueError, match="before the window"):
        trim.window_tau(*macro_run(6.6e-9, stop_edge=102), PD_FALL, 0.06)


def test_garbled_samples_fail():
    times, bus, clock, reset = macro_run(6.6e-9)
    bus[10] = np.nan
    with pytest.raises(ValueError, match="garbled"):
        trim.window_tau(times, bus, clock, reset, PD_FALL, 0.06)
    with pytest.raises(ValueError, match="garbled"):
        trim.window_tau(times[:-1], bus, clock, reset, PD_FALL, 0.06)


BANK = np.array([490.0 + 18.0 * code + (6.0 if code % 4 == 1 else 0.0) for code in range(16)]) * 1e-15


def write_bank(path, table=None):
    table = BANK if table is None else table
    path.write_text("# a bank\n" + "".join(f"{code} {value * 1e15 - 2} {value * 1e15 + 2}\n"
                                           for code, value in enumerate(table)))
    return path


def test_bank_table_reads_the_mean_of_both_halves(tmp_path):
    assert trim.read_bank(write_bank(tmp_path / "bank.txt")) == pytest.approx(BANK, rel=1e-9)


def test_the_committed_bank_table_reads():
    bank = trim.read_bank()
    assert bank[0] == pytest.approx(490e-15, rel=0.02)
    assert bank[15] - bank[0] == pytest.approx(15 * 18.7e-15, rel=0.05)


def test_a_garbled_or_short_bank_table_fails(tmp_path):
    path = write_bank(tmp_path / "bank.txt")
    lines = path.read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError, match="codes 0 to 15"):
        trim.read_bank(tmp_path / "short.txt")
    (tmp_path / "garbled.txt").write_text("\n".join(lines[:5] + ["5 584.3"] + lines[7:]) + "\n")
    with pytest.raises(ValueError, match="two capacitances"):
        trim.read_bank(tmp_path / "garbled.txt")
    falling = BANK.copy()
    falling[[6, 7]] = falling[[7, 6]]
    with pytest.raises(ValueError, match="rise"):
        trim.read_bank(write_bank(tmp_path / "falling.txt", falling))


def test_resistance_from_two_codes_cancels_the_lag():
    low, high = (10e3 * BANK[code] + 0.35e-9 for code in trim.CODES)
    assert trim.resistance(low, high, BANK) == pytest.approx(10e3, rel=1e-9)
    with pytest.raises(ValueError):
        trim.resistance(high, low, BANK)
    with pytest.raises(ValueError):
        trim.resistance(low, high, BANK, codes=(12, 3))


def test_pick_code_takes_the_nearest_time_constant_from_either_side():
    # R C lies 1 fF above code 9's capacitance, then 1 fF below code 10's
    for target, code in ((BANK[9] + 1e-15, 9), (BANK[10] - 1e-15, 10)):
        picked, rc = trim.pick_code(T / target, BANK)
        assert picked == code
        assert rc == pytest.approx(T * BANK[code] / target, rel=1e-12)


def test_pick_code_catches_a_resistor_off_by_two():
    resistor = T / BANK[8]
    assert trim.pick_code(resistor, BANK)[0] == 8
    assert trim.pick_code(2 * resistor, BANK)[0] == 0
    assert trim.pick_code(resistor / 2, BANK)[0] == 15
    with pytest.raises(ValueError):
        trim.pick_code(0.0, BANK)


def test_tester_header_sets_27_c_and_1v2():
    header = trim.tester_header(".lib x mos_ss\n.temp -40\n.param vdd=1.08\n")
    assert ".temp 27\n" in header and ".param vdd=1.2\n" in header
    assert "-40" not in header and "1.08" not in header


def write_records(folder, taus):
    for code, tau in taus.items():
        for sign, name in ((1, "plus"), (-1, "minus")):
            times, bus, clock, reset = macro_run(tau, vin=sign * 0.06)
            columns = [times, bus / 2 + 0.6, times, 0.6 - bus / 2, times, clock, times, reset]
            np.savetxt(folder / f"bus{code}_{name}.txt", np.column_stack(columns))


def test_records_of_an_earlier_run_give_the_code(tmp_path, capsys):
    bank = trim.read_bank()
    resistor = T / bank[9]
    write_records(tmp_path, {code: resistor * bank[code] + 0.35e-9 for code in trim.CODES})
    trim.main(["--records", str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["trim_code"] == "9"
    assert float(printed["resistor_kohm"]) == pytest.approx(resistor * 1e-3, rel=2e-3)


def test_missing_records_fail(tmp_path):
    write_records(tmp_path, {3: 6e-9})
    with pytest.raises(OSError):
        trim.main(["--records", str(tmp_path)])


def test_bank_printout_reads_both_halves():
    text = (CASES / "trim_bank_printed.log").read_text()
    assert trim_bank.read_halves(text) == pytest.approx((612.766e-15, 619.132e-15), rel=1e-5)
    with pytest.raises(RuntimeError, match="one half"):
        trim_bank.read_halves(text.replace("cn =", "cn:"))
    with pytest.raises(RuntimeError, match="not a bank"):
        trim_bank.read_halves(text.replace("e-13", "e-10"))


def test_written_bank_table_reads_back(tmp_path):
    halves = [(value - 1e-15, value + 1e-15) for value in BANK]
    trim_bank.write_table(tmp_path / "bank.txt", halves, "a test")
    assert (tmp_path / "bank.txt").read_text().startswith("# generated by scripts/trim_bank.py: a test\n")
    assert trim.read_bank(tmp_path / "bank.txt") == pytest.approx(BANK, rel=1e-6)


def test_both_polarities_cancel_the_offset():
    # an offset of 3 mV adds to +vin and subtracts from -vin
    plus = trim.window_tau(*macro_run(6.6e-9, vin=0.063), PD_FALL, 0.06)[0]
    minus = trim.window_tau(*macro_run(6.6e-9, vin=0.057), PD_FALL, 0.06)[0]
    assert plus == pytest.approx(6.6e-9 / 1.05, rel=1e-3)
    assert trim.combined_tau(plus, minus) == pytest.approx(6.6e-9, rel=2e-3)
    with pytest.raises(ValueError):
        trim.combined_tau(plus, -minus)
