"""Residual offset after 10 years at 125 C and a recalibration pass."""

import math
import os
import sys
from dataclasses import dataclass, field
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

# Level restore. A cell moves by 1 / 1.45 pF for each fC. The comparator's trip error is the
# comparator_trip row's limit, which bounds the cmptrip bench's worst of 3.5 mV, and VTH_HI
# sits 160 mV below the production reading.
CELL_V_PER_FC = 1.0 / 1450.0
TRIP_ERROR_V = 10e-3
PLAUSIBILITY_V = 160e-3
RESTORE_TOLERANCE_V = 1e-6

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
    """Bench conditions, with the temperature of the pass and whether a level restore runs before it."""
    conditions = residual.settings()
    conditions["pass_temp"] = float(os.environ.get("SIGNOFF_PASS_TEMP", "27"))
    restore = float(os.environ.get("SIGNOFF_RESTORE", "0"))
    if restore not in (0, 1):
        raise ValueError(f"SIGNOFF_RESTORE is {restore:g}, not 0 or 1")
    conditions["restore"] = restore == 1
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


@dataclass
class Restore:
    cell: str
    target: float
    start: float
    final: float
    pulses: int
    start_offset: float

    @property
    def raise_fc(self):
        return self.pulses * STEP_FC

    @property
    def left(self):
        return self.final - self.target


def reads_at_target(level, target, trip=TRIP_ERROR_V):
    """cmp_lo high: the cell reads at or above its production reading."""
    return level >= target - trip


def reads_below_bound(level, target, trip=TRIP_ERROR_V):
    """cmp_hi low: the cell reads more than the plausibility bound below its production reading."""
    return level < target - PLAUSIBILITY_V + trip


def restore_cell(measure, target, cell, trip=TRIP_ERROR_V):
    """One cell's level restore by operating points, decided as the sequencer does.

    measure(charge) gives the offset and both cell voltages at the pass temperature with that
    much charge added to the cell. cmp_lo rises once the cell reaches its production reading
    less the trip error, and cmp_hi falls more than 160 mV below the reading. Both take the
    trip error on the side that leaves the cell lower or fails it sooner.
    """
    index = 1 if cell == "a" else 2
    threshold = target - trip
    start_offset, *cells = measure(0.0)
    start = cells[index - 1]
    print(f"    restore cell {cell}: {start:.5f} V against its reading {target:.5f} V", flush=True)
    if reads_below_bound(start, target, trip):
        raise SimulationError(f"cell {cell} lies {(target - start) * 1e3:.1f} mV below its reading at the "
                              f"first decision, beyond the plausibility bound: the restore fails")
    if reads_at_target(start, target, trip):
        print(f"    restore cell {cell}: above the threshold, no pulse", flush=True)
        return Restore(cell, target, start, start, 0, start_offset)

    # Find the crossing on a continuous raise
    def below(charge):
        return measure(charge)[index] - threshold

    guess = min((threshold - start) / CELL_V_PER_FC, MAX_PULSES * STEP_FC)
    crossing, _ = secant_search(below, 0.0, guess, RESTORE_TOLERANCE_V, first_value=start - threshold)
    if crossing <= 0:
        raise SimulationError(f"raising cell {cell} moves it down")
    if crossing > MAX_PULSES * STEP_FC:
        raise SimulationError(f"cell {cell} needs {crossing / STEP_FC:.1f} pulses, the restore fails after "
                              f"{MAX_PULSES}")

    # Confirm the steps on both sides. A crossing on a step can round to the wrong count,
    # so the count moves by one where the neighbouring step says so.
    levels = {0: start}

    def level(count):
        if count not in levels:
            levels[count] = measure(count * STEP_FC)[index]
        return levels[count]

    pulses = max(math.ceil(crossing / STEP_FC), 1)
    if reads_at_target(level(pulses - 1), target, trip):
        pulses -= 1
    elif not reads_at_target(level(pulses), target, trip):
        pulses += 1
    if pulses > MAX_PULSES:
        raise SimulationError(f"cell {cell} needs {pulses} pulses, the restore fails after {MAX_PULSES}")
    if (pulses < 1 or reads_at_target(level(pulses - 1), target, trip)
            or not reads_at_target(level(pulses), target, trip)):
        raise SimulationError(f"cell {cell}: no two steps straddle the threshold {threshold:.5f} V near "
                              f"{crossing:.2f} fC")
    final = level(pulses)
    print(f"    restore cell {cell}: {pulses} pulses, {final:.5f} V, {(final - target) * 1e3:+.2f} mV from its "
          f"reading", flush=True)
    return Restore(cell, target, start, final, pulses, start_offset)


