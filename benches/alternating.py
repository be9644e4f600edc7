"""Residual offset after recalibration passes alternating between 125 and -40 C."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import aged  # noqa: E402
import residual  # noqa: E402
from trimsearch import SimulationError, worst_abs  # noqa: E402

PASS_TEMPERATURES = (125.0, -40.0) * 4
READ_TEMP = residual.TRIM_TEMP


@dataclass
class Sequence:
    tag: str
    cell: str
    trimmed: tuple
    fresh: list
    passes: list = field(default_factory=list)
    final: tuple = ()
    points: list = field(default_factory=list)

    def raised_fc(self, cell):
        return sum((result.raise_fc for _, result, _ in self.passes if result.cell == cell), 0.0)

    def rise_mv(self, cell):
        index = 0 if cell == "a" else 1
        return (self.final[index] - self.trimmed[index]) * 1e3

    @property
    def residual(self):
        return worst_abs(value for _, value in self.points)


def alternate(spice, body, inject, either=False):
    """Trim the fresh follower, run the alternating passes, and sweep what they leave."""
    tag = "plus" if inject > 0 else "minus"
    dq = residual.trim(spice, body, inject)
    cell = aged.named_cell(dq)

    # Read the trimmed cells and sweep the fresh part
    _, *trimmed = residual.state_at(spice, body, dq, inject, f"trimmed_{tag}", READ_TEMP)
    fresh = residual.sweep(spice, body, dq, inject, f"fresh_{tag}")
    sequence = Sequence(tag, cell, tuple(trimmed), fresh)
    print(f"  named cell {cell}, trimmed cells {trimmed[0]:.5f} and {trimmed[1]:.5f} V, "
          f"fresh residual {worst_abs(v for _, v in fresh) * 1e3:+.3f} mV", flush=True)

    # Run the passes in turn
    state = {"raise_a": 0.0, "raise_b": 0.0}
    for number, temperature in enumerate(PASS_TEMPERATURES, 1):
        print(f"  pass {number} at {temperature:g} C", flush=True)
        offset = aged.follower_offset(spice, body, dq, inject, f"pass{number}_{tag}", temperature, state)
        result = aged.recalibration_pass(offset, None if either else cell)
        state[f"raise_{result.cell}"] += result.raise_fc
        _, cell_a, cell_b = residual.state_at(spice, body, dq, inject, f"cells{number}_{tag}", temperature,
                                              **state)
        sequence.passes.append((temperature, result, (cell_a, cell_b)))
        print(f"    {temperature:6.1f} C  {result.pulses:3d} pulses on cell {result.cell}, "
              f"{result.raise_fc:6.1f} fC, cells {cell_a:.5f} and {cell_b:.5f} V", flush=True)

    # Read the cells and sweep the end state
    _, *final = residual.state_at(spice, body, dq, inject, f"final_{tag}", READ_TEMP, **state)
    sequence.final = tuple(final)
    sequence.points = residual.sweep(spice, body, dq, inject, f"sweep_{tag}", **state)
    residual.print_points(sequence.points)
    return sequence


def figures(sequences):
    """Worst figures over both signs, then each sign's own."""
    if not sequences:
        raise ValueError("no pass sequences")
    result = {
        "residual_mv": abs(worst_abs(sequence.residual for sequence in sequences)) * 1e3,
        "raise_mv": max(sequence.rise_mv(sequence.cell) for sequence in sequences),
    }
    for sequence in sequences:
        tag = sequence.tag
        result[f"residual_{tag}_mv"] = sequence.residual * 1e3
        result[f"fresh_residual_{tag}_mv"] = worst_abs(value for _, value in sequence.fresh) * 1e3
        result[f"raise_{tag}_mv"] = sequence.rise_mv(sequence.cell)
        for cell in ("a", "b"):
            result[f"raise_{cell}_{tag}_fc"] = sequence.raised_fc(cell)
            result[f"rise_{cell}_{tag}_mv"] = sequence.rise_mv(cell)
        result[f"common_{tag}_mv"] = (sequence.rise_mv("a") + sequence.rise_mv("b")) / 2
        result[f"pulses_{tag}"] = sum(pass_result.pulses for _, pass_result, _ in sequence.passes)
    return result


def run(spice, body, inject_mv, either=False):
    return [alternate(spice, body, sign * inject_mv * 1e-3, either) for sign in (+1, -1)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--either-cell", action="store_true",
                        help="let each pass raise the cell that its start sign picks, for comparison")
    options = parser.parse_args()
    conditions = residual.settings()
    spice = residual.simulator("alternating")
    sequences = run(spice, residual.circuit(conditions), conditions["inject_mv"], options.either_cell)
    aged.print_figures(figures(sequences))
    print(f"simulations = {spice.count}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError) as error:
        print(f"alternating: {error}", file=sys.stderr)
        sys.exit(1)
