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


# Runs at the silicon setting. bench_long_fail.log is such a run with every
# closed phase ended at 32 cycles, most of its check lines left out.
SILICON = (50000, 128, 64, False)
SETTING_LINE = "pulse setting 50000 cycles, dwells 128 and 64 cycles, short list"


def long_text():
    return (CASES / "bench_long.log").read_text()


def test_reads_the_setting():
    print("clean run at 50,000 cycles and the silicon dwells")
    assert logic_run.run_setting(long_text().splitlines()) == SILICON
    assert logic_run.run_setting(["pulse setting 4 cycles, dwells 64 and 32 cycles, all cases"]) == (4, 64, 32, True)


def test_reads_the_dwells_in_order():
    line = "pulse setting 4 cycles, dwells 32 and 64 cycles, all cases"
    assert logic_run.run_setting([line]) == (4, 32, 64, True)


def test_expected_setting_from_the_parameters():
    parameters = {"PULSE_CYCLES": 4, "SETTLE_A_CYCLES": 64, "SETTLE_B_CYCLES": 32, "ALL_CASES": 1}
    assert logic_run.expected_setting(parameters) == (4, 64, 32, True)
    del parameters["SETTLE_B_CYCLES"]
    with pytest.raises(logic_run.BenchError, match="no SETTLE_B_CYCLES"):
        logic_run.expected_setting(parameters)


def test_every_run_is_listed_with_its_setting():
    settings = [logic_run.expected_setting(parameters) for _, _, parameters, _ in logic_run.TESTBENCHES
                if "PULSE_CYCLES" in parameters]
    assert settings == [(4, 128, 64, True), SILICON]


def test_reads_the_phase_lengths():
    lengths = logic_run.phase_lengths(long_text().splitlines())
    assert lengths == {"first_closed": (7, 32, 32), "pulse": (4, 50000, 50000), "settling": (4, 27, 27),
                       "open": (11, 64, 64), "closed": (4, 50028, 50028), "level_wait": (6, 128, 128),
                       "level_pulse": (3, 50000, 50000), "level_settle": (3, 64, 64)}


def test_clean_long_run_gives_zero():
    assert logic_run.parse_sequencer(long_text(), SILICON) == 0


def test_long_run_with_phases_unseen_counts_its_failures():
    print("closed phase ended at 32 cycles, so no pulse ends and no settling is seen")
    text = (CASES / "bench_long_fail.log").read_text()
    lengths = logic_run.phase_lengths(text.splitlines())
    assert lengths["pulse"] == (0, 0, 0) and lengths["settling"] == (0, 0, 0)
    assert lengths["closed"] == (765, 32, 32)
    assert logic_run.parse_sequencer(text, SILICON) == 1594


def test_run_at_another_setting_fails():
    with pytest.raises(logic_run.BenchError, match="ran at 50000 cycles a pulse, dwells 128 and 64, short list, "
                                                   "not 4 cycles a pulse"):
        logic_run.parse_sequencer(long_text(), (4, 128, 64, False))
    with pytest.raises(logic_run.BenchError, match="ran at 4 cycles a pulse, dwells 128 and 64, short list, "
                                                   "not 50000 cycles a pulse"):
        logic_run.parse_sequencer(long_text().replace("setting 50000 cycles", "setting 4 cycles"), SILICON)


@pytest.mark.parametrize("reported", ["dwells 64 and 64", "dwells 128 and 32", "dwells 64 and 128"])
def test_run_at_other_dwells_fails(reported):
    print(f"run reports {reported}, expected dwells 128 and 64")
    text = long_text().replace("dwells 128 and 64", reported)
    with pytest.raises(logic_run.BenchError, match="not 50000 cycles a pulse, dwells 128 and 64"):
        logic_run.parse_sequencer(text, SILICON)


def test_run_with_another_case_list_fails():
    with pytest.raises(logic_run.BenchError, match="ran at .*short list, not .*all cases"):
        logic_run.parse_sequencer(long_text(), (50000, 128, 64, True))
    text = long_text().replace("short list", "all cases")
    with pytest.raises(logic_run.BenchError, match="ran at .*all cases, not .*short list"):
        logic_run.parse_sequencer(text, SILICON)


