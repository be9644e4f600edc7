"""Sequencer logic bench in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent.parent
RTL = ROOT / "rtl" / "fg_check_seq.sv"

# Testbench top, its own sources, its settings and case list, and the figure that closes its output.
# The bench runs at 4 cycles a pulse with the silicon dwells and every case, which is the
# co-simulation wrapper's setting, and at the silicon setting with the cases that a pulse's or a
# dwell's length bears on. The reset test takes the module's defaults.
SEQUENCER_SOURCES = ("fg_check_seq_tb.sv", "analog_model.sv")
TESTBENCHES = (
    ("fg_check_seq_tb", SEQUENCER_SOURCES,
     {"PULSE_CYCLES": 4, "SETTLE_A_CYCLES": 128, "SETTLE_B_CYCLES": 64, "ALL_CASES": 1}, "failures"),
    ("fg_check_seq_tb", SEQUENCER_SOURCES,
     {"PULSE_CYCLES": 50000, "SETTLE_A_CYCLES": 128, "SETTLE_B_CYCLES": 64, "ALL_CASES": 0}, "failures"),
    ("reset_tb", ("reset_tb.sv",), {}, "unknown_outputs"),
)
SETTINGS = ("PULSE_CYCLES", "SETTLE_A_CYCLES", "SETTLE_B_CYCLES", "ALL_CASES")

# Phases whose lengths the sequencer bench reports
PHASES = ("first_closed", "pulse", "settling", "open", "closed", "level_wait", "level_pulse", "level_settle")

FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\S+\)$")
CASE = re.compile(r"^case (.+): (PASS|FAIL)$")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=")
SETTING = re.compile(r"^pulse setting (\d+) cycles, dwells (\d+) and (\d+) cycles, (all cases|short list)$")
MEASURED = re.compile(r"^measured (\w+): (\d+) times, (\d+) to (\d+) cycles$")


class BenchError(Exception):
    pass


def output_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    path = Path(folder) if folder else ROOT / "build" / "logic"
    path.mkdir(parents=True, exist_ok=True)
    return path


def testbench_lines(text):
    """Lines of a run up to vvp's $finish note, which must close the output."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if not lines or not FINISH.match(lines[-1]):
        raise BenchError("the testbench did not reach $finish")
    return lines[:-1]


def figure(lines, name):
    """The count on the closing line NAME = N, which must appear once and last."""
    pattern = re.compile(rf"^{name} = (\d+)$")
    named = [line for line in lines if re.match(rf"^\s*{name}\b", line)]
    if not named:
        raise BenchError(f"no {name} line")
    if len(named) > 1:
        raise BenchError(f"{len(named)} {name} lines")
    match = pattern.match(named[0])
    if not match:
        raise BenchError(f"garbled line: {named[0]!r}")
    if lines[-1] != named[0]:
        raise BenchError(f"{name} is not the closing line")
    return int(match.group(1))


def case_verdicts(lines):
    return [(match.group(1), match.group(2)) for match in map(CASE.match, lines) if match]


def check_cases(verdicts, failures):
    """Case verdicts must agree with the count of failed checks."""
    if not verdicts:
        raise BenchError("no case verdicts")
    failed = [name for name, verdict in verdicts if verdict == "FAIL"]
    if failed and failures == 0:
        raise BenchError(f"failures = 0 but {len(failed)} cases failed")
    if failures > 0 and not failed:
        raise BenchError(f"failures = {failures} but every case passed")


def parse(text, name):
    """The figure of one testbench run, checked against its case verdicts."""
    lines = testbench_lines(text)
    count = figure(lines, name)
    if name == "failures":
        check_cases(case_verdicts(lines), count)
    return count


def run_setting(lines):
    """The pulse length and both dwells in cycles, and whether every case ran, as the sequencer bench reports them."""
    named = [line for line in lines if line.startswith("pulse setting")]
    if len(named) != 1:
        raise BenchError(f"{len(named)} pulse setting lines")
    match = SETTING.match(named[0])
    if not match:
        raise BenchError(f"garbled line: {named[0]!r}")
    pulse, settle_a, settle_b = (int(match.group(index)) for index in (1, 2, 3))
    return pulse, settle_a, settle_b, match.group(4) == "all cases"


