"""Level restore of one cell on the whole macro with the sequencer."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from recal import check_transient_log, read_figures, time_reversals  # noqa: E402
from trimsearch import Ngspice, SimulationError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/restore.sp"

FIGURES = ("charge_a_uv", "charge_b_uv", "reading_v", "pulse_ns", "first_wait_us", "least_settle_us",
           "last_settle_us", "restore_us", "idd_restore_ua", "pulses", "other_pulses", "late_pulses",
           "end_mv", "job_errors")


def split_deck(text, root, pdk_root):
    """The plain deck's circuit and control, with its paths filled in and its title left out.

    The deck runs as a command so that the co-simulator's time reversals, which ngspice
    prints as errors, can be counted and bounded as the recal bench does.
    """
    text = text.replace("$PDK_ROOT", str(pdk_root)).replace("$ROOT", str(root))
    lines = text.splitlines()[1:]
    stripped = [line.strip().lower() for line in lines]
    if stripped.count(".control") != 1 or stripped.count(".endc") != 1:
        raise SimulationError("the restore deck needs one .control and one .endc")
    start, end = stripped.index(".control"), stripped.index(".endc")
    if end < start:
        raise SimulationError("the restore deck's .endc comes before its .control")
    return "\n".join(lines[:start]), "\n".join(lines[start + 1:end])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/restore"))
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    body, control = split_deck(DECK.read_text(), ROOT, pdk_root)
    spice = Ngspice(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    print("restore: cell b from 5 mV below its reading, whole macro with the sequencer", flush=True)
    text = spice.run("restore", body, control, check=check_transient_log)
    reversals, largest = time_reversals((spice.folder / "restore.log").read_text())
    for name, value in read_figures(text, FIGURES).items():
        print(f"{name} = {value:.6g}")
    print(f"time_reversals = {reversals}")
    print(f"time_reversal_max_ns = {largest * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError) as error:
        print(f"restore: {error}", file=sys.stderr)
        sys.exit(1)
