"""Operating points of the searches over mismatch."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import residual  # noqa: E402
from trimsearch import SimulationError  # noqa: E402

TRIM_INJECT_MV = 15.0


class Census:
    """The searches' simulator, counting the operating points that only the transient fallback found.

    Each deck holds one op, so a fallback is pinned to its point. A point that fell back
    is counted and its floating-gate error kept apart; any other failure stops the bench.
    """

    def __init__(self, spice):
        self.spice = spice
        self.points = 0
        self.fallbacks = []
        self.charge_error = 0.0
        self.fallback_charge_error = 0.0

    def run(self, name, body, control):
        text, fallback, error = self.spice.run_point(name, body, control)
        self.points += 1
        if fallback:
            self.fallbacks.append(name)
            self.fallback_charge_error = max(self.fallback_charge_error, abs(error))
            print(f"    {name}: transient fallback, a gate {error * 1e3:+.3f} mV from its charge", flush=True)
        else:
            self.charge_error = max(self.charge_error, abs(error))
        return text

    def figures(self):
        return {
            "fallbacks": len(self.fallbacks),
            "points": self.points,
            "charge_error_uv": self.charge_error * 1e6,
            "fallback_charge_error_uv": self.fallback_charge_error * 1e6,
        }


def label(temperature):
    return f"{temperature:g}c".replace("-", "m")


def survey(census, body, corner_temp, inject_mv=TRIM_INJECT_MV):
    """Offsets with the cells at V0 and at the trim of inject_mv, at 27 C and at the corner's temperature."""
    temperatures = sorted({residual.TRIM_TEMP, corner_temp})
    offsets = {}

    # Take the cells at V0
    for temperature in temperatures:
        offset = residual.offset_at(census, body, 0.0, 0.0, f"v0_{label(temperature)}", temperature)
        print(f"  cells at V0, {temperature:g} C: {offset * 1e6:+.3f} uV", flush=True)
        offsets[f"offset_v0_{label(temperature)}_uv"] = offset * 1e6

    # Search the trim, then take its state
    inject = inject_mv * 1e-3
    dq = residual.trim(census, body, inject)
    for temperature in temperatures:
        offset = residual.offset_at(census, body, dq, inject, f"trim_{label(temperature)}", temperature)
        print(f"  trimmed for {inject_mv:+g} mV, {temperature:g} C: {offset * 1e6:+.3f} uV", flush=True)
        offsets[f"offset_trim_{label(temperature)}_uv"] = offset * 1e6
    return {"dq_fc": dq, **offsets}


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bare", action="store_true", help="run the operating points without the convergence aid")
    arguments = parser.parse_args()

    conditions = residual.settings()
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    spice = residual.simulator("oppoints")
    if arguments.bare:
        spice.op_rshunt = None
    census = Census(spice)
    temperatures = " and ".join(f"{value:g}" for value in sorted({residual.TRIM_TEMP, corner_temp}))
    print(f"operating points at {temperatures} C, {'without' if arguments.bare else 'with'} the aid", flush=True)

    values = survey(census, residual.circuit(conditions), corner_temp)
    print_figures({**values, **census.figures()})
    print(f"simulations = {spice.count}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError) as error:
        print(f"oppoints: {error}", file=sys.stderr)
        sys.exit(1)
