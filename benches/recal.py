"""Recalibration pass of the whole macro."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import residual  # noqa: E402
from aged import RAISED_CELL, STEP_FC, TUN_RATE_FC_PER_US, age_for_loss, named_cell  # noqa: E402
from trimsearch import SimulationError, secant_search  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "build/rtl/fg_check_seq_cosim"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

LOSS_RATIO = 1.1
PROBE_RAISE_FC = 20.0
TARGET_PULSES = 9.5
LEAST_PULSES_MORE = 4
OTHER_SIGN_STEPS = 5

CLOCK_START_S = 0.5e-6
CLOCK_PERIOD_S = 100e-9
RESET_CYCLES = 30
DECISION_CYCLES = 96
SPARE_DECISIONS = 3
SETTLE_S = 12e-6
STEP_S = 6e-6

FIGURES = ("pulses", "decisions", "other_pulses", "charge_a_uv", "charge_b_uv", "offset_mv", "offset_signed_uv",
           "job_errors", "pass_us", "pulse_ns", "settle_error_mv", "gate_error_mv", "step_error_mv", "overlap_time",
           "late_pulses", "wrong_decisions", "idd_pass_ua", "offset_change_uv")

# Follower of the searches, with the pair's mismatch as a current into the first stage's output
FOLLOWER = residual.FOLLOWER + """.param offset_current=0
iinject 0 xamp.out1 {offset_current}
"""

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
REVERSAL_LINE = re.compile(r"^Error: time reversal \(([-+.0-9eE]+)->([-+.0-9eE]+)\) in Icarus Shim VPI!$")
MAX_REVERSAL_S = 5e-9


def settings():
    """Bench conditions from signoff's environment, with the injection and tunnelling rate of --at."""
    return {
        **residual.settings(),
        "temperature": float(os.environ["SIGNOFF_TEMP"]),
        "tun_rate": float(os.environ.get("SIGNOFF_TUN_RATE", str(TUN_RATE_FC_PER_US))),
        "other_sign": round(float(os.environ.get("SIGNOFF_OTHER_SIGN", "0"))),
    }


def clock_plan(expected_pulses):
    """Clock cycles, input step time and stop time of the transient for a pass of n pulses."""
    cycles = RESET_CYCLES + DECISION_CYCLES * (expected_pulses + 1 + SPARE_DECISIONS)
    step_time = CLOCK_START_S + cycles * CLOCK_PERIOD_S + SETTLE_S
    return cycles, step_time, step_time + STEP_S


def time_reversals(text):
    """Count and largest size of the co-simulator's time reversals.

    The Icarus shim of d_cosim reports an error when the logic has run more than one
    time unit ahead of a time point that ngspice then retreats to after a rejected step. The
    logic then waits for ngspice to catch up, so an input reaches it that much late. Up
    to MAX_REVERSAL_S that is harmless against the 100 ns clock, and the bench records it.
    """
    sizes = []
    for line in text.splitlines():
        match = REVERSAL_LINE.match(line.strip())
        if match:
            sizes.append(float(match.group(1)) - float(match.group(2)))
    return len(sizes), max(sizes, default=0.0)


def check_transient_log(text):
    """Fail on an ngspice error line, or on the transient fallback of the operating point."""
    for line in text.splitlines():
        if REVERSAL_LINE.match(line.strip()):
            continue
        if re.match(r"\s*error\b", line, re.IGNORECASE):
            raise SimulationError(f"ngspice reported {line.strip()!r}")
    if "transient op started" in text.lower():
        raise SimulationError("operating point found only by the transient fallback")
    count, largest = time_reversals(text)
    if largest > MAX_REVERSAL_S:
        raise SimulationError(f"the logic ran {largest * 1e9:.2f} ns ahead of the analog")


