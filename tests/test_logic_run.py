"""Tests of the logic bench's output parsing."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"

spec = importlib.util.spec_from_file_location("logic_run", ROOT / "benches" / "logic" / "run.py")
logic_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_run)

FINISH = "benches/logic/fg_check_seq_tb.sv:449: $finish called at 763160000 (1ps)"


def bench_text():
    return (CASES / "bench_fail.log").read_text()


def test_counts_failed_checks():
    assert logic_run.parse(bench_text(), "failures") == 3


def test_counts_unknown_outputs():
    assert logic_run.parse((CASES / "reset_fail.log").read_text(), "unknown_outputs") == 2


def test_clean_run_gives_zero():
    text = "case both cells in window: PASS\nfailures = 0\n" + FINISH + "\n"
    assert logic_run.parse(text, "failures") == 0


def test_reads_case_verdicts_in_order():
    verdicts = logic_run.case_verdicts(bench_text().splitlines())
    assert verdicts[2] == ("cell a above window", "FAIL")
    assert [verdict for _, verdict in verdicts] == ["PASS", "PASS", "FAIL", "PASS", "FAIL"]


def test_missing_figure_line_fails():
    text = bench_text().replace("failures = 3\n", "")
    with pytest.raises(logic_run.BenchError, match="no failures line"):
        logic_run.parse(text, "failures")


@pytest.mark.parametrize("garbled", ["failures = 3x", "failures = -3", "failures = ", "failures: 3",
                                     "failures = 3.0"])
def test_garbled_figure_line_fails(garbled):
    text = bench_text().replace("failures = 3", garbled)
    with pytest.raises(logic_run.BenchError):
        logic_run.parse(text, "failures")


def test_repeated_figure_line_fails():
    text = bench_text().replace("failures = 3\n", "failures = 0\nfailures = 3\n")
    with pytest.raises(logic_run.BenchError, match="2 failures lines"):
        logic_run.parse(text, "failures")


def test_run_that_ends_early_fails():
    lines = bench_text().splitlines()
    with pytest.raises(logic_run.BenchError, match="did not reach"):
        logic_run.parse("\n".join(lines[:5]) + "\n", "failures")


def test_fatal_stop_fails():
    text = bench_text().replace(FINISH, "FATAL: benches/logic/fg_check_seq_tb.sv:455:\n       Time: 10000000000")
    with pytest.raises(logic_run.BenchError, match="did not reach"):
        logic_run.parse(text, "failures")


def test_figure_before_the_last_case_fails():
    text = "failures = 0\ncase both cells in window: PASS\n" + FINISH + "\n"
    with pytest.raises(logic_run.BenchError, match="not the closing line"):
        logic_run.parse(text, "failures")


def test_verdicts_disagreeing_with_the_count_fail():
    with pytest.raises(logic_run.BenchError):
        logic_run.parse(bench_text().replace("failures = 3", "failures = 0"), "failures")
    passing = bench_text().replace(": FAIL", ": PASS")
    with pytest.raises(logic_run.BenchError):
        logic_run.parse(passing, "failures")


def test_bench_without_cases_fails():
    with pytest.raises(logic_run.BenchError, match="no case verdicts"):
        logic_run.parse("failures = 0\n" + FINISH + "\n", "failures")
