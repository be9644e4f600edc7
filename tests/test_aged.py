"""Recalibration search and figures of the aged bench."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import aged  # noqa: E402
from trimsearch import SimulationError  # noqa: E402

GAIN = 40e-6
FADE = 0.3 / 180
DRIFT = 5e-6


class AgedFollower:
    """Stands in for ngspice with a linear follower whose trim fades with the charge lost.

    offset = inject + gain x fade factor x (charge of a - charge of b) + drift x (T - 27),
    each cell losing 180 fC x (age / 10)^0.55, cell a loss_ratio times as much.
    """

    def __init__(self, raise_sign=1, output=None):
        self.raise_sign = raise_sign
        self.output = output
        self.count = 0

    def run(self, name, body, control):
        self.count += 1
        if self.output is not None:
            return self.output(name)
        values = {"age": 0.0, "loss_ratio": 1.0, "raise_a": 0.0, "raise_b": 0.0}
        values.update((key, float(value)) for key, value in re.findall(r"alterparam (\w+)=(\S+)", control))
        lost = 180.0 * (values["age"] / 10) ** 0.55
        lost_a, lost_b = lost * values["loss_ratio"], lost
        factor = 1 - FADE * (lost_a + lost_b) / 2
        raised = self.raise_sign * (values["raise_a"] - values["raise_b"])
        difference = values["dq"] - lost_a + lost_b + raised
        lines = []
        for temperature in re.findall(r"option temp = (\S+)", control):
            value = values["inject"] + GAIN * factor * difference + DRIFT * (float(temperature) - 27)
            lines.append(f"offset {temperature} {value:.9e}")
        return "\n".join(lines)


def expected(inject, ratio, pulses):
    """Offset at 27 C of the stand-in after the trim, 10 years and a raise of pulses steps."""
    factor = 1 - FADE * 180 * (1 + ratio) / 2
    difference = -inject / GAIN - 180 * (ratio - 1)
    uncompensated = inject + GAIN * factor * difference
    sign = 1 if uncompensated < 0 else -1
    return inject + GAIN * factor * (difference + sign * pulses * aged.STEP_FC)


def by_tag(cases):
    return {case.tag: case for case in cases}


def test_pulse_counts_and_cells_on_a_linear_follower():
    cases = by_tag(aged.run(AgedFollower(), "", 15.0))
    assert sorted(cases) == ["minus_ratio110", "minus_ratio90", "plus_ratio110", "plus_ratio90"]

    # Crossings at 154.4, 167.5, 190.4 and 131.5 fC on the 2 fC grid
    answers = {"plus_ratio110": ("b", 78), "plus_ratio90": ("b", 84),
               "minus_ratio110": ("a", 96), "minus_ratio90": ("a", 66)}
    for tag, (cell, pulses) in answers.items():
        case = cases[tag]
        assert (case.cell, case.pulses) == (cell, pulses), tag
        assert case.raise_fc == pytest.approx(2.0 * pulses)

    assert cases["plus_ratio110"].uncompensated == pytest.approx(4.2318e-3, rel=1e-4)
    assert cases["minus_ratio110"].uncompensated == pytest.approx(-5.2182e-3, rel=1e-4)


def test_stops_at_the_first_step_that_changed_sign():
    cases = by_tag(aged.run(AgedFollower(), "", 15.0))
    for tag, case in cases.items():
        inject = 15e-3 if tag.startswith("plus") else -15e-3
        ratio = 1.1 if tag.endswith("110") else 0.9
        before = expected(inject, ratio, case.pulses - 1)
        after = expected(inject, ratio, case.pulses)
        assert before * case.uncompensated > 0, tag
        assert after * case.uncompensated < 0, tag


def test_sweep_of_the_raised_state():
    cases = by_tag(aged.run(AgedFollower(), "", 15.0))
    case = cases["plus_ratio110"]
    temperatures = [temperature for temperature, _ in case.points]
    assert temperatures[0] == -40 and temperatures[-1] == 125
    assert case.residual == pytest.approx(expected(15e-3, 1.1, 78) + DRIFT * 98, rel=1e-3)


def test_raise_that_moves_away_from_zero_fails():
    with pytest.raises(SimulationError):
        aged.run(AgedFollower(raise_sign=-1), "", 15.0)


def test_first_changed_step_from_either_side_of_a_grid_point():
    # Crossing at 10.05 fC found as 9.95, and at 9.95 found as 10.05
    assert aged.first_changed_step(lambda q: 1e-4 * (10.05 - q), 9.95, 1e-3) == 6
    assert aged.first_changed_step(lambda q: 1e-4 * (9.95 - q), 10.05, 1e-3) == 5
    assert aged.first_changed_step(lambda q: -1e-4 * (9.95 - q), 10.05, -1e-3) == 5


def test_first_changed_step_below_one_step():
    assert aged.first_changed_step(lambda q: 1e-4 * (0.4 - q), 0.4, 1e-3) == 1


def test_first_changed_step_fails_when_steps_do_not_straddle():
    with pytest.raises(SimulationError):
        aged.first_changed_step(lambda q: 1e-3, 10.0, 1e-3)
    with pytest.raises(SimulationError):
        aged.first_changed_step(lambda q: 1e-4 * (30.0 - q), 10.0, 1e-3)


def test_too_many_pulses_fail():
    follower = AgedFollower()
    with pytest.raises(SimulationError):
        aged.run(follower, "", 60.0)


def case(tag, uncompensated, pulses, residual):
    return aged.Recalibration(tag, "a", uncompensated, pulses, [(-40.0, residual), (125.0, 0.1e-3)])


def test_figures_pick_the_worst_in_both_orders():
    cases = [case("one", 4e-3, 60, 0.5e-3), case("two", -6e-3, 70, 0.9e-3),
             case("three", 5e-3, 80, -1.2e-3)]
    for order in (cases, cases[::-1]):
        result = aged.figures(order)
        assert result["uncompensated_mv"] == pytest.approx(6.0)
        assert result["residual_mv"] == pytest.approx(1.2)
        assert result["raise_max_fc"] == pytest.approx(160.0)
        assert result["pulses_two"] == 70
        assert result["uncompensated_two_mv"] == pytest.approx(-6.0)


def test_figures_fail_on_nothing():
    with pytest.raises(ValueError):
        aged.figures([])


def test_garbled_or_missing_output_fails():
    for output in (lambda name: "offset 27.0 -5.1e-3x\n", lambda name: "offset 27.0\n", lambda name: ""):
        with pytest.raises(SimulationError):
            aged.run(AgedFollower(output=output), "", 15.0)


def test_sweep_with_missing_temperatures_fails():
    follower = AgedFollower()
    honest = follower.run

    def run(name, body, control):
        text = honest(name, body, control)
        return "\n".join(text.splitlines()[:3]) if name.startswith("sweep_") else text

    follower.run = run
    with pytest.raises(SimulationError):
        aged.run(follower, "", 15.0)


def test_bench_exits_non_zero_without_its_settings():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    bench = Path(__file__).resolve().parent.parent / "benches/aged.py"
    result = subprocess.run([sys.executable, str(bench)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "aged:" in result.stderr
