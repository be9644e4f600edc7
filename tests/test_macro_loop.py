"""Tests of the drawn macro's loop bench: the FG cells added to the extraction, and the figures."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import macro_loop  # noqa: E402
from trimsearch import SimulationError  # noqa: E402

EXTRACTED = """* extracted
.subckt trimbuf_analog vdd vss vddd inp inm out cg rb_out vth_hi vth_lo tun_a tun_b
X1 fg_a vdd out1 vdd sg13_hv_pmos w=4u l=2u
X2 fg_b vdd out2 vdd sg13_hv_pmos w=4u l=2u
C1 fg_a cg 1p
.ends
.subckt other a b
.ends
"""


def state_lines(values):
    return "\n".join(f"state {n}: gain {g} dB unity gain {u} Hz margin {m} deg"
                     for n, (g, u, m) in enumerate(values))


def test_stores_go_inside_the_macro():
    print("macro_loop: fg_store lines inside trimbuf_analog, before its .ends")
    text = macro_loop.with_stores(EXTRACTED)
    lines = text.splitlines()
    ends = lines.index(".ends")
    assert lines[ends - 3].startswith("xstore_a fg_a cg vss tun_a fg_store")
    assert lines[ends - 1].startswith("xstore_b fg_b cg vss tun_b fg_store")
    assert text.count("xstore_") == 2
    assert lines.index(".subckt other a b") > ends


def test_missing_fg_net_fails():
    print("macro_loop: an extraction without the FG net fails")
    with pytest.raises(SimulationError, match="fg_b"):
        macro_loop.with_stores(EXTRACTED.replace("fg_b", "n7"))


def test_missing_macro_fails():
    print("macro_loop: a netlist without the macro fails")
    with pytest.raises(SimulationError, match="no subcircuit"):
        macro_loop.with_stores(EXTRACTED.replace("trimbuf_analog", "trimbuf_other"))


def test_worst_state_in_both_orders():
    print("macro_loop: the lowest gain, bandwidth and margin over the states, in either order")
    values = [(92.1, 5.38e6, 73.7), (91.6, 5.49e6, 73.3), (92.4, 5.50e6, 73.5), (91.8, 5.37e6, 73.8)]
    for order in (values, values[::-1]):
        figures = macro_loop.parse(state_lines(order))
        assert figures["gain_db"] == pytest.approx(91.6)
        assert figures["ugbw_mhz"] == pytest.approx(5.37)
        assert figures["pm_deg"] == pytest.approx(73.3)


def test_missing_state_fails():
    print("macro_loop: a state that does not report fails")
    values = [(92.1, 5.38e6, 73.7)] * 3
    with pytest.raises(SimulationError, match="states reported"):
        macro_loop.parse(state_lines(values))


def test_garbled_state_fails():
    print("macro_loop: a garbled or non-numeric state line fails")
    text = state_lines([(92.1, 5.38e6, 73.7)] * 4)
    with pytest.raises(SimulationError):
        macro_loop.parse(text.replace("unity gain 5380000.0", "unity gain nan-ish"))
    with pytest.raises(SimulationError):
        macro_loop.parse(text.replace("margin 73.7 deg", "margin"))
    with pytest.raises(SimulationError, match="finite"):
        macro_loop.parse(text.replace("unity gain 5380000.0", "unity gain nan"))
