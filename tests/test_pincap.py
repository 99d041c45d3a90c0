# ---------------------------------------------------------------------------
# test_pincap.py: choice of the largest side state
# ---------------------------------------------------------------------------
from types import SimpleNamespace

import pytest

from gapin import pincap
from gapin.pincap import PinCapError


def states(*pairs):
    return [(name, SimpleNamespace(rise=value)) for name, value in pairs]


@pytest.mark.parametrize("pairs", [
    (("A1_switching", 2.26e-15), ("A1_holding", 2.35e-15)),
    (("A1_holding", 2.35e-15), ("A1_switching", 2.26e-15)),
])
def test_largest_either_order(pairs):
    assert pincap._largest(states(*pairs), "rise") == ("A1_holding", 2.35e-15)


def test_largest_tie_goes_first():
    assert pincap._largest(states(("first", 1e-15), ("second", 1e-15)), "rise")[0] == "first"


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_largest_not_finite(bad):
    with pytest.raises(PinCapError, match="non-finite"):
        pincap._largest(states(("A1_switching", 2.26e-15), ("A1_holding", bad)), "rise")


def test_largest_empty():
    with pytest.raises(PinCapError):
        pincap._largest([], "rise")


# ---------------------------------------------------------------------------
# Scalars by supply
# ---------------------------------------------------------------------------
# A one-pin cell whose switching state has the greater edge values and whose holding
# state has the greater settled charge, so that each rule picks a different state.

def figures(rise, fall, settled):
    return SimpleNamespace(rise=rise, fall=fall, rise_settled=settled, fall_settled=settled)


def scalar_result(vdd, kit="hd", held_settled=0.0):
    states = [SimpleNamespace(name="A_switching", kind="switching"),
              SimpleNamespace(name="A_holding", kind="holding"),
              SimpleNamespace(name="A_held", kind="held")]
    reference = {"A_switching": figures(2.4e-15, 2.2e-15, 2.5e-15),
                 "A_holding":   figures(2.3e-15, 2.3e-15, 2.6e-15),
                 "A_held":      figures(1.0e-15, 1.0e-15, held_settled)}
    cell_probe = SimpleNamespace(reference_load=lambda pin: 9e-15)
    probe = SimpleNamespace(kit=kit, reference_slew=2e-10, cells={"cell": cell_probe})
    cell = SimpleNamespace(short="cell", states={"A": states})
    return SimpleNamespace(cell=cell, corner=SimpleNamespace(vdd=vdd), probe=probe, reference=reference)


@pytest.mark.parametrize("kit", ["hd", "hdll"])
def test_scalars_by_supply(kit):
    # at the kit's 1.8 V the greatest edge value of each edge, at 0.5 V the greatest settled value
    nominal = pincap.pin_figures(scalar_result(1.8, kit), "A")
    assert (nominal.rise_capacitance, nominal.fall_capacitance) == (2.4e-15, 2.3e-15)
    low = pincap.pin_figures(scalar_result(0.5, kit), "A")
    assert (low.rise_capacitance, low.fall_capacitance) == (2.6e-15, 2.6e-15)
    assert low.capacitance == pytest.approx(2.6e-15, rel=1e-12, abs=0)


def test_settled_greatest_leaves_held_out():
    # a held state's settled charge, however large, is no circuit's
    assert pincap.settled_greatest(scalar_result(0.5, held_settled=9e-15), "A") == (2.6e-15, 2.6e-15)


def test_settled_greatest_no_real_state():
    result = scalar_result(0.5)
    result.cell.states["A"] = [state for state in result.cell.states["A"] if state.kind == "held"]
    with pytest.raises(PinCapError, match="no real state"):
        pincap.settled_greatest(result, "A")


def test_reference_edges_either_order():
    result = scalar_result(1.8)
    result.cell.states["A"].reverse()
    assert pincap.reference_edges(result, "A") == (2.4e-15, 2.3e-15)


# ---------------------------------------------------------------------------
# Edge values at one slew
# ---------------------------------------------------------------------------

def sweep_result():
    # corners of the switching state's table all differ; the holding state has a slew sweep
    result = scalar_result(1.8)
    slews, loads = [1e-10, 2e-10, 4e-10], [4e-15, 8e-15, 16e-15]
    rise = {(x, y): 1e-15 * (1 + x / 1e-10 + y / 4e-15 * 0.1) for x in slews for y in loads}
    points = {key: SimpleNamespace(rise=value, fall=0.5 * value) for key, value in rise.items()}
    result.arcs = {"A_switching": SimpleNamespace(index_1=slews, index_2=loads, points=points)}
    result.sweeps = {"A_holding": SimpleNamespace(index_1=slews, points={
        x: SimpleNamespace(rise=1e-15, fall=3e-15 + x / 1e-10 * 1e-15) for x in slews})}
    return result


def test_edges_at_slew_off_grid():
    # 3e-10 s lies in the last slew interval and 9e-15 F off the load grid
    rise, fall = pincap.edges_at_slew(sweep_result(), "A", 3e-10)
    assert rise == pytest.approx(1e-15 * (1 + 3 + 9 / 4 * 0.1), rel=1e-9, abs=0)
    assert fall == pytest.approx(6e-15, rel=1e-9, abs=0)


