# ---------------------------------------------------------------------------
# pincap.py: pin capacitance scalars, ranges and Miller part
# ---------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from gapin import table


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

    spread_rise, spread_fall = range_edges(result, pin)
    switching = [found for state in states if state.kind == "switching"
                 for found in [result.reference[state.name]]]
    holding = [(state.kind, result.reference[state.name]) for state in states if state.kind != "switching"]
    if not switching or not holding:
        raise PinCapError(f"pin {pin} lacks a switching or a holding figure")
    settled_switching = max(settled(found) for found in switching)
    settled_holding = max(settled(found) for _, found in holding)
    kinds = {kind for kind, _ in holding}

    cell_probe = result.probe.cells[result.cell.short]
    return PinFigures(
        pin=pin, rise_capacitance=rise, fall_capacitance=fall, capacitance=0.5 * (rise + fall),
        rise_range=table.range_of(spread_rise),
        fall_range=table.range_of(spread_fall),
        rise_state=rise_state, fall_state=fall_state,
        settled_switching=settled_switching, settled_holding=settled_holding,
        miller=settled_switching - settled_holding, holding_kind="/".join(sorted(kinds)),
        edge_switching=(max(found.rise for found in switching), max(found.fall for found in switching)),
        edge_holding=(max(found.rise for _, found in holding), max(found.fall for _, found in holding)),
        reference_slew=result.probe.reference_slew, reference_load=cell_probe.reference_load(pin),
        states=dict(reference))


def receiver_sweeps(result, pin):
    """Pin-level tables over slew, from the holding state with the largest edge value per edge."""
    quiet = [(state.name, result.reference[state.name]) for state in result.cell.states[pin]
             if state.kind != "switching"]
    rise_state, _ = _largest(quiet, "rise")
    fall_state, _ = _largest(quiet, "fall")
    return result.sweeps[rise_state], result.sweeps[fall_state]
