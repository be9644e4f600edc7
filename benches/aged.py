"""Residual offset after 10 years at 125 C and a recalibration pass."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import residual  # noqa: E402
from trimsearch import SimulationError, secant_search, worst_abs  # noqa: E402

AGE_YEARS = 10
LOSS_RATIOS = (0.9, 1.1)
TUN_RATE_FC_PER_US = 5.0
PULSE_US = 0.4
STEP_FC = TUN_RATE_FC_PER_US * PULSE_US
MAX_PULSES = 255

# Raising cell b moves the offset negative and raising cell a moves it positive.
RAISED_CELL = {+1: "b", -1: "a"}

# First guess of the offset moved by one fC on one cell, for the secant's second point
RAISE_GUESS_V_PER_FC = 40e-6

# fg_store's loss law: 180 fC x ratio x (age x AF / 10 years)^0.55, AF the Arrhenius factor
# of 12,765 K referred to 125 C
LOSS_10Y_FC = 180.0
LOSS_EXPONENT = 0.55
LOSS_REFERENCE_K = 398.15
ACTIVATION_K = 12765.0


def loss_fc(years, temperature=125.0, ratio=1.0):
    """Charge (fC) that a cell loses in years at temperature (C)."""
    factor = math.exp(-ACTIVATION_K * (1.0 / (temperature + 273.15) - 1.0 / LOSS_REFERENCE_K))
    return LOSS_10Y_FC * ratio * (years * factor / 10.0) ** LOSS_EXPONENT


def age_for_loss(lost_fc):
    """Years at 125 C after which a cell has lost lost_fc."""
    if lost_fc < 0:
        raise SimulationError(f"a charge gain of {-lost_fc:.1f} fC, not a loss, would be needed")
    return 10.0 * (lost_fc / LOSS_10Y_FC) ** (1.0 / LOSS_EXPONENT)


def settings():
    """Bench conditions, with the temperature of the pass."""
    conditions = residual.settings()
    conditions["pass_temp"] = float(os.environ.get("SIGNOFF_PASS_TEMP", "27"))
    return conditions


def named_cell(dq):
    """The cell that the production trim raised, which every pass raises."""
    if dq == 0:
        raise SimulationError("a trim of exactly zero raises neither cell")
    return "b" if dq < 0 else "a"


@dataclass
class Pass:
    cell: str
    start: float
    pulses: int

    @property
    def raise_fc(self):
        return self.pulses * STEP_FC


def changed(value, start):
    return value * start < 0


def first_changed_step(offset, crossing, start):
    """Pulse count at which the offset first has the sign opposite to start.

    The crossing of the continuous raise picks the nearest step. Its sign tells which
    neighbour completes the pair, and the pair must straddle the crossing.
    """
    nearest = max(round(crossing / STEP_FC), 0)
    values = {0: start}
    if nearest not in values:
        values[nearest] = offset(nearest * STEP_FC)
    other = nearest - 1 if changed(values[nearest], start) else nearest + 1
    if other not in values:
        values[other] = offset(other * STEP_FC)
    below, above = sorted((nearest, other))
    if changed(values[below], start) or not changed(values[above], start):
        raise SimulationError(f"steps {below} and {above} do not straddle the crossing at {crossing:.2f} fC "
                              f"({values[below] * 1e3:+.4f} and {values[above] * 1e3:+.4f} mV)")
    print(f"    {below} pulses {values[below] * 1e3:+.4f} mV, {above} pulses {values[above] * 1e3:+.4f} mV",
          flush=True)
    return above


def recalibration_pass(offset, cell=None):
    """One pass by operating points: the pulses on one cell until the offset changes sign.

    offset(raise_a, raise_b) gives the offset at the pass temperature with that much charge
    added to each cell. The pass raises the named cell only, and a start sign that this cell
    can't correct ends it with no pulse. With no cell named, the start sign picks the cell.
    """
    start = offset(0.0, 0.0)
    if start == 0:
        raise SimulationError("offset exactly zero at the first decision, no start sign")
    needed = RAISED_CELL[1 if start > 0 else -1]
    cell = cell or needed
    if cell != needed:
        print(f"    first decision {start * 1e3:+.4f} mV, cell {cell} can't correct it: no pulse", flush=True)
        return Pass(cell, start, 0)

    # Find the crossing on a continuous raise
    def raised(charge):
        return offset(charge, 0.0) if cell == "a" else offset(0.0, charge)

    guess = min(abs(start) / RAISE_GUESS_V_PER_FC, MAX_PULSES * STEP_FC)
    crossing, _ = secant_search(raised, 0.0, guess, residual.TOLERANCE_V, first_value=start)
    if crossing <= 0:
        raise SimulationError(f"raising cell {cell} moves the offset away from zero")
    print(f"    first decision {start * 1e3:+.4f} mV, raising cell {cell}, crossing at {crossing:.2f} fC",
          flush=True)

    # Confirm the steps on both sides
    pulses = first_changed_step(raised, crossing, start)
    if pulses > MAX_PULSES:
        raise SimulationError(f"{pulses} pulses on cell {cell}, the pass fails after {MAX_PULSES}")
    return Pass(cell, start, pulses)


def follower_offset(spice, body, dq, inject, name, temperature, state):
    """Offset function of a pass on the follower, raises added to those in state."""
    steps = iter(range(1000))

    def offset(raise_a, raise_b):
        raised = dict(state, raise_a=state.get("raise_a", 0.0) + raise_a,
                      raise_b=state.get("raise_b", 0.0) + raise_b)
        return residual.offset_at(spice, body, dq, inject, f"{name}_{next(steps)}", temperature, **raised)

    return offset


@dataclass
class Recalibration:
    tag: str
    cell: str
    uncompensated: float
    pulses: int
    repeat_pulses: int
    points: list

    @property
    def raise_fc(self):
        return self.pulses * STEP_FC

    @property
    def residual(self):
        return worst_abs(value for _, value in self.points)


def recalibrate(spice, body, dq, inject, ratio, pass_temp=residual.TRIM_TEMP):
    """Age the trimmed follower, run a pass and a second one after it, and sweep."""
    tag = f"{'plus' if inject > 0 else 'minus'}_ratio{round(ratio * 100)}"
    cell = named_cell(dq)
    state = {"age": AGE_YEARS, "loss_ratio": ratio, "raise_a": 0.0, "raise_b": 0.0}
    print(f"  loss ratio {ratio}: pass at {pass_temp:g} C on cell {cell}", flush=True)

    # Run the pass on the aged state
    first = recalibration_pass(follower_offset(spice, body, dq, inject, f"pass_{tag}", pass_temp, state), cell)
    state[f"raise_{cell}"] += first.raise_fc

    # Repeat it, which must see the overshoot and end with no pulse
    repeat = recalibration_pass(follower_offset(spice, body, dq, inject, f"repeat_{tag}", pass_temp, state), cell)
    state[f"raise_{cell}"] += repeat.raise_fc
    print(f"    second pass: {repeat.pulses} pulses", flush=True)

    # Sweep the raised state
    points = residual.sweep(spice, body, dq, inject, f"sweep_{tag}", **state)
    residual.print_points(points)
    return Recalibration(tag, cell, first.start, first.pulses, repeat.pulses, points)


def figures(cases):
    """Worst figures over the cases, then each case's own."""
    if not cases:
        raise ValueError("no recalibrations")
    result = {
        "uncompensated_mv": abs(worst_abs(case.uncompensated for case in cases)) * 1e3,
        "residual_mv": abs(worst_abs(case.residual for case in cases)) * 1e3,
        "raise_max_fc": max(case.raise_fc for case in cases),
        "repeat_pulses": max(case.repeat_pulses for case in cases),
    }
    for case in cases:
        result[f"uncompensated_{case.tag}_mv"] = case.uncompensated * 1e3
        result[f"raise_{case.tag}_fc"] = case.raise_fc
        result[f"pulses_{case.tag}"] = case.pulses
        result[f"repeat_pulses_{case.tag}"] = case.repeat_pulses
        result[f"residual_{case.tag}_mv"] = case.residual * 1e3
    return result


def run(spice, body, inject_mv, pass_temp=residual.TRIM_TEMP):
    cases = []
    for sign in (+1, -1):
        inject = sign * inject_mv * 1e-3
        dq = residual.trim(spice, body, inject)
        for ratio in LOSS_RATIOS:
            cases.append(recalibrate(spice, body, dq, inject, ratio, pass_temp))
    return cases


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def main():
    conditions = settings()
    spice = residual.simulator("aged")
    cases = run(spice, residual.circuit(conditions), conditions["inject_mv"], conditions["pass_temp"])
    print_figures(figures(cases))
    print(f"simulations = {spice.count}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError) as error:
        print(f"aged: {error}", file=sys.stderr)
        sys.exit(1)
