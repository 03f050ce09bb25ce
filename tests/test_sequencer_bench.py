import importlib.util
import subprocess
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


def test_bench_that_checked_nothing_is_refused():
    with pytest.raises(bench.BenchError, match="checked nothing"):
        bench.parse(CASES / "sequencer_tb_nothing_checked.log", "sequencer_tb")


def test_stimulus_that_never_leaves_active_fails_on_coverage(tmp_path):
    """Every check is met when the stimulus never raises sleep, so coverage must fail it."""
    text = (ROOT / "tb/sequencer_tb.sv").read_text()
    start = text.index("    // entry, with the clock stopped after each step")
    stop = text.index("    check_coverage();")
    (tmp_path / "sequencer_tb.sv").write_text(text[:start] + "    run(20, 1'b0);\n" + text[stop:])
    compiled = tmp_path / "sequencer_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(tmp_path / "sequencer_tb.sv"),
                    str(ROOT / "rtl/sequencer.sv")], check=True)
    log = tmp_path / "sequencer_tb.log"
    log.write_text(subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True,
                                  text=True).stdout)
    assert bench.parse(log, "sequencer_tb") == 16
