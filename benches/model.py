"""Verilog-A model fit and residual agreement with the transistors."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import aged  # noqa: E402
import modelfit  # noqa: E402
import residual  # noqa: E402
from trimsearch import Ngspice, SimulationError, worst_abs  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build/model/trimbuf.osdi"
FG_CAPACITANCE = 1.45e-12
PROBE_TEMPERATURES = tuple(sorted(set(residual.TEMPERATURES) | {residual.TRIM_TEMP}))
GATE_VOLTAGES = tuple(round(0.6 + 0.025 * step, 4) for step in range(25))
TEST_CURRENT = 0.4e-6
TRIM_STEP_FC = 100.0

# Follower of the transistors with its loop opened for AC, and a test current into out1
PROBE = """
.param dq=0 inject=0
vsupply vdd 0 {vdd}
vcm in 0 {vcm}
vinject source in {inject}
rsource source inp 1k
xbias vdd 0 vdd vbp vbn bias_gen
vprobe inm out dc 0 ac 1
xamp vdd 0 inp inm out fg_a fg_b 0 vbp 0 vdd 0 0 trimbuf_amp q0={q0} dq={dq}
itest 0 xamp.out1 dc 0
cload out 0 2p
xtail_copy tail_copy vbp vdd vdd sg13_hv_pmos w=24u l=2u ng=2
vtail_copy tail_copy 0 {vcm + 0.7}
"""

SHUNT = """
vgate gate 0 0.88
vdrain drain 0 0.8
xshunt drain gate 0 0 sg13_hv_nmos w=1u l=5u ng=1
"""

MODEL_WRAPPER = """* Trimmed amplifier as the fitted Verilog-A model, with the parameters of trimbuf_amp
.subckt trimbuf_model vdd vss inp inm out fg_a fg_b cg tun_a tun_b
+ q0=1276 dq=0 raise_a=0 raise_b=0 age=0 age_temp=125 loss_ratio=1 tun_rate=5 aging=1
ntrim vdd vss inp inm out fg_a fg_b cg tun_a tun_b trimbuf_fit q_a={q0+dq/2+raise_a} q_b={q0-dq/2+raise_b}
+ age={age} age_temp={age_temp} loss_ratio={loss_ratio} tun_rate={tun_rate} aging={aging}
.ends
"""

MODEL_FOLLOWER = """
.param dq=0 inject=0 age=0 age_temp=125 loss_ratio=1 raise_a=0 raise_b=0
vsupply vdd 0 {vdd}
vcm in 0 {vcm}
vinject source in {inject}
rsource source inp 1k
xamp vdd 0 inp out out fg_a fg_b 0 0 0 trimbuf_model q0={q0} dq={dq}
+ age={age} age_temp={age_temp} loss_ratio={loss_ratio} raise_a={raise_a} raise_b={raise_b}
cload out 0 2p
"""

# Cases compared: the differential trim, and a one-sided trim (the cell that must rise is raised
# by the whole dq, the other stays at q0), whose drift is larger
CASES = (("differential", "q0={q0}"), ("one_sided", "q0={q0+abs(dq)/2}"))


def probe_control(corner_temp):
    """Operating points with and without the test current, then the open loop at the corner."""
    lines = []
    for temperature in PROBE_TEMPERATURES:
        lines += [f"option temp = {temperature}", "alter itest dc = 0", "op",
                  "let offset = v(out) - v(in)", "let drain = v(xamp.out1)", "let tail = i(vtail_copy)",
                  f"echo probe {temperature} $&offset $&drain $&tail"]
        for name, current in (("plus", TEST_CURRENT), ("minus", -TEST_CURRENT)):
            lines += [f"alter itest dc = {current}", "op", "let offset = v(out) - v(in)",
                      f"echo {name} {temperature} $&offset"]
    lines += ["alter itest dc = 0", f"option temp = {corner_temp}", "ac dec 40 1 1e9",
              "let loopgain = -v(out)/v(inm)", "let mag = abs(loopgain)",
              "meas ac gain_db find vdb(loopgain) at=1", "meas ac ugbw when mag=1 fall=1",
              "echo loop $&gain_db $&ugbw"]
    return "\n".join(lines)


def shunt_control(drains):
    """Shunt current over its gate voltage at each temperature, drain at the measured out1."""
    lines = []
    for temperature, drain in zip(PROBE_TEMPERATURES, drains):
        lines += [f"option temp = {temperature}", f"alter vdrain dc = {drain:.6f}"]
        for gate in GATE_VOLTAGES:
            lines += [f"alter vgate dc = {gate}", "op", "let current = -i(vdrain)",
                      f"echo shunt {temperature} {gate} $&current"]
    return "\n".join(lines)


def measure(spice, conditions, corner_temp):
    """Block runs of the transistors at this corner."""
    text = spice.run("probe", residual.circuit(conditions, PROBE), probe_control(corner_temp))
    probe = modelfit.read_table(text, "probe", 4)
    moved = [modelfit.read_table(text, name, 2) for name in ("plus", "minus")]
    loop = modelfit.read_table(text, "loop", 2)
    if len(probe) != len(PROBE_TEMPERATURES) or len(loop) != 1:
        raise SimulationError("probe: rows missing from the simulator output")
    for rows in moved:
        if rows.shape != (len(probe), 2) or np.any(rows[:, 0] != probe[:, 0]):
            raise SimulationError("probe: test-current rows do not match the temperatures")
    probe = np.column_stack([probe, moved[0][:, 1], moved[1][:, 1]])
    print(f"probe: {len(probe)} temperatures, open-loop gain {loop[0][0]:.1f} dB, "
          f"unity gain {loop[0][1] / 1e6:.2f} MHz", flush=True)

    text = spice.run("shunt", SHUNT, shunt_control(probe[:, 2]), floating_gates=())
    shunt = modelfit.read_table(text, "shunt", 3)
    if len(shunt) != len(PROBE_TEMPERATURES) * len(GATE_VOLTAGES):
        raise SimulationError("shunt: rows missing from the simulator output")
    print(f"shunt: {len(shunt)} points", flush=True)
    return probe, loop[0], shunt


def fit(probe, loop, shunt, conditions, corner_temp):
    """Model parameters from the block runs."""
    temps = probe[:, 0]
    shunt_params, shunt_rms = modelfit.fit_shunt(shunt[:, 0], shunt[:, 1], shunt[:, 2])
    print(f"shunt law: rms error {shunt_rms * 100:.3f} %", flush=True)
    if shunt_rms > 0.02:
        raise modelfit.FitError(f"shunt law misses the transistor by {shunt_rms * 100:.2f} % rms")

    itail0, tex = modelfit.fit_power_law(temps, probe[:, 3])

    # Take gm1 from the offset that the test current moves, with cell currents from the shunt law
    gm1 = 2 * TEST_CURRENT / (probe[:, 5] - probe[:, 4])
    if np.any(gm1 <= 0):
        raise SimulationError("the test current moved the offset the wrong way")
    baseline = conditions["q0"] * 1e-15 / FG_CAPACITANCE
    cells = 2 * modelfit.shunt_current(list(shunt_params.values()), baseline, temps)
    tail = itail0 * ((temps + modelfit.KELVIN) / (modelfit.NOMINAL_C + modelfit.KELVIN)) ** tex + cells
    slopes = tail / (2 * gm1 * modelfit.thermal_voltage(temps))
    np0, tcnp, tcnp2 = modelfit.fit_polynomial(temps, slopes, 2)

    a0 = 10 ** (loop[0] / 20)
    vos = modelfit.fit_polynomial(temps, probe[:, 1] + conditions["vcm"] / a0, 3)
    corner_index = int(np.argmin(np.abs(temps - corner_temp)))
    cc = gm1[corner_index] / (2 * math.pi * loop[1])

    params = {"cfg": FG_CAPACITANCE, **shunt_params, "itail0": itail0, "tex": tex, "krep": 1.0,
              "np0": np0, "tcnp": tcnp, "tcnp2": tcnp2, "vos0": vos[0], "vos1": vos[1], "vos2": vos[2],
              "vos3": vos[3], "a0": a0, "cc": cc}
    for name, value in params.items():
        print(f"fit_{name} = {value:.6g}")
    return params


def compare(make_spice, bodies, conditions):
    """Trim both followers at 27 C in each case and sign, and sweep temperature.

    Returns the errors and worst residuals by case, and the differential trims by label and sign.
    """
    errors = {}
    worst = {}
    trims = {}
    for case, charge in CASES:
        for sign in (+1, -1):
            inject = sign * conditions["inject_mv"] * 1e-3
            tag = f"{case}_{'plus' if sign > 0 else 'minus'}"
            curves = {}
            for label, body in bodies.items():
                if body.count("q0={q0}") != 1:
                    raise SimulationError(f"{label}: the follower deck has no single q0={{q0}} to set")
                print(f"{tag} on the {label}", flush=True)
                spice = make_spice(label, tag)
                dq, curves[label] = residual.trim_and_sweep(spice, body.replace("q0={q0}", charge), inject)
                if case == "differential":
                    trims[label, sign] = dq
            errors[tag] = modelfit.worst_difference(curves["model"], curves["transistors"])
            worst[tag] = {label: worst_abs(value for _, value in curve) for label, curve in curves.items()}
            print(f"{tag}: model less transistors at worst {errors[tag] * 1e3:+.4f} mV", flush=True)
    return errors, worst, trims


def compare_aged(make_spice, bodies, conditions, trims):
    """The aged bench's cases on both followers: each differential trim aged 10 years at 125 C
    with the loss 10 % apart either way, a pass at 27 C on the named cell, then the sweep."""
    errors = {}
    worst = {}
    pulses = {}
    for sign in (+1, -1):
        inject = sign * conditions["inject_mv"] * 1e-3
        for ratio in aged.LOSS_RATIOS:
            curves = {}
            for label, body in bodies.items():
                print(f"aged, inject {inject * 1e3:+.0f} mV, loss ratio {ratio} on the {label}", flush=True)
                spice = make_spice(label, f"aged_{'plus' if sign > 0 else 'minus'}_{round(ratio * 100)}")
                result = aged.recalibrate(spice, body, trims[label, sign], inject, ratio)
                curves[label] = result.points
                pulses[f"aged_{result.tag}_{label}"] = result.pulses
            tag = f"aged_{result.tag}"
            errors[tag] = modelfit.worst_difference(curves["model"], curves["transistors"])
            worst[tag] = {label: worst_abs(value for _, value in curve) for label, curve in curves.items()}
            print(f"{tag}: model less transistors at worst {errors[tag] * 1e3:+.4f} mV", flush=True)
    return errors, worst, pulses


def trim_sensitivity(spice, body):
    """Offset per fC of differential trim at 27 C, in uV."""
    plus = residual.offset_at(spice, body, TRIM_STEP_FC, 0.0, "up")
    minus = residual.offset_at(spice, body, -TRIM_STEP_FC, 0.0, "down")
    return (plus - minus) / (2 * TRIM_STEP_FC) * 1e6


class FittedModel:
    """The model fitted to block runs of the transistors at the corner that the bench runs at."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.conditions = residual.settings()
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
        if not OSDI.is_file():
            raise SimulationError(f"{OSDI} is missing, run make model")
        self.simulators = []

        # Measure and fit the transistors
        probe, loop, shunt = measure(self.transistors("blocks"), self.conditions, corner_temp)
        self.params = fit(probe, loop, shunt, self.conditions, corner_temp)

        # Write the model card and its wrapper
        model_folder = self.folder / "model"
        model_folder.mkdir(parents=True, exist_ok=True)
        self.card = model_folder / "trimbuf_fit.spice"
        self.card.write_text(modelfit.model_card("trimbuf_fit", "trimbuf", self.params))
        self.wrapper = model_folder / "trimbuf_model.spice"
        self.wrapper.write_text(MODEL_WRAPPER)

    def transistors(self, tag):
        spice = Ngspice(self.folder / tag / "transistors", os.environ["SIGNOFF_HEADER"],
                        os.environ["SIGNOFF_NETLIST"], [ROOT / "spice/trimbuf_amp.spice"])
        self.simulators.append(spice)
        return spice

    def model(self, tag):
        # The model's floating gates are voltage branches, so no homotopy can move them
        spice = Ngspice(self.folder / tag / "model", self.card, self.wrapper, floating_gates=())
        with open(spice.folder / ".spiceinit", "a") as init:
            init.write(f"osdi {OSDI}\n")
        self.simulators.append(spice)
        return spice

    def simulator(self, label, tag):
        return self.transistors(tag) if label == "transistors" else self.model(tag)

    def model_body(self, q0=None):
        charge = self.conditions["q0"] if q0 is None else q0
        return residual.circuit({**self.conditions, "q0": charge}, MODEL_FOLLOWER)

    @property
    def count(self):
        return sum(spice.count for spice in self.simulators)

    @property
    def charge_error(self):
        return max(spice.charge_error for spice in self.simulators)


