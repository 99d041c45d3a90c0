# ---------------------------------------------------------------------------
# characterise.py: decks, refinement and tables for one cell
# ---------------------------------------------------------------------------
import itertools
from dataclasses import dataclass, field

import numpy as np

from gapin import logic, measure, netlists, spice, table

REFINE_DECKS    = 2
MIDPOINT_PCT    = 2.5
MIDPOINT_SEC    = 1e-12
SIGNOFF_PCT     = 5.0
SIGNOFF_SEC     = 2e-12
RECEIVER_PCT    = 2.5
RECEIVER_F      = 0.025e-15
HOLDOUT_PCT     = 5.0
HOLDOUT_F       = 0.05e-15
HOLDOUT_COUNT   = 4
SWEEP_HOLDOUTS  = 3

# Liberty timing table: (measured figure, output edge)
TIMING_TABLES = {
    "cell_rise":       ("delay", "rise"),
    "cell_fall":       ("delay", "fall"),
    "rise_transition": ("slew",  "rise"),
    "fall_transition": ("slew",  "fall"),
}
# Three-state enable arcs take the enabling (falling) edge, and the disable arc the releasing one.
THREE_STATE_TABLES = {
    "enable_delay": "delay_in_fall",
    "enable_slew":  "slew_in_fall",
    "release":      "release_in_rise",
}
RECEIVER_TABLES = {
    "receiver_capacitance1_rise": "rise_1",
    "receiver_capacitance2_rise": "rise_2",
    "receiver_capacitance1_fall": "fall_1",
    "receiver_capacitance2_fall": "fall_2",
}


class CharacteriseError(Exception):
    pass


@dataclass
class Arc:
    state:       object
    index_1:     np.ndarray
    index_2:     np.ndarray
    points:      dict = field(default_factory=dict)       # (slew, load) -> Figures
    midpoints:   dict = field(default_factory=dict)
    holdouts:    dict = field(default_factory=dict)
    tables:      dict = field(default_factory=dict)
    misses:      dict = field(default_factory=dict)        # table -> midpoint_report entry
    inserted:    int = 0

    @property
    def timing_names(self):
        return list(THREE_STATE_TABLES) if getattr(self.state, "three_state", False) else list(TIMING_TABLES)

    def figure(self, table_name, figures):
        if table_name in RECEIVER_TABLES:
            return getattr(figures, RECEIVER_TABLES[table_name])
        if table_name in THREE_STATE_TABLES:
            return getattr(figures, THREE_STATE_TABLES[table_name])
        kind, edge = TIMING_TABLES[table_name]
        return getattr(figures, f"{kind}_in_{input_edge(self.state.sense, edge)}")


def input_edge(sense, output_edge):
    """The input edge that gives an output edge in a unate arc."""
    after_rise, _ = measure.output_edges(sense)
    return "rise" if output_edge == after_rise else "fall"


@dataclass
class Sweep:
    state:    object
    index_1:  np.ndarray
    load:     float
    points:   dict = field(default_factory=dict)            # slew -> Figures
    midpoints: dict = field(default_factory=dict)
    holdouts: dict = field(default_factory=dict)
    tables:   dict = field(default_factory=dict)


@dataclass
class CellResult:
    cell:       object
    corner:     object
    variant:    str
    probe:      object
    arcs:       dict = field(default_factory=dict)           # state name -> Arc
    sweeps:     dict = field(default_factory=dict)           # state name -> Sweep
    reference:  dict = field(default_factory=dict)           # state name -> Figures
    leakage:    dict = field(default_factory=dict)           # when -> W
    constraints: dict = field(default_factory=dict)          # (timing type, pin, table) -> flop.Grid
    left_out:   dict = field(default_factory=dict)           # (timing type, pin) -> reason, not written
    static:     dict = field(default_factory=dict)           # when -> output operating point, V
    retries:    list = field(default_factory=list)
    refines:    int = 0
    decks:      int = 0
    transients: int = 0


# ---------------------------------------------------------------------------
# Deck assembly
# ---------------------------------------------------------------------------

