# ---------------------------------------------------------------------------
# test_liberty.py: numbers, templates, slowest state and voltage map
# ---------------------------------------------------------------------------
from types import SimpleNamespace

import numpy as np
import pytest

from gapin import liberty
from gapin.liberty import LibertyError

SLEW = 0.12e-9
LOAD = 9e-15


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), float("-inf")])
def test_number_not_finite(bad):
    with pytest.raises(LibertyError, match="non-finite"):
        liberty.number(bad)


def test_templates():
    templates = liberty.Templates()
    first = templates.name("lu_table_template", "delay", liberty.SLEW_LOAD, (8, 8))
    again = templates.name("lu_table_template", "delay", liberty.SLEW_LOAD, (8, 8))
    other = templates.name("lu_table_template", "delay", liberty.SLEW_LOAD, (9, 8))
    assert first == again == "delay_8x8" and other == "delay_9x8"
    assert [item["name"] for item in templates.listed()] == ["delay_8x8", "delay_9x8"]
    assert templates.listed()[1]["index_1"] == [str(k) for k in range(1, 10)]


# ---------------------------------------------------------------------------
# Slowest state
# ---------------------------------------------------------------------------

def table(value):
    def lookup(x, y):
        assert (x, y) == (SLEW, LOAD)
        return value
    return SimpleNamespace(lookup=lookup)


def result(values, short="xor2_1", pin="A"):
    states = [SimpleNamespace(kind=kind, name=name) for name, kind, _ in values]
    arcs = {name: SimpleNamespace(tables={"cell_rise": table(value)}) for name, _, value in values}
    cell_probe = SimpleNamespace(reference_load=lambda pin: LOAD)
    return SimpleNamespace(
        cell=SimpleNamespace(short=short, states={pin: states}), arcs=arcs,
        probe=SimpleNamespace(reference_slew=SLEW, cells={short: cell_probe}))


@pytest.mark.parametrize("values", [
    [("A_switching_B0", "switching", 0.081), ("A_switching_B1", "switching", 0.094)],
    [("A_switching_B1", "switching", 0.094), ("A_switching_B0", "switching", 0.081)],
])
def test_slowest_either_order(values):
    assert liberty.slowest(result(values), "A", "cell_rise") == "A_switching_B1"


def test_slowest_passes_over_holding():
    values = [("A1_switching_A21B10", "switching", 0.081), ("A1_holding_A20B10", "holding", 0.5)]
    assert liberty.slowest(result(values, "a21oi_1", "A1"), "A1", "cell_rise") == "A1_switching_A21B10"


# ---------------------------------------------------------------------------
# Voltage map
# ---------------------------------------------------------------------------

def test_voltage_map():
    header = SimpleNamespace(voltage_map={"VPWR": 1.8, "VGND": 0.0, "VPB": 1.8, "VNB": 0.0})
    assert liberty.voltage_map(header, 0.5) == [("VPWR", "0.5"), ("VGND", "0"), ("VPB", "0.5"), ("VNB", "0")]


# ---------------------------------------------------------------------------
# Default arc states
# ---------------------------------------------------------------------------

def two_state_result(sense_second="negative_unate"):
    """B1 of an a21oi-like cell: state X slower on the rising output, Y on the falling one."""
    values = {"X": {"cell_rise": 3.0, "cell_fall": 1.0}, "Y": {"cell_rise": 2.0, "cell_fall": 4.0}}
    states = [SimpleNamespace(kind="switching", name="X", sense="negative_unate"),
              SimpleNamespace(kind="switching", name="Y", sense=sense_second),
              SimpleNamespace(kind="holding", name="Z", sense=None)]
    arcs = {name: SimpleNamespace(tables={key: table(value) for key, value in found.items()})
            for name, found in values.items()}
    cell_probe = SimpleNamespace(reference_load=lambda pin: LOAD)
    return SimpleNamespace(
        cell=SimpleNamespace(short="a21oi_1", full="sky130_fd_sc_hd__a21oi_1", states={"B1": states}),
        arcs=arcs, probe=SimpleNamespace(reference_slew=SLEW, cells={"a21oi_1": cell_probe}))


def test_default_states_by_edge():
    states = liberty.default_states(two_state_result(), "B1")
    assert states["cell_rise"] == states["rise_transition"] == states["rise_power"] == "X"
    assert states["cell_fall"] == states["fall_transition"] == states["fall_power"] == "Y"

    # negative unate: an input rise makes the falling output, so its receiver tables follow Y
    assert states["receiver_capacitance1_rise"] == states["receiver_capacitance2_rise"] == "Y"
    assert states["receiver_capacitance1_fall"] == states["receiver_capacitance2_fall"] == "X"


