"""Model fit, worst difference and simulator output parsing."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402
import modelfit  # noqa: E402
from test_aged import AgedFollower  # noqa: E402
from trimsearch import SimulationError  # noqa: E402

# A shunt law near the fitted 1u/5u device at tt: beta0, bex, vth0, tcv, tcv2, nsh0, tcnsh, theta0, tctheta
KNOWN_SHUNT = (1.6e-5, 1.2, 0.56, -8e-4, -4e-7, 1.35, 2e-3, 0.2, 1e-3)


def shunt_grid(params):
    temps, gates = np.meshgrid(np.arange(-40.0, 126.0, 15.0), np.arange(0.6, 1.21, 0.025))
    return temps.ravel(), gates.ravel(), modelfit.shunt_current(params, gates.ravel(), temps.ravel())


def test_shunt_current_in_strong_inversion():
    # beta (V - Vth)^2 / 2n far above threshold, with Vth falling 1 mV/K and beta as T^-1.5
    params = (2e-5, 1.5, 0.5, -1e-3, 0.0, 1.0, 0.0, 0.0, 0.0)
    assert modelfit.shunt_current(params, 1.5, 27.0) == pytest.approx(2e-5 * 1.0 / 2, rel=1e-3)
    hot = 2e-5 * (398.15 / 300.15) ** -1.5 * (1.5 - 0.5 + 0.098) ** 2 / 2
    assert modelfit.shunt_current(params, 1.5, 125.0) == pytest.approx(hot, rel=1e-3)


def test_shunt_fit_recovers_a_known_law():
    print("fitting a synthetic shunt law")
    fitted, rms = modelfit.fit_shunt(*shunt_grid(KNOWN_SHUNT))
    assert rms < 1e-4
    assert fitted["vth0"] == pytest.approx(0.56, abs=2e-3)
    assert fitted["tcv"] == pytest.approx(-8e-4, rel=0.05)
    assert fitted["beta0"] == pytest.approx(1.6e-5, rel=0.05)
    assert fitted["bex"] == pytest.approx(1.2, abs=0.1)


def test_shunt_fit_follows_the_threshold_drift():
    # The same law with its threshold drift reversed must not fit to the same slope
    reversed_drift = list(KNOWN_SHUNT)
    reversed_drift[3] = +8e-4
    fitted, _ = modelfit.fit_shunt(*shunt_grid(reversed_drift))
    assert fitted["tcv"] == pytest.approx(8e-4, rel=0.05)


def test_shunt_fit_fails_on_a_bad_current():
    temps, gates, currents = shunt_grid(KNOWN_SHUNT)
    currents[5] = -1e-9
    with pytest.raises(modelfit.FitError):
        modelfit.fit_shunt(temps, gates, currents)


def test_power_law_and_polynomial_known_answers():
    temps = np.array([-40.0, 27.0, 125.0])
    kelvin = temps + modelfit.KELVIN
    value, exponent = modelfit.fit_power_law(temps, 12e-6 * (kelvin / 300.15) ** 1.5)
    assert value == pytest.approx(12e-6, rel=1e-9)
    assert exponent == pytest.approx(1.5, rel=1e-9)
    temps = np.arange(-40.0, 126.0, 15.0)
    coefficients = modelfit.fit_polynomial(temps, 1e-4 - 2e-6 * (temps - 27) + 3e-9 * (temps - 27) ** 2, 2)
    assert coefficients == pytest.approx([1e-4, -2e-6, 3e-9], rel=1e-6)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_polynomial([0.0, 1.0], [1.0, 2.0], 2)


def test_worst_difference_picks_the_largest_in_both_orders():
    transistors = [(-40.0, 0.1e-3), (27.0, 0.0), (125.0, 0.6e-3)]
    model_points = [(-40.0, 0.4e-3), (27.0, 0.0), (125.0, 0.4e-3)]
    assert modelfit.worst_difference(model_points, transistors) == pytest.approx(0.3e-3)
    assert modelfit.worst_difference(transistors, model_points) == pytest.approx(-0.3e-3)
    assert modelfit.worst_difference(model_points[::-1], transistors[::-1]) == pytest.approx(0.3e-3)


def test_worst_difference_fails_on_unlike_curves():
    with pytest.raises(ValueError):
        modelfit.worst_difference([(27.0, 0.0)], [(27.0, 0.0), (125.0, 0.0)])
    with pytest.raises(ValueError):
        modelfit.worst_difference([(27.0, 0.0)], [(35.0, 0.0)])
    with pytest.raises(ValueError):
        modelfit.worst_difference([], [])


def test_read_table_parses_and_fails_on_garbled_or_missing_output():
    text = "Circuit: x\nshunt -40 0.6 1.5e-08\nnote\nshunt 125 0.6 2.0e-07\n"
    assert modelfit.read_table(text, "shunt", 3).tolist() == [[-40.0, 0.6, 1.5e-8], [125.0, 0.6, 2e-7]]
    for garbled in ("shunt -40 0.6\n", "shunt -40 0.6 $&current\n", "shunt -40 0.6 nan\n", ""):
        with pytest.raises(SimulationError):
            modelfit.read_table(garbled, "shunt", 3)


class Follower:
    """Stands in for ngspice: offset = inject + gain * dq * (1 + drift * (T - 27))."""

    def __init__(self, drift):
        self.drift = drift
        self.count = 0

    def run(self, name, body, control):
        self.count += 1
        dq = float(re.search(r"alterparam dq=(\S+)", control).group(1))
        inject = float(re.search(r"alterparam inject=(\S+)", control).group(1))
        lines = []
        for temperature in re.findall(r"option temp = (\S+)", control):
            value = inject - 36e-6 * dq * (1 + self.drift * (float(temperature) - 27))
            lines.append(f"offset {temperature} {value:.9e}")
        return "\n".join(lines)


def test_compare_reports_the_known_disagreement():
    # A relative drift of 1e-4 per K on 15 mV of correction parts by 0.147 mV at 125 C
    followers = {"transistors": Follower(0.0), "model": Follower(1e-4)}
    errors, worst, trims = model.compare(lambda label, tag: followers[label],
                                         {"transistors": "q0={q0}", "model": "q0={q0}"}, {"inject_mv": 15.0})
    assert errors["differential_plus"] == pytest.approx(-0.147e-3, rel=1e-3)
    assert errors["differential_minus"] == pytest.approx(0.147e-3, rel=1e-3)
    assert worst["differential_plus"]["transistors"] == pytest.approx(0.0, abs=2e-6)

    # 15 mV at 36 uV/fC, with the sign that nulls the injection
    assert trims["transistors", +1] == pytest.approx(416.67, rel=1e-4)
    assert trims["model", -1] == pytest.approx(-416.67, rel=1e-4)


class DriftingFollower(AgedFollower):
    """The aged stand-in with extra x (T - 27) more offset, which a pass at 27 C can't see."""

    def __init__(self, extra):
        super().__init__()
        self.extra = extra

    def run(self, name, body, control):
        lines = []
        for line in super().run(name, body, control).splitlines():
            fields = line.split()
            if fields[0] == "offset":
                value = float(fields[2]) + self.extra * (float(fields[1]) - 27)
                line = f"offset {fields[1]} {value:.9e}"
            lines.append(line)
        return "\n".join(lines)