class DeckBuilder:
    def __init__(self, result, header, netlist, ports):
        self.result = result
        self.header = header
        self.netlist = netlist
        self.ports = ports
        self.points = []
        self.leakage = []
        self.owners = {}
        self.requests = {}

    def fits_for(self, state):
        """Fits that size a point's windows: those of its own switching state, or of the pin's
        switching states for a holding or held one. A three-state cell's enable pin and released
        output take those of the arcs that stay driven."""
        fits = self.result.probe.cells[self.result.cell.short].fits
        if getattr(state, "pull", None) or state.kind == "off":
            return self.driven_fits()
        if state.kind == "switching":
            return fits[state.name]
        if state.kind == "held":
            return [fits[s.name] for s in self.result.cell.states[state.pin]
                    if s.kind == "switching" and s.levels == state.levels]
        return [fits[s.name] for s in self.result.cell.states[state.pin] if s.kind == "switching"]

    def driven_fits(self):
        return driven_fits(self.result)

    def pull_ohms(self):
        return pull_ohms(self.result) if getattr(self.result.cell, "three_state", None) else None

    def add(self, state, slew, load, group, owner, stretch=0):
        ident = f"{group[0]}{len(self.points)}"
        point = measure.transient(self.result.cell, state, self.fits_for(state), slew, load, group, ident,
                                  self.result.corner, self.header, stretch, pull=self.pull_ohms())
        self.points.append(point)
        self.owners[ident] = owner
        self.requests[ident] = (state, slew, load, group, owner, stretch)
        return point

    def add_leakage(self, levels, pull=None):
        ident = f"l{len(self.leakage)}"
        vdd = self.result.corner.vdd
        item = dict(id=ident, levels={pin: vdd * level for pin, level in levels.items()})
        if getattr(self.result.cell, "three_state", None):
            conductance = 1.0 / measure.HOLD_OHMS if pull else 0.0
            item["pull"] = (conductance, vdd if pull == "up" else 0.0)
        self.leakage.append(item)
        self.owners[ident] = ("leakage", levels, pull)

    def add_leakages(self, levels):
        """The operating point of each input level. A released output is held low through the
        holder's resistance for the written leakage, and also high, so that a holding state under
        either pull has the level that its output settles to."""
        cell = self.result.cell
        if not getattr(cell, "three_state", None) or cell.driven(levels):
            self.add_leakage(levels)
            return
        self.add_leakage(levels, "down")
        self.add_leakage(levels, "up")

    @property
    def size(self):
        """Transients of the deck, which orders the first decks longest first."""
        return 2 * len(self.points)

    def new_arc(self, state, slews, loads):
        return Arc(state, slews, loads)

    def refine_rest(self, percent, seconds):
        """Tables other than arcs and sweeps; a flip-flop refines its constraint tables here."""

    def finish_first(self, timing):
        cell = self.result.cell
        for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
            self.add_leakages(dict(zip(cell.inputs, levels)))

    def figures(self, point, raw, header):
        return measure.figures(point, raw, self.result.corner, header, self.result.static)

    def absorb_rest(self, values):
        """Operating points of every input level, before the transients that are judged against them."""
        result = self.result
        for ident, owner in self.owners.items():
            if owner[0] != "leakage":
                continue
            when = logic.when(owner[1])
            pull = owner[2] if len(owner) > 2 else None
            if pull == "up":
                result.static[measure.static_key(when, pull)] = values[ident]["v_out"]
                continue
            result.leakage[when] = -values[ident]["i_vpwr"] * result.corner.vdd
            result.static[when] = values[ident]["v_out"]

    def context(self):
        """What cell.sp.j2 renders the deck from, less its title."""
        cell, corner = self.result.cell, self.result.corner
        return dict(models=cell.kit.models, netlists=[self.netlist], temp=corner.temp, vdd=corner.vdd,
                    inputs=cell.inputs, ports=port_nodes(cell, self.ports),
                    integrators=[(f"v{pin.lower()}", pin.lower()) for pin in getattr(cell, "measured", cell.inputs)]
                    + [("vvpwr", "vpwr")], three_state=bool(getattr(cell, "three_state", None)),
                    cell=cell.full, transients=self.points, leakage=self.leakage,
                    open_ohms=measure.OPEN_OHMS, integrator_farads=measure.INTEGRATOR_FARADS,
                    integrator_ohms=measure.INTEGRATOR_OHMS, steps=measure.STEPS, trtol=measure.TRTOL,
                    chgtol=measure.CHGTOL)

    def decks(self, part):
        """The decks of one round, which run side by side."""
        return [self.deck(part)]

    def deck(self, part, **overrides):
        cell, corner = self.result.cell, self.result.corner
        title = (f"gapin cell={cell.full} kit={cell.kit.name} corner={corner.name} "
                 f"variant={self.result.variant} part={part}")
        context = dict(self.context(), **overrides)
        text = spice.render("decks/cell.sp.j2", title=title, **context)
        expect, applied, bounds = {}, {}, {}
        for point in context["transients"]:
            expect[point.id] = point.expected_keys()
            applied.update(measure.applied(point, corner, self.header))
            for edge in point.edges:
                if edge.rest:
                    bounds[(point.id, edge.rest[0])] = (
                        measure.OFF_CURRENT, f"driver-off assertion failed, the source current at rest "
                                             f"with {point.pin} at {edge.low:g} V shows the driver on")
        for item in context["leakage"]:
            expect[item["id"]] = ["i_vpwr", "v_out", "a_temp"]
            applied[(item["id"], "a_temp")] = (corner.temp, 0.01)
        return spice.Deck(title=title, text=text, includes=[cell.kit.models, self.netlist],
                          expect=expect, applied=applied, spinit=cell.kit.spinit, bounds=bounds)