def follower_state(spice, body, dq, inject, name, temperature, state, cell):
    """Offset and cell voltages with charge added to one cell on top of state."""
    steps = iter(range(1000))

    def at(charge):
        raised = dict(state, **{f"raise_{cell}": state[f"raise_{cell}"] + charge})
        return residual.state_at(spice, body, dq, inject, f"{name}_{next(steps)}", temperature, **raised)

    return at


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
    restores: list = field(default_factory=list)
    pass_start: float = None

    @property
    def raise_fc(self):
        return self.pulses * STEP_FC

    @property
    def residual(self):
        return worst_abs(value for _, value in self.points)


def production_readings(spice, body, dq, inject):
    """Both cells' voltages as the tester reads them after the trim: 27 C, no age."""
    _, cell_a, cell_b = residual.state_at(spice, body, dq, inject, f"reading_{'plus' if inject > 0 else 'minus'}",
                                          residual.TRIM_TEMP)
    print(f"  production readings {cell_a:.5f} and {cell_b:.5f} V", flush=True)
    return cell_a, cell_b


def recalibrate(spice, body, dq, inject, ratio, pass_temp=residual.TRIM_TEMP, targets=None):
    """Age the trimmed follower, run a pass and a second one after it, and sweep.

    With targets, the production readings of cells a and b, each cell is restored to its
    reading first, cell a then cell b.
    """
    tag = f"{'plus' if inject > 0 else 'minus'}_ratio{round(ratio * 100)}"
    cell = named_cell(dq)
    state = {"age": AGE_YEARS, "loss_ratio": ratio, "raise_a": 0.0, "raise_b": 0.0}
    print(f"  loss ratio {ratio}: {'restore and ' if targets else ''}pass at {pass_temp:g} C on cell {cell}",
          flush=True)

    # Restore each cell to its reading
    restores = []
    for restored, target in zip("ab", targets or ()):
        at = follower_state(spice, body, dq, inject, f"restore_{restored}_{tag}", pass_temp, state, restored)
        result = restore_cell(at, target, restored)
        state[f"raise_{restored}"] += result.raise_fc
        restores.append(result)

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
    uncompensated = restores[0].start_offset if restores else first.start
    return Recalibration(tag, cell, uncompensated, first.pulses, repeat.pulses, points, restores, first.start)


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
    restored = [restore for case in cases for restore in case.restores]
    if restored:
        result["restore_pulses"] = max(restore.pulses for restore in restored)
        result["restore_left_mv"] = worst_abs(restore.left for restore in restored) * 1e3
    for case in cases:
        result[f"uncompensated_{case.tag}_mv"] = case.uncompensated * 1e3
        result[f"raise_{case.tag}_fc"] = case.raise_fc
        result[f"pulses_{case.tag}"] = case.pulses
        result[f"repeat_pulses_{case.tag}"] = case.repeat_pulses
        result[f"residual_{case.tag}_mv"] = case.residual * 1e3
        if case.restores:
            result[f"pass_start_{case.tag}_mv"] = case.pass_start * 1e3
        for restore in case.restores:
            result[f"restore_pulses_{restore.cell}_{case.tag}"] = restore.pulses
            result[f"restore_left_{restore.cell}_{case.tag}_mv"] = restore.left * 1e3
    return result


def run(spice, body, inject_mv, pass_temp=residual.TRIM_TEMP, restore=False):
    cases = []
    for sign in (+1, -1):
        inject = sign * inject_mv * 1e-3
        dq = residual.trim(spice, body, inject)
        targets = production_readings(spice, body, dq, inject) if restore else None
        for ratio in LOSS_RATIOS:
            cases.append(recalibrate(spice, body, dq, inject, ratio, pass_temp, targets))
    return cases


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def main():
    conditions = settings()
    spice = residual.simulator("aged")
    cases = run(spice, residual.circuit(conditions), conditions["inject_mv"], conditions["pass_temp"],
                conditions["restore"])
    print_figures(figures(cases))
    print(f"charge_error_uv = {spice.charge_error * 1e6:.3f}")
    print(f"simulations = {spice.count}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError) as error:
        print(f"aged: {error}", file=sys.stderr)
        sys.exit(1)
