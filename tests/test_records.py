"""The records' driver: tables, a failed record, and the lifetime record on a stand-in model."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lifetime  # noqa: E402
import records  # noqa: E402
from test_lifetime import CAPACITANCE, ModelStandIn  # noqa: E402
from trimsearch import SimulationError  # noqa: E402


CONFIG_HEAD = """
[library]
cells = ["fg_store", "trim_core", "amp_output", "bias_gen", "readback_buf", "cal_switch"]
schematic = "build/spice/{cell}.spice"
"""

DRAWN = """
[[cell]]
name = "amp_output"
layout = "build/layout/amp_output.gds"

[[cell]]
name = "trim_core"
layout = "build/layout/trim_core.gds"

[[cell]]
name = "bias_gen"
"""

RECORD_BENCH = """
[[bench]]
name = "record_lifetime"
command = "python3 benches/records.py lifetime doc/records"
cell = {cells}
"""


def write_config(tmp_path, cells, drawn=DRAWN):
    path = tmp_path / "trimbuf.toml"
    path.write_text(CONFIG_HEAD + drawn + RECORD_BENCH.format(cells=cells))
    return path


@pytest.mark.parametrize("cells, expected", [
    ('["fg_store", "trim_core", "amp_output", "bias_gen", "cal_switch"]',
     "trim_core and amp_output from their extracted layouts, bias_gen and cal_switch from their schematics "
     "and fg_store as a bench model"),
    ('["cal_switch", "bias_gen", "amp_output", "trim_core", "fg_store"]',
     "amp_output and trim_core from their extracted layouts, cal_switch and bias_gen from their schematics "
     "and fg_store as a bench model"),
])
def test_drawn_state_from_the_configuration(tmp_path, cells, expected):
    assert records.drawn_state(write_config(tmp_path, cells), "record_lifetime") == expected


def test_drawn_state_with_one_cell_of_each_kind(tmp_path):
    drawn = '[[cell]]\nname = "trim_core"\nlayout = "build/layout/trim_core.gds"\n'
    path = write_config(tmp_path, '["trim_core", "cal_switch"]', drawn)
    assert records.drawn_state(path, "record_lifetime") == (
        "trim_core from its extracted layout and cal_switch from its schematic")
    # A drawn block that the bench does not list is left out
    assert "readback_buf" not in records.drawn_state(path, "record_lifetime")


def test_drawn_state_fails_on_a_bad_configuration(tmp_path):
    with pytest.raises(OSError):
        records.drawn_state(tmp_path / "missing.toml", "record_lifetime")
    path = write_config(tmp_path, '["trim_core", "level_up"]')
    with pytest.raises(ValueError, match="level_up"):
        records.drawn_state(path, "record_lifetime")
    with pytest.raises(ValueError, match="0 benches"):
        records.drawn_state(write_config(tmp_path, '["trim_core"]'), "record_retention")
    path.write_text("[library]\ncells = [")
    with pytest.raises(records.tomllib.TOMLDecodeError):
        records.drawn_state(path, "record_lifetime")


def test_list_table():
    text = records.table(["a", "b"], [["1", "2"]])
    assert text == ".. list-table::\n   :header-rows: 1\n\n   * - a\n     - b\n   * - 1\n     - 2\n"


class StandInFit:
    """A fitted model whose simulator is the stand-in of the lifetime tests."""

    def __init__(self, folder):
        self.conditions = {"vdd": 3.3, "vcm": 1.0, "q0": 1276.0, "inject_mv": 15.0}
        self.params = {"cfg": CAPACITANCE}
        self.count = 0

    def model(self, tag):
        return ModelStandIn()


@pytest.fixture
def one_life(monkeypatch):
    monkeypatch.setattr(lifetime, "PARTS", (lifetime.Part("+15 mV trim, test", 15.0, 1.1),))
    monkeypatch.setattr(lifetime, "PROFILES", (lifetime.Profile("125 C, six-monthly", 125.0, 0.5, (125.0,)),))
    monkeypatch.setattr(lifetime, "CHARGE_SCALES", (1.0,))


@pytest.fixture
def with_reference(monkeypatch):
    monkeypatch.setattr(lifetime, "PARTS", (lifetime.Part("+15 mV trim, test", 15.0, 1.1),))
    monkeypatch.setattr(lifetime, "PROFILES", (lifetime.Profile("125 C, no pass", 125.0),
                                               lifetime.Profile("125 C, six-monthly", 125.0, 0.5, (125.0,))))
    monkeypatch.setattr(lifetime, "CHARGE_SCALES", (1.0,))


@pytest.fixture
def past_the_bound(monkeypatch):
    # Cell a loses 1.25 x 180 fC in ten years, 155.2 mV, before its only restore
    monkeypatch.setattr(lifetime, "PARTS", (lifetime.Part("+2 mV trim, test", 2.0, 1.25),))
    monkeypatch.setattr(lifetime, "PROFILES", (lifetime.Profile("125 C, one pass", 125.0, 10.0, (125.0,)),))
    monkeypatch.setattr(lifetime, "CHARGE_SCALES", (1.0,))


def test_lifetime_record_keeps_both_cells_in_their_window(with_reference):
    # Cell a sits at 1276 - 187.5 fC and loses 1.1 x 180 (t / 10)^0.55: below V0 - 0.25 V from
    # 7.99 years with no pass, and restored to its reading before every pass
    text, failures = records.lifetime_record(StandInFit("unused"))
    assert failures == []
    assert "Every profile with passes meets the record's limits." in text
    reference = text.split("125 C, no pass; charge x1\n")[1].split("\n\n")[2]
    flagged = [line.split()[0] for line in reference.splitlines() if "W" in line.split()[-1]]
    assert flagged == ["8.000", "8.500", "9.000", "9.500", "10.000"]
    assert "no pass: reference" in text


def run_main(monkeypatch, tmp_path, fit):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "runs"))
    monkeypatch.setattr(records.model, "FittedModel", fit)
    monkeypatch.setattr(sys, "argv", ["records.py", "lifetime", str(tmp_path / "doc")])
    try:
        records.main()
        code = 0
    except SystemExit as stop:
        code = stop.code
    return code, (tmp_path / "doc" / "lifetime_tt.rst").read_text()


def test_main_passes_a_record_within_its_limits(monkeypatch, tmp_path, one_life):
    monkeypatch.setattr(records, "CONFIG", write_config(tmp_path, '["trim_core", "cal_switch"]'))
    code, text = run_main(monkeypatch, tmp_path, StandInFit)
    assert code == 0
    assert "at the tt corner (trim_core from its extracted layout and cal_switch from its schematic)" in text
    assert "Every profile with passes meets the record's limits." in text


def test_main_fails_on_a_restore_below_the_bound(monkeypatch, tmp_path, past_the_bound):
    _, failures = records.lifetime_record(StandInFit("unused"))
    assert failures[-1].endswith("10.00 y: restore of cell a FAIL, 155.2 mV below its reading at the first decision")
    code, text = run_main(monkeypatch, tmp_path, StandInFit)
    assert code == 1
    assert "10.000  125          0.7076             0.7731             0 FAIL" in text


def test_main_fails_without_the_configuration(monkeypatch, tmp_path, one_life):
    monkeypatch.setattr(records, "CONFIG", tmp_path / "missing.toml")
    code, text = run_main(monkeypatch, tmp_path, StandInFit)
    assert code == 1
    assert "The record failed:" in text and "missing.toml" in text


def test_main_writes_a_record_that_could_not_run(monkeypatch, tmp_path, one_life):
    def broken(folder):
        raise SimulationError("no 'probe' lines in the simulator output")

    code, text = run_main(monkeypatch, tmp_path, broken)
    assert code == 1
    assert "The record failed: no 'probe' lines" in text


def test_garbled_decision_fails_the_record(monkeypatch, tmp_path, one_life):
    class Garbled(ModelStandIn):
        def run(self, name, body, control):
            text = super().run(name, body, control)
            return text.replace("decision", "decision 1.0") if "tran" in control else text

    class GarbledFit(StandInFit):
        def model(self, tag):
            return Garbled()

    code, text = run_main(monkeypatch, tmp_path, GarbledFit)
    assert code == 1
    assert "The record failed: garbled line" in text
