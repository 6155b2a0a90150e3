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
