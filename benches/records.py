"""Long records of the trimmed amplifier on its fitted model."""

import os
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import aged  # noqa: E402
import lifetime  # noqa: E402
import model  # noqa: E402
import modelfit  # noqa: E402
import residual  # noqa: E402
from trimsearch import SimulationError, worst_abs  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/trimbuf.toml"

# Library cells that are behavioural models of the benches, not circuits
BENCH_MODELS = ("fg_store",)

YEAR = 3.156e7
RETENTION_YEARS = (1, 2, 5, 10)
RETENTION_TEMP = 125.0
INJECTIONS_MV = tuple(-20.0 + 2.5 * step for step in range(17))
SIGNS = ((+1, "plus"), (-1, "minus"))


def table(header, rows):
    """An RST list-table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def retention_control(dq, inject):
    """Operating point at 125 C, then the charge loss of ten years in a transient of ten seconds."""
    lines = [f"alterparam dq={dq}", f"alterparam inject={inject}", "reset",
             f"option temp = {RETENTION_TEMP}", "op", "let offset = v(out) - v(in)",
             "echo aged 0 $&v(fg_a) $&v(fg_b) $&offset",
             f"tran 0.01 {RETENTION_YEARS[-1]}", "let offset = v(out) - v(in)"]
    for years in RETENTION_YEARS:
        lines += [f"meas tran cell_a_{years} find v(fg_a) at={years}",
                  f"meas tran cell_b_{years} find v(fg_b) at={years}",
                  f"meas tran offset_{years} find offset at={years}",
                  f"echo aged {years} $&cell_a_{years} $&cell_b_{years} $&offset_{years}"]
    return "\n".join(lines)


def retention(fitted):
    """Residual from -40 to 125 C fresh and after ten years at 125 C, from the trim at 27 C."""
    aged_rows = {}
    curves = {}
    capacitance = fitted.params["cfg"]
    for sign, tag in SIGNS:
        inject = sign * fitted.conditions["inject_mv"] * 1e-3
        spice = fitted.model(f"retention_{tag}")
        dq, fresh = residual.trim_and_sweep(spice, fitted.model_body(), inject)

        # Age both cells at 125 C, one simulated second a year
        body = fitted.model_body().replace("dq={dq}", f"dq={{dq}} aging={YEAR}")
        rows = modelfit.read_table(spice.run(f"age_{tag}", body, retention_control(dq, inject)), "aged", 4)
        if len(rows) != len(RETENTION_YEARS) + 1:
            raise SimulationError(f"retention {tag}: {len(rows)} of {len(RETENTION_YEARS) + 1} ages")

        # The transient's loss must follow the law that the operating points take from the age
        for years, row in zip((0, *RETENTION_YEARS), rows):
            lost_fc = (rows[0][1] - row[1]) * capacitance * 1e15
            expected = aged.loss_fc(years, RETENTION_TEMP) if years else 0.0
            if row[0] != years or abs(lost_fc - expected) > 0.01 * max(expected, 1.0):
                raise SimulationError(f"retention {tag}: {lost_fc:.2f} fC lost after {row[0]:g} years, "
                                      f"the law gives {expected:.2f}")
        print(f"inject {inject * 1e3:+.1f} mV: {lost_fc:.2f} fC lost by each cell in "
              f"{RETENTION_YEARS[-1]} years at {RETENTION_TEMP:.0f} C", flush=True)

        # Sweep again at the age of the last row
        aged_points = residual.sweep(spice, fitted.model_body(), dq, inject, f"aged_{tag}",
                                     age=RETENTION_YEARS[-1], age_temp=RETENTION_TEMP)
        aged_rows[tag] = rows
        curves[tag] = (fresh, aged_points)

    ages = [[f"{rows_plus[0]:.0f}", f"{rows_plus[1]:.4f}", f"{rows_plus[2]:.4f}",
             f"{rows_plus[3] * 1e3:+.3f}", f"{rows_minus[3] * 1e3:+.3f}"]
            for rows_plus, rows_minus in zip(aged_rows["plus"], aged_rows["minus"])]
    sweep = []
    for index, (temperature, _) in enumerate(curves["plus"][0]):
        cells = [f"{curves[tag][state][index][1] * 1e3:+.3f}" for tag in ("plus", "minus") for state in (0, 1)]
        sweep.append([f"{temperature:.0f}", *cells])
    worst = [f"{worst_abs(value for _, value in curves[tag][state]) * 1e3:+.3f}"
             for tag in ("plus", "minus") for state in (0, 1)]
    sweep.append(["worst", *worst])

    text = ("Both cells are trimmed at 27 C for +15 mV and for -15 mV of injected offset. They then lose "
            f"charge at {RETENTION_TEMP:.0f} C for {RETENTION_YEARS[-1]} years by the model's law, "
            f"{aged.LOSS_10Y_FC:.0f} fC x (age / 10 years)^{aged.LOSS_EXPONENT} at 125 C, the same on "
            "both cells and with no recalibration, and the residual is swept from -40 to 125 C with the charge "
            "that remains. The transient's loss agrees with the law within 1 % at every age in the table.\n\n"
            f"Charge loss at {RETENTION_TEMP:.0f} C, with the cell voltages of the +15 mV trim:\n\n")
    text += table(["years", "V(fg_a) (V)", "V(fg_b) (V)", "offset, +15 mV trim (mV)",
                   "offset, -15 mV trim (mV)"], ages)
    text += "\nResidual offset over temperature, fresh and after the charge loss:\n\n"
    text += table(["temperature (C)", "+15 mV fresh (mV)", "+15 mV aged (mV)", "-15 mV fresh (mV)",
                   "-15 mV aged (mV)"], sweep)
    return text, []


def injection(fitted):
    """Trim and worst residual for injected offsets from -20 to +20 mV."""
    rows = []
    for inject_mv in INJECTIONS_MV:
        spice = fitted.model(f"injection_{inject_mv:+.1f}")
        dq, points = residual.trim_and_sweep(spice, fitted.model_body(), inject_mv * 1e-3)
        values = dict(points)
        worst = worst_abs(value for _, value in points)
        rows.append([f"{inject_mv:+.1f}", f"{dq:.1f}", f"{values[-40.0] * 1e3:+.3f}",
                     f"{values[125.0] * 1e3:+.3f}", f"{worst * 1e3:+.3f}"])
    text = ("Each injected offset is trimmed at 27 C by the differential charge search, and the "
            "residual is swept from -40 to 125 C.\n\n")
    text += table(["injected (mV)", "trim dq (fC)", "residual at -40 C (mV)", "residual at 125 C (mV)",
                   "worst residual (mV)"], rows)
    return text, []


def lifetime_record(fitted):
    """Ten years on the model with and without recalibration passes, for each part and profile."""
    engine = lifetime.Engine(fitted.model("lifetime"), fitted.conditions, fitted.params["cfg"])
    lives = []
    for part in lifetime.PARTS:
        for profile in lifetime.PROFILES:
            varied = profile.interval is not None and abs(part.inject_mv) >= 10
            for scale in lifetime.CHARGE_SCALES if varied else (1.0,):
                lives.append(lifetime.live(engine, part, profile, scale,
                                           log=lambda line: print(line, flush=True)))
    failures = lifetime.record_failures(lives)
    return lifetime.report(lives, failures), failures


def phrase(names):
    """Names joined in English: a, b and c."""
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + f" and {names[-1]}"


def drawn_state(config, bench):
    """How the block runs of the record's bench simulate each cell, from the configuration.

    A cell with a layout key is simulated from its extracted layout, every other library
    cell from its schematic.
    """
    with open(config, "rb") as file:
        settings = tomllib.load(file)
    library = settings["library"]["cells"]
    drawn = {cell["name"] for cell in settings.get("cell", []) if "layout" in cell}
    benches = [entry for entry in settings.get("bench", []) if entry.get("name") == bench]
    if len(benches) != 1:
        raise ValueError(f"{len(benches)} benches named {bench} in {config}")
    cells = benches[0]["cell"]
    cells = [cells] if isinstance(cells, str) else list(cells)
    unknown = [cell for cell in cells if cell not in library]
    if unknown:
        raise ValueError(f"{', '.join(unknown)} of bench {bench} not in the library of {config}")

    extracted = [cell for cell in cells if cell in drawn]
    models = [cell for cell in cells if cell in BENCH_MODELS and cell not in drawn]
    schematics = [cell for cell in cells if cell not in extracted and cell not in models]
    parts = []
    if extracted:
        parts.append(f"{phrase(extracted)} from {'its' if len(extracted) == 1 else 'their'} extracted "
                     f"layout{'' if len(extracted) == 1 else 's'}")
    if schematics:
        parts.append(f"{phrase(schematics)} from {'its' if len(schematics) == 1 else 'their'} "
                     f"schematic{'' if len(schematics) == 1 else 's'}")
    if models:
        parts.append(f"{phrase(models)} as {'a bench model' if len(models) == 1 else 'bench models'}")
    return phrase(parts)


RECORDS = {"retention": ("Retention", retention), "injection": ("Injected offset", injection),
           "lifetime": ("Lifetime", lifetime_record)}


def main():
    name, folder = sys.argv[1], Path(sys.argv[2])
    title, record = RECORDS[name]
    corner = os.environ["SIGNOFF_CORNER"]
    target = folder / f"{name}_{corner}.rst"
    heading = f"{title} record, {corner} corner"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        state = drawn_state(CONFIG, f"record_{name}")
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        target.write_text(f"{heading}\n{'=' * len(heading)}\n\nThe record failed: {error}\n")
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
    preamble = (f"{heading}\n{'=' * len(heading)}\n\n"
                f"Generated by ``make record-{name}`` (benches/records.py). The figures come from the "
                "Verilog-A model (model/trimbuf.va), fitted to block runs of the transistors at the "
                f"{corner} corner ({state}), not from a transistor simulation.\n\n")
    try:
        fitted = model.FittedModel(os.environ.get("SIGNOFF_DIR", f"build/records/{name}"))
        body, failures = record(fitted)
    except (SimulationError, modelfit.FitError, KeyError, ValueError, OSError) as error:
        target.write_text(preamble + f"The record failed: {error}\n")
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
    target.write_text(preamble + body)
    print(f"wrote {target}")
    print(f"simulations = {fitted.count}")
    if failures:
        print(f"records: {len(failures)} flags over the record's limits, listed in {target}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
