# ---------------------------------------------------------------------------
# test_refine.py: midpoints that call for refinement
# ---------------------------------------------------------------------------
from types import SimpleNamespace

import numpy as np
import pytest

from gapin import characterise
from gapin.cells import State
from gapin.table import Table

SLEWS = np.array([10e-12, 100e-12])
LOADS = np.array([1e-15, 10e-15])
MID   = (np.sqrt(10e-12 * 100e-12), np.sqrt(1e-15 * 10e-15))


def arc(receiver_at_mid):
    """A 2 by 2 arc whose timing tables hit their midpoint and whose rise_2 table is off by
    receiver_at_mid there."""
    state = State("A", "switching", {}, "negative_unate")
    found = characterise.Arc(state, SLEWS.copy(), LOADS.copy())
    corners = {"delay": [[20e-12, 40e-12], [30e-12, 50e-12]], "slew": [[15e-12, 35e-12], [25e-12, 45e-12]],
               "receiver": [[2.0e-15, 2.2e-15], [2.4e-15, 2.8e-15]]}
    for name in characterise.TIMING_TABLES:
        found.tables[name] = Table(SLEWS, LOADS, corners["slew" if "transition" in name else "delay"])
    for name in characterise.RECEIVER_TABLES:
        found.tables[name] = Table(SLEWS, LOADS, corners["receiver"])

    looked = {key: found.tables[name].lookup(*MID) for key, name in
              (("delay", "cell_rise"), ("slew", "rise_transition"), ("receiver", "receiver_capacitance1_rise"))}
    figures = dict(delay_in_rise=looked["delay"], delay_in_fall=looked["delay"], slew_in_rise=looked["slew"],
                   slew_in_fall=looked["slew"], rise_1=looked["receiver"], fall_1=looked["receiver"],
                   fall_2=looked["receiver"], rise_2=looked["receiver"] + receiver_at_mid)
    found.midpoints[MID] = SimpleNamespace(**figures)
    return found


# The table gives 2.156 fF at the midpoint, so 2.5 % of the simulated value is some 0.055 fF.
@pytest.mark.parametrize("offset, missed", [
    (0.0, False),
    (0.024e-15, False),          # inside both bounds
    (0.050e-15, False),          # past 0.025 fF, inside 2.5 %
    (0.060e-15, True),           # just past both
    (-0.060e-15, True),
])
def test_receiver_midpoint(offset, missed):
    assert bool(characterise.midpoint_misses(arc(offset))[0, 0]) is missed


# ---------------------------------------------------------------------------
# Refinement past the target decks
# ---------------------------------------------------------------------------

class Builder:
    def __init__(self, *arguments):
        self.points = []

    def add(self, *request):
        self.points.append(request)

    def refine_rest(self, percent, seconds):
        self.rest = (percent, seconds)

    @property
    def size(self):
        return len(self.points)


@pytest.fixture
def deck_stubs(monkeypatch):
    monkeypatch.setattr(characterise, "netlist_for", lambda *arguments: "netlist")
    monkeypatch.setattr(characterise.netlists, "subckt_ports", lambda *arguments: [])
    monkeypatch.setattr(characterise, "DeckBuilder", Builder)
    monkeypatch.setattr(characterise, "finish", lambda result: None)


def arc_result(found, refines):
    return SimpleNamespace(cell=SimpleNamespace(full="small__inv_1"), variant="extracted", retries=[],
                           refines=refines, arcs={"A": found}, sweeps={})


@pytest.mark.parametrize("refines, offset, refined", [
    (0, 0.060e-15, True),        # past the target, in a target deck
    (2, 0.060e-15, False),       # past the target only, after the target decks
    (2, 0.130e-15, True),        # past the hold-out bound of 5 %, so refinement goes on
    (5, 0.130e-15, True),
])
def test_refinement_after_target_decks(deck_stubs, refines, offset, refined):
    result = arc_result(arc(offset), refines)
    builder = characterise.next_deck(result, None, None)
    assert (builder is not None) is refined
    assert result.refines == refines + refined


@pytest.mark.parametrize("refines", [0, 2, 5])
def test_constraint_tables_refine_to_the_target_in_every_deck(deck_stubs, refines):
    result = arc_result(arc(0.130e-15), refines)
    builder = characterise.next_deck(result, None, None)
    assert builder.rest == (characterise.MIDPOINT_PCT, characterise.MIDPOINT_SEC) == (2.5, 1e-12)


def test_refinement_stops_at_axis_limit(deck_stubs, monkeypatch):
    # both axes already hold the limit's two points, so a missed midpoint adds no deck
    monkeypatch.setattr(characterise.table, "AXIS_LIMIT", 2)
    result = arc_result(arc(0.130e-15), 5)
    assert characterise.next_deck(result, None, None) is None and result.refines == 5


def sweep(receiver_at_mid):
    """A two-point pin-level sweep whose rise_2 table is off by receiver_at_mid at its midpoint."""
    state = State("A", "held", {})
    found = characterise.Sweep(state, SLEWS.copy(), 9e-15)
    values = {"rise_1": 2.0e-15, "rise_2": 2.4e-15, "fall_1": 2.1e-15, "fall_2": 2.5e-15}
    for x, scale in zip(SLEWS, (1.0, 1.2)):
        found.points[x] = SimpleNamespace(**{name: value * scale for name, value in values.items()})
    characterise.fill_sweep(found)
    share = (MID[0] - SLEWS[0]) / (SLEWS[1] - SLEWS[0])
    middle = {name: value * (1.0 + 0.2 * share) for name, value in values.items()}
    middle["rise_2"] += receiver_at_mid
    found.midpoints[MID[0]] = SimpleNamespace(**middle)
    return found


@pytest.mark.parametrize("offset, refined", [(0.0, False), (0.060e-15, False), (0.080e-15, True), (-0.080e-15, True)])
def test_sweep_refinement(deck_stubs, offset, refined):
    # some 2.51 fF at the midpoint: 0.06 fF lies within 2.5 %, 0.08 fF past it and past 0.025 fF;
    # a missed midpoint is inserted, with its new grid point and midpoints
    found = sweep(offset)
    result = SimpleNamespace(cell=SimpleNamespace(full="small__buf_1"), variant="extracted", retries=[],
                             refines=0, arcs={}, sweeps={"A_held_none": found})
    builder = characterise.next_deck(result, None, None)
    assert (builder is not None) is refined
    if refined:
        kinds = sorted(request[3] for request in builder.points)
        assert kinds == ["sweep", "sweephold", "sweepmid", "sweepmid"] and len(found.index_1) == 3
