"""Follower loop of the drawn analog macro."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from trimsearch import Ngspice, SimulationError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MACRO = "trimbuf_analog"

# Baseline, each cell at the top of its window, and the aged state of the loop benches
STATES = (
    {"dq": 0, "age": 0, "loss_ratio": 1, "raise_a": 0},
    {"dq": 725, "age": 0, "loss_ratio": 1, "raise_a": 0},
    {"dq": -725, "age": 0, "loss_ratio": 1, "raise_a": 0},
    {"dq": 417, "age": 10, "loss_ratio": 1.1, "raise_a": 200},
)

# The FG cells on the labelled nets of the extraction, as trimbuf attaches them
STORES = """xstore_a fg_a cg vss tun_a fg_store q={q0+dq/2+raise_a} age={age} age_temp=125
+ loss_ratio={loss_ratio}
xstore_b fg_b cg vss tun_b fg_store q={q0-dq/2} age={age} age_temp=125
"""

# Follower into 2 pF, test mode and recalibration off, loop opened at INM
FOLLOWER = """.param vdd={vdd} vddd={vddd} q0=1276 dq=0 age=0 loss_ratio=1 raise_a=0
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
vcm inp 0 1.0
vprobe inm out dc 0 ac 1
vth_hi vth_hi 0 1.5
vth_lo vth_lo 0 0.3
xmacro vdd 0 vddd inp inm out 0 rb_out vth_hi vth_lo tun_a tun_b
+ 0 0 0 cmp_hi cmp_lo 0 0 0 0 cmp_cal trimbuf_analog
cload out 0 2p
"""

FIGURE_LINE = re.compile(r"^state (\d+): gain (\S+) dB unity gain (\S+) Hz margin (\S+) deg$")


def with_stores(netlist):
    """The extracted netlist with the two FG cells added inside the macro's subcircuit.

    The extraction names its internal nets after the schematic's, so fg_a and fg_b must be
    nets of the macro; a netlist without them, or without the macro, fails.
    """
    lines = netlist.splitlines()
    start = next((i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {MACRO} ")), None)
    if start is None:
        raise SimulationError(f"no subcircuit {MACRO} in the extracted netlist")
    end = next((i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise SimulationError(f"subcircuit {MACRO} has no .ends")
    body = " ".join(lines[start:end]).split()
    for net in ("fg_a", "fg_b", "cg", "vss", "tun_a", "tun_b"):
        if net not in body:
            raise SimulationError(f"no net {net} in the extracted {MACRO}")
    return "\n".join(lines[:end] + STORES.splitlines() + lines[end:]) + "\n"


def control():
    """AC of each state, one line each."""
    lines = []
    for number, state in enumerate(STATES):
        lines += [f"alterparam {name} = {value}" for name, value in state.items()]
        lines += [
            "reset",
            "ac dec 40 1 1e9",
            "let loopgain = -v(out)/v(inm)",
            "let mag = abs(loopgain)",
            "let phase = 180/pi*cph(loopgain)",
            "meas ac gain find vdb(loopgain) at=1",
            "meas ac ugbw when mag=1 fall=1",
            "meas ac crossing find phase when mag=1 fall=1",
            "let margin = 180 + crossing",
            f"echo state {number}: gain $&gain dB unity gain $&ugbw Hz margin $&margin deg",
        ]
    return "\n".join(lines)


def parse(text):
    """Worst gain, unity-gain frequency and margin over the states; every state must report."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("state "):
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise SimulationError(f"garbled line {line!r}")
        try:
            values = tuple(float(value) for value in match.groups()[1:])
        except ValueError:
            raise SimulationError(f"not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise SimulationError(f"not a finite number in {line!r}")
        found[int(match.group(1))] = values
    if sorted(found) != list(range(len(STATES))):
        raise SimulationError(f"states reported: {sorted(found)}, expected {len(STATES)}")
    gains, ugbws, margins = zip(*found.values())
    return {"gain_db": min(gains), "ugbw_mhz": min(ugbws) / 1e6, "pm_deg": min(margins)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/macro_loop"))
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{MACRO}_stored.spice"
    netlist.write_text(with_stores(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))
    simulator = Ngspice(folder, os.environ["SIGNOFF_HEADER"], netlist, [ROOT / "build/spice/fg_store.spice"],
                        floating_gates=(("xmacro.fg_a", "xmacro.xstore_a.stored"),
                                        ("xmacro.fg_b", "xmacro.xstore_b.stored")))
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    print(f"macro_loop: follower of the extracted macro at {vdd} V, {len(STATES)} trim states", flush=True)
    stdout = simulator.run("loop", FOLLOWER.format(vdd=vdd, vddd=vddd), control())
    for line in stdout.splitlines():
        if line.startswith("state "):
            print(line)
    for name, value in parse(stdout).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"macro_loop: {error}")
        sys.exit(1)
