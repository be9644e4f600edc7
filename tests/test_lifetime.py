"""Loss law, pass timing, passes, checks and worst picks of the lifetime record."""

import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import aged  # noqa: E402
import lifetime  # noqa: E402
from test_aged import DRIFT, FADE, GAIN  # noqa: E402
from trimsearch import SimulationError  # noqa: E402

OPEN_GAIN = 200.0
CAPACITANCE = 1.45e-12


def test_loss_law_known_answers():
    assert aged.loss_fc(10, 125) == pytest.approx(180.0, rel=1e-9)
    # 180 x (1/120)^0.55 in the first month, and the Arrhenius factor of 12,765 K at 27 C
    assert aged.loss_fc(1 / 12, 125) == pytest.approx(12.94, rel=1e-3)
    assert aged.loss_fc(10, 27) == pytest.approx(0.5687, rel=1e-3)
    assert aged.loss_fc(10, 125, 1.1) == pytest.approx(198.0, rel=1e-9)


def test_decision_timing_at_the_hardened_pulse():
    first = lifetime.decision_timing(pulse=False)
    assert first.open_at == pytest.approx(3.2e-6) and first.sample_at == pytest.approx(9.6e-6)
    later = lifetime.decision_timing(pulse=True)
    assert later.pulse_on == pytest.approx(0.1e-6)
    assert later.pulse_off - later.pulse_on == pytest.approx(5e-3)
    assert later.open_at == pytest.approx(50_028 * 100e-9)
    # A pass of n pulses lasts 96 + n (PULSE_CYCLES + 92) cycles
    assert later.sample_at == pytest.approx((50_000 + 92) * 100e-9)
    assert lifetime.tun_rate(1.0) == pytest.approx(4e-4)
    assert lifetime.tun_rate(1.5) * 5e3 == pytest.approx(3.0)


def linear_decide(start, step_v, step_fc=2.0, cell="b", other_fc=0.0, added_fc=None):
    """decide(cell) on an offset that each pulse moves by step_v towards and past zero."""
    state = {"offset": start, "calls": []}

    def decide(pulsed):
        state["calls"].append(pulsed)
        moved = {"a": 0.0, "b": 0.0}
        if pulsed:
            state["offset"] -= math.copysign(step_v, start)
            moved[pulsed] = step_fc if added_fc is None else added_fc
            moved["a" if pulsed == "b" else "b"] = other_fc
        return lifetime.Decision(OPEN_GAIN * state["offset"], moved["a"], moved["b"])

    return decide, state


def test_pass_counts_pulses_until_the_sign_changes():
    # 0.95 mV at 0.1 mV a pulse changes sign at the tenth pulse
    decide, state = linear_decide(0.95e-3, 0.1e-3)
    result = lifetime.run_pass(decide, "b", 2.0)
    assert (result.pulses, result.outcome, result.charge_fc) == (10, "CAL_DONE", pytest.approx(20.0))
    assert state["calls"] == [None] + ["b"] * 10

    # A negative start is corrected by cell a
    decide, _ = linear_decide(-0.35e-3, 0.1e-3)
    assert lifetime.run_pass(decide, "a", 2.0).pulses == 4


def test_pass_with_the_other_sign_ends_with_no_pulse():
    decide, state = linear_decide(-0.35e-3, 0.1e-3)
    result = lifetime.run_pass(decide, "b", 2.0)
    assert (result.pulses, result.outcome, result.charge_fc) == (0, "CAL_DONE", 0.0)
    assert state["calls"] == [None]


def test_pass_fails_after_the_last_pulse():
    decide, _ = linear_decide(1e-3, 1e-6)
    result = lifetime.run_pass(decide, "b", 2.0)
    assert (result.pulses, result.outcome) == (255, "CAL_FAIL")


def test_pass_rejects_a_wrong_pulse():
    decide, _ = linear_decide(1e-3, 0.1e-3, added_fc=1.0)
    with pytest.raises(SimulationError):
        lifetime.run_pass(decide, "b", 2.0)
    decide, _ = linear_decide(1e-3, 0.1e-3, other_fc=0.5)
    with pytest.raises(SimulationError):
        lifetime.run_pass(decide, "b", 2.0)