def main():
    fitted = FittedModel(os.environ.get("SIGNOFF_DIR", "build/model"))
    bodies = {"transistors": residual.circuit(fitted.conditions), "model": fitted.model_body()}

    # Compare the trim sensitivity and the residuals
    for label, body in bodies.items():
        print(f"trim_uv_per_fc_{label} = {trim_sensitivity(fitted.simulator(label, 'trim'), body):.4f}")
    errors, worst, trims = compare(fitted.simulator, bodies, fitted.conditions)
    aged_errors, aged_worst, pulses = compare_aged(fitted.simulator, bodies, fitted.conditions, trims)

    # Print each case, then the worst of the fresh cases and of the aged ones, then of all
    for name, count in pulses.items():
        print(f"pulses_{name} = {count}")
    fresh_error = abs(worst_abs(errors.values()))
    aged_error = abs(worst_abs(aged_errors.values()))
    errors.update(aged_errors)
    worst.update(aged_worst)
    for tag, value in errors.items():
        print(f"error_{tag}_mv = {value * 1e3:.4f}")
    for tag, curves in worst.items():
        for label, value in curves.items():
            print(f"residual_{tag}_{label}_mv = {value * 1e3:.4f}")
    for label in bodies:
        value = worst_abs(worst[f"differential_{sign}"][label] for sign in ("plus", "minus"))
        print(f"residual_{label}_mv = {abs(value) * 1e3:.4f}")
    print(f"error_fresh_mv = {fresh_error * 1e3:.4f}")
    print(f"error_aged_mv = {aged_error * 1e3:.4f}")
    print(f"error_mv = {max(fresh_error, aged_error) * 1e3:.4f}")
    print(f"charge_error_uv = {fitted.charge_error * 1e6:.3f}")
    print(f"simulations = {fitted.count}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, modelfit.FitError, KeyError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
