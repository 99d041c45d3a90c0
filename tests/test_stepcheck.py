# ---------------------------------------------------------------------------
# test_stepcheck.py: worst differences between decks
# ---------------------------------------------------------------------------
import math

import pytest

from gapin import stepcheck


def _values(**changes):
    found = {"q_rise_1": 1e-15, "q_rise_2": 1e-15, "q_fall_1": 1e-15, "q_fall_2": 1e-15,
             "q_rise_settled": 2e-15, "q_fall_settled": 2e-15, "q_supply_rise": 4e-15, "q_supply_fall": 1e-17,
             "delay_in_rise": 100e-12, "delay_in_fall": 50e-12, "slew_in_rise": 80e-12, "slew_in_fall": 60e-12}
    found.update(changes)
    return found


def test_worst_either_order():
    fine = {"a": _values(), "b": _values()}
    decks = [{"a": _values(delay_in_rise=101e-12), "b": _values(delay_in_fall=51e-12)},
             {"a": _values(delay_in_fall=51e-12), "b": _values(delay_in_rise=101e-12)}]
    for deck in decks:
        relative, absolute, unit = stepcheck.worst(deck, fine, fine, ["a", "b"])["delay"]
        assert math.isclose(relative, 2.0) and math.isclose(absolute, 1.0) and unit == "ps"


def test_supply_charge_against_larger_edge():
    fine = {"a": _values()}
    deck = {"a": _values(q_supply_fall=1e-17 + 4e-17)}
    relative, _, _ = stepcheck.worst(deck, fine, fine, ["a"])["supply charge"]
    assert math.isclose(relative, 1.0)


def test_relative_to_reference_deck():
    # a first deck that read zero charge is 100 % off the fine deck, and the current deck as far
    fine = {"a": _values()}
    first = {"a": _values(q_rise_1=0.0)}
    current = {"a": _values(q_rise_1=1.001e-15)}
    relative, _, _ = stepcheck.worst(current, first, fine, ["a"])["edge charge"]
    assert math.isclose(relative, 100.1)


def test_zero_reference_is_infinite():
    fine = {"a": _values(q_rise_1=0.0)}
    relative, _, _ = stepcheck.worst({"a": _values()}, fine, fine, ["a"])["edge charge"]
    assert relative == math.inf


def test_missing_point_fails():
    fine = {"a": _values()}
    with pytest.raises(stepcheck.StepCheckError):
        stepcheck.worst({}, fine, fine, ["a"])