def synthetic_cell(level, step_v, step_fc=2.0, cell="a", added_fc=None, other_fc=0.0):
    """read() and pulse() of a cell at level (V) that each pulse raises by step_v."""
    state = {"level": level, "reads": 0, "pulses": 0}

    def read():
        state["reads"] += 1
        return state["level"]

    def pulse():
        state["pulses"] += 1
        state["level"] += step_v
        other = "b" if cell == "a" else "a"
        return {cell: step_fc if added_fc is None else added_fc, other: other_fc}

    return read, pulse, state


TARGET = 1.0


def test_restore_counts_pulses_to_its_reading_less_the_trip_error():
    # 27 mV low at 1.25 mV a pulse: within 10 mV of the reading after 14 pulses
    read, pulse, state = synthetic_cell(TARGET - 27e-3, 1.25e-3)
    result = lifetime.run_restore(read, pulse, "a", TARGET, 2.0)
    assert (result.pulses, result.outcome, result.charge_fc) == (14, "PASS", pytest.approx(28.0))
    assert (state["pulses"], state["reads"]) == (14, 15)
    assert result.start == pytest.approx(TARGET - 27e-3)

    # Cell b, 10.1 mV low, takes one pulse
    read, pulse, _ = synthetic_cell(TARGET - 10.1e-3, 1.25e-3, cell="b")
    assert lifetime.run_restore(read, pulse, "b", TARGET, 2.0).pulses == 1


@pytest.mark.parametrize("offset", [5e-3, 0.0, -9.9e-3])
def test_restore_gives_no_pulse_to_a_cell_that_reads_at_its_reading(offset):
    read, pulse, state = synthetic_cell(TARGET + offset, 1.25e-3)
    result = lifetime.run_restore(read, pulse, "a", TARGET, 2.0)
    assert (result.pulses, result.outcome, result.charge_fc) == (0, "PASS", 0.0)
    assert (state["pulses"], state["reads"]) == (0, 1)


def test_trip_error_leaves_the_cell_low():
    assert lifetime.reads_at_target(TARGET - 9.99e-3, TARGET)
    assert not lifetime.reads_at_target(TARGET - 10.01e-3, TARGET)
    assert not lifetime.reads_below_bound(TARGET - 149.99e-3, TARGET)
    assert lifetime.reads_below_bound(TARGET - 150.01e-3, TARGET)


@pytest.mark.parametrize("deficit", [151e-3, 170e-3, 0.5])
def test_restore_fails_below_the_bound_with_no_pulse(deficit):
    read, pulse, state = synthetic_cell(TARGET - deficit, 1.25e-3, cell="b")
    result = lifetime.run_restore(read, pulse, "b", TARGET, 2.0)
    assert (result.pulses, result.outcome, result.charge_fc) == (0, "FAIL", 0.0)
    assert state["pulses"] == 0
    assert "below its reading at the first decision" in result.cause


def test_restore_just_inside_the_bound_pulses():
    # 149 mV low: 139 mV to go at 1.25 mV a pulse is 112 pulses
    read, pulse, _ = synthetic_cell(TARGET - 149e-3, 1.25e-3)
    result = lifetime.run_restore(read, pulse, "a", TARGET, 2.0)
    assert (result.pulses, result.outcome) == (112, "PASS")


def test_restore_fails_after_the_last_pulse():
    read, pulse, state = synthetic_cell(TARGET - 140e-3, 0.1e-3)
    result = lifetime.run_restore(read, pulse, "a", TARGET, 2.0)
    assert (result.pulses, result.outcome, result.cause) == (255, "FAIL", "255 pulses")
    assert (state["pulses"], state["reads"]) == (255, 256)

    # A cell that the 255th pulse brings to its reading passes
    read, pulse, _ = synthetic_cell(TARGET - 137.25e-3 + 1e-6, 0.5e-3)
    result = lifetime.run_restore(read, pulse, "a", TARGET, 2.0)
    assert (result.pulses, result.outcome) == (255, "PASS")


def test_restore_rejects_a_wrong_pulse():
    read, pulse, _ = synthetic_cell(TARGET - 30e-3, 1.25e-3, added_fc=1.9)
    with pytest.raises(SimulationError):
        lifetime.run_restore(read, pulse, "a", TARGET, 2.0)
    read, pulse, _ = synthetic_cell(TARGET - 30e-3, 1.25e-3, other_fc=0.05)
    with pytest.raises(SimulationError):
        lifetime.run_restore(read, pulse, "a", TARGET, 2.0)


