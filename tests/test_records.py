"""The records' driver: tables, a failed record, and the lifetime record on a stand-in model."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lifetime  # noqa: E402
import records  # noqa: E402
from test_lifetime import CAPACITANCE, ModelStandIn  # noqa: E402
from trimsearch import SimulationError  # noqa: E402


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


def test_lifetime_record_flags_the_cell_that_leaves_its_window(one_life):
    # Cell a sits at 1276 - 187.5 fC and loses 1.1 x 180 (t / 10)^0.55: below V0 - 0.25 V from 7.99 years
    text, failures = records.lifetime_record(StandInFit("unused"))
    assert failures and all("cell a at" in failure for failure in failures)
    assert failures[0].endswith("8.00 y: cell a at 0.6299 V, outside V0 +/- 0.25 V")
    assert len(failures) == 5
    assert "+15 mV trim, test; 125 C, six-monthly; charge x1: 8.00 y: cell a at 0.6299 V" in text
    assert "(5 rows)" in text


def run_main(monkeypatch, tmp_path, fit):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "runs"))
    monkeypatch.setattr(records.model, "FittedModel", fit)
    monkeypatch.setattr(sys, "argv", ["records.py", "lifetime", str(tmp_path / "doc")])
    with pytest.raises(SystemExit) as stop:
        records.main()
    return stop.value.code, (tmp_path / "doc" / "lifetime_tt.rst").read_text()


def test_main_fails_with_a_record_over_its_limits(monkeypatch, tmp_path, one_life):
    code, text = run_main(monkeypatch, tmp_path, StandInFit)
    assert code == 1
    assert "8.00 y: cell a at 0.6299 V" in text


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