def expected_setting(parameters):
    """The setting that a run compiled with these parameters must report."""
    missing = [name for name in SETTINGS if name not in parameters]
    if missing:
        raise BenchError(f"no {', '.join(missing)} among the parameters")
    return (parameters["PULSE_CYCLES"], parameters["SETTLE_A_CYCLES"], parameters["SETTLE_B_CYCLES"],
            bool(parameters["ALL_CASES"]))


def describe(setting):
    pulse, settle_a, settle_b, all_cases = setting
    cases = "all cases" if all_cases else "short list"
    return f"{pulse} cycles a pulse, dwells {settle_a} and {settle_b}, {cases}"


def phase_lengths(lines):
    """Each phase's count of measurements and its shortest and longest length in cycles."""
    lengths = {}
    for line in lines:
        if not line.startswith("measured"):
            continue
        match = MEASURED.match(line)
        if not match:
            raise BenchError(f"garbled line: {line!r}")
        phase = match.group(1)
        if phase not in PHASES:
            raise BenchError(f"unknown phase {phase!r}")
        if phase in lengths:
            raise BenchError(f"two {phase} lines")
        count, least, most = (int(match.group(index)) for index in (2, 3, 4))
        if least > most or (count == 0 and most > 0):
            raise BenchError(f"garbled line: {line!r}")
        lengths[phase] = (count, least, most)
    missing = [phase for phase in PHASES if phase not in lengths]
    if missing:
        raise BenchError(f"no {', '.join(missing)} line")
    return lengths


def parse_sequencer(text, setting):
    """Failed checks of one sequencer run, which must report its setting and its phase lengths.

    A phase never seen is a failed check of the testbench's own, so it must show in the count.
    """
    lines = testbench_lines(text)
    reported = run_setting(lines)
    if reported != setting:
        raise BenchError(f"the testbench ran at {describe(reported)}, not {describe(setting)}")
    unseen = [phase for phase, (count, _, _) in phase_lengths(lines).items() if count == 0]
    failures = parse(text, "failures")
    if unseen and failures == 0:
        raise BenchError(f"failures = 0 but no {', '.join(unseen)} phase was measured")
    return failures


def add_figures(counts):
    """Sum each figure over the runs that print it, so a failed check in any run shows."""
    figures = {}
    for name, count in counts:
        figures[name] = figures.get(name, 0) + count
    return figures


def compile_testbench(top, sources, parameters, folder):
    suffix = "".join(f"_{parameters[name]}" for name in SETTINGS[:3] if name in parameters)
    executable = folder / f"{top}{suffix}"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(executable)]
    command += [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    command += [str(BENCH / source) for source in sources] + [str(RTL)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stdout.write(result.stdout + result.stderr)
        raise BenchError(f"{top}: iverilog exited with {result.returncode}")
    return executable


def run_testbench(executable, folder):
    """Run vvp, echo its progress as it comes and keep its output in a log."""
    lines = []
    with subprocess.Popen(["vvp", "-n", str(executable)], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, cwd=folder) as process:
        for line in process.stdout:
            lines.append(line)

            # Echo all but figure lines, which this script prints itself
            if line.strip() and not FIGURE_LINE.match(line) and not FINISH.match(line.strip()):
                print(f"  {line.strip()}", flush=True)
    text = "".join(lines)
    (folder / f"{executable.name}.log").write_text(text)
    if process.returncode != 0:
        raise BenchError(f"{executable.name}: vvp exited with {process.returncode}")
    return text


def main():
    folder = output_dir()
    counts = []
    try:
        for top, sources, parameters, name in TESTBENCHES:
            print(f"compiling {top} {parameters}", flush=True)
            executable = compile_testbench(top, sources, parameters, folder)
            print(f"running {executable.name}", flush=True)
            text = run_testbench(executable, folder)
            if "PULSE_CYCLES" in parameters:
                count = parse_sequencer(text, expected_setting(parameters))
            else:
                count = parse(text, name)
            print(f"{executable.name}: {name} {count}", flush=True)
            counts.append((name, count))
    except (BenchError, OSError) as error:
        print(f"logic bench error: {error}", flush=True)
        return 1

    for name, count in add_figures(counts).items():
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
