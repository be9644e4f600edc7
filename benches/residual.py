"""Residual offset after a 27 C trim, swept over temperature."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from trimsearch import Ngspice, SimulationError, read_points, secant_search, worst_abs  # noqa: E402

TRIM_TEMP = 27.0
TOLERANCE_V = 10e-6
TEMPERATURES = tuple(range(-40, 126, 15))

ROOT = Path(__file__).resolve().parent.parent

FOLLOWER = """
.param dq=0 inject=0 age=0 loss_ratio=1 raise_a=0 raise_b=0
vsupply vdd 0 {vdd}
vcm in 0 {vcm}
vinject source in {inject}
rsource source inp 1k
xbias vdd 0 vdd vbp vbn bias_gen
xamp vdd 0 inp out out fg_a fg_b 0 vbp 0 vdd 0 0 trimbuf_amp q0={q0} dq={dq}
+ age={age} loss_ratio={loss_ratio} raise_a={raise_a} raise_b={raise_b}
cload out 0 2p
"""


def settings():
    """Bench conditions, from signoff's --at parameters or the defaults."""
    return {
        "inject_mv": float(os.environ.get("SIGNOFF_INJECT_MV", "15")),
        "vcm": float(os.environ.get("SIGNOFF_VCM", "1.0")),
        "q0": float(os.environ.get("SIGNOFF_Q0", "1276")),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
    }


def circuit(conditions, follower=FOLLOWER):
    params = f".param vdd={conditions['vdd']} vcm={conditions['vcm']} q0={conditions['q0']}"
    return params + follower


def simulator(name):
    """Ngspice on the follower's netlists in signoff's run folder, or in build/NAME by hand."""
    folder = Path(os.environ.get("SIGNOFF_DIR", f"build/{name}"))
    return Ngspice(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                   [ROOT / "spice/trimbuf_amp.spice"])


def operating_points(temperatures, cells=False):
    """Control lines that echo the offset at each temperature by a fresh operating point.

    With cells, each point also echoes both floating-gate voltages.
    """
    lines = []
    for temperature in temperatures:
        lines += [f"option temp = {temperature}", "op", "let offset = v(out) - v(in)",
                  f"echo offset {temperature} $&offset"]
        if cells:
            lines += ["let fg_a_v = v(fg_a)", "let fg_b_v = v(fg_b)",
                      f"echo cell_a {temperature} $&fg_a_v", f"echo cell_b {temperature} $&fg_b_v"]
    return "\n".join(lines)


def alterations(**values):
    """Control lines that set the follower's parameters and rebuild the circuit."""
    lines = [f"alterparam {name}={value}" for name, value in values.items()]
    return "\n".join(lines + ["reset", ""])


def offset_at(spice, body, dq, inject, name, temperature=TRIM_TEMP, **state):
    """Follower offset V(out) - V(in) for one trim charge, at 27 C unless told.

    state sets more of the follower's parameters (age, loss_ratio, raise_a, raise_b).
    """
    control = alterations(dq=dq, inject=inject, **state) + operating_points([temperature])
    return read_points(spice.run(name, body, control), "offset")[0][1]


def state_at(spice, body, dq, inject, name, temperature=TRIM_TEMP, **state):
    """Follower offset and both floating-gate voltages (V) for one trim charge and state."""
    control = alterations(dq=dq, inject=inject, **state) + operating_points([temperature], cells=True)
    text = spice.run(name, body, control)
    return tuple(read_points(text, tag)[0][1] for tag in ("offset", "cell_a", "cell_b"))


def sweep(spice, body, dq, inject, name, **state):
    """Offsets from -40 to 125 C at a fixed trim charge.

    Each temperature gets its own operating point: in a DC sweep ngspice hands the swept
    value to B-sources as time, which would release the charge hold of fg_store.
    """
    control = alterations(dq=dq, inject=inject, **state) + operating_points(TEMPERATURES)
    points = read_points(spice.run(name, body, control), "offset")
    if len(points) != len(TEMPERATURES):
        raise SimulationError(f"{name}: {len(points)} of {len(TEMPERATURES)} temperatures")
    return points


def trim(spice, body, inject):
    """Search the differential charge that nulls the offset at 27 C."""
    steps = iter(range(1000))
    tag = "p" if inject > 0 else "m"

    def offset(dq):
        return offset_at(spice, body, dq, inject, f"search_{tag}{next(steps)}")

    dq, left = secant_search(offset, 0.0, 200.0 if inject > 0 else -200.0, TOLERANCE_V)
    print(f"inject {inject * 1e3:+.1f} mV: trim dq = {dq:.1f} fC, offset at 27 C {left * 1e6:.2f} uV",
          flush=True)
    return dq


def trim_and_sweep(spice, body, inject):
    """Search the differential charge that nulls the offset at 27 C, then sweep."""
    dq = trim(spice, body, inject)
    tag = "p" if inject > 0 else "m"
    points = sweep(spice, body, dq, inject, f"sweep_{tag}")
    print_points(points)
    return dq, points


def print_points(points):
    for temperature, value in points:
        print(f"  {temperature:6.1f} C  {value * 1e3:+.3f} mV", flush=True)


def main():
    conditions = settings()
    spice = simulator("residual")
    body = circuit(conditions)
    worst = {}
    for sign in (+1, -1):
        inject = sign * conditions["inject_mv"] * 1e-3
        dq, points = trim_and_sweep(spice, body, inject)
        worst[sign] = worst_abs(value for _, value in points)
        print(f"dq_{'plus' if sign > 0 else 'minus'}_fc = {dq:.2f}")
    print(f"residual_plus_mv = {worst[+1] * 1e3:.4f}")
    print(f"residual_minus_mv = {worst[-1] * 1e3:.4f}")
    print(f"residual_mv = {abs(worst_abs(worst.values())) * 1e3:.4f}")
    print(f"charge_error_uv = {spice.charge_error * 1e6:.3f}")
    print(f"simulations = {spice.count}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError) as error:
        print(f"residual: {error}", file=sys.stderr)
        sys.exit(1)
