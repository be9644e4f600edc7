"""Sequencer logic bench in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent.parent
RTL = ROOT / "rtl" / "fg_check_seq.sv"

# Testbench top, its own sources, and the figure that closes its output
TESTBENCHES = (
    ("fg_check_seq_tb", ("fg_check_seq_tb.sv", "analog_model.sv"), "failures"),
    ("reset_tb", ("reset_tb.sv",), "unknown_outputs"),
)

FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\S+\)$")
CASE = re.compile(r"^case (.+): (PASS|FAIL)$")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=")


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


def compile_testbench(top, sources, folder):
    executable = folder / top
    command = ["iverilog", "-g2012", "-s", top, "-o", str(executable)]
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
    figures = {}
    try:
        for top, sources, name in TESTBENCHES:
            print(f"compiling {top}", flush=True)
            executable = compile_testbench(top, sources, folder)
            print(f"running {top}", flush=True)
            figures[name] = parse(run_testbench(executable, folder), name)
    except (BenchError, OSError) as error:
        print(f"logic bench error: {error}", flush=True)
        return 1

    for name, count in figures.items():
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