def test_edges_at_slew_state_without_table():
    result = sweep_result()
    del result.sweeps["A_holding"]
    with pytest.raises(PinCapError, match="neither an arc nor a sweep"):
        pincap.edges_at_slew(result, "A", 3e-10)


# ---------------------------------------------------------------------------
# Written ranges
# ---------------------------------------------------------------------------

def range_result(vdd, held_settled=0.0):
    """The scalar cell with a second switching state below the first on every figure."""
    result = scalar_result(vdd, held_settled=held_settled)
    result.cell.states["A"].insert(1, SimpleNamespace(name="A_switching2", kind="switching"))
    result.reference["A_switching2"] = figures(2.1e-15, 2.0e-15, 2.45e-15)
    return result


def test_written_ranges_at_kit_supply():
    # edge values of the switching states, the holding and held states left out
    rise, fall = pincap.written_ranges(range_result(1.8), "A")
    assert rise == (2.1e-15, 2.4e-15) and fall == (2.0e-15, 2.2e-15)


def test_written_ranges_below_kit_supply():
    rise, fall = pincap.written_ranges(range_result(0.5, held_settled=9e-15), "A")
    assert rise == fall == (2.45e-15, 2.5e-15)


def test_written_ranges_one_switching_state():
    # one switching state gives a range of one point, though the holding state is greater
    rise, fall = pincap.written_ranges(scalar_result(1.8), "A")
    assert rise == (2.4e-15, 2.4e-15) and fall == (2.2e-15, 2.2e-15)


def test_written_ranges_with_holding_states():
    # the definition that the range study also judges
    rise, fall = pincap.written_ranges(range_result(1.8), "A", kinds=("switching", "holding"))
    assert rise == (2.1e-15, 2.4e-15) and fall == (2.0e-15, 2.3e-15)


def test_written_ranges_either_order():
    result = range_result(0.5)
    result.cell.states["A"].reverse()
    assert pincap.written_ranges(result, "A")[0] == (2.45e-15, 2.5e-15)


def test_written_ranges_no_switching_state():
    result = scalar_result(1.8)
    result.cell.states["A"] = [state for state in result.cell.states["A"] if state.kind != "switching"]
    with pytest.raises(ValueError, match="empty"):
        pincap.written_ranges(result, "A")


@pytest.mark.parametrize("vdd", [1.8, 0.5])
def test_released_output_keeps_edge_values(vdd):
    # Z has the class off alone: its scalars and range are edge values at every supply, its
    # settled charge, which keeps growing at 0.5 V, is not written, and it has no Miller part
    states = [SimpleNamespace(name="Z_off_A0", kind="off"), SimpleNamespace(name="Z_off_A1", kind="off")]
    reference = {"Z_off_A0": figures(4.4e-15, 4.8e-15, 9.0e-15), "Z_off_A1": figures(4.5e-15, 4.5e-15, 7.0e-15)}
    cell_probe = SimpleNamespace(reference_load=lambda pin: 19e-15)
    probe = SimpleNamespace(kit="hd", reference_slew=2e-10, cells={"cell": cell_probe})
    cell = SimpleNamespace(short="cell", states={"Z": states})
    result = SimpleNamespace(cell=cell, corner=SimpleNamespace(vdd=vdd), probe=probe, reference=reference)
    found = pincap.pin_figures(result, "Z")
    assert (found.rise_capacitance, found.fall_capacitance) == (4.5e-15, 4.8e-15)
    assert found.miller is None and found.holding_kind == "off"
    assert pincap.written_ranges(result, "Z", kinds=("off",)) == ((4.4e-15, 4.5e-15), (4.5e-15, 4.8e-15))


def data_pin_result(vdd, kit="hd", classes=("holding",)):
    """A flip-flop's D: two holding states and no switching one, as the cell table declares."""
    states = [SimpleNamespace(name="D_open", kind="holding"), SimpleNamespace(name="D_closed", kind="holding")]
    reference = {"D_open": figures(2.1e-15, 1.9e-15, 2.0e-15), "D_closed": figures(2.4e-15, 1.7e-15, 2.2e-15)}
    cell_probe = SimpleNamespace(reference_load=lambda pin: 9e-15)
    probe = SimpleNamespace(kit=kit, reference_slew=2e-10, cells={"cell": cell_probe})
    spec = SimpleNamespace(pins={"D": SimpleNamespace(classes=classes)})
    cell = SimpleNamespace(short="cell", states={"D": states}, spec=spec)
    return SimpleNamespace(cell=cell, corner=SimpleNamespace(vdd=vdd), probe=probe, reference=reference)


def test_data_pin_range_spans_its_own_classes():
    rise, fall = pincap.written_ranges(data_pin_result(1.8), "D")
    assert rise == (2.1e-15, 2.4e-15) and fall == (1.7e-15, 1.9e-15)
    low_rise, low_fall = pincap.written_ranges(data_pin_result(0.5), "D")
    assert low_rise == low_fall == (2.0e-15, 2.2e-15)


def test_data_pin_has_no_miller_part():
    found = pincap.pin_figures(data_pin_result(1.8), "D")
    assert found.miller is None and found.settled_switching is None
    assert (found.rise_capacitance, found.fall_capacitance) == (2.4e-15, 1.9e-15)


def test_a_pin_declared_to_switch_still_needs_a_switching_figure():
    with pytest.raises(pincap.PinCapError):
        pincap.pin_figures(data_pin_result(1.8, classes=("switching", "holding")), "D")
