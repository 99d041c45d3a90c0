# ---------------------------------------------------------------------------
# probe.py: corner probe, index ranges and reference loads
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

import numpy as np

from gapin import kits, netlists, spice, table

PROBE_DOUBLINGS   = 20
SIZING_LOADS      = (2e-15, 50e-15)
LOAD_FIRST        = 0.5e-15
GRID_POINTS       = 8
TRANSITION_FO4    = 10.0
FAST_FRACTION     = 1e-6
RESOLVE_DIVISOR   = 5
RESOLVE_PASSES    = 12
RESOLVE_WINDOW    = 20
RESOLVE_TOLERANCE = 5e-3
INVERTER_PORTS    = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]

CORNER_FIGURES = ["d_fo4_rise", "d_fo4_fall", "s_fo4_rise", "s_fo4_fall",
                  "d_fo1_rise", "d_fo1_fall", "s_fo1_rise", "s_fo1_fall",
                  "s_floor_rise", "s_floor_fall"]


class ProbeError(Exception):
    pass


@dataclass
class Fit:
    """Delay or slew against load, a straight line through two sizing loads."""
    offset: float
    slope:  float

    def __call__(self, load):
        return self.offset + self.slope * load


@dataclass
class CellProbe:
    max_capacitance: float
    load_axis:       np.ndarray
    # state name -> {"d_rise": Fit, "d_fall": Fit, "s_rise": Fit, "s_fall": Fit}, delay after each
    # input edge and slew of each output edge, the pin driven by an ideal edge at the slew floor
    fits:            dict = field(default_factory=dict)
    # pin -> mean settled capacitance over its states
    settled:         dict = field(default_factory=dict)
    # max_capacitance from the fitted slew alone, before the kit's limit
    fitted_capacitance: float = None

    def reference_load(self, pin):
        return 4.0 * self.settled[pin]


@dataclass
class CornerProbe:
    kit:            str
    corner:         str
    s4:             float
    s1:             float
    d4:             float
    floor:          float
    max_transition: float
    slew_axis:      np.ndarray
    reference_slew: float
    stop:           float
    step:           float
    cells:          dict = field(default_factory=dict)     # cell short -> CellProbe
    failed:         dict = field(default_factory=dict)     # cell short -> reason


def kit_limits(corner, header):
    """At the kit's own supply the kit's tt_025C_1v80 limits hold at every temperature."""
    return math.isclose(corner.vdd, header.nom_voltage, rel_tol=1e-9)


# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

def instance_ports(cell, ports, prefix, pin, levels):
    nodes = []
    for port in ports:
        if port == pin:
            nodes.append(f"{prefix}_{pin}")
        elif port in levels:
            nodes.append("vpwr" if levels[port] else "vgnd")
        elif port in ("VGND", "VNB"):
            nodes.append("vgnd")
        elif port in ("VPB", "VPWR"):
            nodes.append("vpwr")
        elif port == cell.output:
            nodes.append(f"{prefix}_out")
        else:
            raise ProbeError(f"{cell.full}: port {port} has no connection")
    return nodes


def _opposite(sense_edge):
    return "fall" if sense_edge == "rise" else "rise"


# ---------------------------------------------------------------------------
# Corner deck
# ---------------------------------------------------------------------------

def _inverter(kit, short):
    path = netlists.plain_netlist(kit, short, spice.build_dir() / "netlists" / kit.name / "plain")
    ports = netlists.subckt_ports(path, kit.cell_name(short))
    if ports != INVERTER_PORTS:
        raise ProbeError(f"{kit.cell_name(short)} has ports {ports}, the corner deck wires {INVERTER_PORTS}")
    return path


