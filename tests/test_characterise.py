import math

import numpy as np

import pytest

import characterise
import spicerun
from characterise import PERIOD


def test_measured_keeps_simulation_failures():
    def nothing_to_measure():
        raise characterise.MeasurementError("no edges")

    def simulator_failed():
        raise spicerun.SimulationError("ngspice failed")

    assert characterise.measured(nothing_to_measure) is None
    with pytest.raises(spicerun.SimulationError):
        characterise.measured(simulator_failed)


def test_staircase_changes_each_level_in_its_own_period():
    points = characterise.staircase([0.0, 1.0, 1.0, 0.0], 150e-12, 20e-12)
    # evaluation e's level holds from period 1 + e on, here 150 ps into the period before it
    expected = [(0.0, 0.0), (PERIOD + 150e-12, 0.0), (PERIOD + 170e-12, 1.0), (3 * PERIOD + 150e-12, 1.0),
                (3 * PERIOD + 170e-12, 0.0)]
    assert np.array(points) == pytest.approx(np.array(expected), abs=1e-18)


def pwl_points(text):
    words = text.replace("pwl(", " ").replace(")", " ").replace("\n+", " ").split()
    return list(zip([float(word) for word in words[::2]], words[1::2]))


def test_logic_pwl_changes_early_in_the_period_before():
    points = pwl_points(characterise.logic_pwl([0, 1, 0]))
    # evaluation 1 wants the high level: it rises 20 ps into period 2, whose track phase
    # precedes evaluation 1's own, and falls the same way for evaluation 2
    assert points == [(0.0, "0"), (pytest.approx(2 * PERIOD + 20e-12), "0"),
                      (pytest.approx(2 * PERIOD + 40e-12), "{vdd}"), (pytest.approx(3 * PERIOD + 20e-12), "{vdd}"),
                      (pytest.approx(3 * PERIOD + 40e-12), "0")]


def test_code_bits_most_significant_first():
    assert characterise.code_bits("trim", 19, 5) == [("trim4", 1), ("trim3", 0), ("trim2", 0), ("trim1", 1),
                                                      ("trim0", 1)]


def test_finite_or_none():
    values = characterise.finite_or_none([1.5, float("nan"), -2.0, float("inf")])
    assert values == [1.5, None, -2.0, None]
    assert all(value is None or isinstance(value, float) for value in values)


def test_picoseconds_rounds_to_a_millionth():
    assert characterise.picoseconds(110e-12) == "110p"
    assert characterise.picoseconds(96.1111111e-12) == "96.111111p"
    assert math.isclose(characterise.loop_spacing() * 1e12, 47.955, abs_tol=1e-9)
