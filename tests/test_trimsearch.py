"""Trim search, worst pick and simulator output parsing."""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import residual  # noqa: E402
from trimsearch import (OP_RSHUNT, Ngspice, SimulationError, charge_checks,  # noqa: E402
                        check_charge, check_log, convergence_aid, fell_back, judge_point, read_points,
                        secant_search, worst_abs)


class LinearFollower:
    """Stands in for ngspice: offset = inject + gain * dq + drift * (T - 27)."""

    def __init__(self, gain, drift):
        self.gain = gain
        self.drift = drift
        self.count = 0

    def run(self, name, body, control):
        self.count += 1
        dq = float(re.search(r"alterparam dq=(\S+)", control).group(1))
        inject = float(re.search(r"alterparam inject=(\S+)", control).group(1))
        lines = []
        for temperature in re.findall(r"option temp = (\S+)", control):
            value = inject + self.gain * dq + self.drift * (float(temperature) - 27)
            lines.append(f"offset {temperature} {value:.9e}")
        return "\n".join(lines)


def test_secant_finds_known_root():
    root, value = secant_search(lambda x: 0.04e-3 * (x - 373.0), 0.0, 200.0, 1e-9)
    assert root == pytest.approx(373.0, abs=1e-3)
    assert abs(value) <= 1e-9


def test_secant_follows_a_negative_slope():
    root, _ = secant_search(lambda x: -0.04e-3 * (x + 200.0), 0.0, 100.0, 1e-9)
    assert root == pytest.approx(-200.0, abs=1e-3)


def test_secant_uses_a_known_first_value():
    calls = []

    def function(x):
        calls.append(x)
        return 0.04e-3 * (x - 373.0)

    root, _ = secant_search(function, 0.0, 200.0, 1e-9, first_value=-0.04e-3 * 373.0)
    assert root == pytest.approx(373.0, abs=1e-3)
    assert 0.0 not in calls


def test_alterations_set_each_parameter_before_the_reset():
    lines = residual.alterations(dq=-417.5, inject=0.015, raise_b=12.0).splitlines()
    assert lines == ["alterparam dq=-417.5", "alterparam inject=0.015", "alterparam raise_b=12.0", "reset"]


def test_secant_fails_on_a_flat_response():
    with pytest.raises(SimulationError):
        secant_search(lambda x: 1.0, 0.0, 1.0, 1e-6)


def test_worst_abs_keeps_sign_in_both_orders():
    assert worst_abs([1.0, -3.0, 2.0]) == -3.0
    assert worst_abs([2.0, -3.0, 1.0]) == -3.0
    assert worst_abs([3.0, -1.0]) == 3.0
    assert worst_abs([-1.0, 3.0]) == 3.0


def test_worst_abs_fails_on_nothing():
    with pytest.raises(ValueError):
        worst_abs([])


def test_read_points_parses_echoed_lines():
    text = "Circuit: x\noffset -40 1.5e-3\nnoise\noffset 125 -2.0e-3\n"
    assert read_points(text, "offset") == [(-40.0, 1.5e-3), (125.0, -2.0e-3)]


def test_read_points_fails_on_garbled_or_missing_output():
    with pytest.raises(SimulationError):
        read_points("offset 27 nan-ish\n", "offset")
    with pytest.raises(SimulationError):
        read_points("offset 27\n", "offset")
    with pytest.raises(SimulationError):
        read_points("", "offset")


def test_trim_and_sweep_on_a_linear_follower():
    # 58 mV per volt of differential trim is 0.02 mV per fC, and 10 uV/K of drift
    follower = LinearFollower(gain=-0.02e-3, drift=10e-6)
    dq, points = residual.trim_and_sweep(follower, "", 15e-3)
    assert dq == pytest.approx(750.0, abs=0.6)
    temperatures = [temperature for temperature, _ in points]
    assert temperatures[0] == -40 and temperatures[-1] == 125 and len(points) >= 8
    worst = worst_abs(value for _, value in points)
    assert worst == pytest.approx(10e-6 * 98, rel=0.02)


