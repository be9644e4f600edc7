"""Fallback count of the searches' operating points."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import oppoints  # noqa: E402
from trimsearch import Ngspice, SimulationError  # noqa: E402

GAIN = -40e-6
DRIFT = 5e-6
CLEAN_LOG = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
FALLBACK_LOG = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"


class CannedNgspice(Ngspice):
    """Ngspice whose decks answer from a linear follower with canned logs instead of running.

    offset = inject + mismatch + gain x dq + drift x (T - 27). The runs named in fallbacks
    log the transient fallback and leave the gates 2.4 and 2.6 mV off their charge.
    """

    def __init__(self, folder, fallbacks=(), mismatch=1e-3, garble=None):
        super().__init__(folder, "header.spice", "cells.spice")
        self.fallbacks = set(fallbacks)
        self.mismatch = mismatch
        self.garble = garble
        self.decks = {}

    def simulate(self, name, body, control, gates):
        self.count += 1
        self.decks[name] = control
        points = sum(line.strip() == "op" for line in control.splitlines())
        values = dict(re.findall(r"alterparam (\w+)=(\S+)", control))
        lines = []
        for temperature in re.findall(r"option temp = (\S+)", control):
            value = (float(values["inject"]) + self.mismatch + GAIN * float(values["dq"])
                     + DRIFT * (float(temperature) - 27))
            lines.append(f"offset {temperature} {value:.9e}")
        drift = (-2.4e-3, 2.6e-3) if name in self.fallbacks else (1e-9, -2e-9)
        lines += [f"charge {gate} {error:.4e}" for (gate, _), error in zip(gates, drift)]
        stdout = "\n".join(lines)
        if self.garble and name.startswith(self.garble):
            stdout = stdout.replace("charge fg_b", "charge fg_b x")
        log = (FALLBACK_LOG if name in self.fallbacks else CLEAN_LOG) + stdout
        return stdout, log, points


def survey(tmp_path, corner_temp, **options):
    spice = CannedNgspice(tmp_path, **options)
    census = oppoints.Census(spice)
    values = oppoints.survey(census, "", corner_temp)
    return spice, census, values


def test_count_without_fallbacks_at_a_hot_corner(tmp_path):
    spice, census, values = survey(tmp_path, 125.0)
    assert census.figures()["fallbacks"] == 0
    assert census.points == spice.count == len(spice.decks)
    assert {"v0_27c", "v0_125c", "trim_27c", "trim_125c"} <= set(spice.decks)

    # The trim of +15 mV with 1 mV of mismatch is 400 fC at 40 uV/fC
    assert values["dq_fc"] == pytest.approx(400.0, abs=0.3)
    assert values["offset_v0_27c_uv"] == pytest.approx(1000.0, abs=1e-3)
    assert values["offset_v0_125c_uv"] == pytest.approx(1490.0, abs=1e-3)
    assert values["offset_trim_125c_uv"] == pytest.approx(490.0, abs=10.0)
    assert census.figures()["charge_error_uv"] == pytest.approx(0.002)


def test_typical_corner_takes_27_c_once(tmp_path):
    spice, census, values = survey(tmp_path, 27.0)
    assert sorted(name for name in spice.decks if not name.startswith("search")) == ["trim_27c", "v0_27c"]
    assert "offset_v0_27c_uv" in values and not any("125c" in name for name in values)


def test_cold_corner_is_named_without_a_sign(tmp_path):
    spice, census, values = survey(tmp_path, -40.0)
    assert "v0_m40c" in spice.decks and "offset_trim_m40c_uv" in values
    assert values["offset_v0_m40c_uv"] == pytest.approx(1000.0 - 335.0, abs=1e-3)


def test_fallbacks_are_counted_by_point(tmp_path):
    spice, census, _ = survey(tmp_path, 125.0, fallbacks={"v0_125c", "search_p1"})
    figures = census.figures()
    assert figures["fallbacks"] == 2
    assert sorted(census.fallbacks) == ["search_p1", "v0_125c"]
    assert figures["fallback_charge_error_uv"] == pytest.approx(2600.0)
    assert figures["charge_error_uv"] == pytest.approx(0.002)


def test_one_fallback(tmp_path):
    _, census, _ = survey(tmp_path, 27.0, fallbacks={"trim_27c"})
    assert census.figures()["fallbacks"] == 1


class Answers:
    """run_point stand-in that hands out fixed answers in turn."""

    def __init__(self, answers):
        self.answers = list(answers)

    def run_point(self, name, body, control):
        return self.answers.pop(0)


def test_worst_charge_errors_in_both_orders():
    answers = [("", False, 3e-6), ("", True, -2.4e-3), ("", False, -7e-6), ("", True, 1.1e-3)]
    for order in (answers, answers[::-1]):
        census = oppoints.Census(Answers(order))
        for number in range(4):
            census.run(f"point{number}", "", "op")
        figures = census.figures()
        assert figures["fallbacks"] == 2 and figures["points"] == 4
        assert figures["charge_error_uv"] == pytest.approx(7.0)
        assert figures["fallback_charge_error_uv"] == pytest.approx(2400.0)


def test_garbled_charge_line_fails(tmp_path):
    with pytest.raises(SimulationError, match="garbled"):
        survey(tmp_path, 125.0, garble="v0_125c")
    with pytest.raises(SimulationError, match="garbled"):
        survey(tmp_path, 125.0, fallbacks={"v0_125c"}, garble="v0_125c")


def test_clean_point_off_its_charge_fails(tmp_path):
    class Drifting(CannedNgspice):
        def simulate(self, name, body, control, gates):
            stdout, log, points = super().simulate(name, body, control, gates)
            return stdout.replace("charge fg_a 1.0000e-09", "charge fg_a 1.5e-05"), log, points

    with pytest.raises(SimulationError, match="from its stored voltage"):
        oppoints.survey(oppoints.Census(Drifting(tmp_path)), "", 125.0)


def test_error_in_the_log_fails(tmp_path):
    class Failing(CannedNgspice):
        def simulate(self, name, body, control, gates):
            stdout, log, points = super().simulate(name, body, control, gates)
            return stdout, log + "Error: no such vector out\n", points

    with pytest.raises(SimulationError, match="error"):
        oppoints.survey(oppoints.Census(Failing(tmp_path)), "", 125.0)


def test_missing_offset_fails(tmp_path):
    class Silent(CannedNgspice):
        def simulate(self, name, body, control, gates):
            stdout, log, points = super().simulate(name, body, control, gates)
            return "\n".join(line for line in stdout.splitlines() if not line.startswith("offset")), log, points

    with pytest.raises(SimulationError, match="no 'offset' lines"):
        oppoints.survey(oppoints.Census(Silent(tmp_path)), "", 125.0)


def test_bench_exits_non_zero_without_its_settings():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    bench = Path(__file__).resolve().parent.parent / "benches/oppoints.py"
    result = subprocess.run([sys.executable, str(bench)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "oppoints:" in result.stderr