def test_restore_timing_at_the_hardened_pulse():
    timing = lifetime.restore_timing()
    assert timing.pulse_off - timing.pulse_on == pytest.approx(5e-3)
    assert timing.sample_at == pytest.approx((1 + 50_000 + 64) * 100e-9)
    assert timing.open_at > timing.sample_at


def test_read_decision_and_garbled_output():
    text = "decision 0.25 0 0.00137931\n"
    decision = lifetime.read_decision(text, CAPACITANCE)
    assert decision.sampled == 0.25
    assert decision.moved_a == 0.0 and decision.moved_b == pytest.approx(2.0, rel=1e-6)
    for garbled in ("", "Error: no such vector\n", "decision 0.25 0\n", "decision 0.25 0 nan\n",
                    "decision 0.25 0 $&moved_b\n", text + text):
        with pytest.raises(SimulationError):
            lifetime.read_decision(garbled, CAPACITANCE)


def row(before, after=None, cell_a=0.80, cell_b=0.95, outcome="CAL_DONE"):
    return lifetime.Row(1.0, 125.0, 1, outcome, cell_a, cell_b, before, after)


def test_checks_flag_each_limit():
    trimmed = (0.80, 0.95)
    assert lifetime.check(row(3.9e-3, -3.9e-3), trimmed, "b", 0.88) == []
    assert len(lifetime.check(row(4.1e-3, 1e-3), trimmed, "b", 0.88)) == 1
    assert len(lifetime.check(row(1e-3, -4.1e-3), trimmed, "b", 0.88)) == 1
    assert "outside" in lifetime.check(row(0, cell_a=0.6299), trimmed, "b", 0.88)[0]
    assert "outside" in lifetime.check(row(0, cell_a=1.1301), trimmed, "b", 0.88)[0]
    assert "above its trimmed" in lifetime.check(row(0, cell_b=0.9801), trimmed, "b", 0.88)[0]
    assert lifetime.check(row(0, cell_b=0.9799), trimmed, "b", 0.88) == []
    # The rise is the named cell's only
    assert lifetime.check(row(0, cell_a=0.85), trimmed, "b", 0.88) == []
    assert lifetime.check(row(0, outcome="CAL_FAIL"), trimmed, "b", 0.88) == ["CAL_FAIL"]


def restored(cell, start, pulses=0, outcome="PASS"):
    result = lifetime.RestoreResult(cell, 0.80 if cell == "a" else 0.95, start, pulses, 2.0 * pulses, outcome)
    result.cause = "" if outcome == "PASS" else "255 pulses"
    return result


def test_checks_flag_the_restore():
    trimmed = (0.80, 0.95)
    good = row(0)
    good.restores = [restored("a", 0.78, 10), restored("b", 0.93, 9)]
    assert lifetime.check(good, trimmed, "b", 0.88) == []

    # A restore's FAIL, on either cell
    for cell in "ab":
        failed = row(0)
        failed.restores = [restored("a", 0.78), restored("b", 0.93)]
        failed.restores["ab".index(cell)] = restored(cell, 0.70, 255, "FAIL")
        flags = lifetime.check(failed, trimmed, "b", 0.88)
        assert flags == [f"restore of cell {cell} FAIL, 255 pulses"]
        assert lifetime.flag_codes(flags) == "L"

    # A cell below its window before the restore, though restored after it
    low = row(0)
    low.restores = [restored("a", 0.6299, 60), restored("b", 0.93)]
    flags = lifetime.check(low, trimmed, "b", 0.88)
    assert flags == ["cell a at 0.6299 V before the restore, outside V0 +/- 0.25 V"]
    assert lifetime.flag_codes(flags) == "W"
    low.restores[0] = restored("a", 0.6301, 60)
    assert lifetime.check(low, trimmed, "b", 0.88) == []