def test_trim_and_sweep_with_negative_injection():
    follower = LinearFollower(gain=-0.02e-3, drift=-10e-6)
    dq, points = residual.trim_and_sweep(follower, "", -15e-3)
    assert dq == pytest.approx(-750.0, abs=0.6)
    assert worst_abs(value for _, value in points) == pytest.approx(-10e-6 * 98, rel=0.02)


def test_check_log_passes_a_clean_run():
    check_log("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


def test_check_log_fails_on_error_or_transient_fallback():
    with pytest.raises(SimulationError):
        check_log("Error: unknown subckt: xamp.xcore\n")
    with pytest.raises(SimulationError):
        check_log("Warning: source stepping failed\nNote: Transient op started\n")


# Floating-gate checks after each operating point

GATES = (("fg_a", "xamp.xstore_a.stored"), ("fg_b", "xamp.xstore_b.stored"))


def test_charge_checks_follow_every_op():
    lines = charge_checks("option temp = 27\nop\necho offset\noption temp = 125\nop", GATES).splitlines()
    assert lines.count("let charge_error = v(fg_a) - v(xamp.xstore_a.stored)") == 2
    assert lines.count("echo charge fg_b $&charge_error") == 2
    assert lines.index("echo charge fg_a $&charge_error") == 3


def test_charge_error_is_the_largest_of_both_signs():
    text = "charge fg_a 1.5e-06\ncharge fg_b -4.0e-06\noffset 27 1e-3\ncharge fg_a 2.0e-06\ncharge fg_b 3.0e-06"
    assert check_charge(text, 2, GATES) == pytest.approx(-4.0e-6)
    swapped = "charge fg_a -1.5e-06\ncharge fg_b 4.0e-06\ncharge fg_a 2.0e-06\ncharge fg_b 3.0e-06"
    assert check_charge(swapped, 2, GATES) == pytest.approx(4.0e-6)


@pytest.mark.parametrize("value", ["1.2e-05", "-1.2e-05", "3.5e-03"])
def test_a_gate_off_its_charge_fails(value):
    with pytest.raises(SimulationError, match="from its stored voltage"):
        check_charge(f"charge fg_a {value}\ncharge fg_b 0", 1, GATES)


@pytest.mark.parametrize("text", ["charge fg_a 0", "", "charge fg_a 0\ncharge fg_b 0\ncharge fg_a 0"])
def test_missing_or_extra_charge_lines_fail(text):
    with pytest.raises(SimulationError, match="floating-gate checks"):
        check_charge(text, 1, GATES)


@pytest.mark.parametrize("line", ["charge fg_a", "charge fg_c 0", "charge fg_a nan-ish", "charge fg_a 1 2"])
def test_garbled_charge_lines_fail(line):
    with pytest.raises(SimulationError):
        check_charge(f"{line}\ncharge fg_b 0", 1, GATES)


def test_not_a_number_fails_the_charge_check():
    with pytest.raises(SimulationError):
        check_charge("charge fg_a nan\ncharge fg_b 0", 1, GATES)


def test_decks_without_gates_pass_with_no_lines():
    assert check_charge("offset 27 0.001", 3, ()) == 0.0


# Convergence aid of the operating points

def test_aid_goes_before_each_op():
    control = "alterparam dq=1\nreset\noption temp = 27\nop\nlet x = v(out)\nreset\noption temp = 125\n op \necho x"
    lines = convergence_aid(control).splitlines()
    assert lines == ["alterparam dq=1", "reset", "option temp = 27", "option rshunt=1e+12", "op", "let x = v(out)",
                     "reset", "option temp = 125", "option rshunt=1e+12", " op ", "echo x"]
    assert OP_RSHUNT == 1e12


@pytest.mark.parametrize("analysis", ["tran 1n 1u", "ac dec 10 1 1e6", "dc vin 0 1 0.1", "noise v(out) vin dec 10 1 1e3",
                                      "TRAN 1n 1u"])
def test_aid_leaves_a_deck_with_another_analysis_alone(analysis):
    control = f"option temp = 27\nop\nlet x = v(out)\n{analysis}\nmeas tran y find v(out) at=1u"
    assert convergence_aid(control) == control
    assert convergence_aid("") == ""


SHUNT_DECK = """v1 a 0 1
r1 a b 1e12
cb b 0 1p
"""


@pytest.mark.parametrize("op_rshunt, expected", [(OP_RSHUNT, 0.5), (None, 1.0)])
def test_aid_acts_in_an_op(tmp_path, op_rshunt, expected):
    # b hangs on 1 TOhm from a at 1 V, so the shunt of 1 TOhm halves it
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    spice = Ngspice(tmp_path / "run", header, header, floating_gates=(), op_rshunt=op_rshunt)
    control = "op\nlet held = v(b)\necho node 0 $&held\nreset\nop\nlet held = v(b)\necho node 1 $&held"
    points = read_points(spice.run("shunt", SHUNT_DECK, control), "node")
    print(f"b at {points[0][1]:.4f} and {points[1][1]:.4f} V")
    assert [value for _, value in points] == pytest.approx([expected, expected], abs=1e-4)


def test_aid_stays_out_of_a_transient(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    spice = Ngspice(tmp_path / "run", header, header, floating_gates=())
    control = "op\nlet held = v(b)\necho node 0 $&held\ntran 1n 10n\nlet last = v(b)[length(v(b)) - 1]\necho node 1 $&last"
    points = read_points(spice.run("shunt", SHUNT_DECK, control), "node")
    print(f"b at {points[0][1]:.4f} V in the op and {points[1][1]:.4f} V in the transient")
    assert [value for _, value in points] == pytest.approx([1.0, 1.0], abs=1e-4)
    assert "rshunt" not in (tmp_path / "run/shunt.sp").read_text()


# One operating point that may fall back to a transient

FALLBACK_LOG = """Warning: Dynamic gmin stepping failed
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""
CLEAN_LOG = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
DRIFTED = "charge fg_a -2.4e-03\ncharge fg_b 2.6e-03\noffset 27 2.03e-3\n"
HELD = "charge fg_a 3.0e-09\ncharge fg_b -5.0e-09\noffset 27 2.03e-3\n"


def test_fallback_is_read_from_the_log():
    assert fell_back(FALLBACK_LOG)
    assert not fell_back(CLEAN_LOG)
    assert not fell_back("")


def test_a_point_that_fell_back_keeps_its_drift():
    fallback, error = judge_point(DRIFTED, FALLBACK_LOG + DRIFTED, 1, GATES)
    assert fallback and error == pytest.approx(2.6e-3)
    fallback, error = judge_point(HELD, FALLBACK_LOG + HELD, 1, GATES)
    assert fallback and error == pytest.approx(-5.0e-9)


def test_a_clean_point_must_hold_its_charge():
    fallback, error = judge_point(HELD, CLEAN_LOG + HELD, 1, GATES)
    assert not fallback and error == pytest.approx(-5.0e-9)
    with pytest.raises(SimulationError, match="from its stored voltage"):
        judge_point(DRIFTED, CLEAN_LOG + DRIFTED, 1, GATES)


@pytest.mark.parametrize("log", [FALLBACK_LOG, CLEAN_LOG])
def test_a_point_fails_on_an_error_garbled_or_missing_lines(log):
    with pytest.raises(SimulationError, match="error"):
        judge_point(HELD, log + "Error: no such vector fg_c\n" + HELD, 1, GATES)
    with pytest.raises(SimulationError):
        judge_point("charge fg_a 1e-9\ncharge fg_b x\n", log, 1, GATES)
    with pytest.raises(SimulationError, match="floating-gate checks"):
        judge_point("charge fg_a 1e-9\n", log, 1, GATES)
    with pytest.raises(SimulationError, match="one expected"):
        judge_point(HELD + HELD, log, 2, GATES)
