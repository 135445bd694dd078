import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import logic_bench  # noqa: E402


def test_count_of_a_bench_output():
    text = "FAIL valid at 837.500 ns, edge 129: expected 0, got 1\nfailures = 23\n"
    assert logic_bench.count_figure(text, "failures") == 23
    assert logic_bench.count_figure("unknowns = 0\n", "unknowns") == 0


def test_missing_repeated_or_garbled_count_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.count_figure("unknowns = 0\n", "failures")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.count_figure("failures = 0\nfailures = 3\n", "failures")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.count_figure("failures = x\n", "failures")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.count_figure("failures = -1\n", "failures")
