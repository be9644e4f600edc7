"""Datasheet curves from the runs that signoff leaves.

Usage: python3 doc/plots.py RUNS OUTDIR [RECORDS]
RUNS is the spec folder of a signoff run or sim (build/signoff/trimbuf/spec), RECORDS the
folder of the model's records (doc/records, written by make record-lifetime).
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow", "fast", "cold")
FIGSIZE = (5.6, 3.6)


class MissingRun(Exception):
    pass


def run_logs(runs, bench, name):
    """Every log of one bench, by corner, mismatch samples included."""
    found = {}
    for corner in CORNERS:
        folders = [runs / bench / corner] + sorted((runs / bench).glob(f"{corner}_sample_*"))
        logs = [log for folder in folders if folder.is_dir() for log in sorted(folder.rglob(name))]
        if logs:
            found[corner] = logs
    if not found:
        raise MissingRun(f"no {name} under {runs / bench}")
    return found


def residual_curves(text):
    """Offset against temperature for each injection sign, from residual.py's log."""
    curves = {}
    current = None
    for line in text.splitlines():
        head = re.match(r"inject ([+-]?[\d.]+) mV:", line.strip())
        if head:
            current = []
            curves[float(head.group(1))] = current
            continue
        point = re.match(r"\s*(-?[\d.]+) C\s+([+-][\d.]+) mV$", line)
        if point and current is not None:
            current.append((float(point.group(1)), float(point.group(2))))
    if not curves or any(len(points) < 2 for points in curves.values()):
        raise MissingRun("no residual curve in the log")
    return curves


def model_curves(text):
    """Residual curves of the differential trim on the model, from model.py's log."""
    sections = re.split(r"^(\w+) on the (model|transistors)$", text, flags=re.M)
    model = "".join(sections[index + 2] for index in range(1, len(sections) - 2, 3)
                    if sections[index].startswith("differential") and sections[index + 1] == "model")
    return residual_curves(model)


def loop_curve(text):
    """Frequency, gain (dB) and phase (deg) of the baseline loop gain."""
    rows = []
    table = False
    for line in text.splitlines():
        if line.startswith("Index") and "curve_db" in line:
            table = True
            continue
        if table:
            fields = line.split()
            if len(fields) == 4 and fields[0].isdigit():
                rows.append(tuple(float(field) for field in fields[1:]))
    if len(rows) < 10:
        raise MissingRun("no loop-gain table in the log")
    return rows


def readback_points(text):
    """(FG level, error in mV) for each cell and case of the readback bench."""
    held = {}
    points = []
    for line in text.splitlines():
        case = re.match(r"case (\d) held ([\d.e+-]+) and ([\d.e+-]+) V", line)
        if case:
            held[case.group(1)] = (float(case.group(2)), float(case.group(3)))
        error = re.match(r"error_([ab])_mv_case(\d) = ([\d.e+-]+)", line)
        if error:
            cell, number, value = error.groups()
            level = held[number][0 if cell == "a" else 1]
            points.append((level, float(value)))
    if not points:
        raise MissingRun("no readback errors in the log")
    return points


def finish(fig, axes, xlabel, ylabels, path):
    """Label, grid and write one figure."""
    axes[-1].set_xlabel(xlabel)
    for axis, ylabel in zip(axes, ylabels):
        axis.set_ylabel(ylabel)
        axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=100)


def plot_residual(runs, outdir):
    fig, axis = plt.subplots(figsize=(5.6, 4.2))
    models = run_logs(runs, "model", "command.log")
    for index, (corner, logs) in enumerate(run_logs(runs, "residual", "command.log").items()):
        colour = f"C{index}"
        for sign, points in residual_curves(logs[0].read_text()).items():
            temps, offsets = zip(*points)
            style = "-" if sign > 0 else "--"
            axis.plot(temps, offsets, style, color=colour, label=f"{corner}, {sign:+.0f} mV injected")
        if corner in models:
            for sign, points in model_curves(models[corner][0].read_text()).items():
                temps, offsets = zip(*points)
                label = f"{corner}, model" if sign > 0 else None
                axis.plot(temps, offsets, ":", color=colour, linewidth=2, label=label)
    finish(fig, [axis], "temperature (C)", ["residual offset (mV)"], outdir / "residual_offset.png")


def plot_loop(runs, outdir):
    fig, (gain, phase) = plt.subplots(2, 1, figsize=(5.6, 4.6), sharex=True)
    for corner, logs in run_logs(runs, "loop", "run.log").items():
        rows = loop_curve(logs[0].read_text())
        frequency = [row[0] for row in rows]
        gain.semilogx(frequency, [row[1] for row in rows], label=corner)
        phase.semilogx(frequency, [row[2] for row in rows], label=corner)
    finish(fig, [gain, phase], "frequency (Hz)", ["loop gain (dB)", "phase (deg)"], outdir / "loop_gain.png")


