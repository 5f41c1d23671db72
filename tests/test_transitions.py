"""Tests of the transition table of an energy bench."""

import pytest

from pivotrail.simulation import energy
from pivotrail.simulation.transitions import code, matrix

NAMES = ["A", "B"]


def test_each_cycle_lands_on_its_own_transition():
    values = energy.input_values(NAMES)
    energies = [float(cycle) for cycle in range(1, len(values))]
    table = matrix(values, energies, NAMES)
    assert len(table) == 16
    for cycle in range(1, len(values)):
        before, after = code(values[cycle - 1], NAMES), code(values[cycle], NAMES)
        assert table[before, after] == cycle


def test_first_input_is_the_high_bit():
    assert code({"A": 1, "B": 0}, NAMES) == 2
    assert code({"A": 0, "B": 1}, NAMES) == 1
    assert code({"A": 1, "B": 0, "CI": 1}, ["A", "B", "CI"]) == 5


def test_missing_transition_fails():
    values = energy.input_values(NAMES)[:-1]
    with pytest.raises(energy.EnergyError, match="never occurs"):
        matrix(values, [1.0] * (len(values) - 1), NAMES)


def test_repeated_transition_fails():
    values = energy.input_values(NAMES)
    values = values + values[-2:]
    with pytest.raises(energy.EnergyError, match="occurs twice"):
        matrix(values, [1.0] * (len(values) - 1), NAMES)


def test_count_of_energies_must_fit_the_sequence():
    values = energy.input_values(NAMES)
    with pytest.raises(energy.EnergyError, match="energies for a sequence"):
        matrix(values, [1.0] * len(values), NAMES)
