"""Final counts of the Icarus benches."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "logic"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def test_failure_count():
    assert logic.final_count((CASES / "bench.out").read_text(), "failures") == 2


def test_stopped_bench_fails():
    with pytest.raises(logic.BenchError):
        logic.final_count((CASES / "bench_stopped.out").read_text(), "failures")


def test_two_counts_fail():
    with pytest.raises(logic.BenchError):
        logic.final_count((CASES / "reset_twice.out").read_text(), "unknowns")


def test_missing_finish_fails():
    text = (CASES / "bench.out").read_text().replace("$finish called", "stopped")
    with pytest.raises(logic.BenchError):
        logic.final_count(text, "failures")


def test_probes_on_for_the_rtl():
    text = "internal probes: on\nfailures = 0\n"
    assert logic.probes_match(text, None)
    assert not logic.probes_match(text, Path("6_final.v"))


def test_probes_off_for_a_netlist():
    text = "internal probes: off\nfailures = 0\n"
    assert logic.probes_match(text, Path("6_final.v"))
    assert not logic.probes_match(text, None)


def test_missing_probe_line_fails():
    assert not logic.probes_match((CASES / "bench.out").read_text(), None)
    assert not logic.probes_match((CASES / "bench.out").read_text(), Path("6_final.v"))