def test_missing_setting_fails():
    text = long_text().replace(SETTING_LINE + "\n", "")
    with pytest.raises(logic_run.BenchError, match="0 pulse setting lines"):
        logic_run.parse_sequencer(text, SILICON)


def test_repeated_setting_fails():
    line = SETTING_LINE + "\n"
    with pytest.raises(logic_run.BenchError, match="2 pulse setting lines"):
        logic_run.parse_sequencer(long_text().replace(line, line + line), SILICON)


@pytest.mark.parametrize("garbled", ["pulse setting 5e4 cycles, dwells 128 and 64 cycles, short list",
                                     "pulse setting 50000 cycles, short list",
                                     "pulse setting 50000 cycles, dwells 128 cycles, short list",
                                     "pulse setting 50000 cycles, dwells 128 and 64 cycles",
                                     "pulse setting -4 cycles, dwells 128 and 64 cycles, all cases"])
def test_garbled_setting_fails(garbled):
    text = long_text().replace(SETTING_LINE, garbled)
    with pytest.raises(logic_run.BenchError, match="garbled"):
        logic_run.parse_sequencer(text, SILICON)


def test_missing_phase_line_fails():
    text = long_text().replace("measured settling: 4 times, 27 to 27 cycles\n", "")
    with pytest.raises(logic_run.BenchError, match="no settling line"):
        logic_run.parse_sequencer(text, SILICON)


def test_repeated_phase_line_fails():
    line = "measured pulse: 4 times, 50000 to 50000 cycles\n"
    with pytest.raises(logic_run.BenchError, match="two pulse lines"):
        logic_run.parse_sequencer(long_text().replace(line, line + line), SILICON)


@pytest.mark.parametrize("garbled", ["measured pulse: 4 times, 50000 cycles", "measured pulse: four times, 4 to 4 cycles",
                                     "measured pulse: 4 times, 50000 to 4 cycles",
                                     "measured pulse: 0 times, 0 to 50000 cycles",
                                     "measured pulse 4 times, 50000 to 50000 cycles"])
def test_garbled_phase_line_fails(garbled):
    text = long_text().replace("measured pulse: 4 times, 50000 to 50000 cycles", garbled)
    with pytest.raises(logic_run.BenchError):
        logic_run.parse_sequencer(text, SILICON)


@pytest.mark.parametrize("phase", ["level_wait", "level_pulse", "level_settle"])
def test_missing_restore_phase_line_fails(phase):
    lines = [line for line in long_text().splitlines(keepends=True) if not line.startswith(f"measured {phase}:")]
    with pytest.raises(logic_run.BenchError, match=f"no {phase} line"):
        logic_run.parse_sequencer("".join(lines), SILICON)


def test_unseen_restore_phase_with_no_failure_fails():
    text = long_text().replace("measured level_pulse: 3 times, 50000 to 50000 cycles",
                               "measured level_pulse: 0 times, 0 to 0 cycles")
    with pytest.raises(logic_run.BenchError, match="no level_pulse phase was measured"):
        logic_run.parse_sequencer(text, SILICON)


def test_unknown_phase_fails():
    text = long_text().replace("measured open:", "measured opened:")
    with pytest.raises(logic_run.BenchError, match="unknown phase"):
        logic_run.parse_sequencer(text, SILICON)


def test_unseen_phase_with_no_failure_fails():
    text = long_text().replace("measured settling: 4 times, 27 to 27 cycles", "measured settling: 0 times, 0 to 0 cycles")
    with pytest.raises(logic_run.BenchError, match="no settling phase was measured"):
        logic_run.parse_sequencer(text, SILICON)


@pytest.mark.parametrize("failing_first", [False, True])
def test_figures_add_over_runs_in_either_order(failing_first):
    counts = [("failures", 0), ("failures", 23), ("unknown_outputs", 0)]
    if failing_first:
        counts.reverse()
    print(f"failing run first: {failing_first}")
    assert logic_run.add_figures(counts) == {"failures": 23, "unknown_outputs": 0}
    assert logic_run.add_figures([("failures", 7), ("failures", 23)])["failures"] == 30