def corner_deck(kit, corner, header):
    inv1, inv8 = _inverter(kit, "inv_1"), _inverter(kit, "inv_8")
    vdd = corner.vdd
    text = spice.render(
        "decks/corner.sp.j2", title=f"gapin corner kit={kit.name} corner={corner.name}",
        models=kit.models, netlists=[inv1, inv8], temp=corner.temp, vdd=vdd,
        inv1=kit.cell_name("inv_1"), inv8=kit.cell_name("inv_8"), least_load=LOAD_FIRST,
        settle=[("fo4b", 0.0, vdd), ("fo1b", 0.0, vdd), ("floor", 0.0, vdd)],
        figures=CORNER_FIGURES, doublings=PROBE_DOUBLINGS, fast_fraction=FAST_FRACTION,
        resolve_divisor=RESOLVE_DIVISOR, resolve_passes=RESOLVE_PASSES,
        resolve_tolerance=RESOLVE_TOLERANCE, window_factor=RESOLVE_WINDOW,

        low=header.slew_lower_threshold_pct_rise / 100, high=header.slew_upper_threshold_pct_rise / 100)
    expect = {"corner": ["stop", "window", "doublings", "passes", "step", "a_temp", "a_vdd"] + CORNER_FIGURES}
    applied = {("corner", "a_temp"): (corner.temp, 0.01), ("corner", "a_vdd"): (vdd, 1e-6)}
    return spice.Deck(title=f"corner {kit.name} {corner.name}", text=text,
                      includes=[kit.models, inv1, inv8], expect=expect, applied=applied,
                      spinit=kit.spinit)