def life(rows, interval=0.5):
    part = lifetime.PARTS[0]
    profile = lifetime.Profile("test", 125.0, interval, (125.0,) if interval else ())
    result = lifetime.Life(part, profile, 1.0, "b", (0.80, 0.95), 0.88)
    result.rows = rows
    return result


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_the_worst_in_either_order(order):
    rows = [row(3.0e-3, -1.0e-3, cell_b=0.96), row(-3.5e-3, 2.0e-3, cell_a=0.70, cell_b=0.99)][::order]
    figures = life(rows).summary()
    assert figures["residual"] == pytest.approx(-3.5e-3)
    assert figures["rise"] == pytest.approx(0.04)
    assert figures["lowest"] == pytest.approx(0.70) and figures["highest"] == pytest.approx(0.99)
    assert figures["pulses"] == 2
    assert (figures["restore_pulses"], figures["restore_largest"]) == (0, 0)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_of_the_restores_in_either_order(order):
    first, second = row(0), row(0)
    first.restores = [restored("a", 0.76, 14), restored("b", 0.93, 3)]
    second.restores = [restored("a", 0.79, 2), restored("b", 0.91, 17)]
    figures = life([first, second][::order]).summary()
    assert (figures["restore_pulses"], figures["restore_largest"]) == (36, 17)
    # The lowest cell is the one read before its restore
    assert figures["lowest"] == pytest.approx(0.76)


@pytest.mark.parametrize("before, after", [(1e-3, -3.6e-3), (-3.6e-3, 1e-3)])
def test_row_worst_takes_either_side_of_the_pass(before, after):
    assert row(before, after).worst == pytest.approx(-3.6e-3)
    assert row(before).worst == pytest.approx(before)


def test_flag_codes():
    flags = lifetime.check(lifetime.Row(1.0, 125.0, 255, "CAL_FAIL", 0.60, 1.2, 5e-3, -5e-3), (0.80, 0.95), "b", 0.88)
    assert lifetime.flag_codes(flags) == "RWUF"
    assert lifetime.flag_codes([]) == "-"


def test_only_lives_with_passes_fail_the_record():
    flagged = [row(5e-3)]
    flagged[0].flags = ["residual +5.00 mV, over 4 mV"]
    assert lifetime.record_failures([life(flagged, interval=None)]) == []
    assert len(lifetime.record_failures([life(flagged)])) == 1


class ModelStandIn:
    """Stands in for ngspice on the model follower and on the pass and restore decks.

    offset = inject + gain x fade x (charge of a - charge of b) + drift x (T - 27), each cell
    losing by the record's law at age and age_temp, cell a loss_ratio times as much, and both
    raised by raise_a and raise_b. The fade is 1 - FADE x the cells' mean charge below their
    trimmed level, so that a restore undoes it as it does on the model. A transient samples
    200 x the offset and adds tun_rate x the pulse's length to the pulsed cell.
    """

    def __init__(self):
        self.transients = []

    def run(self, name, body, control):
        values = {"age": 0.0, "age_temp": 125.0, "loss_ratio": 1.0, "raise_a": 0.0, "raise_b": 0.0}
        values.update((key, float(value)) for key, value in re.findall(r"alterparam (\w+)=(\S+)", control))
        lost = aged.loss_fc(values["age"], values["age_temp"]) if values["age"] else 0.0
        lost_a, lost_b = lost * values["loss_ratio"], lost
        charge_a = values["dq"] / 2 + values["raise_a"] - lost_a
        charge_b = -values["dq"] / 2 + values["raise_b"] - lost_b
        cell_a, cell_b = (1276 + charge_a) / 1450, (1276 + charge_b) / 1450

        def offset(temperature):
            return stand_in_offset(values["inject"], charge_a, charge_b, temperature)

        temperatures = [float(value) for value in re.findall(r"option temp = (\S+)", control)]
        if "tran" in control:
            # The pulse ends before the open phase, so the sample sees its charge
            added = values["tun_rate"] * (values["t_off"] - values["t_on"]) * 1e6
            charge_a += added * (values["pulse_a"] > 1.5)
            charge_b += added * (values["pulse_b"] > 1.5)
            moved_a, moved_b = (1276 + charge_a) / 1450 - cell_a, (1276 + charge_b) / 1450 - cell_b
            kind = name.rsplit("_", 1)[0]
            self.transients.append((kind, temperatures[0], values["pulse_a"], values["pulse_b"]))
            return f"decision {OPEN_GAIN * offset(temperatures[0]):.9e} {moved_a:.9e} {moved_b:.9e}\n"
        lines = []
        for temperature in temperatures:
            lines.append(f"offset {temperature} {offset(temperature):.9e}")
            if "cell_a" in control:
                lines += [f"cell_a {temperature} {cell_a:.9e}", f"cell_b {temperature} {cell_b:.9e}"]
        return "\n".join(lines)


