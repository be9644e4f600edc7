"""Alternating recalibration passes and their figures."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import aged  # noqa: E402
import alternating  # noqa: E402
from test_aged import DRIFT, AgedFollower, short_sweeps  # noqa: E402
from trimsearch import SimulationError  # noqa: E402

BENCH = Path(__file__).resolve().parent.parent / "benches/alternating.py"


def by_tag(sequences):
    return {sequence.tag: sequence for sequence in sequences}


def pulses(sequence):
    return [(result.cell, result.pulses) for _, result, _ in sequence.passes]


def test_passes_alternate_from_125_c():
    assert alternating.PASS_TEMPERATURES == (125.0, -40.0, 125.0, -40.0, 125.0, -40.0, 125.0, -40.0)


def test_named_cell_settles_after_one_pass():
    # Fresh part: +0.49 mV at 125 C and -0.335 mV at -40 C, 40 uV/fC on either cell
    follower = AgedFollower()
    sequences = by_tag(alternating.run(follower, "", 15.0))
    plus, minus = sequences["plus"], sequences["minus"]

    # Check the pulses of each pass, and the no-pulse case of each cell
    assert plus.cell == "b" and minus.cell == "a"
    assert pulses(plus) == [("b", 7)] + [("b", 0)] * 7
    assert pulses(minus) == [("a", 0), ("a", 5)] + [("a", 0)] * 6
    assert [temperature for temperature, _, _ in plus.passes] == list(alternating.PASS_TEMPERATURES)

    # Check the cells against the charge added
    assert plus.raised_fc("b") == pytest.approx(14.0) and plus.raised_fc("a") == 0.0
    assert plus.rise_mv("b") == pytest.approx(14.0 / 1.45, rel=1e-5)
    assert plus.rise_mv("a") == pytest.approx(0.0, abs=1e-6)
    assert minus.rise_mv("a") == pytest.approx(10.0 / 1.45, rel=1e-5)
    assert plus.passes[0][2][1] == pytest.approx((1276 + 187.5 + 14.0) / 1450, rel=1e-6)

    # Check the sweeps before and after
    assert plus.residual == pytest.approx(DRIFT * -67 - 14.0 * 40e-6, rel=1e-4)
    assert minus.residual == pytest.approx(DRIFT * 98 + 10.0 * 40e-6, rel=1e-4)
    assert [value for _, value in plus.fresh][-1] == pytest.approx(DRIFT * 98, rel=1e-4)

    # Check that each pass ran at its own temperature
    assert "option temp = 125.0" in follower.controls["pass1_plus_0"]
    assert "option temp = -40.0" in follower.controls["pass2_plus_0"]

    result = alternating.figures([plus, minus])
    assert result["residual_mv"] == pytest.approx(0.895, rel=1e-4)
    assert result["raise_mv"] == pytest.approx(14.0 / 1.45, rel=1e-5)
    assert result["raise_b_plus_fc"] == pytest.approx(14.0)
    assert result["pulses_minus"] == 5


def test_either_cell_pumps_both_cells():
    sequences = by_tag(alternating.run(AgedFollower(), "", 15.0, either=True))
    plus = sequences["plus"]
    assert pulses(plus) == [("b", 7)] + [("a", 12), ("b", 12)] * 3 + [("a", 12)]
    assert plus.raised_fc("a") == pytest.approx(96.0)
    assert plus.raised_fc("b") == pytest.approx(86.0)
    result = alternating.figures(list(sequences.values()))
    assert result["common_plus_mv"] == pytest.approx(91.0 / 1.45, rel=1e-5)
    assert result["rise_a_plus_mv"] == pytest.approx(96.0 / 1.45, rel=1e-5)
    assert result["residual_plus_mv"] == pytest.approx(0.89, rel=1e-4)


def sequence(tag, cell, residual, rise_mv):
    trimmed = (0.74, 1.02)
    final = (0.74 + rise_mv * 1e-3, 1.02) if cell == "a" else (0.74, 1.02 + rise_mv * 1e-3)
    result = aged.Pass(cell, 0.5e-3, 3)
    return alternating.Sequence(tag, cell, trimmed, [(-40.0, 0.2e-3), (125.0, 0.1e-3)],
                                [(125.0, result, final)], final, [(-40.0, residual), (125.0, 0.1e-3)])


def test_figures_pick_the_worst_in_both_orders():
    sequences = [sequence("plus", "b", -0.9e-3, 8.0), sequence("minus", "a", 0.7e-3, 12.0)]
    for order in (sequences, sequences[::-1]):
        result = alternating.figures(order)
        assert result["residual_mv"] == pytest.approx(0.9)
        assert result["raise_mv"] == pytest.approx(12.0)
        assert result["residual_plus_mv"] == pytest.approx(-0.9)
        assert result["raise_plus_mv"] == pytest.approx(8.0)
        assert result["common_minus_mv"] == pytest.approx(6.0)
        assert result["raise_a_minus_fc"] == pytest.approx(6.0)


def test_figures_fail_on_nothing():
    with pytest.raises(ValueError):
        alternating.figures([])


def test_garbled_or_missing_output_fails():
    outputs = (lambda name: "offset 27.0 -5.1e-3x\n", lambda name: "offset 27.0\n", lambda name: "")
    for output in outputs:
        with pytest.raises(SimulationError):
            alternating.run(AgedFollower(output=output), "", 15.0)


def dropped(lines):
    return [line for line in lines if not line.startswith("cell_b")]


def garbled(lines):
    return [line + "x" if line.startswith("cell_b") else line for line in lines]


def test_missing_or_garbled_cell_lines_fail():
    for damage in (dropped, garbled):
        follower = AgedFollower()
        honest = follower.run

        def run(name, body, control, damage=damage):
            lines = honest(name, body, control).splitlines()
            return "\n".join(damage(lines) if name.startswith("cells") else lines)

        follower.run = run
        with pytest.raises(SimulationError):
            alternating.run(follower, "", 15.0)


def test_sweep_with_missing_temperatures_fails():
    with pytest.raises(SimulationError):
        alternating.run(short_sweeps(AgedFollower()), "", 15.0)


def test_bench_exits_non_zero_without_its_settings():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    for options in ([], ["--either-cell"]):
        print(f"bench with {options or 'no options'}")
        result = subprocess.run([sys.executable, str(BENCH), *options], env=environment,
                                capture_output=True, text=True)
        assert result.returncode != 0
        assert "alternating:" in result.stderr
