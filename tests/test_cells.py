# ---------------------------------------------------------------------------
# test_cells.py: cell table, side-state classes and kit cells
# ---------------------------------------------------------------------------
import pytest

from gapin import cells, kits
from gapin.cells import CellError, PinRule
from gapin.kits import KitError

A21OI  = "(!A1&!B1) | (!A2&!B1)"
INPUTS = ["A1", "A2", "B1"]


# ---------------------------------------------------------------------------
# Classes
# ---------------------------------------------------------------------------

def test_declared_class_empty():
    with pytest.raises(CellError, match="holding is empty"):
        cells.classify("(!A)", ["A"], "A", PinRule(("switching", "holding")))


def test_found_class_not_declared():
    with pytest.raises(CellError, match="holding is not declared"):
        cells.classify(A21OI, INPUTS, "A1", PinRule(("switching",)))


def test_held_rule_with_holding_state():
    with pytest.raises(CellError, match="held"):
        cells.classify(A21OI, INPUTS, "A1", PinRule(("switching", "holding"), held=True))


def test_held_rule_inv():
    states = cells.classify("(!A)", ["A"], "A", PinRule(("switching",), held=True))
    assert [(state.kind, state.levels) for state in states] == [("switching", {}), ("held", {})]


# ---------------------------------------------------------------------------
# Kit cells
# ---------------------------------------------------------------------------

def kinds(states):
    return [(state.kind, state.levels, state.sense) for state in states]


@pytest.mark.parametrize("name", ["hd", "hdll"])
def test_load_inv_8(name):
    cell = cells.load(kits.kit(name), "inv_8")
    assert cell.full == f"sky130_fd_sc_{name}__inv_8"
    assert (cell.inputs, cell.output) == (["A"], "Y")
    assert kinds(cell.states["A"]) == [("switching", {}, "negative_unate"), ("held", {}, None)]


@pytest.mark.parametrize("name", ["hd", "hdll"])
def test_load_a21oi_1(name):
    cell = cells.load(kits.kit(name), "a21oi_1")
    assert sorted(cell.inputs) == INPUTS
    assert cell.output == "Y"
    assert kinds(cell.states["A1"]) == [
        ("switching", {"A2": 1, "B1": 0}, "negative_unate"),
        ("holding",   {"A2": 0, "B1": 0}, None),
        ("holding",   {"A2": 0, "B1": 1}, None),
        ("holding",   {"A2": 1, "B1": 1}, None),
    ]
    assert kinds(cell.states["B1"]) == [
        ("switching", {"A1": 0, "A2": 0}, "negative_unate"),
        ("switching", {"A1": 0, "A2": 1}, "negative_unate"),
        ("switching", {"A1": 1, "A2": 0}, "negative_unate"),
        ("holding",   {"A1": 1, "A2": 1}, None),
    ]
    assert [state.when for state in cell.arcs() if state.pin == "A2"] == ["A1&!B1"]
    assert len(cell.arcs()) == 5


@pytest.mark.parametrize("name", ["hd", "hdll"])
def test_load_xor2_1(name):
    cell = cells.load(kits.kit(name), "xor2_1")
    assert (sorted(cell.inputs), cell.output) == (["A", "B"], "X")
    assert kinds(cell.states["A"]) == [
        ("switching", {"B": 0}, "positive_unate"),
        ("switching", {"B": 1}, "negative_unate"),
        ("held",      {"B": 0}, None),
        ("held",      {"B": 1}, None),
    ]


@pytest.mark.parametrize("name", ["hd", "hdll"])
def test_load_mux2_1(name):
    cell = cells.load(kits.kit(name), "mux2_1")
    assert (sorted(cell.inputs), cell.output) == (["A0", "A1", "S"], "X")
    assert kinds(cell.states["S"]) == [
        ("switching", {"A0": 0, "A1": 1}, "positive_unate"),
        ("switching", {"A0": 1, "A1": 0}, "negative_unate"),
        ("holding",   {"A0": 0, "A1": 0}, None),
        ("holding",   {"A0": 1, "A1": 1}, None),
    ]
    assert {state.sense for state in cell.arcs() if state.pin != "S"} == {"positive_unate"}
    assert [state.when for state in cell.arcs() if state.pin == "A0"] == ["!A1&!S", "A1&!S"]


