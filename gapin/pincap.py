# ---------------------------------------------------------------------------
# pincap.py: pin capacitance scalars, ranges and Miller part
# ---------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from gapin import kits, probe, table


class PinCapError(Exception):
    pass


@dataclass
class PinFigures:
    pin:              str
    rise_capacitance: float
    fall_capacitance: float
    capacitance:      float
    rise_range:       tuple         # least and greatest edge value over the states, for the datasheet
    fall_range:       tuple
    rise_state:       str
    fall_state:       str
    settled_switching: float
    settled_holding:  float
    edge_switching:   tuple         # largest rise and fall edge values of the switching class
    edge_holding:     tuple         # the same for the holding or held class
    miller:           float
    holding_kind:     str
    reference_slew:   float
    reference_load:   float
    states:           dict          # state name -> reference Figures


def _largest(items, attribute):
    """The state whose figure is greatest; ties go to the first listed."""
    if not items:
        raise PinCapError(f"no state to pick the largest {attribute} from")
    best = None
    for name, found in items:
        value = getattr(found, attribute)
        if not np.isfinite(value):
            raise PinCapError(f"state {name} has a non-finite {attribute}")
        if best is None or value > best[1]:
            best = (name, value)
    return best


def range_edges(result, pin):
    """Rise and fall edge values of every switching and holding state at the reference point,
    whose spread the datasheet gives. A held state is left out, because no circuit holds the
    output of a one-class pin."""
    found = [result.reference[state.name] for state in result.cell.states[pin] if state.kind != "held"]
    return [item.rise for item in found], [item.fall for item in found]


def settled(found):
    return 0.5 * (found.rise_settled + found.fall_settled)


def pin_figures(result, pin):
    states = result.cell.states[pin]
    reference = [(state.name, result.reference[state.name]) for state in states]
    rise_state, rise = _largest(reference, "rise")
    fall_state, fall = _largest(reference, "fall")

    # Away from the kit's supply the scalars are the settled value, which alone kept every timed
    # path of both kits within the bound at 0.5 V (the method description, section 9). A released
    # output keeps its edge values, because its settled charge has no end there (section 5.1).
    released = bool(states) and all(state.kind == "off" for state in states)
    if not at_kit_supply(result) and not released:
        rise, fall = settled_greatest(result, pin)

    spread_rise, spread_fall = range_edges(result, pin)
    cell_probe = result.probe.cells[result.cell.short]

    # a released output has no switching or holding class, so it has no Miller part
    if released:
        return PinFigures(
            pin=pin, rise_capacitance=rise, fall_capacitance=fall, capacitance=0.5 * (rise + fall),
            rise_range=table.range_of(spread_rise), fall_range=table.range_of(spread_fall),
            rise_state=rise_state, fall_state=fall_state,
            settled_switching=None, settled_holding=None, miller=None, holding_kind="off",
            edge_switching=(None, None), edge_holding=(None, None),
            reference_slew=result.probe.reference_slew, reference_load=cell_probe.reference_load(pin),
            states=dict(reference))
    switching = [found for state in states if state.kind == "switching"
                 for found in [result.reference[state.name]]]
    holding = [(state.kind, result.reference[state.name]) for state in states if state.kind != "switching"]
    if not holding:
        raise PinCapError(f"pin {pin} lacks a holding figure")
    if not switching and declared_classes(result, pin) != ("holding",):
        raise PinCapError(f"pin {pin} lacks a switching figure")
    settled_holding = max(settled(found) for _, found in holding)
    kinds = {kind for kind, _ in holding}

    # a flip-flop's data pin never moves Q, so it has no switching figures and no Miller part
    settled_switching = max(settled(found) for found in switching) if switching else None
    return PinFigures(
        pin=pin, rise_capacitance=rise, fall_capacitance=fall, capacitance=0.5 * (rise + fall),
        rise_range=table.range_of(spread_rise),
        fall_range=table.range_of(spread_fall),
        rise_state=rise_state, fall_state=fall_state,
        settled_switching=settled_switching, settled_holding=settled_holding,
        miller=settled_switching - settled_holding if switching else None, holding_kind="/".join(sorted(kinds)),
        edge_switching=((max(found.rise for found in switching), max(found.fall for found in switching))
                        if switching else (None, None)),
        edge_holding=(max(found.rise for _, found in holding), max(found.fall for _, found in holding)),
        reference_slew=result.probe.reference_slew, reference_load=cell_probe.reference_load(pin),
        states=dict(reference))