def driven_fits(result):
    """Probe fits of the cell's arcs that stay driven, which size a three-state cell's windows and pull."""
    fits = result.probe.cells[result.cell.short].fits
    return [fits[state.name] for state in result.cell.arcs() if not getattr(state, "pull", None)]


def pull_ohms(result):
    """The pull resistance of a three-state cell's released output (measure.pull_ohms)."""
    return measure.pull_ohms(driven_fits(result))


def port_nodes(cell, ports):
    """Testbench nodes of the cell's subcircuit ports, in their order."""
    nodes = []
    for port in ports:
        if port in cell.inputs:
            nodes.append(f"n{port.lower()}")
        elif port == cell.output:
            nodes.append("nz" if getattr(cell, "three_state", None) else "nout")
        elif port in ("VGND", "VNB"):
            nodes.append("vgnd")
        elif port in ("VPB", "VPWR"):
            nodes.append("vpwr")
        else:
            raise CharacteriseError(f"{cell.full}: port {port} has no connection")
    return nodes


def builder_for(result, header, netlist):
    """The deck builder of a cell: a flip-flop's sets its own preludes, searches and leakage."""
    ports = netlists.subckt_ports(netlist, result.cell.full)
    if getattr(result.cell, "flop", None):
        from gapin import flop
        return flop.FlopBuilder(result, header, netlist, ports)
    return DeckBuilder(result, header, netlist, ports)


def netlist_for(cell, variant, root):
    if variant == "extracted":
        return netlists.extracted_netlist(cell.kit, cell.short, root)
    return netlists.plain_netlist(cell.kit, cell.short, spice.build_dir() / "netlists" / cell.kit.name / "plain")


# ---------------------------------------------------------------------------
# First deck
# ---------------------------------------------------------------------------

def first_deck(result, header, root, timing=True):
    """Every group of the cell in one deck; timing=False keeps pin charge only."""
    cell, corner_probe = result.cell, result.probe
    cell_probe = corner_probe.cells[cell.short]
    builder = builder_for(result, header, netlist_for(cell, result.variant, root))
    slews = corner_probe.slew_axis
    loads = cell_probe.load_axis

    for pin in getattr(cell, "measured", cell.inputs):
        reference_load = cell_probe.reference_load(pin)
        for state in cell.states[pin]:
            builder.add(state, corner_probe.reference_slew, reference_load, "reference", ("reference", state.name))
            if not timing:
                continue
            if state.kind == "switching":
                arc = builder.new_arc(state, slews.copy(), loads.copy())
                result.arcs[state.name] = arc
                for x, y in itertools.product(slews, loads):
                    builder.add(state, x, y, "grid", ("grid", state.name, x, y))
                for x, y in itertools.product(table.midpoints(slews), table.midpoints(loads)):
                    builder.add(state, x, y, "midpoint", ("midpoint", state.name, x, y))
                for x, y in table.holdout_points(slews, loads, HOLDOUT_COUNT):
                    builder.add(state, x, y, "holdout", ("holdout", state.name, x, y))
            elif state.kind != "off":
                # a released output has no receiver table, so it gets no sweep
                sweep = Sweep(state, slews.copy(), reference_load)
                result.sweeps[state.name] = sweep
                for x in slews:
                    builder.add(state, x, reference_load, "sweep", ("sweep", state.name, x))
                for x in table.midpoints(slews):
                    builder.add(state, x, reference_load, "sweepmid", ("sweepmid", state.name, x))
                for x, _ in table.holdout_points(slews, None, SWEEP_HOLDOUTS):
                    builder.add(state, x, reference_load, "sweephold", ("sweephold", state.name, x))

    builder.finish_first(timing)
    return builder