def test_default_states_refuse_mixed_sense():
    with pytest.raises(liberty.LibertyError, match="name the default arc"):
        liberty.default_states(two_state_result("positive_unate"), "B1")


def test_default_states_each_sense():
    # S of a mux2-like cell: X inverts and Y follows, so each sense has an arc of its own
    found = two_state_result("positive_unate")
    assert liberty.senses(found, "B1") == ["negative_unate", "positive_unate"]
    inverting = liberty.default_states(found, "B1", "negative_unate")
    following = liberty.default_states(found, "B1", "positive_unate")
    assert {inverting[name] for name in ("cell_rise", "cell_fall", "receiver_capacitance1_rise")} == {"X"}
    assert {following[name] for name in ("cell_rise", "cell_fall", "receiver_capacitance2_fall")} == {"Y"}

    # one internal_power group a pin: each output edge from its slowest state of either sense
    for states in (inverting, following):
        assert (states["rise_power"], states["fall_power"]) == ("X", "Y")
    with pytest.raises(liberty.LibertyError, match="no switching state is"):
        liberty.default_states(two_state_result(), "B1", "positive_unate")


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_slowest_within_sense_either_order(order):
    values = [("A_switching_B0", "positive_unate", 0.070), ("A_switching_B1", "negative_unate", 0.120),
              ("A_switching_B2", "positive_unate", 0.094)]
    values = [values[index] for index in order]
    found = result([(name, "switching", value) for name, _, value in values])
    for state, (_, sense, _) in zip(found.cell.states["A"], values):
        state.sense = sense
    assert liberty.slowest(found, "A", "cell_rise", "positive_unate") == "A_switching_B2"
    assert liberty.slowest(found, "A", "cell_rise") == "A_switching_B1"


# ---------------------------------------------------------------------------
# max_capacitance from the slew tables
# ---------------------------------------------------------------------------

def slew_result(rows):
    """One arc per entry: rise_transition rows over three loads, fall_transition a tenth of them."""
    arcs = {}
    for index, values in enumerate(rows):
        values = np.array(values)
        tables = {"rise_transition": SimpleNamespace(values=values),
                  "fall_transition": SimpleNamespace(values=0.1 * values)}
        arcs[f"s{index}"] = SimpleNamespace(index_1=np.array([0.1, 0.2, 0.4])[:len(values)],
                                            index_2=np.array([10e-15, 20e-15, 40e-15]), tables=tables,
                                            state=SimpleNamespace(name=f"s{index}"))
    return SimpleNamespace(arcs=arcs, cell=SimpleNamespace(short="a21oi_1", full="a21oi_1"))


@pytest.mark.parametrize("rows, expected", [
    # the slower input row reaches 1.5 ns halfway between 20 fF and 40 fF
    ([[[0.5, 1.0, 1.4], [0.6, 1.0, 2.0]]], 30e-15),
    # two states in either order, the least load wins
    ([[[0.5, 1.0, 1.4]], [[0.5, 1.5, 2.5]]], 20e-15),
    ([[[0.5, 1.5, 2.5]], [[0.5, 1.0, 1.4]]], 20e-15),
    # no slew reaches the limit, so the last load stands
    ([[[0.5, 1.0, 1.4999]]], 40e-15),
])
def test_load_at_transition(rows, expected):
    assert liberty.load_at_transition(slew_result(rows), 1.5) == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_limiting_point(order):
    # the second state's slower input row reaches the limit first, whichever state comes first
    rows = [[[0.5, 1.0, 1.4], [0.6, 1.0, 2.0]], [[0.5, 1.2, 1.4], [0.7, 1.5, 1.6]]][::order]
    load, arc, name, slew = liberty.limiting_point(slew_result(rows), 1.5)
    assert load == pytest.approx(20e-15, rel=1e-12, abs=0)
    assert arc.state.name == ("s1" if order == 1 else "s0") and name == "rise_transition" and slew == 0.2


def test_limiting_point_fall_table():
    # a fall table that reaches the limit before the rise table is named
    result = slew_result([[[0.5, 1.0, 1.4]]])
    result.arcs["s0"].tables["fall_transition"].values = np.array([[0.5, 3.5, 4.0]])
    load, _, name, slew = liberty.limiting_point(result, 1.5)
    assert name == "fall_transition" and slew == 0.1
    assert load == pytest.approx(10e-15 + 1.0 / 3.0 * 10e-15, rel=1e-12, abs=0)


def test_limiting_point_none_reached():
    assert liberty.limiting_point(slew_result([[[0.5, 1.0, 1.4999]]]), 1.5)[1:] == (None, None, None)


def test_load_at_transition_past_at_first_load():
    with pytest.raises(LibertyError, match="first load"):
        liberty.load_at_transition(slew_result([[[1.5, 2.0, 2.5]]]), 1.5)