def declared_classes(result, pin):
    """The classes that the cell table declares for a pin, or none where it has no entry."""
    rule = getattr(getattr(result.cell, "spec", None), "pins", {}).get(pin)
    return rule.classes if rule is not None else None


def at_kit_supply(result):
    """The project's one rule a supply (probe.kit_limits), for a cell result."""
    return probe.kit_limits(result.corner, kits.read_header(kits.kit(result.probe.kit)))


def receiver_sweeps(result, pin):
    """Pin-level tables over slew, from the holding state with the largest edge value per edge."""
    quiet = [(state.name, result.reference[state.name]) for state in result.cell.states[pin]
             if state.kind != "switching"]
    rise_state, _ = _largest(quiet, "rise")
    fall_state, _ = _largest(quiet, "fall")
    return result.sweeps[rise_state], result.sweeps[fall_state]


# ---------------------------------------------------------------------------
# Scalar candidates
# ---------------------------------------------------------------------------

def real_states(result, pin):
    """Switching and holding states; a held state has its output forced by an ideal source."""
    return [state for state in result.cell.states[pin] if state.kind != "held"]


def edges_at_slew(result, pin, slew):
    """Greatest rise and fall edge values over the real states at one slew and the reference load,
    read from each state's slew and load table, or from its slew sweep where it has no arc."""
    load = result.probe.cells[result.cell.short].reference_load(pin)
    rises, falls = [], []
    for state in real_states(result, pin):
        if state.name in result.arcs:
            arc = result.arcs[state.name]
            for edge, out in (("rise", rises), ("fall", falls)):
                values = [[getattr(arc.points[(x, y)], edge) for y in arc.index_2] for x in arc.index_1]
                out.append(table.Table(arc.index_1, arc.index_2, values).lookup(slew, load))
        elif state.name in result.sweeps:
            sweep = result.sweeps[state.name]
            for edge, out in (("rise", rises), ("fall", falls)):
                values = [getattr(sweep.points[x], edge) for x in sweep.index_1]
                out.append(table.Table(sweep.index_1, None, values).lookup(slew))
        else:
            raise PinCapError(f"state {state.name} of pin {pin} has neither an arc nor a sweep")
    if not rises:
        raise PinCapError(f"pin {pin} has no real state")
    return max(rises), max(falls)


def written_ranges(result, pin, kinds=("switching",)):
    """rise_capacitance_range and fall_capacitance_range: least and greatest of the written scalar's
    value over the switching states, in which the pin's edge reaches the output, edge values at the
    kit's supply and settled values below it (the method description, section 9). A released
    output's range is of edge values at every supply, as its scalars are."""
    found = [result.reference[state.name] for state in result.cell.states[pin] if state.kind in kinds]
    if not found and declared_classes(result, pin) == ("holding",):
        # a pin with no switching state takes its range over its own classes
        found = [result.reference[state.name] for state in real_states(result, pin)]
    if not at_kit_supply(result) and kinds != ("off",):
        values = [settled(item) for item in found]
        return table.range_of(values), table.range_of(values)
    return table.range_of([item.rise for item in found]), table.range_of([item.fall for item in found])


def reference_edges(result, pin):
    """Greatest rise and fall edge values over every state at the reference point."""
    reference = [(state.name, result.reference[state.name]) for state in result.cell.states[pin]]
    return _largest(reference, "rise")[1], _largest(reference, "fall")[1]


def settled_greatest(result, pin):
    """Greatest settled value over the real states, the same for both edges."""
    states = real_states(result, pin)
    if not states:
        raise PinCapError(f"pin {pin} has no real state")
    value = max(settled(result.reference[state.name]) for state in states)
    return value, value