def absorb(result, builder, values, header):
    points = {point.id: point for point in builder.points}
    builder.absorb_rest(values)
    for ident, owner in builder.owners.items():
        if ident not in points:
            continue
        raw = values[ident]
        try:
            found = builder.figures(points[ident], raw, header)
        except measure.DriverOnError:
            raise
        except measure.MeasureError:
            state, slew, load, group, owner, stretch = builder.requests[ident]
            if stretch >= measure.STRETCH_LIMIT:
                raise
            result.retries.append((state, slew, load, group, owner, stretch + 1))
            continue
        kind = owner[0]
        if kind == "reference":
            result.reference[owner[1]] = found
        elif kind in ("grid", "midpoint", "holdout"):
            arc = result.arcs[owner[1]]
            {"grid": arc.points, "midpoint": arc.midpoints, "holdout": arc.holdouts}[kind][owner[2:]] = found
        else:
            sweep = result.sweeps[owner[1]]
            {"sweep": sweep.points, "sweepmid": sweep.midpoints, "sweephold": sweep.holdouts}[kind][owner[2]] = found
    result.decks += 1
    result.transients += len(builder.points)


# ---------------------------------------------------------------------------
# Tables and refinement
# ---------------------------------------------------------------------------

def fill(arc):
    for name in arc.timing_names + list(RECEIVER_TABLES):
        values = np.array([[arc.figure(name, arc.points[(x, y)]) for y in arc.index_2] for x in arc.index_1])
        arc.tables[name] = table.Table(arc.index_1, arc.index_2, values)


def _midpoint_figures(arc, name, mids_1, mids_2):
    """Simulated and interpolated values of one timing table at every midpoint."""
    simulated = np.array([[arc.figure(name, arc.midpoints[(x, y)]) for y in mids_2] for x in mids_1])
    looked = np.array([[arc.tables[name].lookup(x, y) for y in mids_2] for x in mids_1])
    return simulated, looked


def midpoint_misses(arc, percent=MIDPOINT_PCT, seconds=MIDPOINT_SEC, receiver_percent=RECEIVER_PCT,
                    receiver_farads=RECEIVER_F):
    """Midpoints missed in any of the four timing tables or the four receiver tables."""
    mids_1, mids_2 = table.midpoints(arc.index_1), table.midpoints(arc.index_2)
    missed = np.zeros((len(mids_1), len(mids_2)), dtype=bool)
    for name in arc.timing_names:
        simulated, _ = _midpoint_figures(arc, name, mids_1, mids_2)
        _, miss = table.midpoint_errors(arc.tables[name], simulated, percent, seconds)
        missed |= miss
    for name in RECEIVER_TABLES:
        simulated, _ = _midpoint_figures(arc, name, mids_1, mids_2)
        _, miss = table.midpoint_errors(arc.tables[name], simulated, receiver_percent, receiver_farads)
        missed |= miss
    return missed


def midpoint_report(arc):
    """Per timing table: midpoints past the refinement target and past the signoff bound, worst miss."""
    mids_1, mids_2 = table.midpoints(arc.index_1), table.midpoints(arc.index_2)
    report = {}
    for name in arc.timing_names:
        simulated, looked = _midpoint_figures(arc, name, mids_1, mids_2)
        absolute = np.abs(looked - simulated)
        relative = absolute / np.maximum(np.abs(simulated), 1e-30) * 100
        _, target = table.midpoint_errors(arc.tables[name], simulated, MIDPOINT_PCT, MIDPOINT_SEC)
        _, bound = table.midpoint_errors(arc.tables[name], simulated, SIGNOFF_PCT, SIGNOFF_SEC)
        # the worst point is the one furthest past the signoff bound
        excess = np.minimum(relative / SIGNOFF_PCT, absolute / SIGNOFF_SEC)
        worst = np.unravel_index(np.argmax(excess), excess.shape)
        report[name] = dict(target_misses=int(target.sum()), signoff_misses=int(bound.sum()),
                            midpoints=int(target.size), worst_pct=float(relative[worst]),
                            worst_ps=float(absolute[worst] * 1e12), size=(len(arc.index_1), len(arc.index_2)))
    arc.misses = report
    return report