def plot_readback(runs, outdir):
    fig, axis = plt.subplots(figsize=FIGSIZE)
    # Spread the corners apart along x, since all read the same three levels
    for index, (corner, logs) in enumerate(run_logs(runs, "readback", "run.log").items()):
        points = [point for log in logs for point in readback_points(log.read_text())]
        levels, errors = zip(*points)
        shifted = [level + 0.03 * (index - 1.5) for level in levels]
        axis.plot(shifted, errors, "o", markersize=3, label=f"{corner} ({len(logs)} runs)")
    axis.axhline(15, color="k", linewidth=0.8)
    axis.axhline(-15, color="k", linewidth=0.8)
    finish(fig, [axis], "floating-gate voltage (V)", ["readback error (mV)"], outdir / "readback_error.png")


def record_sections(text):
    """Each titled section of a record, as its heading and its simple table's rows by column."""
    lines = text.splitlines()
    sections = {}
    for index in range(len(lines) - 1):
        heading, underline = lines[index], lines[index + 1]
        if not heading or not re.fullmatch(r"-+", underline) or len(underline) != len(heading):
            continue
        rules = [number for number in range(index + 2, len(lines)) if re.fullmatch(r"[= ]*=[= ]*", lines[number])]
        if len(rules) < 3:
            raise MissingRun(f"no table under {heading!r}")
        spans = [match.span() for match in re.finditer(r"=+", lines[rules[0]])]

        def cells(line):
            return [line[start:end if column < len(spans) - 1 else None].strip()
                    for column, (start, end) in enumerate(spans)]

        header = cells(lines[rules[0] + 1])
        rows = [dict(zip(header, cells(line))) for line in lines[rules[1] + 1:rules[2]]]
        sections[heading] = rows
    if not sections:
        raise MissingRun("no sections in the record")
    return sections


def lifetime_points(rows, columns):
    """Years and values of a life's table, taking each named column of a row in turn."""
    years, values = [], []
    for row in rows:
        for column in columns:
            if row.get(column, "-") != "-":
                years.append(float(row["years"]))
                values.append(float(row[column]))
    return years, values


def plot_lifetime(records, outdir):
    """Residual and cell voltages against years at 125 C for the +15 mV part, with and without passes."""
    text = (records / "lifetime_tt.rst").read_text()
    sections = record_sections(text)
    baseline = re.search(r"V0 (\d+\.\d+) V\.", text)
    if baseline is None:
        raise MissingRun("no V0 in the lifetime record")
    v0 = float(baseline.group(1))
    fig, (residual, cells) = plt.subplots(2, 1, figsize=(5.6, 5.6), sharex=True)
    profiles = (("125 C, no pass", "no pass"), ("125 C, a pass every six months", "restore and pass every six months"),
                ("125 C, a pass every month", "restore and pass every month"))
    for index, (profile, label) in enumerate(profiles):
        heading = next((name for name in sections if name.startswith("+15 mV")
                        and f"; {profile}; charge x1" in name), None)
        if heading is None:
            raise MissingRun(f"no +15 mV section for {profile} in the lifetime record")
        rows = sections[heading]
        residual.plot(*lifetime_points(rows, ("residual before (mV)", "residual after (mV)")), label=label,
                      linewidth=1, color=f"C{index}")

        # Plot each cell before its restore and after the pass
        if profile == "125 C, a pass every month":
            continue
        for cell, style in (("a", "-"), ("b", "--")):
            years, volts = lifetime_points(rows, (f"cell {cell} before (V)", f"cell {cell} (V)"))
            cells.plot(years, volts, style, color=f"C{index}", linewidth=1, label=f"cell {cell}, {label}")
    for limit in (4, -4):
        residual.axhline(limit, color="k", linewidth=0.8)
    for limit in (v0 - 0.25, v0 + 0.25):
        cells.axhline(limit, color="k", linewidth=0.8)
    cells.legend(fontsize=7)
    finish(fig, [residual, cells], "years at 125 C", ["worst residual, -40 to 125 C (mV)", "cell voltage (V)"],
           outdir / "lifetime.png")


def main(runs, outdir, records="doc/records"):
    runs, outdir, records = Path(runs), Path(outdir), Path(records)
    outdir.mkdir(parents=True, exist_ok=True)

    # Draw each curve
    for name, plot in (("residual", plot_residual), ("loop", plot_loop), ("readback", plot_readback)):
        print(f"plots: {name}")
        plot(runs, outdir)
    print("plots: lifetime")
    plot_lifetime(records, outdir)


if __name__ == "__main__":
    main(*sys.argv[1:4])
