"""Fit of the amplifier macromodel and its comparison with the transistors."""

import math

import numpy as np

from trimsearch import SimulationError

BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19
KELVIN = 273.15
NOMINAL_C = 27.0

SHUNT_NAMES = ("beta0", "bex", "vth0", "tcv", "tcv2", "nsh0", "tcnsh", "theta0", "tctheta")
SHUNT_START = (1.6e-5, 0.0, 0.55, -8e-4, 0.0, 1.4, 1e-3, -0.3, 2e-3)


class FitError(ValueError):
    pass


def read_table(text, tag, width):
    """Rows of the 'tag v1 ... vN' lines that a deck echoed, failing on a garbled one."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != width + 1:
            raise SimulationError(f"garbled line {line!r}")
        try:
            row = [float(field) for field in fields[1:]]
        except ValueError:
            raise SimulationError(f"not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise SimulationError(f"not a finite number in {line!r}")
        rows.append(row)
    if not rows:
        raise SimulationError(f"no '{tag}' lines in the simulator output")
    return np.array(rows)


def levenberg_marquardt(residuals, start, limit=300):
    """Least squares by Levenberg-Marquardt with a forward-difference Jacobian."""
    params = np.array(start, dtype=float)
    error = residuals(params)
    if not np.all(np.isfinite(error)):
        raise FitError("the start point gives no finite residual")
    cost = error @ error
    damping = 1e-3
    for _ in range(limit):
        jacobian = np.empty((error.size, params.size))
        for index in range(params.size):
            step = 1e-6 * max(abs(params[index]), 1e-3)
            moved = params.copy()
            moved[index] += step
            jacobian[:, index] = (residuals(moved) - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            trial = params + np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
            trial_error = residuals(trial)
            trial_cost = trial_error @ trial_error
            if np.isfinite(trial_cost) and trial_cost < cost:
                break
            damping *= 4
            if damping > 1e12:
                return params, cost
        converged = cost - trial_cost < 1e-12 * cost
        params, error, cost = trial, trial_error, trial_cost
        damping = max(damping / 3, 1e-12)
        if converged:
            break
    return params, cost


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_CHARGE * (np.asarray(temp_c, dtype=float) + KELVIN)


def shunt_current(params, vgate, temp_c):
    """Drain current of a shunt: an EKV interpolation with Vth(T), n(T) and mu(T) laws."""
    beta0, bex, vth0, tcv, tcv2, nsh0, tcnsh, theta0, tctheta = params
    kelvin = np.asarray(temp_c, dtype=float) + KELVIN
    delta = kelvin - (NOMINAL_C + KELVIN)
    vt = BOLTZMANN_OVER_CHARGE * kelvin
    slope = nsh0 + tcnsh * delta
    vth = vth0 + tcv * delta + tcv2 * delta ** 2
    soft = np.logaddexp(0.0, (np.asarray(vgate, dtype=float) - vth) / (2 * slope * vt))
    overdrive = 2 * slope * vt * soft
    beta = beta0 * (kelvin / (NOMINAL_C + KELVIN)) ** (-bex) / (1 + (theta0 + tctheta * delta) * overdrive)
    return 2 * slope * beta * vt ** 2 * soft ** 2


def fit_shunt(temps_c, vgates, currents):
    """Fit the shunt law to currents over gate voltage and temperature, in relative error."""
    temps_c, vgates, currents = (np.asarray(values, dtype=float) for values in (temps_c, vgates, currents))
    if np.any(currents <= 0):
        raise FitError("a shunt current is not positive")
    if len(np.unique(temps_c)) < 3:
        raise FitError("the shunt law needs three temperatures or more")

    def residuals(params):
        with np.errstate(all="ignore"):
            return np.log(shunt_current(params, vgates, temps_c) / currents)

    params, cost = levenberg_marquardt(residuals, SHUNT_START)
    rms = math.sqrt(cost / currents.size)
    return dict(zip(SHUNT_NAMES, params)), rms


def fit_power_law(temps_c, values):
    """value = value_nominal * (T / T_nominal) ** exponent, fitted in logarithms."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or np.any(values <= 0):
        raise FitError("a power law needs two positive values or more")
    ratio = np.log((np.asarray(temps_c, dtype=float) + KELVIN) / (NOMINAL_C + KELVIN))
    exponent, offset = np.polyfit(ratio, np.log(values), 1)
    return float(math.exp(offset)), float(exponent)


def fit_polynomial(temps_c, values, order):
    """Coefficients c0, c1, ... of sum(c_k * (T - 27 C) ** k)."""
    delta = np.asarray(temps_c, dtype=float) - NOMINAL_C
    if delta.size <= order:
        raise FitError(f"an order-{order} polynomial needs more than {order} points")
    return [float(value) for value in np.polyfit(delta, np.asarray(values, dtype=float), order)[::-1]]


def polynomial(coefficients, temps_c):
    delta = np.asarray(temps_c, dtype=float) - NOMINAL_C
    return sum(coefficient * delta ** power for power, coefficient in enumerate(coefficients))


def worst_difference(model_points, transistor_points):
    """Largest model less transistor difference between two (temperature, offset) curves, with its sign."""
    model_points, transistor_points = list(model_points), list(transistor_points)
    if not model_points or len(model_points) != len(transistor_points):
        raise ValueError("curves of different lengths")
    differences = []
    for (model_temp, model_value), (transistor_temp, transistor_value) in zip(model_points, transistor_points):
        if abs(model_temp - transistor_temp) > 1e-6:
            raise ValueError(f"temperatures differ: {model_temp} and {transistor_temp}")
        differences.append(model_value - transistor_value)
    return max(differences, key=abs)


def model_card(name, module, params):
    """An ngspice .model line for the compiled Verilog-A module."""
    fields = " ".join(f"{key}={value:.10g}" for key, value in params.items())
    return f".model {name} {module} {fields}\n"