def corner_figures(kit, corner, header, values):
    """s4, s1, the slew floor and max_transition, from the corner deck alone."""
    found = values["corner"]
    derate = header.slew_derate_from_library
    s4 = max(found["s_fo4_rise"], found["s_fo4_fall"]) / derate
    s1 = max(found["s_fo1_rise"], found["s_fo1_fall"]) / derate
    d4 = max(found["d_fo4_rise"], found["d_fo4_fall"])
    floor = min(found["s_floor_rise"], found["s_floor_fall"]) / derate
    max_transition = TRANSITION_FO4 * s4
    if kit_limits(corner, header):
        max_transition = max(max_transition, header.default_max_transition * header.time_scale())
    # The reference slew is the middle of the axis from half of s1, so that the
    # inv_8 floor below it does not move the point that the scalars are taken at.
    ordinary = table.geometric_axis(s1 / 2, max_transition, GRID_POINTS)
    return CornerProbe(kit=kit.name, corner=corner.name, s4=s4, s1=s1, d4=d4, floor=floor,
                       max_transition=max_transition,
                       slew_axis=table.geometric_axis(min(s1 / 2, floor), max_transition, GRID_POINTS),
                       reference_slew=float(ordinary[GRID_POINTS // 2]),
                       stop=found["stop"], step=found["step"])


# ---------------------------------------------------------------------------
# Cell deck
# ---------------------------------------------------------------------------

def cell_deck(kit, corner, cell, header, root, start, floor):
    """Fits of delay and slew against load, and settled pin charge, of one cell."""
    netlist = netlists.extracted_netlist(kit, cell.short, root)
    ports = netlists.subckt_ports(netlist, cell.full)

    arcs, charges, settle = [], [], []
    for pin in getattr(cell, "measured", cell.inputs):
        for state in cell.states[pin]:
            # a three-state enable pin and the released output size nothing and only give pin charge
            driven = not getattr(state, "pull", None) and state.kind != "off"
            if state.kind == "switching" and driven:
                # The pin is driven by an ideal edge at the corner's slew floor, so that the fits
                # give the cell's own drive, whatever edge a slow driver would add at this corner.
                for tag, load in zip("ab", SIZING_LOADS):
                    ident = f"{state.name}_{tag}".replace("_", "")
                    after_rise = "rise" if state.sense == "positive_unate" else "fall"
                    arcs.append(dict(
                        id=ident, pin=pin, load=load, state=state.name, tag=tag,
                        ports=instance_ports(cell, ports, ident, pin, state.levels),
                        sense_after_rise=after_rise, sense_after_fall=_opposite(after_rise)))
                    settle.append((f"{ident}_out",
                                   corner.vdd * cell.output_level({**state.levels, pin: 1}),
                                   corner.vdd * cell.output_level({**state.levels, pin: 0})))
            ident = f"q{state.name}".replace("_", "")
            begin = corner.vdd * cell.output_level({**state.levels, pin: 0})
            charges.append(dict(
                id=ident, pin=pin, load=SIZING_LOADS[0], state=state.name, held=state.kind == "held",
                start=begin, ports=instance_ports(cell, ports, ident, pin, state.levels),
                output=pin != cell.output))
            if state.kind != "held" and driven:
                settle.append((f"{ident}_out", corner.vdd * cell.output_level({**state.levels, pin: 1}), begin))

    text = spice.render(
        "decks/probe.sp.j2",
        title=f"gapin probe kit={kit.name} corner={corner.name} cell={cell.short}",
        models=kit.models, netlists=[netlist], temp=corner.temp, vdd=corner.vdd, cell=cell.full, arcs=arcs, charges=charges, settle=settle, start=start,
        doublings=PROBE_DOUBLINGS, ideal_ramp=header.ramp_full_scale(floor * 1e9) * 1e-9,
        low=header.slew_lower_threshold_pct_rise / 100, high=header.slew_upper_threshold_pct_rise / 100)

    expect = {"corner": ["stop", "doublings", "a_temp", "a_vdd"]}
    for item in arcs:
        expect[item["id"]] = ["d_after_fall", "d_after_rise", "s_rise", "s_fall"]
    for item in charges:
        expect[item["id"]] = ["q_rise", "q_fall"]
    applied = {("corner", "a_temp"): (corner.temp, 0.01),
               ("corner", "a_vdd"):  (corner.vdd, 1e-6)}
    deck = spice.Deck(title=f"probe {kit.name} {corner.name} {cell.short}", text=text,
                      includes=[kit.models, netlist],
                      expect=expect, applied=applied, spinit=kit.spinit)
    return deck, arcs, charges


# ---------------------------------------------------------------------------
# Cell ranges
# ---------------------------------------------------------------------------

def cell_figures(kit, corner, cell, header, values, arcs, charges, corner_probe):
    derate = header.slew_derate_from_library
    max_transition = corner_probe.max_transition
    fits = {}
    for state in (state for state in cell.arcs() if not getattr(state, "pull", None)):
        pair = [item for item in arcs if item["state"] == state.name]
        low, high = (values[item["id"]] for item in sorted(pair, key=lambda item: item["tag"]))
        span = SIZING_LOADS[1] - SIZING_LOADS[0]
        fit = {}
        for key, edge in (("s_rise", "s_rise"), ("s_fall", "s_fall"),
                          ("d_rise", "d_after_rise"), ("d_fall", "d_after_fall")):
            scale = 1 / derate if key.startswith("s") else 1.0
            slope = (high[edge] - low[edge]) / span * scale
            fit[key] = Fit(low[edge] * scale - slope * SIZING_LOADS[0], slope)
        fits[state.name] = fit

    limits = []
    for fit in fits.values():
        for key in ("s_rise", "s_fall"):
            if fit[key].slope <= 0:
                raise ProbeError(f"{cell.full}: output slew does not grow with load")
            limits.append((max_transition - fit[key].offset) / fit[key].slope)
    fitted = min(limits)
    max_capacitance = fitted
    if kit_limits(corner, header):
        max_capacitance = max(fitted, kits.max_capacitance(kit, cell.short) * header.load_scale())
    if max_capacitance <= LOAD_FIRST * 2:
        raise ProbeError(f"{cell.full} at {corner.name}: max_capacitance {max_capacitance:.3g} F "
                         f"is below the first load")

    settled = {}
    for pin in getattr(cell, "measured", cell.inputs):
        figures = []
        for item in charges:
            if item["pin"] == pin:
                q = values[item["id"]]
                figures += [-q["q_rise"] / corner.vdd, q["q_fall"] / corner.vdd]
        settled[pin] = float(np.mean(figures))
    return CellProbe(max_capacitance=max_capacitance,
                     load_axis=table.geometric_axis(LOAD_FIRST, max_capacitance, GRID_POINTS),
                     fits=fits, settled=settled, fitted_capacitance=fitted)
