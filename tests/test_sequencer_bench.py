import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("sequencer_bench", ROOT / "scripts/sequencer_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_failures_are_counted_from_the_summary():
    assert bench.parse(CASES / "sequencer_tb_failing.log", "sequencer_tb") == 4


def test_reset_unknowns_are_counted_from_the_summary():
    assert bench.parse(CASES / "sequencer_reset_tb.log", "sequencer_reset_tb") == 0


def test_garbled_summary_is_refused():
    with pytest.raises(bench.BenchError, match="summary"):
        bench.parse(CASES / "sequencer_tb_garbled.log", "sequencer_tb")


def test_log_without_end_marker_is_refused():
    with pytest.raises(bench.BenchError, match="did not reach its end"):
        bench.parse(CASES / "sequencer_tb_cut_short.log", "sequencer_tb")


def test_missing_log_is_refused():
    with pytest.raises(bench.BenchError, match="no log"):
        bench.parse(CASES / "sequencer_tb_missing.log", "sequencer_tb")


def test_summary_of_another_bench_is_refused():
    with pytest.raises(bench.BenchError, match="did not reach its end"):
        bench.parse(CASES / "sequencer_reset_tb.log", "sequencer_tb")
