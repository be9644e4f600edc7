"""Preparation, timing and figures of the recalibration bench."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import aged  # noqa: E402
import recal  # noqa: E402
from trimsearch import SimulationError  # noqa: E402

PER_MICROAMP_MV = -10.0
TRIM_MV_PER_FC = 0.036
RAISE_B_MV_PER_FC = -0.05
RAISE_A_MV_PER_FC = 0.04
LOSS_MV_PER_FC = 0.03
DRIFT_MV_PER_C = 0.002


class LinearFollower:
    """Stands in for the follower: every term of its offset in mV is linear."""

    def __init__(self, drift=DRIFT_MV_PER_C):
        self.drift = drift
        self.runs = 0

    def offset_mv(self, temperature=27.0, dq=0.0, offset_current=0.0, raise_a=0.0, raise_b=0.0, age=0.0,
                  loss_ratio=1.0):
        self.runs += 1
        lost = aged.LOSS_10Y_FC * (age / 10) ** aged.LOSS_EXPONENT
        trim_sign = -1 if dq > 0 else 1
        return (PER_MICROAMP_MV * offset_current * 1e6 + TRIM_MV_PER_FC * dq + RAISE_A_MV_PER_FC * raise_a
                + RAISE_B_MV_PER_FC * raise_b + trim_sign * LOSS_MV_PER_FC * lost
                + self.drift * (temperature - 27.0))


def conditions(temperature=27.0, tun_rate=5.0, inject_mv=15.0, other_sign=0):
    return {"vdd": 3.3, "vcm": 1.0, "q0": 1276.0, "inject_mv": inject_mv,
            "temperature": temperature, "tun_rate": tun_rate, "other_sign": other_sign}


def test_age_of_ten_years_and_of_one_month():
    assert recal.age_for_loss(180.0) == pytest.approx(10.0, rel=1e-9)
    assert recal.age_for_loss(13.0) == pytest.approx(1 / 12, rel=0.02)


def test_age_fails_on_a_gain():
    with pytest.raises(SimulationError):
        recal.age_for_loss(-1.0)


def test_clock_plan_of_ten_pulses():
    cycles, step_time, stop_time = recal.clock_plan(10)
    assert cycles == 30 + 96 * 14
    assert step_time == pytest.approx(0.5e-6 + 137.4e-6 + 12e-6)
    assert stop_time == pytest.approx(step_time + 6e-6)


def test_prepare_trims_and_ages_a_known_follower():
    follower = LinearFollower()
    state = recal.prepare(follower, conditions())

    # 15 mV of mismatch, nulled by a negative differential charge
    assert state["offset_current"] == pytest.approx(-1.5e-6, rel=1e-6)
    assert state["dq"] == pytest.approx(-15.0 / TRIM_MV_PER_FC, abs=0.01)

    # One pulse of 2 fC on cell b moves the offset by 0.1 mV
    assert state["step_uv"] == pytest.approx(100.0, rel=1e-6)
    assert state["expected_pulses"] == 10
    assert state["lost_fc"] == pytest.approx(0.95 / LOSS_MV_PER_FC, rel=0.01)
    assert state["age"] == pytest.approx(recal.age_for_loss(state["lost_fc"]), rel=1e-9)
    assert state["loss_ratio"] == pytest.approx(1.1)


def test_prepare_trims_and_ages_a_negative_mismatch():
    state = recal.prepare(LinearFollower(), conditions(inject_mv=-15.0))

    # The trim and the aging both change sign, and cell a, 80 uV a pulse, is the one raised
    assert state["offset_current"] == pytest.approx(1.5e-6, rel=1e-6)
    assert state["dq"] == pytest.approx(15.0 / TRIM_MV_PER_FC, abs=0.01)
    assert state["step_uv"] == pytest.approx(80.0, rel=1e-6)
    assert state["expected_pulses"] == 10
    assert state["lost_fc"] == pytest.approx(0.76 / LOSS_MV_PER_FC, rel=0.01)
    assert state["loss_ratio"] == pytest.approx(1 / 1.1)


def test_prepare_keeps_the_aged_state_at_another_tunnelling_rate():
    nominal = recal.prepare(LinearFollower(), conditions())
    fast_tunnelling = recal.prepare(LinearFollower(), conditions(tun_rate=7.5))
    assert fast_tunnelling["lost_fc"] == pytest.approx(nominal["lost_fc"], rel=1e-6)
    assert fast_tunnelling["step_uv"] == pytest.approx(150.0, rel=1e-6)
    assert fast_tunnelling["expected_pulses"] == 7


def test_prepare_ages_further_when_the_corner_starts_high():
    # At 125 C the drift alone leaves 0.98 mV, so the target is that plus four pulses
    state = recal.prepare(LinearFollower(drift=0.01), conditions(temperature=125.0))
    assert state["unaged_mv"] == pytest.approx(0.98, rel=1e-6)
    assert state["lost_fc"] == pytest.approx(0.4 / LOSS_MV_PER_FC, rel=0.01)
    assert state["expected_pulses"] == 14


def test_other_sign_moves_a_positive_part_five_steps_negative():
    follower = LinearFollower()
    state = recal.prepare(follower, conditions(other_sign=1))

    # Cell b corrects a positive offset, so the pass must start 0.5 mV negative and pulse nothing
    assert state["named"] == "b"
    assert state["expected_pulses"] == 0
    fixed = {name: state[name] for name in ("dq", "age", "loss_ratio")}
    offset = follower.offset_mv(offset_current=state["offset_current"], **fixed)
    assert offset == pytest.approx(-0.5, abs=0.02)


def test_other_sign_moves_a_negative_part_five_steps_positive():
    follower = LinearFollower()
    state = recal.prepare(follower, conditions(inject_mv=-15.0, other_sign=1))

    # Cell a, 80 uV a pulse, corrects a negative offset, so the pass starts 0.4 mV positive
    assert state["named"] == "a"
    assert state["expected_pulses"] == 0
    fixed = {name: state[name] for name in ("dq", "age", "loss_ratio")}
    offset = follower.offset_mv(offset_current=state["offset_current"], **fixed)
    assert offset == pytest.approx(0.4, abs=0.016)


def test_transient_log_passes_figures_named_error():
    recal.check_transient_log("job_errors = 0\nsettle_error_mv = 0.1\n")


def test_transient_log_fails_on_an_error_line():
    with pytest.raises(SimulationError):
        recal.check_transient_log("pulses = 10\nError: measure cal_rise when(WHEN) : out of interval\n")


def test_transient_log_fails_on_the_transient_fallback():
    with pytest.raises(SimulationError):
        recal.check_transient_log("Warning: Transient op started\n")


def figure_text(**changes):
    values = {name: 0.0 for name in recal.FIGURES}
    values.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in values.items())


def test_figures_are_read_by_name():
    figures = recal.read_figures(figure_text(pulses=11.0, offset_mv=0.042))
    assert figures["pulses"] == 11.0
    assert figures["offset_mv"] == 0.042


def test_figures_fail_when_one_is_missing():
    text = "\n".join(line for line in figure_text().splitlines() if not line.startswith("job_errors"))
    with pytest.raises(SimulationError):
        recal.read_figures(text)


def test_figures_fail_on_a_garbled_number():
    with pytest.raises(SimulationError):
        recal.read_figures(figure_text().replace("offset_mv = 0.0", "offset_mv = 1.2e-0x"))


def test_figures_fail_on_nan():
    with pytest.raises(SimulationError):
        recal.read_figures(figure_text().replace("offset_mv = 0.0", "offset_mv = nan"))


def test_figures_fail_when_one_is_printed_twice():
    with pytest.raises(SimulationError):
        recal.read_figures(figure_text() + "\npulses = 3\n")


REVERSAL = "Error: time reversal (2.2603659e-05->2.260280888e-05) in Icarus Shim VPI!"


def test_small_time_reversals_are_counted_not_fatal():
    text = f"job_errors = 0\n{REVERSAL}\n{REVERSAL}\n"
    recal.check_transient_log(text)
    count, largest = recal.time_reversals(text)
    assert count == 2
    assert largest == pytest.approx(0.85012e-9, rel=1e-4)


def test_a_large_time_reversal_fails():
    with pytest.raises(SimulationError):
        recal.check_transient_log("Error: time reversal (2.2610e-05->2.2600e-05) in Icarus Shim VPI!\n")


def test_a_reversal_does_not_hide_another_error():
    with pytest.raises(SimulationError):
        recal.check_transient_log(f"{REVERSAL}\nError: no such vector offset_after\n")


def test_the_named_cell_is_the_one_that_the_trim_raised():
    assert recal.named_cell(461.1) == "a"
    assert recal.named_cell(-0.5) == "b"
    with pytest.raises(SimulationError):
        recal.named_cell(0.0)
