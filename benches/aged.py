"""Residual offset after 10 years at 125 C and a recalibration at 27 C."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import residual  # noqa: E402
from trimsearch import Ngspice, SimulationError, secant_search, worst_abs  # noqa: E402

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


@dataclass
class Recalibration:
    tag: str
    cell: str
    uncompensated: float
    pulses: int
    points: list

    @property
    def raise_fc(self):
        return self.pulses * STEP_FC

    @property
    def residual(self):
        return worst_abs(value for _, value in self.points)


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


def recalibrate(spice, body, dq, inject, ratio):
    """Age the trimmed follower, raise one cell in pulse steps until the offset changes sign, and sweep."""
    tag = f"{'plus' if inject > 0 else 'minus'}_ratio{round(ratio * 100)}"
    aged = {"age": AGE_YEARS, "loss_ratio": ratio}

    # Take the uncompensated offset
    start = residual.offset_at(spice, body, dq, inject, f"aged_{tag}", **aged)
    if start == 0:
        raise SimulationError(f"{tag}: aged offset is exactly zero, no start sign")
    cell = RAISED_CELL[1 if start > 0 else -1]
    print(f"  loss ratio {ratio}: aged offset at 27 C {start * 1e3:+.4f} mV, raising cell {cell}", flush=True)

    # Find the crossing on a continuous raise
    steps = iter(range(1000))

    def offset(raise_fc):
        return residual.offset_at(spice, body, dq, inject, f"raise_{tag}_{next(steps)}",
                                  **aged, **{f"raise_{cell}": raise_fc})

    guess = min(abs(start) / RAISE_GUESS_V_PER_FC, MAX_PULSES * STEP_FC)
    crossing, _ = secant_search(offset, 0.0, guess, residual.TOLERANCE_V, first_value=start)
    if crossing <= 0:
        raise SimulationError(f"{tag}: raising cell {cell} moves the offset away from zero")
    print(f"    crossing at {crossing:.2f} fC", flush=True)

    # Confirm the steps on both sides
    pulses = first_changed_step(offset, crossing, start)
    if pulses > MAX_PULSES:
        raise SimulationError(f"{tag}: {pulses} pulses, the pass fails after {MAX_PULSES}")

    # Sweep the raised state
    points = residual.sweep(spice, body, dq, inject, f"sweep_{tag}", **aged,
                            **{f"raise_{cell}": pulses * STEP_FC})
    residual.print_points(points)
    return Recalibration(tag, cell, start, pulses, points)


def figures(cases):
    """Worst figures over the cases, then each case's own."""
    if not cases:
        raise ValueError("no recalibrations")
    result = {
        "uncompensated_mv": abs(worst_abs(case.uncompensated for case in cases)) * 1e3,
        "residual_mv": abs(worst_abs(case.residual for case in cases)) * 1e3,
        "raise_max_fc": max(case.raise_fc for case in cases),
    }
    for case in cases:
        result[f"uncompensated_{case.tag}_mv"] = case.uncompensated * 1e3
        result[f"raise_{case.tag}_fc"] = case.raise_fc
        result[f"pulses_{case.tag}"] = case.pulses
        result[f"residual_{case.tag}_mv"] = case.residual * 1e3
    return result


def run(spice, body, inject_mv):
    cases = []
    for sign in (+1, -1):
        inject = sign * inject_mv * 1e-3
        dq = residual.trim(spice, body, inject)
        for ratio in LOSS_RATIOS:
            cases.append(recalibrate(spice, body, dq, inject, ratio))
    return cases


def main():
    conditions = residual.settings()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/aged"))
    spice = Ngspice(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                    [residual.ROOT / "spice/trimbuf_amp.spice"])
    cases = run(spice, residual.circuit(conditions), conditions["inject_mv"])
    for name, value in figures(cases).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"simulations = {spice.count}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError) as error:
        print(f"aged: {error}", file=sys.stderr)
        sys.exit(1)