@pytest.mark.parametrize("extra", [2e-6, -2e-6])
def test_aged_comparison_reports_the_known_disagreement(extra):
    # The pass at 27 C takes the same pulses on both, so they part by 98 x extra at 125 C
    followers = {"transistors": AgedFollower(), "model": DriftingFollower(extra)}
    bodies = {"transistors": "q0={q0}", "model": "q0={q0}"}
    conditions = {"inject_mv": 15.0}
    _, _, trims = model.compare(lambda label, tag: followers[label], bodies, conditions)
    errors, worst, pulses = model.compare_aged(lambda label, tag: followers[label], bodies, conditions, trims)
    assert sorted(errors) == ["aged_minus_ratio110", "aged_minus_ratio90", "aged_plus_ratio110",
                              "aged_plus_ratio90"]
    for tag, error in errors.items():
        assert error == pytest.approx(98 * extra, rel=1e-6), tag
        assert pulses[f"{tag}_model"] == pulses[f"{tag}_transistors"] > 0
    assert pulses["aged_plus_ratio110_model"] == 78


def test_missing_model_output_fails():
    class Silent:
        count = 0

        def run(self, name, body, control):
            return "Circuit: probe\nError: no such vector\n"

    with pytest.raises(SimulationError):
        model.measure(Silent(), {"vdd": 3.3, "vcm": 1.0, "q0": 1276.0}, 27.0)