def next_deck(result, header, root):
    """Points that did not settle, else new grid rows and columns where a midpoint missed."""
    builder = builder_for(result, header, netlist_for(result.cell, result.variant, root))
    if result.retries:
        for request in result.retries:
            builder.add(*request)
        result.retries = []
        return builder
    # The first decks refine to the target; after them refinement goes on only where a
    # midpoint misses the signoff bound, until the axis limit stops it.
    bounds = ((MIDPOINT_PCT, MIDPOINT_SEC, RECEIVER_PCT, RECEIVER_F) if result.refines < REFINE_DECKS
              else (SIGNOFF_PCT, SIGNOFF_SEC, HOLDOUT_PCT, HOLDOUT_F))
    finish(result)
    for arc in result.arcs.values():
        missed = midpoint_misses(arc, *bounds)
        if not missed.any():
            continue
        index_1, index_2, added_1, added_2 = table.refine(arc.index_1, arc.index_2, missed, table.AXIS_LIMIT)
        if not len(added_1) and not len(added_2):
            continue
        last_changed = ((len(added_1) and max(added_1) > arc.index_1[-2]) or
                        (len(added_2) and max(added_2) > arc.index_2[-2]))
        arc.index_1, arc.index_2 = index_1, index_2
        arc.inserted += len(added_1) + len(added_2)

        # a new last interval gets a hold-out point of its own
        if last_changed:
            for x, y in table.holdout_points(index_1, index_2, 1):
                builder.add(arc.state, x, y, "holdout", ("holdout", arc.state.name, x, y))
        for x, y in itertools.product(index_1, index_2):
            if (x, y) not in arc.points:
                builder.add(arc.state, x, y, "grid", ("grid", arc.state.name, x, y))
        for x, y in itertools.product(table.midpoints(index_1), table.midpoints(index_2)):
            if (x, y) not in arc.midpoints:
                builder.add(arc.state, x, y, "midpoint", ("midpoint", arc.state.name, x, y))
    for sweep in result.sweeps.values():
        missed = sweep_misses(sweep, *bounds[2:])
        if not missed.any():
            continue
        index_1, _, added, _ = table.refine(sweep.index_1, None, missed, table.AXIS_LIMIT)
        if not len(added):
            continue
        last_changed = max(added) > sweep.index_1[-2]
        sweep.index_1 = index_1
        name = sweep.state.name
        if last_changed:
            for x, _ in table.holdout_points(index_1, None, 1):
                builder.add(sweep.state, x, sweep.load, "sweephold", ("sweephold", name, x))
        for x in index_1:
            if x not in sweep.points:
                builder.add(sweep.state, x, sweep.load, "sweep", ("sweep", name, x))
        for x in table.midpoints(index_1):
            if x not in sweep.midpoints:
                builder.add(sweep.state, x, sweep.load, "sweepmid", ("sweepmid", name, x))
    # Constraint tables refine to the target in every deck. Their own check judges points between
    # grid points at the signoff bound, and a table refined only to that bound at its midpoints
    # missed it elsewhere in the same interval.
    builder.refine_rest(MIDPOINT_PCT, MIDPOINT_SEC)
    if not builder.size:
        return None
    result.refines += 1
    return builder


def sweep_misses(sweep, percent=RECEIVER_PCT, farads=RECEIVER_F):
    """Midpoints of a pin-level slew sweep missed in any of its four receiver tables."""
    mids = table.midpoints(sweep.index_1)
    missed = np.zeros(len(mids), dtype=bool)
    for name, attribute in RECEIVER_TABLES.items():
        simulated = [getattr(sweep.midpoints[x], attribute) for x in mids]
        _, miss = table.midpoint_errors(sweep.tables[name], simulated, percent, farads)
        missed |= miss
    return missed


def finish(result):
    for arc in result.arcs.values():
        fill(arc)
    for sweep in result.sweeps.values():
        fill_sweep(sweep)
    for grid in result.constraints.values():
        grid.fill()


def fill_sweep(sweep):
    for name, attribute in RECEIVER_TABLES.items():
        values = np.array([getattr(sweep.points[x], attribute) for x in sweep.index_1])
        sweep.tables[name] = table.Table(sweep.index_1, None, values)
