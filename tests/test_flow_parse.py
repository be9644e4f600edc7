"""Tests of the flow figures' parsing."""

# The cases in tests/cases/flow are output of flow/sta.tcl and of the
# detailed router on the sequencer. sta_fast_1ns.rpt was timed with the clock
# period cut to 1 ns so that setup fails, and route_short* stopped the router
# after its first iteration so that violations remain.

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import parse  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def with_slacks(setup, hold, hold_first=False):
    lines = [f"worst slack max {setup}", f"worst slack min {hold}"]
    if hold_first:
        lines.reverse()
    return "\n".join(lines) + "\n"


# Slack
def test_slack_of_a_known_report():
    print("slow corner report, hold binds")
    assert parse.worst_slack(case("sta_slow.rpt")) == pytest.approx(0.2617, abs=1e-6)


def test_negative_slack_stays_negative():
    print("fast corner at 1 ns, setup fails")
    assert parse.worst_slack(case("sta_fast_1ns.rpt")) == pytest.approx(-0.0507, abs=1e-6)


@pytest.mark.parametrize("hold_first", [False, True])
def test_worst_slack_in_both_orders(hold_first):
    print(f"hold line first: {hold_first}")
    assert parse.worst_slack(with_slacks(2.5, 0.3, hold_first)) == pytest.approx(0.3)
    assert parse.worst_slack(with_slacks(0.3, 2.5, hold_first)) == pytest.approx(0.3)
    assert parse.worst_slack(with_slacks(-1.2, 0.4, hold_first)) == pytest.approx(-1.2)
    assert parse.worst_slack(with_slacks(0.4, -1.2, hold_first)) == pytest.approx(-1.2)


@pytest.mark.parametrize(
    "text",
    [
        "",
        "worst slack max 58.5789\n",
        "worst slack min 0.2617\n",
        with_slacks("58.5", "0.2x"),
        with_slacks("INF", "0.26"),
        with_slacks("58.5", "1e+30"),
        with_slacks(58.5, 0.26) + "worst slack min 0.5\n",
        "Warning: There are 6 unconstrained endpoints.\n" + with_slacks(58.5, 0.26),
        "[ERROR STA-0340] cannot open 'x.tcl'.\n" + with_slacks(58.5, 0.26),
    ],
)
def test_garbled_timing_report_fails(text):
    with pytest.raises(ValueError):
        parse.worst_slack(text)


# Routing
def test_violations_of_a_known_report():
    print("router stopped after one iteration")
    assert parse.route_violations(case("route_short_drc.rpt"), case("route_short.log")) == 5


def test_clean_route():
    assert parse.route_violations(case("route_clean_drc.rpt"), case("route_clean.log")) == 0


def test_route_report_and_log_must_agree():
    with pytest.raises(ValueError):
        parse.route_violations(case("route_clean_drc.rpt"), case("route_short.log"))
    with pytest.raises(ValueError):
        parse.route_violations(case("route_short_drc.rpt"), case("route_clean.log"))


def test_garbled_route_report_fails():
    report = case("route_short_drc.rpt")
    with pytest.raises(ValueError):
        parse.route_violations(report[: report.index("on Layer")], case("route_short.log"))
    with pytest.raises(ValueError):
        parse.route_violations("5 violations\n", case("route_short.log"))


def test_unfinished_route_fails():
    log = case("route_clean.log")
    with pytest.raises(ValueError):
        parse.route_violations("", log.replace("Complete detail routing.", ""))
    with pytest.raises(ValueError):
        parse.route_violations("", log.replace("Number of violations", "Violations"))


# Cell usage
def test_cell_usage_of_a_known_report():
    assert parse.cell_usage(case("final_report.log")) == (177, 3074.0, 36.0)


# Whole script
def arguments(slow="sta_slow.rpt", fast="sta_fast_1ns.rpt", route="route_short_drc.rpt"):
    return [
        "--slow", str(CASES / slow),
        "--fast", str(CASES / fast),
        "--route", str(CASES / route),
        "--route-log", str(CASES / "route_short.log"),
        "--final-log", str(CASES / "final_report.log"),
    ]


def test_script_prints_the_figures(capsys):
    assert parse.main(arguments()) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "slack_slow_ns = 0.2617" in lines
    assert "slack_fast_ns = -0.0507" in lines
    assert "route_violations = 5" in lines


def test_missing_report_fails(capsys):
    assert parse.main(arguments(fast="missing.rpt")) == 1
    assert "slack_" not in capsys.readouterr().out
    assert parse.main(arguments(route="missing.rpt")) == 1
