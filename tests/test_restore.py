"""Tests of the level restore's command: the plain deck split into circuit and control."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import restore  # noqa: E402
from trimsearch import SimulationError  # noqa: E402

DECK = """Title of the deck
.include $ROOT/spice/trimbuf.spice
.include $PDK_ROOT/kit/cells.spice
vsupply vdd 0 {vdd}
.control
tran 10n 78u
print end_mv
.endc
.end
"""


def test_split_fills_paths_and_drops_title():
    print("restore: the deck's paths filled in, its title and .end left out")
    body, control = restore.split_deck(DECK, "/project", "/kit-root")
    assert body.splitlines() == [".include /project/spice/trimbuf.spice",
                                 ".include /kit-root/kit/cells.spice", "vsupply vdd 0 {vdd}"]
    assert control.splitlines() == ["tran 10n 78u", "print end_mv"]


def test_real_deck_splits():
    print("restore: the committed deck has one control section with its transient")
    body, control = restore.split_deck(restore.DECK.read_text(), "/project", "/kit-root")
    assert "$ROOT" not in body and "$PDK_ROOT" not in body
    assert "tran 10n 78u" in control
    assert ".control" not in body and ".endc" not in control


def test_deck_without_control_fails():
    print("restore: a deck without a control section fails")
    with pytest.raises(SimulationError):
        restore.split_deck(DECK.replace(".control\n", ""), "/project", "/kit-root")


def test_deck_with_two_controls_fails():
    print("restore: a deck with two control sections fails")
    with pytest.raises(SimulationError):
        restore.split_deck(DECK + ".control\nop\n.endc\n", "/project", "/kit-root")
