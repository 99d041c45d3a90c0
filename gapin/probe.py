# ---------------------------------------------------------------------------
# probe.py: corner probe, index ranges and reference loads
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field

import numpy as np

from gapin import kits, netlists, spice, table

PROBE_DOUBLINGS = 16
SIZING_LOADS    = (2e-15, 50e-15)
LOAD_FIRST      = 0.5e-15
GRID_POINTS     = 8
TRANSITION_FO4  = 10.0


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
    # state name -> {"d_rise": Fit, "d_fall": Fit, "s_rise": Fit, "s_fall": Fit}
    fits:            dict = field(default_factory=dict)
    # pin -> mean settled capacitance over its states
    settled:         dict = field(default_factory=dict)

    def reference_load(self, pin):
        return 4.0 * self.settled[pin]


@dataclass
class CornerProbe:
    kit:            str
    corner:         str
    s4:             float
    s1:             float
    d4:             float
    max_transition: float
    slew_axis:      np.ndarray
    cells:          dict
    stop:           float

    @property
    def reference_slew(self):
        return float(self.slew_axis[len(self.slew_axis) // 2])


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
# Deck
# ---------------------------------------------------------------------------

def build(kit, corner, cells, header, root):
    inv1 = kit.cell_name("inv_1")
    netlist_dir = spice.build_dir() / "netlists" / kit.name / "plain"
    inv1_netlist = netlists.plain_netlist(kit, "inv_1", netlist_dir)
    cell_netlists = {cell.short: netlists.extracted_netlist(kit, cell.short, root) for cell in cells}

    arcs, charges, settle = [], [], [("fo4b", 0.0, corner.vdd), ("fo1b", 0.0, corner.vdd)]
    for cell in cells:
        ports = netlists.subckt_ports(cell_netlists[cell.short], cell.full)
        for pin in cell.inputs:
            for state in cell.states[pin]:
                if state.kind == "switching":
                    for tag, load in zip("ab", SIZING_LOADS):
                        ident = f"{cell.short}_{state.name}_{tag}".replace("_", "")
                        after_rise = "rise" if state.sense == "positive_unate" else "fall"
                        arcs.append(dict(
                            id=ident, pin=pin, cell=cell.full, load=load, state=state.name,
                            short=cell.short, tag=tag,
                            ports=instance_ports(cell, ports, ident, pin, state.levels),
                            sense_after_rise=after_rise, sense_after_fall=_opposite(after_rise)))
                        # the driver inverts, so the pin falls first
                        settle.append((f"{ident}_out",
                                       corner.vdd * cell.output_level({**state.levels, pin: 0}),
                                       corner.vdd * cell.output_level({**state.levels, pin: 1})))
                ident = f"q{cell.short}{state.name}".replace("_", "")
                start = corner.vdd * cell.output_level({**state.levels, pin: 0})
                charges.append(dict(
                    id=ident, pin=pin, cell=cell.full, load=SIZING_LOADS[0], short=cell.short,
                    state=state.name, held=state.kind == "held", start=start,
                    ports=instance_ports(cell, ports, ident, pin, state.levels)))
                if state.kind != "held":
                    settle.append((f"{ident}_out",
                                   corner.vdd * cell.output_level({**state.levels, pin: 1}),
                                   start))

    text = spice.render(
        "decks/probe.sp.j2",
        title=f"gapin probe kit={kit.name} corner={corner.name} cells={','.join(c.short for c in cells)}",
        models=kit.models, netlists=[inv1_netlist, *cell_netlists.values()],
        temp=corner.temp, vdd=corner.vdd, inv1=inv1, arcs=arcs, charges=charges, settle=settle,
        doublings=PROBE_DOUBLINGS,
        low=header.slew_lower_threshold_pct_rise / 100, high=header.slew_upper_threshold_pct_rise / 100)

    expect = {"corner": ["stop", "doublings", "a_temp", "a_vdd"],
              "fo4": ["d_rise", "d_fall", "s_rise", "s_fall"],
              "fo1": ["d_rise", "d_fall", "s_rise", "s_fall"]}
    for item in arcs:
        expect[item["id"]] = ["d_after_fall", "d_after_rise", "s_rise", "s_fall"]
    for item in charges:
        expect[item["id"]] = ["q_rise", "q_fall"]
    applied = {("corner", "a_temp"): (corner.temp, 0.01),
               ("corner", "a_vdd"):  (corner.vdd, 1e-6)}
    deck = spice.Deck(title=f"probe {kit.name} {corner.name}", text=text,
                      includes=[kit.models.parent, inv1_netlist, *cell_netlists.values()],
                      expect=expect, applied=applied, spinit=kit.spinit)
    return deck, arcs, charges


# ---------------------------------------------------------------------------
# Ranges
# ---------------------------------------------------------------------------

def analyse(kit, corner, cells, header, values, arcs, charges):
    derate = header.slew_derate_from_library
    fo4, fo1 = values["fo4"], values["fo1"]
    s4 = max(fo4["s_rise"], fo4["s_fall"]) / derate
    s1 = max(fo1["s_rise"], fo1["s_fall"]) / derate
    d4 = max(fo4["d_rise"], fo4["d_fall"])
    max_transition = TRANSITION_FO4 * s4
    slew_axis = table.geometric_axis(s1 / 2, max_transition, GRID_POINTS)

    probes = {}
    for cell in cells:
        fits = {}
        for state in cell.arcs():
            pair = [item for item in arcs if item["short"] == cell.short and item["state"] == state.name]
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
        max_capacitance = min(limits)
        if max_capacitance <= LOAD_FIRST * 2:
            raise ProbeError(f"{cell.full} at {corner.name}: max_capacitance {max_capacitance:.3g} F "
                             f"is below the first load")
        settled = {}
        for pin in cell.inputs:
            figures = []
            for item in charges:
                if item["short"] == cell.short and item["pin"] == pin:
                    q = values[item["id"]]
                    figures += [-q["q_rise"] / corner.vdd, q["q_fall"] / corner.vdd]
            settled[pin] = float(np.mean(figures))
        probes[cell.short] = CellProbe(
            max_capacitance=max_capacitance,
            load_axis=table.geometric_axis(LOAD_FIRST, max_capacitance, GRID_POINTS),
            fits=fits, settled=settled)

    return CornerProbe(kit=kit.name, corner=corner.name, s4=s4, s1=s1, d4=d4,
                       max_transition=max_transition, slew_axis=slew_axis, cells=probes,
                       stop=values["corner"]["stop"])


def probe(kit, corner, cells, header, root):
    deck, arcs, charges = build(kit, corner, cells, header, root)
    try:
        values = spice.run(deck)
    except spice.RunError as error:
        unsettled = {node: found for node, found in error.values.items()
                     if "mid" in found and "end" in found}
        if unsettled:
            listed = ", ".join(f"{node} at {found['mid']:.4g} V and {found['end']:.4g} V"
                               for node, found in unsettled.items())
            raise ProbeError(f"{kit.name} {corner.name}: after {PROBE_DOUBLINGS} doublings an output had "
                             f"not crossed or still moved by over 1 % of vdd on the last doubling; last "
                             f"levels at mid-run and at the end: {listed}") from error
        raise
    return analyse(kit, corner, cells, header, values, arcs, charges)