@pytest.mark.parametrize("name", ["hd", "hdll"])
def test_load_o21ai_1(name):
    cell = cells.load(kits.kit(name), "o21ai_1")
    assert [state.when for state in cell.arcs() if state.pin == "B1"] == ["!A1&A2", "A1&!A2", "A1&A2"]
    assert kinds(cell.states["A1"])[0] == ("switching", {"A2": 0, "B1": 1}, "negative_unate")
    assert len(cell.arcs()) == 5


@pytest.mark.parametrize("name", ["hd", "hdll"])
def test_load_buf_1(name):
    # one switching state, following, and the held-output rule for the holding figure
    cell = cells.load(kits.kit(name), "buf_1")
    assert cell.output == "X"
    assert kinds(cell.states["A"]) == [("switching", {}, "positive_unate"), ("held", {}, None)]


@pytest.mark.parametrize("name", ["hd", "hdll"])
def test_load_nand2_1(name):
    cell = cells.load(kits.kit(name), "nand2_1")
    assert kinds(cell.states["A"]) == [("switching", {"B": 1}, "negative_unate"), ("holding", {"B": 0}, None)]
    assert kinds(cell.states["B"]) == [("switching", {"A": 1}, "negative_unate"), ("holding", {"A": 0}, None)]
    assert len(cell.arcs()) == 2


def test_cell_not_in_table():
    with pytest.raises(CellError, match="nor2_1"):
        cells.load(kits.kit("hd"), "nor2_1")


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        kits.kit("nokit")


@pytest.mark.parametrize("name", ["hd", "hdll"])
def test_load_ebufn_2(name):
    # each released state names its pull; the driven state of A is taken once, with none
    cell = cells.load(kits.kit(name), "ebufn_2")
    assert cell.three_state == "(TE_B)" and cell.measured == ["A", "TE_B", "Z"]
    names = {pin: [state.name for state in cell.states[pin]] for pin in cell.measured}
    assert names["A"] == ["A_switching_TE_B0", "A_holding_TE_B1_down", "A_holding_TE_B1_up"]
    assert names["TE_B"] == ["TE_B_switching_A1_down", "TE_B_holding_A0_down",
                             "TE_B_switching_A0_up", "TE_B_holding_A1_up"]
    assert names["Z"] == ["Z_off_A0TE_B1", "Z_off_A1TE_B1"]
    senses = {state.name: state.sense for state in cell.states["TE_B"] if state.kind == "switching"}
    assert senses == {"TE_B_switching_A1_down": "negative_unate", "TE_B_switching_A0_up": "positive_unate"}
    assert [state.name for state in cell.arcs() if not state.pull] == ["A_switching_TE_B0"]
    assert cell.driven({"A": 1, "TE_B": 0}) and not cell.driven({"A": 1, "TE_B": 1})


def test_three_state_rule_disagrees():
    spec = cells.CELLS["ebufn_2"]
    with pytest.raises(CellError, match="class off alone"):
        cells.output_states("(A)", "(TE_B)", ["A", "TE_B"], "Z", PinRule(("switching",)))
    with pytest.raises(CellError, match="never true"):
        cells.output_states("(A)", "(TE_B&!TE_B)", ["A", "TE_B"], "Z", spec.output)
    with pytest.raises(CellError, match="not declared"):
        cells.classify("(A)", ["A", "TE_B"], "TE_B", PinRule(("switching",), pulls=("down",)), "(TE_B)")
    with pytest.raises(CellError, match="held-output rule"):
        cells.classify("(A)", ["A", "TE_B"], "A", PinRule(("switching", "holding"), held=True), "(TE_B)")
