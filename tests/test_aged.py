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
    each cell losing 180 fC x (age / 10)^0.55, cell a loss_ratio times as much. Each cell
    reads (1276 fC + its share of dq + its raise - its loss) / 1.45 pF.
    """

    def __init__(self, raise_sign=1, output=None):
        self.raise_sign = raise_sign
        self.output = output
        self.count = 0
        self.controls = {}

    def run(self, name, body, control):
        self.count += 1
        self.controls[name] = control
        if self.output is not None:
            return self.output(name)
        values = {"age": 0.0, "loss_ratio": 1.0, "raise_a": 0.0, "raise_b": 0.0}
        values.update((key, float(value)) for key, value in re.findall(r"alterparam (\w+)=(\S+)", control))
        lost = 180.0 * (values["age"] / 10) ** 0.55
        lost_a, lost_b = lost * values["loss_ratio"], lost
        factor = 1 - FADE * (lost_a + lost_b) / 2
        raised = self.raise_sign * (values["raise_a"] - values["raise_b"])
        difference = values["dq"] - lost_a + lost_b + raised
        cell_a = (1276 + values["dq"] / 2 + values["raise_a"] - lost_a) / 1450
        cell_b = (1276 - values["dq"] / 2 + values["raise_b"] - lost_b) / 1450
        lines = []
        for temperature in re.findall(r"option temp = (\S+)", control):
            value = values["inject"] + GAIN * factor * difference + DRIFT * (float(temperature) - 27)
            lines.append(f"offset {temperature} {value:.9e}")
            if "cell_a" in control:
                lines += [f"cell_a {temperature} {cell_a:.9e}", f"cell_b {temperature} {cell_b:.9e}"]
        return "\n".join(lines)


def expected(inject, ratio, pulses, temperature=27):
    """Offset of the stand-in after the trim, 10 years and a raise of the named cell by pulses steps."""
    factor = 1 - FADE * 180 * (1 + ratio) / 2
    difference = -inject / GAIN - 180 * (ratio - 1)
    sign = 1 if inject < 0 else -1
    drift = DRIFT * (temperature - 27)
    return inject + GAIN * factor * (difference + sign * pulses * aged.STEP_FC) + drift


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


def test_pass_at_another_temperature():
    # Crossings at 172.3, 184.6, 172.6 and 114.3 fC at 125 C, and 142.2, 155.8, 202.7 and 143.2 at -40 C
    answers = {125.0: {"plus_ratio110": 87, "plus_ratio90": 93, "minus_ratio110": 87, "minus_ratio90": 58},
               -40.0: {"plus_ratio110": 72, "plus_ratio90": 78, "minus_ratio110": 102, "minus_ratio90": 72}}
    for temperature, pulses in answers.items():
        print(f"pass at {temperature:g} C")
        follower = AgedFollower()
        cases = by_tag(aged.run(follower, "", 15.0, temperature))
        assert {tag: case.pulses for tag, case in cases.items()} == pulses
        assert cases["plus_ratio110"].uncompensated == pytest.approx(4.2318e-3 + DRIFT * (temperature - 27),
                                                                     rel=1e-4)
        passes = [control for name, control in follower.controls.items() if name.startswith("pass_")]
        assert passes and all(f"option temp = {temperature}" in control for control in passes)


def test_pass_raises_the_named_cell_only():
    follower = AgedFollower()
    cases = by_tag(aged.run(follower, "", 15.0))
    assert cases["plus_ratio90"].cell == "b" and cases["minus_ratio90"].cell == "a"
    for name, control in follower.controls.items():
        if name.startswith(("pass_plus", "repeat_plus", "sweep_plus")):
            assert "alterparam raise_a=0.0" in control, name
        if name.startswith(("pass_minus", "repeat_minus", "sweep_minus")):
            assert "alterparam raise_b=0.0" in control, name
    assert "alterparam raise_b=168.0" in follower.controls["sweep_plus_ratio90"]


def test_second_pass_sees_the_overshoot_and_gives_no_pulse():
    follower = AgedFollower()
    cases = aged.run(follower, "", 15.0)
    assert [case.repeat_pulses for case in cases] == [0, 0, 0, 0]
    repeats = [name for name in follower.controls if name.startswith("repeat_")]
    assert sorted(repeats) == ["repeat_minus_ratio110_0", "repeat_minus_ratio90_0",
                               "repeat_plus_ratio110_0", "repeat_plus_ratio90_0"]
    assert aged.figures(cases)["repeat_pulses"] == 0


def test_small_trim_where_the_loss_mismatch_turns_the_sign():
    # With 1 mV trimmed, the 18 fC of mismatch at ratio 1.1 outweighs the faded trim: -0.178 mV at 27 C
    cases = by_tag(aged.run(AgedFollower(), "", 1.0))
    case = cases["plus_ratio110"]
    assert (case.cell, case.pulses, case.repeat_pulses) == ("b", 0, 0)
    assert case.uncompensated == pytest.approx(-0.1782e-3, rel=1e-3)
    assert case.residual == pytest.approx(-0.5132e-3, rel=1e-3)
    assert cases["plus_ratio90"].pulses > 0


def test_named_cell_follows_the_sign_of_the_trim():
    assert aged.named_cell(-461.0) == "b"
    assert aged.named_cell(417.3) == "a"
    with pytest.raises(SimulationError):
        aged.named_cell(0.0)


def linear_offset(start, slope_a, slope_b, calls):
    def offset(raise_a, raise_b):
        calls.append((raise_a, raise_b))
        return start + slope_a * raise_a + slope_b * raise_b
    return offset


def test_pass_ends_with_no_pulse_when_the_named_cell_cannot_correct():
    for cell, start in (("a", 0.5e-3), ("b", -0.5e-3)):
        calls = []
        result = aged.recalibration_pass(linear_offset(start, 40e-6, -40e-6, calls), cell)
        assert (result.cell, result.pulses, result.start) == (cell, 0, start)
        assert calls == [(0.0, 0.0)]


def test_pass_counts_the_pulses_of_the_named_cell():
    # 0.5 mV at 40 uV/fC crosses at 12.5 fC, so the 7th pulse changes the sign
    for cell, start in (("b", 0.5e-3), ("a", -0.5e-3)):
        calls = []
        result = aged.recalibration_pass(linear_offset(start, 40e-6, -40e-6, calls), cell)
        assert (result.cell, result.pulses) == (cell, 7)
        assert result.raise_fc == pytest.approx(14.0)
        other = 0 if cell == "b" else 1
        assert all(call[other] == 0.0 for call in calls)


def test_pass_on_either_cell_follows_the_start_sign():
    assert aged.recalibration_pass(linear_offset(0.5e-3, 40e-6, -40e-6, []), None).cell == "b"
    assert aged.recalibration_pass(linear_offset(-0.5e-3, 40e-6, -40e-6, []), None).cell == "a"


def test_pass_fails_on_an_exactly_zero_decision():
    with pytest.raises(SimulationError):
        aged.recalibration_pass(linear_offset(0.0, 40e-6, -40e-6, []), "a")


def test_pass_temperature_from_the_settings(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.delenv("SIGNOFF_PASS_TEMP", raising=False)
    assert aged.settings()["pass_temp"] == 27.0
    monkeypatch.setenv("SIGNOFF_PASS_TEMP", "-40")
    assert aged.settings()["pass_temp"] == -40.0
    monkeypatch.setenv("SIGNOFF_PASS_TEMP", "cold")
    with pytest.raises(ValueError):
        aged.settings()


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


def case(tag, uncompensated, pulses, residual, repeat_pulses=0):
    return aged.Recalibration(tag, "a", uncompensated, pulses, repeat_pulses,
                              [(-40.0, residual), (125.0, 0.1e-3)])


def test_figures_pick_the_worst_in_both_orders():
    cases = [case("one", 4e-3, 60, 0.5e-3), case("two", -6e-3, 70, 0.9e-3, 2),
             case("three", 5e-3, 80, -1.2e-3, 1)]
    for order in (cases, cases[::-1]):
        result = aged.figures(order)
        assert result["uncompensated_mv"] == pytest.approx(6.0)
        assert result["residual_mv"] == pytest.approx(1.2)
        assert result["raise_max_fc"] == pytest.approx(160.0)
        assert result["repeat_pulses"] == 2
        assert result["pulses_two"] == 70
        assert result["repeat_pulses_three"] == 1
        assert result["uncompensated_two_mv"] == pytest.approx(-6.0)


def test_figures_fail_on_nothing():
    with pytest.raises(ValueError):
        aged.figures([])


def test_garbled_or_missing_output_fails():
    for output in (lambda name: "offset 27.0 -5.1e-3x\n", lambda name: "offset 27.0\n", lambda name: ""):
        with pytest.raises(SimulationError):
            aged.run(AgedFollower(output=output), "", 15.0)


def short_sweeps(follower):
    """The follower with every sweep cut to its first three lines."""
    honest = follower.run

    def run(name, body, control):
        text = honest(name, body, control)
        return "\n".join(text.splitlines()[:3]) if name.startswith("sweep_") else text

    follower.run = run
    return follower


def test_sweep_with_missing_temperatures_fails():
    with pytest.raises(SimulationError):
        aged.run(short_sweeps(AgedFollower()), "", 15.0)


def test_bench_exits_non_zero_without_its_settings():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    bench = Path(__file__).resolve().parent.parent / "benches/aged.py"
    result = subprocess.run([sys.executable, str(bench)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "aged:" in result.stderr


# Level restore before the pass

CELL_V_PER_FC = 1 / 1450


def linear_cells(start_a, start_b, calls, rate=CELL_V_PER_FC, cell="a"):
    """Offset and both cells with charge added to one cell at rate volts a fC."""
    def measure(charge):
        calls.append(charge)
        raised_a = start_a + rate * charge if cell == "a" else start_a
        raised_b = start_b + rate * charge if cell == "b" else start_b
        return 1e-3, raised_a, raised_b
    return measure


def test_restore_stops_at_the_reading_less_the_trip_error():
    # 100 mV low against a 990 mV threshold: 90 mV is 130.5 fC, so 66 pulses of 2 fC
    calls = []
    result = aged.restore_cell(linear_cells(0.9, 0.5, calls), 1.0, "a")
    assert (result.cell, result.pulses) == ("a", 66)
    assert result.raise_fc == pytest.approx(132.0)
    assert result.final == pytest.approx(0.9 + 132 / 1450, abs=1e-9)
    assert result.left == pytest.approx(-8.966e-3, abs=1e-6)
    assert result.start == pytest.approx(0.9) and result.start_offset == pytest.approx(1e-3)
    assert 65 * 2.0 in calls and 66 * 2.0 in calls


def test_restore_reads_the_cell_it_raises():
    # Cell b 49 mV low: 39 mV is 56.55 fC, 29 pulses; cell a is far below and must not be read
    calls = []
    result = aged.restore_cell(linear_cells(0.2, 0.751, calls, cell="b"), 0.8, "b")
    assert (result.cell, result.pulses) == ("b", 29)
    assert result.final == pytest.approx(0.751 + 58 / 1450, abs=1e-9)


def test_restore_with_the_threshold_on_a_step():
    # 40 mV below the threshold is 58 fC, exactly 29 pulses: the count is the first that reaches it
    calls = []
    result = aged.restore_cell(linear_cells(0.2, 0.75, calls, cell="b"), 0.8, "b")
    assert result.pulses in (29, 30)
    assert 0.75 + (result.pulses - 1) * 2 / 1450 < 0.79 <= result.final


def test_restore_of_a_cell_at_or_above_its_threshold_gives_no_pulse():
    for start in (0.99, 1.02):
        calls = []
        result = aged.restore_cell(linear_cells(start, 0.5, calls), 1.0, "a")
        assert (result.pulses, result.final) == (0, start)
        assert calls == [0.0]


def test_restore_of_a_cell_just_below_its_threshold_gives_one_pulse():
    result = aged.restore_cell(linear_cells(0.9895, 0.5, []), 1.0, "a")
    assert result.pulses == 1


def test_restore_fails_beyond_the_plausibility_bound():
    # The bound is 160 mV less the trip error: 155 mV low fails, 145 mV low takes 98 pulses
    calls = []
    with pytest.raises(SimulationError, match="plausibility"):
        aged.restore_cell(linear_cells(0.845, 0.5, calls), 1.0, "a")
    assert calls == [0.0]
    assert aged.restore_cell(linear_cells(0.855, 0.5, []), 1.0, "a").pulses == 98


def test_restore_fails_after_255_pulses():
    # At a quarter of the charge's effect, 90 mV needs 261 pulses
    with pytest.raises(SimulationError, match="255"):
        aged.restore_cell(linear_cells(0.9, 0.5, [], rate=CELL_V_PER_FC / 4), 1.0, "a")


def test_restore_fails_when_the_steps_do_not_straddle():
    # The continuous raise crosses at 130.5 fC, but whole pulses leave the cell where it was
    def stuck(charge):
        return 0.0, 0.9 + (0.0 if charge % 2.0 == 0 else CELL_V_PER_FC * charge), 0.5

    with pytest.raises(SimulationError, match="straddle"):
        aged.restore_cell(stuck, 1.0, "a")


def by_restore(cases):
    return {case.tag: {restore.cell: restore for restore in case.restores} for case in cases}


def test_restore_then_pass_on_a_linear_follower():
    # Each cell stops 14.5 fC short of its 10-year loss, rounded up to a pulse: 180 x 1.1 - 14.5 fC
    # is 92 pulses, 180 x 0.9 - 14.5 is 74, and 180 - 14.5 is 83. Both cells then sit 14 fC low, so
    # the pass starts from the faded trim alone: 15 mV x 0.315 at ratio 1.1 crosses at 172.4 fC
    # (87 pulses) and 15 mV x 0.285 at ratio 0.9 at 149.5 fC (75 pulses).
    follower = AgedFollower()
    cases = aged.run(follower, "", 15.0, restore=True)
    restores = by_restore(cases)
    answers = {"plus_ratio110": (92, 83, 87), "plus_ratio90": (74, 83, 75),
               "minus_ratio110": (92, 83, 87), "minus_ratio90": (74, 83, 75)}
    for case in cases:
        pulses_a, pulses_b, pulses = answers[case.tag]
        assert (restores[case.tag]["a"].pulses, restores[case.tag]["b"].pulses, case.pulses) == \
            (pulses_a, pulses_b, pulses), case.tag
        assert case.repeat_pulses == 0
    assert by_tag(cases)["plus_ratio110"].pass_start == pytest.approx(15e-3 * 0.315, rel=2e-3)
    assert by_tag(cases)["minus_ratio90"].pass_start == pytest.approx(-15e-3 * 0.285, rel=2e-3)
    assert by_tag(cases)["plus_ratio110"].uncompensated == pytest.approx(4.2318e-3, rel=1e-4)
    assert "alterparam raise_a=184.0" in follower.controls["sweep_plus_ratio110"]
    assert "alterparam raise_b=340.0" in follower.controls["sweep_plus_ratio110"]
    assert "alterparam raise_a=358.0" in follower.controls["sweep_minus_ratio110"]


def test_restore_targets_are_read_fresh_at_27_c():
    follower = AgedFollower()
    aged.run(follower, "", 15.0, 125.0, restore=True)
    for sign in ("plus", "minus"):
        reading = follower.controls[f"reading_{sign}"]
        assert "option temp = 27.0" in reading and "alterparam age" not in reading
    restores = [control for name, control in follower.controls.items() if name.startswith("restore_")]
    assert restores and all("option temp = 125.0" in control and "alterparam age=10" in control
                            for control in restores)
    assert any(name.startswith("restore_b_plus_ratio90") for name in follower.controls)


def test_restore_targets_follow_the_trim():
    cases = aged.run(AgedFollower(), "", 15.0, restore=True)
    restores = by_restore(cases)["plus_ratio90"]
    dq = -15e-3 / GAIN
    assert restores["a"].target == pytest.approx((1276 + dq / 2) / 1450, abs=2e-5)
    assert restores["b"].target == pytest.approx((1276 - dq / 2) / 1450, abs=2e-5)


def test_no_restore_without_the_setting():
    follower = AgedFollower()
    cases = aged.run(follower, "", 15.0)
    assert all(case.restores == [] for case in cases)
    assert not any(name.startswith(("reading_", "restore_")) for name in follower.controls)
    assert "restore_pulses" not in aged.figures(cases)


def restored_case(tag, pulses_a, left_a, pulses_b, left_b):
    restores = [aged.Restore("a", 1.0, 0.9, 1.0 + left_a, pulses_a, 1e-3),
                aged.Restore("b", 0.7, 0.6, 0.7 + left_b, pulses_b, 1e-3)]
    return aged.Recalibration(tag, "b", 6e-3, 5, 0, [(-40.0, 0.2e-3), (125.0, 0.5e-3)], restores, 0.4e-3)


def test_restore_figures_pick_the_worst_in_both_orders():
    cases = [restored_case("one", 70, -9.0e-3, 80, -9.5e-3), restored_case("two", 92, -8.0e-3, 60, -9.9e-3)]
    for order in (cases, cases[::-1]):
        result = aged.figures(order)
        assert result["restore_pulses"] == 92
        assert result["restore_left_mv"] == pytest.approx(-9.9)
        assert result["restore_pulses_b_one"] == 80 and result["restore_pulses_a_two"] == 92
        assert result["restore_left_a_one_mv"] == pytest.approx(-9.0)
        assert result["pass_start_two_mv"] == pytest.approx(0.4)


def test_restore_setting(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.delenv("SIGNOFF_RESTORE", raising=False)
    assert aged.settings()["restore"] is False
    for value, expected in (("1", True), ("1.0", True), ("0", False)):
        monkeypatch.setenv("SIGNOFF_RESTORE", value)
        assert aged.settings()["restore"] is expected
    for value in ("2", "yes", ""):
        monkeypatch.setenv("SIGNOFF_RESTORE", value)
        with pytest.raises(ValueError):
            aged.settings()


def altered_readings(follower, prefix, change):
    """The follower with the output of each run whose name starts with prefix passed through change."""
    honest = follower.run

    def run(name, body, control):
        text = honest(name, body, control)
        return change(text) if name.startswith(prefix) else text

    follower.run = run
    return follower


@pytest.mark.parametrize("prefix", ["reading_", "restore_a_", "restore_b_"])
@pytest.mark.parametrize("change", [lambda text: text.replace("cell_a 27.0 ", "cell_a 27.0 x"),
                                    lambda text: re.sub(r"(cell_b \S+ \S+)", r"\1 0", text),
                                    lambda text: "\n".join(line for line in text.splitlines()
                                                           if not line.startswith("cell_b")),
                                    lambda text: ""])
def test_garbled_or_missing_cell_readings_fail_the_restore(prefix, change):
    with pytest.raises(SimulationError):
        aged.run(altered_readings(AgedFollower(), prefix, change), "", 15.0, 27.0, restore=True)
