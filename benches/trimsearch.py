"""Trim search and temperature sweep of the follower."""

import math
import os
import subprocess
from pathlib import Path

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# Floating gates of the follower decks, each with the fg_store node that carries its stored voltage
FLOATING_GATES = (("fg_a", "xamp.xstore_a.stored"), ("fg_b", "xamp.xstore_b.stored"))
CHARGE_TOLERANCE_V = 10e-6

# Resistance from every node to ground during the searches' operating points
OP_RSHUNT = 1e12
ANALYSES = ("tran", "ac", "dc", "noise", "pz", "sens", "tf", "disto", "pss", "sp")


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


def check_errors(text):
    """Fail on an ngspice error."""
    if "error" in text.lower():
        raise SimulationError("ngspice reported an error")


def fell_back(text):
    """Whether an operating point was found only by ngspice's transient fallback."""
    return "transient op started" in text.lower()


def check_log(text):
    """Fail on an ngspice error, or on an operating point found only by the transient fallback.

    fg_store holds its charge only while time is not above zero, so a transient operating
    point lets the floating gates drift and gives a wrong offset without any error.
    """
    check_errors(text)
    if fell_back(text):
        raise SimulationError("operating point found only by the transient fallback")


def judge_point(stdout, log, points, gates):
    """Whether one operating point fell back to a transient, and its worst floating-gate error.

    Only a point that did not fall back must meet the charge tolerance. An ngspice error,
    a deck with other than one op, or a missing or garbled charge line fails.
    """
    if points != 1:
        raise SimulationError(f"{points} operating points in one deck, one expected")
    check_errors(log)
    fallback = fell_back(log)
    return fallback, check_charge(stdout, points, gates, math.inf if fallback else CHARGE_TOLERANCE_V)


def convergence_aid(control, rshunt=OP_RSHUNT):
    """Control lines that put rshunt on every node for each op, in a deck of operating points only.

    The shunt would drain a floating gate in a transient, and once set it stays in the
    circuit (rshunt=0 does not remove it), so a deck with any other analysis runs as written. In an op fg_store's servo
    holds each gate, so 1 pA from the shunt moves it by about 1 nV. A reset reloads the
    deck's options, so the aid is set again before every op.
    """
    commands = {line.split()[0].lower() for line in control.splitlines() if line.strip()}
    if commands & set(ANALYSES):
        return control
    aided = []
    for line in control.splitlines():
        if line.strip() == "op":
            aided.append(f"option rshunt={rshunt:g}")
        aided.append(line)
    return "\n".join(aided)


def charge_checks(control, gates):
    """Control lines that echo each floating gate's distance from its stored voltage after every op."""
    lines = []
    for line in control.splitlines():
        lines.append(line)
        if line.strip() == "op":
            for gate, stored in gates:
                lines += [f"let charge_error = v({gate}) - v({stored})", f"echo charge {gate} $&charge_error"]
    return "\n".join(lines)


def check_charge(text, points, gates, tolerance=CHARGE_TOLERANCE_V):
    """Largest distance of a floating gate from its stored voltage over the operating points.

    fg_store holds a gate through 1 GOhm, so a homotopy that leaves picoamperes on it moves
    the gate by millivolts without any error from ngspice. Every point must report every gate.
    """
    names = {gate for gate, _ in gates}
    errors = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "charge":
            continue
        if len(fields) != 3 or fields[1] not in names:
            raise SimulationError(f"garbled line {line!r}")
        try:
            errors.append((fields[1], float(fields[2])))
        except ValueError:
            raise SimulationError(f"not a number in {line!r}") from None
    if len(errors) != points * len(gates):
        raise SimulationError(f"{len(errors)} floating-gate checks for {points} operating points")
    if not errors:
        return 0.0
    gate, worst = max(errors, key=lambda error: abs(error[1]))
    if not abs(worst) <= tolerance:
        raise SimulationError(f"{gate} lies {worst * 1e6:+.1f} uV from its stored voltage")
    return worst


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
    """Runs batch decks in one folder with the kit's OSDI models loaded.

    A deck of operating points only runs with the convergence aid unless op_rshunt is None,
    and after every op of a run the floating gates are checked against their stored voltages.
    """

    def __init__(self, folder, header, netlist, includes=(), floating_gates=FLOATING_GATES, op_rshunt=OP_RSHUNT):
        self.folder = Path(folder)
        self.floating_gates = tuple(floating_gates)
        self.op_rshunt = op_rshunt
        self.charge_error = 0.0
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = header
        self.netlist = netlist
        self.includes = list(includes)
        self.count = 0
        osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck"]
        lines += [f"osdi {osdi / name}" for name in OSDI_MODELS]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def simulate(self, name, body, control, gates):
        """Write and run one deck, failing on a non-zero exit. Returns stdout, the whole log and the op count."""
        self.count += 1
        points = sum(line.strip() == "op" for line in control.splitlines())
        control = charge_checks(control, gates)
        if self.op_rshunt is not None:
            control = convergence_aid(control, self.op_rshunt)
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
        return result.stdout, log, points

    def run(self, name, body, control, check=check_log, floating_gates=None):
        gates = self.floating_gates if floating_gates is None else tuple(floating_gates)
        stdout, log, points = self.simulate(name, body, control, gates)
        try:
            check(log)
            error = check_charge(stdout, points, gates)
        except SimulationError as error:
            raise SimulationError(f"{error} on {self.folder / name}.sp, see {name}.log") from None
        self.charge_error = max(self.charge_error, abs(error))
        return stdout

    def run_point(self, name, body, control):
        """One operating point that may take the transient fallback.

        Returns stdout, whether the point fell back, and its worst floating-gate error,
        which must meet the charge tolerance only at a point that did not fall back.
        """
        stdout, log, points = self.simulate(name, body, control, self.floating_gates)
        try:
            fallback, error = judge_point(stdout, log, points, self.floating_gates)
        except SimulationError as error:
            raise SimulationError(f"{error} on {self.folder / name}.sp, see {name}.log") from None
        if not fallback:
            self.charge_error = max(self.charge_error, abs(error))
        return stdout, fallback, error