def stand_in_offset(inject, charge_a, charge_b, temperature):
    """The stand-in's offset for the cells' charges (fC from q0, the trim's included)."""
    fade = 1 + FADE * (charge_a + charge_b) / 2
    return inject + GAIN * fade * (charge_a - charge_b) + DRIFT * (temperature - 27)


def expected_restore(deficit_fc, step_fc=2.0):
    """Pulses that bring a cell deficit_fc below its reading to within the 10 mV trip error."""
    return max(math.ceil((deficit_fc - 14.5) / step_fc), 0)


def expected_pass(inject, charge_a, charge_b, temperature, step_fc=2.0):
    """Pulses on cell b of a pass on the stand-in, stepped one by one."""
    if stand_in_offset(inject, charge_a, charge_b, temperature) < 0:
        return 0
    pulses = 1
    while stand_in_offset(inject, charge_a, charge_b + pulses * step_fc, temperature) > 0:
        pulses += 1
    return pulses


def test_a_life_on_the_stand_in():
    spice = ModelStandIn()
    engine = lifetime.Engine(spice, {"vdd": 3.3, "vcm": 1.0, "q0": 1276.0}, CAPACITANCE)
    part = lifetime.Part("test", 15.0, 1.1)
    profile = lifetime.Profile("test", 125.0, 0.5, (125.0, -40.0))
    result = lifetime.live(engine, part, profile, 1.0, log=lambda line: None)

    # A +15 mV trim raises cell b: the cells sit 187.5 fC either side of q0, the restore's targets
    assert result.cell == "b" and len(result.rows) == 21
    assert result.trimmed == pytest.approx((1088.5 / 1450, 1463.5 / 1450), abs=1e-6)

    # Half a year at 125 C takes 38.11 fC from cell a and 34.65 from cell b: 12 and 11 pulses
    lost = 180 * 0.05 ** 0.55
    first = result.rows[1]
    assert first.pass_temp == 125.0
    assert [restore.pulses for restore in first.restores] == [12, 11]
    assert [restore.pulses for restore in first.restores] == [expected_restore(1.1 * lost), expected_restore(lost)]
    assert first.restore("a").start == pytest.approx((1088.5 - 1.1 * lost) / 1450, abs=1e-6)
    assert first.restore("b").charge_fc == pytest.approx(22.0)
    charge_a, charge_b = -187.5 - 1.1 * lost + 24.0, 187.5 - lost + 22.0
    assert first.pulses == expected_pass(15e-3, charge_a, charge_b, 125.0)
    assert first.pulses > 3
    assert first.cell_b == pytest.approx((1276 + charge_b + 2.0 * first.pulses) / 1450, abs=1e-6)

    # The transients: restores of a then b, then the pass's decisions on b alone
    kinds = [(kind, pulse_a > 0, pulse_b > 0) for kind, _, pulse_a, pulse_b in spice.transients]
    first_pass = kinds[:23 + 1 + first.pulses]
    assert first_pass[:12] == [("restore", True, False)] * 12
    assert first_pass[12:23] == [("restore", False, True)] * 11
    assert first_pass[23:] == [("decision", False, False)] + [("decision", False, True)] * first.pulses
    assert not any(kind == "decision" and pulse_a for kind, pulse_a, _ in kinds)

    # Every restore and pass of the life ends, and both cells stay near their readings
    assert all(restore.outcome == "PASS" for row in result.rows for restore in row.restores)
    assert all(row.outcome == "CAL_DONE" for row in result.rows[1:])
    figures = result.summary()
    assert figures["lowest"] > result.trimmed[0] - 0.030
    assert figures["restore_largest"] == 12
    assert figures["restore_pulses"] == sum(restore.pulses for row in result.rows for restore in row.restores)
    assert result.failures == []