def read_figures(text, names=FIGURES):
    """The figures that the deck printed, each once and as a number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise SimulationError(f"{match.group(1)} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise SimulationError(f"not a number in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SimulationError(f"not a finite number in {line.strip()!r}")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"no {', '.join(missing)} in the simulator output")
    return found


class Follower:
    """Operating points of the follower in one state, in mV."""

    def __init__(self, spice, body):
        self.spice = spice
        self.body = body
        self.runs = iter(range(1000))

    def offset_mv(self, temperature=residual.TRIM_TEMP, dq=0.0, **state):
        name = f"point{next(self.runs)}"
        return 1e3 * residual.offset_at(self.spice, self.body, dq, 0.0, name, temperature, **state)


def prepare(follower, conditions):
    """Trim the pair's mismatch at 27 C, then age the cells until the pass needs about ten pulses.

    The aged state is set for the nominal charge per pulse, so a pass at another tunnelling
    rate starts from the same cells and takes more or fewer pulses. For a negative mismatch
    cell b loses 10 % more than cell a, so both signs age the cell that trimmed low the least.
    """
    inject = conditions["inject_mv"]
    sign = 1 if inject > 0 else -1

    # Scale the mismatch current at 27 C
    base = follower.offset_mv()
    per_microamp = follower.offset_mv(offset_current=1e-6) - base
    current = (inject - base) / per_microamp * 1e-6
    print(f"mismatch current {current * 1e6:.3f} uA for {inject:+.1f} mV", flush=True)

    # Trim the differential charge at 27 C
    dq, left = secant_search(lambda x: follower.offset_mv(dq=x, offset_current=current) * 1e-3,
                             0.0, -200.0 * sign, residual.TOLERANCE_V)
    named = named_cell(dq)
    print(f"trim dq = {dq:.1f} fC, offset at 27 C {left * 1e6:.2f} uV, cell {named} named", flush=True)

    # Check that the loss moves the offset the way that the named cell corrects
    if RAISED_CELL[sign] != named:
        raise SimulationError(f"a {inject:+.1f} mV mismatch needs cell {RAISED_CELL[sign]} raised after a loss, "
                              f"but the trim raised cell {named}")

    # Take the offset and the step of one pulse at the corner's temperature
    temperature = conditions["temperature"]
    loss_ratio = LOSS_RATIO if sign > 0 else 1 / LOSS_RATIO
    state = {"dq": dq, "offset_current": current, "loss_ratio": loss_ratio}
    unaged = follower.offset_mv(temperature, **state)
    raise_name = f"raise_{RAISED_CELL[sign]}"
    raised = follower.offset_mv(temperature, **{raise_name: PROBE_RAISE_FC}, **state)
    nominal_step = abs(raised - unaged) * STEP_FC / PROBE_RAISE_FC
    step = nominal_step * conditions["tun_rate"] / TUN_RATE_FC_PER_US
    target = sign * max(TARGET_PULSES * nominal_step, sign * unaged + LEAST_PULSES_MORE * nominal_step)
    print(f"at {temperature:.0f} C: unaged offset {unaged:+.4f} mV, {step * 1e3:.1f} uV a pulse on cell "
          f"{RAISED_CELL[sign]}, aged to {target:+.4f} mV", flush=True)

    # Age the cells on the charge lost, which the offset follows nearly linearly
    def aged_offset(lost_fc):
        age = age_for_loss(lost_fc)
        return (follower.offset_mv(temperature, age=age, **state) - target) * 1e-3

    lost, left = secant_search(aged_offset, 0.0, 20.0, 0.2 * nominal_step * 1e-3)
    age = age_for_loss(lost)
    expected = math.ceil(abs(target) / step)
    print(f"aged {age:.4f} years at 125 C, {lost:.2f} fC lost, {(left * 1e3 + target):+.4f} mV before "
          f"the pass, about {expected} pulses", flush=True)
    state = {"dq": dq, "named": named, "offset_current": current, "age": age, "loss_ratio": loss_ratio,
             "expected_pulses": expected, "lost_fc": lost, "unaged_mv": unaged, "step_uv": step * 1e3}
    if conditions["other_sign"]:
        state.update(other_side(follower, conditions, state, sign, nominal_step))
    return state


def other_side(follower, conditions, state, sign, nominal_step):
    """Move the aged offset about five steps to the side that the named cell can't correct.

    The pair's mismatch current is searched again, as a loss mismatch on a part with a small
    trim would leave it, so the pass must end at its first decision with no pulse.
    """
    temperature = conditions["temperature"]
    target = -sign * OTHER_SIGN_STEPS * nominal_step
    fixed = {name: state[name] for name in ("dq", "age", "loss_ratio")}

    def offset(current):
        return (follower.offset_mv(temperature, offset_current=current, **fixed) - target) * 1e-3

    current, left = secant_search(offset, state["offset_current"], state["offset_current"] * 1.01,
                                  0.2 * nominal_step * 1e-3)
    print(f"mismatch current moved to {current * 1e6:.4f} uA, {(left * 1e3 + target):+.4f} mV before "
          f"the pass, which cell {state['named']} can't correct", flush=True)
    return {"offset_current": current, "expected_pulses": 0}


def transient_body(conditions, state):
    cycles, step_time, stop_time = clock_plan(state["expected_pulses"])
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS
    return "\n".join([
        f".param vdd={conditions['vdd']} q0={conditions['q0']} dq={state['dq']}",
        f".param age={state['age']} loss_ratio={state['loss_ratio']} tun_rate={conditions['tun_rate']}",
        f".param offset_current={state['offset_current']} named_b={int(state['named'] == 'b')}",
        f".param other_sign={conditions['other_sign']}",
        f".param clock_cycles={cycles} step_time={step_time} stop_time={stop_time}",
        f".include {ROOT / 'spice/trimbuf.spice'}",
        f".include {stdcells}",
        f'.model sequencer d_cosim simulation="ivlng" sim_args=["{SEQUENCER}"]',
        f".include {ROOT / 'benches/recal_macro.inc'}",
        "",
    ])


def main():
    conditions = settings()
    spice = residual.simulator("recal")
    follower = Follower(spice, residual.circuit(conditions, FOLLOWER))
    state = prepare(follower, conditions)

    print("running the pass on the whole macro", flush=True)
    text = spice.run("pass", transient_body(conditions, state), "", check=check_transient_log)
    reversals, largest = time_reversals((spice.folder / "pass.log").read_text())
    for line in text.splitlines():
        if line.startswith("decision "):
            print(f"  {line}", flush=True)
    figures = read_figures(text)
    for name in ("expected_pulses", "lost_fc", "unaged_mv", "step_uv"):
        print(f"{name} = {state[name]:.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"time_reversals = {reversals}")
    print(f"time_reversal_max_ns = {largest * 1e9:.3f}")
    print(f"simulations = {spice.count}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError) as error:
        print(f"recal: {error}", file=sys.stderr)
        sys.exit(1)
