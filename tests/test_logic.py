# ---------------------------------------------------------------------------
# test_logic.py: Liberty function parser and side states
# ---------------------------------------------------------------------------
import itertools

import pytest

from gapin import logic
from gapin.logic import Expression, FunctionError


def table(text, names):
    expression = Expression(text)
    return [expression(dict(zip(names, levels))) for levels in itertools.product((0, 1), repeat=len(names))]


def reference(rule, names):
    return [bool(rule(*levels)) for levels in itertools.product((0, 1), repeat=len(names))]


# ---------------------------------------------------------------------------
# Parser
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text, names, rule", [
    ("(!A1&!B1) | (!A2&!B1)", ["A1", "A2", "B1"], lambda a1, a2, b1: not (a1 and a2 or b1)),
    ("(!A)",                  ["A"],              lambda a: not a),
    ("A^B",                   ["A", "B"],         lambda a, b: a != b),
    ("(A0&!S) | (A1&S)",      ["A0", "A1", "S"],  lambda a0, a1, s: a1 if s else a0),
    ("A'",                    ["A"],              lambda a: not a),
    ("(A&B)'",                ["A", "B"],         lambda a, b: not (a and b)),
    ("A B",                   ["A", "B"],         lambda a, b: a and b),
    ("A B' + C",              ["A", "B", "C"],    lambda a, b, c: a and not b or c),
    ('"A*B+C"',               ["A", "B", "C"],    lambda a, b, c: a and b or c),
])
def test_kit_forms(text, names, rule):
    assert table(text, names) == reference(rule, names)


# Liberty and OpenSTA bind ^ tighter than &, so A^B&C reads (A^B)&C.
def test_xor_binds_tighter_than_and():
    names = ["A", "B", "C"]
    assert table("A^B&C", names) == reference(lambda a, b, c: (a != b) and c, names)


def test_names_in_order():
    assert Expression("(!A1&!B1) | (!A2&!B1)").names() == ["A1", "B1", "A2"]


@pytest.mark.parametrize("text", ["A1 &", "(A1", "A1 $ B1", "A1)", "", "!"])
def test_garbled_function(text):
    with pytest.raises(FunctionError):
        Expression(text)


def test_missing_value():
    with pytest.raises(FunctionError, match="B1"):
        Expression("A1&B1")({"A1": 1})


# ---------------------------------------------------------------------------
# Side states
# ---------------------------------------------------------------------------

A21OI = "(!A1&!B1) | (!A2&!B1)"
INPUTS = ["A1", "A2", "B1"]


def test_side_states_a21oi_a1():
    switching, holding = logic.side_states(A21OI, INPUTS, "A1")
    assert switching == [{"A2": 1, "B1": 0}]
    assert len(holding) == 3
    assert {"A2": 1, "B1": 0} not in holding


def test_side_states_a21oi_b1():
    switching, holding = logic.side_states(A21OI, INPUTS, "B1")
    assert switching == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    assert holding == [{"A1": 1, "A2": 1}]


def test_side_states_inv():
    assert logic.side_states("(!A)", ["A"], "A") == ([{}], [])


# ---------------------------------------------------------------------------
# Sense and when
# ---------------------------------------------------------------------------

def test_sense():
    assert logic.sense(A21OI, "A1", {"A2": 1, "B1": 0}) == "negative_unate"
    assert logic.sense("(A0&!S) | (A1&S)", "S", {"A0": 0, "A1": 1}) == "positive_unate"
    assert logic.sense("(A0&!S) | (A1&S)", "S", {"A0": 1, "A1": 0}) == "negative_unate"


def test_sense_of_holding_state():
    with pytest.raises(FunctionError):
        logic.sense(A21OI, "A1", {"A2": 0, "B1": 0})


def test_when():
    assert logic.when({"A2": 1, "B1": 0}) == "A2&!B1"
    assert logic.when({"B1": 0, "A2": 1}) == "!B1&A2"
    assert logic.when({}) == ""
