"""Trim search and temperature sweep of the follower."""

import os
import subprocess
from pathlib import Path

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SimulationError(RuntimeError):
    pass


def read_points(text, tag):
    """Read the 'tag x y' lines that a deck echoed, failing on a garbled one."""
    points = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != 3:
            raise SimulationError(f"garbled line {line!r}")
        try:
            points.append((float(fields[1]), float(fields[2])))
        except ValueError:
            raise SimulationError(f"not a number in {line!r}") from None
    if not points:
        raise SimulationError(f"no '{tag}' lines in the simulator output")
    return points


def check_log(text):
    """Fail on an ngspice error, or on an operating point found only by the transient fallback.

    fg_store holds its charge only while time is not above zero, so a transient operating
    point lets the floating gates drift and gives a wrong offset without any error.
    """
    lowered = text.lower()
    if "error" in lowered:
        raise SimulationError("ngspice reported an error")
    if "transient op started" in lowered:
        raise SimulationError("operating point found only by the transient fallback")


def worst_abs(values):
    """Largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def secant_search(function, first, second, tolerance, limit=20, first_value=None):
    """Find x with |function(x)| <= tolerance by the secant method.

    A caller that already holds function(first) passes it as first_value to save a simulation.
    """
    x0, x1 = first, second
    y0 = function(x0) if first_value is None else first_value
    y1 = function(x1)
    for _ in range(limit):
        if abs(y1) <= tolerance:
            return x1, y1
        if y1 == y0:
            raise SimulationError("flat trim response, no search direction")
        x0, x1 = x1, x1 - y1 * (x1 - x0) / (y1 - y0)
        y0, y1 = y1, function(x1)
    if abs(y1) <= tolerance:
        return x1, y1
    raise SimulationError(f"no convergence after {limit} steps, last {y1:.3g}")


class Ngspice:
    """Runs batch decks in one folder with the kit's OSDI models loaded."""

    def __init__(self, folder, header, netlist, includes=()):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = header
        self.netlist = netlist
        self.includes = list(includes)
        self.count = 0
        osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck"]
        lines += [f"osdi {osdi / name}" for name in OSDI_MODELS]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def run(self, name, body, control, check=check_log):
        self.count += 1
        deck = self.folder / f"{name}.sp"
        includes = [self.header, self.netlist, *self.includes]
        text = [f"* {name}"]
        text += [f".include {path}" for path in includes]
        text += [body, ".control", control, "quit", ".endc", ".end", ""]
        deck.write_text("\n".join(text))
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0:
            raise SimulationError(f"ngspice exited with {result.returncode} on {deck}, see {name}.log")
        try:
            check(log)
        except SimulationError as error:
            raise SimulationError(f"{error} on {deck}, see {name}.log") from None
        return result.stdout
