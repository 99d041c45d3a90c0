# ---------------------------------------------------------------------------
# flop.py: flip-flop decks, constraint searches and tables
# ---------------------------------------------------------------------------
import itertools
from dataclasses import dataclass, field

import numpy as np

from gapin import characterise, edge as input_edges, kits, logic, measure, netlists, probe, spice, table

CONSTRAINT_LOAD   = 5e-15
CONSTRAINT_POINTS = 3
PRELUDE_UNITS     = 1.5
SETTLE_UNITS      = measure.SETTLE_WINDOW
STORED_SHARE      = 0.1
SETTLED_SHARE     = 0.1
DEGRADE           = 1.10
SEARCH_HALVINGS   = 16
SEARCH_SECONDS    = 0.5e-12
SEARCH_PERCENT    = 0.5
SEARCH_SPAN       = 2.0
SEARCH_WINDOW     = 3.0
SEARCH_STEPS      = 400
SEARCHES_PER_DECK = 12
LEAKAGE_UNITS     = 1e5
LEAKAGE_SETTLED   = 0.05
PROBE_UNIT_FO4    = 20.0
PROBE_DOUBLINGS   = 6

# Q's clock-to-output delay stretches a point's window far past Q's own edge, whose slew the
# default truncation tolerance then resolves in steps of a whole slew at light loads (hdll at
# tt_000C_0v50 gave 4.43, 3.87 and 4.05 us along three slews where finer steps give 3.72 us),
# so the flip-flop's decks take a tighter one.
TRTOL             = 0.02


class FlopError(Exception):
    pass


def is_flop(cell):
    return getattr(cell, "flop", None) is not None


# ---------------------------------------------------------------------------
# Prelude
# ---------------------------------------------------------------------------
# Every transient starts from the operating point with the clear asserted, the
# one state in which both latches are set whatever the other inputs. D and CLK
# start where they must stand before the measured edge wherever no clock edge
# is needed first, because an internal node of the master follows D only
# slowly while the clear is asserted: in hd at tt_025C_1v80, D raised 0.6 ns
# into the clear moved removal from 275 ps to 235 ps. The prelude then
# releases the clear, clocks in a stored 1 and sets the levels that stand
# before the measured edge, one event a step.

def prelude(rule, before, stored, step):
    """Input levels at the operating point, events as (time, level) lists a pin, and the time of
    the measured edge."""
    clock, data, clear = rule.clock, rule.data, rule.clear
    if stored and not before[clear]:
        raise FlopError("Q = 1 cannot stand while the clear is asserted")
    start = {clock: 0 if stored else before[clock], data: 1 if stored else before[data], clear: 0}
    levels = dict(start)
    events = {pin: [] for pin in levels}
    time = 0.0

    def move(pin, level):
        if levels[pin] != level:
            events[pin].append((time, level))
            levels[pin] = level

    if before[clear]:
        time += step
        move(clear, 1)
    if stored:
        time += step
        move(clock, 1)
        if not before[clock]:
            time += step
            move(clock, 0)
    if levels[data] != before[data]:
        time += step
        move(data, before[data])
    return start, events, time + step


def steps_pwl(start, events, edge_time, vdd, end_time):
    """Flattened PWL pairs of a level that steps at each event, each step a ramp of edge_time."""
    pairs = [(0.0, start * vdd)]
    level = start
    for time, new in events:
        pairs += [(time, level * vdd), (time + edge_time, new * vdd)]
        level = new
    pairs.append((end_time, level * vdd))
    return [value for pair in pairs for value in pair]


# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------

def unit(fits, load):
    """Clock-to-Q or clear delay plus Q's slew at a load, the greatest over the arcs."""
    return max(fit["d"](load) + fit["s"](load) for fit in fits.values())


def prelude_edge(header, corner_probe):
    """Full-scale time of the prelude's edges, a ramp at the first slew of the corner's axis, where
    every constraint table starts, so that the constraint check draws the same edges."""
    return header.ramp_full_scale(float(corner_probe.slew_axis[0]) * 1e9) * 1e-9


# ---------------------------------------------------------------------------
# Transients
# ---------------------------------------------------------------------------

def rails(rule, state):
    """Q after the pin's rising edge and after its falling edge."""
    if state.pin == rule.clock:
        return state.levels[rule.data], state.stored
    return 0, 0


def moves_q(rule, state, name):
    """Whether the edge moves Q: the clock's rising edge where D differs from Q, the clear falling from Q = 1."""
    if state.kind != "switching":
        return False
    return (state.pin == rule.clock and name == "rise") or (state.pin == rule.clear and name == "fall")


def transient(cell, state, slew, load, group, ident, corner, header, units, edge_time, stretch=0):
    """One point of a flip-flop pin: a transient for each edge, each after its own prelude.

    units is the window unit at this load (unit()); each stretch doubles the settling window.
    """
    rule = cell.spec.flop
    vdd = corner.vdd
    low, high, tr, shape, measured = measure.edge_terms(header, slew)
    cross = measure.crossing_times(shape, measured, tr)
    step_time = PRELUDE_UNITS * units + edge_time

    levels = {name: (vdd * level, vdd * level) for name, level in state.levels.items()}
    levels[state.pin] = (0.0, vdd)
    after_rise, after_fall = rails(rule, state)
    point = measure.Point(
        group=group, id=ident, state=state.name, pin=state.pin, kind=state.kind, sense=state.sense,
        slew=slew, load=load, tr=tr, levels=levels, sides=list(state.levels),
        rh=measure.OPEN_OHMS, vh=0.0, v_low=low * vdd, v_high=high * vdd,
        v_in=header.input_threshold_pct_rise / 100 * vdd, v_out=header.output_threshold_pct_rise / 100 * vdd,
        rails=(after_rise * vdd, after_fall * vdd), held=False,
        after=tuple({**state.levels, state.pin: level} for level in (1, 0)))

    for name, start, end in (("rise", 0, 1), ("fall", 1, 0)):
        before = {**state.levels, state.pin: start}
        # the clear's rising edge starts from the cleared flip-flop, Q = 0
        stored = state.stored if before[rule.clear] else 0
        start_levels, events, t1 = prelude(rule, before, stored, step_time)
        window = tr + SETTLE_UNITS * units * 2 ** stretch
        tend = t1 + window
        stop = tend + 0.01 * window
        step = (1 + measure.EDGE_START + 0.01) * (tr + SETTLE_UNITS * units) / measure.STEPS
        first, second = (low, high) if name == "rise" else (1 - high, 1 - low)
        edge = measure.Edge(
            name=name, low=start * vdd, high=end * vdd, t1=t1, tend=tend, stop=stop, window=window, step=step,
            windows=[(f"q_{name}_1", t1 + cross(first), t1 + cross(0.5)),
                     (f"q_{name}_2", t1 + cross(0.5), t1 + cross(second)),
                     (f"q_{name}_settled", t1, tend)],
            peak=(f"i_{name}", t1, tend),
            final=(f"end_{name}", tend, 0.1 * (window - tr)),
            supply=(f"q_supply_{name}", t1, tend),
            after=t1 - 0.5 * PRELUDE_UNITS * units,
            stored=(f"q_stored_{name}", t1, stored * vdd))
        if group != "reference" and moves_q(rule, state, name):
            out = "rise" if (after_rise if name == "rise" else after_fall) else "fall"
            edge.delay = (f"delay_in_{name}", name, out)
            edge.slew = (f"slew_in_{name}", out)
        for pin in cell.inputs:
            if pin == state.pin:
                head = steps_pwl(start_levels[pin], events[pin], edge_time, vdd, t1)[:-2]
                shaped = measure.shaped(t1, shape, measured, tr, tend, start * vdd, end * vdd,
                                        measure.ramp_fractions(header), holds=[tend - edge.final[2]])
                edge.sources[pin] = head + shaped[2:]
            else:
                edge.sources[pin] = steps_pwl(start_levels[pin], events[pin], edge_time, vdd, stop)
        point.edges.append(edge)
    return point


def check_stored(point, raw, vdd):
    """Q before each edge within a tenth of vdd of the level the prelude set."""
    for edge in point.edges:
        key, _, level = edge.stored
        if abs(raw[key] - level) > STORED_SHARE * vdd:
            raise measure.MeasureError(f"{point.id}: Q at {raw[key]:.4g} V before the {edge.name} edge, "
                                       f"the prelude set {level:.4g} V")


# ---------------------------------------------------------------------------
# Leakage
# ---------------------------------------------------------------------------

def leakage_states(rule):
    """Every input level with each Q that can stand beside it: Q = 1 only with the clear released."""
    found = []
    for clear, clock, data in itertools.product((1, 0), (1, 0), (1, 0)):
        for stored in ((1, 0) if clear else (0,)):
            found.append(({clear_pin: value for clear_pin, value in
                           ((rule.clear, clear), (rule.clock, clock), (rule.data, data))}, stored))
    return found


def leakage_when(rule, cell, levels, stored):
    ordered = {pin: levels[pin] for pin in (rule.clear, rule.clock, rule.data)}
    return logic.when({**ordered, cell.output: stored})


def quiet(cell, levels, stored, ident, corner, units, edge_time):
    rule = cell.spec.flop
    vdd = corner.vdd
    start, events, t1 = prelude(rule, levels, stored, PRELUDE_UNITS * units + edge_time)
    # Weak internal nodes charge for tens of microseconds at 1.8 V after the last prelude edge, so the
    # window is long and the current of its third quarter must agree with that of its last.
    length = LEAKAGE_UNITS * units
    tend = t1 + length
    return dict(id=ident, when=leakage_when(rule, cell, levels, stored), stored=stored * vdd,
                sources={pin: steps_pwl(start[pin], events[pin], edge_time, vdd, tend * 1.01) for pin in cell.inputs},
                step=length / measure.STEPS, stop=tend * 1.01, start=t1 + 0.5 * length,
                middle=t1 + 0.75 * length, end=tend)


# ---------------------------------------------------------------------------
# Constraint searches
# ---------------------------------------------------------------------------
# Each kind: (Liberty timing type, pin, table, edge of the constrained pin,
# levels and Q before, the fixed edge, the sign with which the constrained
# edge leaves it, and what Q must do). Every value grows towards the safe side,
# so the bracket fails at its low end and passes at its high end.

@dataclass(frozen=True)
class Kind:
    timing:   str
    pin:      str
    table:    str
    moving:   str                  # edge of the constrained pin
    before:   tuple                # (pin, level) pairs before any edge
    stored:   int
    fixed:    tuple                # (pin, edge) that the value is taken from
    sign:     int                  # the moving edge sits at fixed + sign * value
    outcome:  str                  # rise, fall, stay or clear
    related:  str = "CLK"


def kinds(rule):
    clock, data, clear = rule.clock, rule.data, rule.clear
    released = ((clear, 1), (clock, 0))
    return [
        Kind("setup_rising", data, "rise_constraint", "rise", released + ((data, 0),), 0, (clock, "rise"), -1, "rise", clock),
        Kind("setup_rising", data, "fall_constraint", "fall", released + ((data, 1),), 1, (clock, "rise"), -1, "fall", clock),
        Kind("hold_rising", data, "rise_constraint", "rise", released + ((data, 0),), 1, (clock, "rise"), 1, "fall", clock),
        Kind("hold_rising", data, "fall_constraint", "fall", released + ((data, 1),), 0, (clock, "rise"), 1, "rise", clock),
        Kind("recovery_rising", clear, "rise_constraint", "rise", ((clear, 0), (clock, 0), (data, 1)), 0,
             (clock, "rise"), -1, "rise", clock),
        Kind("removal_rising", clear, "rise_constraint", "rise", ((clear, 0), (clock, 0), (data, 1)), 0,
             (clock, "rise"), 1, "stay", clock),
        Kind("min_pulse_width", clock, "rise_constraint", "fall", released + ((data, 1),), 0, (clock, "rise"), 1,
             "rise", clock),
        Kind("min_pulse_width", clock, "fall_constraint", "fall", ((clear, 1), (clock, 1), (data, 1)), 0,
             (clock, "rise"), -1, "rise", clock),
        Kind("min_pulse_width", clear, "fall_constraint", "rise", released + ((data, 1),), 1, (clear, "fall"), 1,
             "clear", clear),
        Kind("min_pulse_width", clear, "fall_constraint", "rise", ((clear, 1), (clock, 1), (data, 1)), 1,
             (clear, "fall"), 1, "clear", clear),
    ]


def pulse(kind):
    return kind.timing == "min_pulse_width"


@dataclass
class Search:
    id:          str
    kind:        Kind
    related:     float             # related pin slew, Liberty
    constrained: float             # constrained pin slew, Liberty
    load:        float
    sources:     dict              # pin -> (base PWL, mask of moving entries, their sign)
    moves:       dict              # pulsed pin -> its second edge, in series, in the same form
    low:         float
    high:        float
    fixed_start: float             # start of the fixed edge, where measures begin to look
    fixed_mid:   float             # its 50 % crossing
    end:         float
    stop:        float
    step:        float
    levels:      dict = field(default_factory=dict)     # output test levels

    @property
    def outcome(self):
        return self.kind.outcome


def _edge_pairs(shape, header, slew, start_time, start, end, vdd, stop):
    measured = slew * header.slew_derate_from_library
    tr = input_edges.full_scale(header, slew)
    pairs = measure.shaped(start_time, shape, measured, tr, stop, start * vdd, end * vdd,
                           measure.ramp_fractions(header))
    return pairs, tr, measure.crossing_times(shape, measured, tr)(0.5)


def search(cell, kind, related, constrained, corner, header, units, edge_time, ident):
    """The testbench of one constraint search at one pair of slews."""
    rule = cell.spec.flop
    vdd = corner.vdd
    shape = input_edges.of(header)
    before = dict(kind.before)
    step_time = PRELUDE_UNITS * units + edge_time
    start, events, ready = prelude(rule, before, kind.stored, step_time)

    fixed_pin, fixed_edge = kind.fixed
    fixed_slew = related if fixed_pin == kind.related else constrained
    moving_slew = related if pulse(kind) else constrained
    fixed_tr = input_edges.full_scale(header, fixed_slew)
    moving_tr = input_edges.full_scale(header, moving_slew)
    span = SEARCH_SPAN * units + 0.5 * (fixed_tr + moving_tr)
    if pulse(kind):
        # A pulse narrower than its edges is the sum of both and stops short of the rail. Below half
        # an edge's full time it no longer reaches the delay threshold, which is the narrowest width.
        low, high = 0.5 * moving_tr, span + moving_tr
    else:
        low, high = -span, span
    fixed_start = ready + high + moving_tr + step_time
    fixed_from = 0 if fixed_edge == "rise" else 1
    moving_from = 0 if kind.moving == "rise" else 1
    _, _, fixed_cross = _edge_pairs(shape, header, fixed_slew, 0.0, fixed_from, 1 - fixed_from, vdd, 1.0)
    _, _, moving_cross = _edge_pairs(shape, header, moving_slew, 0.0, moving_from, 1 - moving_from, vdd, 1.0)
    fixed_mid = fixed_start + fixed_cross
    end = fixed_mid + high + 2 * moving_tr + SEARCH_WINDOW * units
    stop = end * 1.01

    # The moving edge is drawn with its 50 % crossing on the fixed edge's and shifts by sign * value.
    # A pulse's second edge is a source of its own in series, from 0 V, so that the two may overlap.
    held = {pin: (events[pin][-1][1] if events[pin] else start[pin]) for pin in cell.inputs}
    # a low pulse's fixed rising edge lifts its source to twice vdd, as the series source has taken vdd away
    fixed_level = held[fixed_pin]
    fixed_step = 1 - fixed_from if not pulse(kind) else fixed_level + (1 if fixed_edge == "rise" else -1)
    fixed_pairs, _, _ = _edge_pairs(shape, header, fixed_slew, fixed_start, fixed_level, fixed_step, vdd, stop)
    moving_start = fixed_mid - moving_cross
    if pulse(kind):
        delta = 1 if kind.moving == "rise" else -1
        moving_pairs, _, _ = _edge_pairs(shape, header, moving_slew, moving_start, 0, delta, vdd, stop)
    else:
        moving_pairs, _, _ = _edge_pairs(shape, header, moving_slew, moving_start, moving_from, 1 - moving_from,
                                         vdd, stop)
    fixed_drawn = _pairs(fixed_pairs)[1:]
    moving_drawn = _pairs(moving_pairs)[1:]
    moved = [1] * (len(moving_drawn) - 1) + [0]

    # Each source is its base PWL, a mask of the entries that move and the sign they move with.
    # ngspice's compose reads "0 -1" as a difference, so the mask holds no negative number.
    sources, moves = {}, {}
    for pin in cell.inputs:
        pairs = _pairs(steps_pwl(start[pin], events[pin], edge_time, vdd, ready)[:-2])
        mask = [0] * len(pairs)
        if pin == fixed_pin:
            pairs += fixed_drawn
            mask += [0] * len(fixed_drawn)
        elif pin == kind.pin:
            pairs += moving_drawn
            mask += moved
        else:
            pairs.append((stop, pairs[-1][1]))
            mask.append(0)
        sources[pin] = _source(pairs, mask, kind.sign)
    if pulse(kind):
        moves[kind.pin] = _source([(0.0, 0.0)] + moving_drawn, [0] + moved, kind.sign)
    return Search(id=ident, kind=kind, related=related, constrained=constrained, load=CONSTRAINT_LOAD,
                  sources=sources, moves=moves, low=low, high=high, fixed_start=fixed_start, fixed_mid=fixed_mid,
                  end=end, stop=stop, step=stop / SEARCH_STEPS,
                  levels=dict(mid=0.5 * vdd, top=(1 - SETTLED_SHARE) * vdd, bottom=SETTLED_SHARE * vdd))


def _source(pairs, mask, sign):
    return [value for pair in pairs for value in pair], [value for item in mask for value in (item, 0)], sign


def _pairs(flat):
    return list(zip(flat[0::2], flat[1::2]))


def monotonic(search_item, value):
    """Whether every source's PWL times increase at this value."""
    for base, mask, sign in list(search_item.sources.values()) + list(search_item.moves.values()):
        times = [base[k] + mask[k] * sign * value for k in range(0, len(base), 2)]
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            return False
    return True


# ---------------------------------------------------------------------------
# Arcs and the deck builder
# ---------------------------------------------------------------------------

@dataclass
class FlopArc(characterise.Arc):
    names: dict = field(default_factory=dict)       # Liberty table -> figure

    @property
    def timing_names(self):
        return list(self.names)

    def figure(self, table_name, figures):
        if table_name in characterise.RECEIVER_TABLES:
            return getattr(figures, characterise.RECEIVER_TABLES[table_name])
        return getattr(figures, self.names[table_name])


def arc_tables(rule, state):
    """Delay and slew tables of a switching state: the input edge that moves Q, and Q's edge."""
    edge = "rise" if state.pin == rule.clock else "fall"
    after_rise, after_fall = rails(rule, state)
    out = "rise" if (after_rise if edge == "rise" else after_fall) else "fall"
    return {f"cell_{out}": f"delay_in_{edge}", f"{out}_transition": f"slew_in_{edge}"}


def constraint_axis(corner_probe):
    """First slews of the constraint tables, spanning the corner's slew axis."""
    axis = corner_probe.slew_axis
    return table.geometric_axis(float(axis[0]), float(axis[-1]), CONSTRAINT_POINTS)


def table_key(kind):
    return kind.timing, kind.pin, kind.table


# ---------------------------------------------------------------------------
# Constraint grids
# ---------------------------------------------------------------------------
# A grid holds one written table and every kind searched for it. Its points
# and midpoints are keyed by (related, constrained) slews, a pulse width's by
# its one slew twice, and each holds the value of every kind there.

@dataclass
class Grid:
    kinds:     list
    index_1:   np.ndarray
    index_2:   np.ndarray = None       # None for a pulse width
    points:    dict = field(default_factory=dict)
    midpoints: dict = field(default_factory=dict)
    table:     object = None
    misses:    dict = field(default_factory=dict)
    inserted:  int = 0

    @property
    def name(self):
        return f"{self.kinds[0].timing} on {self.kinds[0].pin}"

    def keys(self):
        if self.index_2 is None:
            return [(x, x) for x in self.index_1]
        return list(itertools.product(self.index_1, self.index_2))

    def middle_keys(self):
        middles_1 = table.midpoints(self.index_1)
        if self.index_2 is None:
            return [(x, x) for x in middles_1]
        return list(itertools.product(middles_1, table.midpoints(self.index_2)))

    def value(self, found, key):
        """The greatest value of the table's kinds at a point, the safe one."""
        values = found[key]
        missing = [kind for kind in self.kinds if kind not in values]
        if missing:
            raise KeyError(f"{self.name} {self.kinds[0].table}: no value of {len(missing)} kinds at {key}")
        return max(values[kind].value for kind in self.kinds)

    def fill(self):
        values = np.array([self.value(self.points, key) for key in self.keys()])
        if self.index_2 is not None:
            values = values.reshape(len(self.index_1), len(self.index_2))
        self.table = table.Table(self.index_1, self.index_2, values)

    def middle_values(self):
        values = np.array([self.value(self.midpoints, key) for key in self.middle_keys()])
        if self.index_2 is None:
            return values
        return values.reshape(len(self.index_1) - 1, len(self.index_2) - 1)

    def missed(self, percent, seconds):
        """Midpoints where interpolation misses the searched value by more than both bounds."""
        _, missed = table.midpoint_errors(self.table, self.middle_values(), percent, seconds)
        return missed

    def refine(self, missed):
        """Insert the midpoints of missed intervals; whether any axis took a point."""
        index_1, index_2, added_1, added_2 = table.refine(self.index_1, self.index_2, missed, table.AXIS_LIMIT)
        if not len(added_1) and not len(added_2):
            return False
        self.index_1, self.index_2 = index_1, index_2
        self.inserted += len(added_1) + len(added_2)

        # a midpoint that became a grid point keeps its searched values
        for key in self.keys():
            if key not in self.points and key in self.midpoints:
                self.points[key] = dict(self.midpoints[key])
        return True

    def report(self):
        """Midpoints past the refinement target and past the signoff bound, and the worst."""
        simulated = self.middle_values()
        middles_1 = table.midpoints(self.index_1)
        if self.index_2 is None:
            looked = np.array([self.table.lookup(x) for x in middles_1])
        else:
            looked = np.array([[self.table.lookup(x, y) for y in table.midpoints(self.index_2)] for x in middles_1])
        absolute = np.abs(looked - simulated)
        relative = absolute / np.maximum(np.abs(simulated), 1e-30) * 100
        _, target = table.midpoint_errors(self.table, simulated, characterise.MIDPOINT_PCT,
                                          characterise.MIDPOINT_SEC)
        _, bound = table.midpoint_errors(self.table, simulated, characterise.SIGNOFF_PCT, characterise.SIGNOFF_SEC)
        excess = np.minimum(relative / characterise.SIGNOFF_PCT, absolute / characterise.SIGNOFF_SEC)
        worst = np.unravel_index(np.argmax(excess), excess.shape)
        size = (len(self.index_1),) if self.index_2 is None else (len(self.index_1), len(self.index_2))
        # brackets that 16 halvings left open, at 0.5 V near zero
        searched = [value for found in (self.points, self.midpoints) for values in found.values()
                    for kind, value in values.items() if kind in self.kinds]
        opened = [value.width for value in searched if not value.resolved]
        self.misses = {self.kinds[0].table: dict(
            target_misses=int(target.sum()), signoff_misses=int(bound.sum()), midpoints=int(target.size),
            worst_pct=float(relative[worst]), worst_ps=float(absolute[worst] * 1e12),
            worst_value_ps=float(simulated[worst] * 1e12), size=size, open_brackets=len(opened),
            widest_open_ps=float(max(opened, default=0.0) * 1e12))}
        return self.misses


class FlopBuilder(characterise.DeckBuilder):
    def __init__(self, result, header, netlist, ports):
        super().__init__(result, header, netlist, ports)
        self.quiet = []
        self.searches = []
        self.edge_time = prelude_edge(header, result.probe)

    def fits(self):
        return self.result.probe.cells[self.result.cell.short].fits

    def add(self, state, slew, load, group, owner, stretch=0):
        cell, corner = self.result.cell, self.result.corner
        if group == "search":
            ident = f"c{len(self.searches)}"
            units = unit(self.fits(), CONSTRAINT_LOAD) * 2 ** stretch
            item = search(cell, state, slew, load, corner, self.header, units, self.edge_time, ident)
            self.searches.append(item)
        elif group == "quiet":
            ident = f"l{len(self.quiet)}"
            levels, stored = state
            item = quiet(cell, levels, stored, ident, corner, unit(self.fits(), CONSTRAINT_LOAD) * 2 ** stretch,
                         self.edge_time)
            item["load"] = CONSTRAINT_LOAD
            self.quiet.append(item)
        else:
            ident = f"{group[0]}{len(self.points)}"
            item = transient(cell, state, slew, load, group, ident, corner, self.header, unit(self.fits(), load),
                             self.edge_time, stretch)
            self.points.append(item)
        self.owners[ident] = owner
        self.requests[ident] = (state, slew, load, group, owner, stretch)
        return item

    @property
    def size(self):
        return 2 * len(self.points) + len(self.quiet) + SEARCH_HALVINGS * len(self.searches)

    def new_arc(self, state, slews, loads):
        return FlopArc(state, slews, loads, names=arc_tables(self.result.cell.spec.flop, state))

    def finish_first(self, timing):
        if not timing:
            return
        rule = self.result.cell.spec.flop
        for levels, stored in leakage_states(rule):
            self.add((levels, stored), None, None, "quiet", ("quiet", leakage_when(rule, self.result.cell, levels,
                                                                                      stored)))
        axis = constraint_axis(self.result.probe)
        for kind in kinds(rule):
            grid = self.result.constraints.get(table_key(kind))
            if grid is None:
                grid = Grid([], axis.copy(), None if pulse(kind) else axis.copy())
                self.result.constraints[table_key(kind)] = grid
            grid.kinds.append(kind)
        for grid in self.result.constraints.values():
            self.search_grid(grid)

    def search_grid(self, grid):
        """A search for every kind at each grid point and midpoint that has no value of it."""
        for role, keys, found in (("grid", grid.keys(), grid.points), ("midpoint", grid.middle_keys(), grid.midpoints)):
            for related, constrained in keys:
                for kind in grid.kinds:
                    if kind not in found.get((related, constrained), {}):
                        self.add(kind, related, constrained, "search", ("search", role, kind, related, constrained))

    def refine_rest(self, percent, seconds):
        """Constraint tables gain points where a midpoint misses, as the timing tables do."""
        for grid in self.result.constraints.values():
            missed = grid.missed(percent, seconds)
            if missed.any() and grid.refine(missed):
                self.search_grid(grid)

    def figures(self, point, raw, header):
        check_stored(point, raw, self.result.corner.vdd)
        return measure.figures(point, raw, self.result.corner, header, None)

    def absorb_rest(self, values):
        result = self.result
        vdd = result.corner.vdd
        for item in self.quiet:
            found = values[item["id"]]
            if abs(found["v_out"] - item["stored"]) > STORED_SHARE * vdd:
                self._retry(item["id"], f"Q at {found['v_out']:.4g} V in leakage state {item['when']}, "
                                        f"the prelude set {item['stored']:.4g} V")
                continue
            if abs(found["i_early"] - found["i_vpwr"]) > LEAKAGE_SETTLED * abs(found["i_vpwr"]):
                self._retry(item["id"], f"supply current of leakage state {item['when']} still moves from "
                                        f"{found['i_early']:.4g} A to {found['i_vpwr']:.4g} A")
                continue
            result.leakage[item["when"]] = -found["i_vpwr"] * vdd
        for item in self.searches:
            try:
                value = judge_search(item, values[item.id])
            except measure.MeasureError as failure:
                self._retry(item.id, str(failure))
                continue
            _, role, kind, related, constrained = self.owners[item.id]
            grid = result.constraints[table_key(kind)]
            found = grid.points if role == "grid" else grid.midpoints
            found.setdefault((related, constrained), {})[kind] = value

    def _retry(self, ident, reason):
        state, slew, load, group, owner, stretch = self.requests[ident]
        if stretch >= measure.STRETCH_LIMIT:
            raise measure.MeasureError(f"{ident}: {reason}, after {stretch} stretches")
        self.result.retries.append((state, slew, load, group, owner, stretch + 1))

    def context(self):
        rule = self.result.cell.spec.flop
        return dict(super().context(), trtol=TRTOL, quiet=self.quiet, searches=self.searches,
                    moving=sorted({kind.pin for kind in kinds(rule) if pulse(kind)}), degrade=DEGRADE,
                    halvings=SEARCH_HALVINGS, percent=SEARCH_PERCENT, seconds=SEARCH_SECONDS)

    def decks(self, part):
        """The cell's deck with the first searches, and the rest of the searches in decks of their own,
        so that a round of many searches runs on every core."""
        chunks = [self.searches[start:start + SEARCHES_PER_DECK]
                  for start in range(0, len(self.searches), SEARCHES_PER_DECK)] or [[]]
        found = [self.deck(part, searches=chunks[0])]
        for number, chunk in enumerate(chunks[1:], 2):
            found.append(self.deck(f"{part}.{number}", transients=[], leakage=[], quiet=[], searches=chunk))
        return found

    def deck(self, part, **overrides):
        deck = super().deck(part, **overrides)
        context = dict(self.context(), **overrides)
        corner = self.result.corner
        for item in context["quiet"]:
            deck.expect[item["id"]] = ["i_vpwr", "i_early", "v_out", "a_temp"]
            deck.applied[(item["id"], "a_temp")] = (corner.temp, 0.01)
        for item in context["searches"]:
            keys = ["a_temp", "pass_high", "pass_low", "value", "failing", "halvings"]
            if item.outcome in ("rise", "fall"):
                keys.append("relaxed")
            deck.expect[item.id] = keys
            deck.applied[(item.id, "a_temp")] = (corner.temp, 0.01)
        return deck


@dataclass
class Constraint:
    value:    float
    failing:  float
    halvings: int
    relaxed:  float = None

    @property
    def width(self):
        return self.value - self.failing

    @property
    def resolved(self):
        """Whether the bracket closed to 0.5 ps or 0.5 % within its halvings."""
        return self.width < max(SEARCH_SECONDS, SEARCH_PERCENT / 100 * abs(self.value))


def judge_search(item, found):
    """The searched value, from a bracket that failed at its low end and passed at its high end.
    At 0.5 V a value near zero lies far below the edges' time, and 16 halvings of a bracket that
    spans them stop short of 0.5 ps or 0.5 %; such a value is kept, because the passing end is safe,
    and the refinement report counts it with its table."""
    if found["pass_high"] != 1:
        raise measure.MeasureError(f"{item.id}: the relaxed end {item.high:.4g} s of {item.kind.timing} "
                                   f"{item.kind.table} does not pass")
    if found["pass_low"] != 0:
        raise measure.MeasureError(f"{item.id}: the tight end {item.low:.4g} s of {item.kind.timing} "
                                   f"{item.kind.table} does not fail")
    found_value = Constraint(value=found["value"], failing=found["failing"],
                             halvings=int(round(found["halvings"])), relaxed=found.get("relaxed"))
    if not found_value.resolved and found_value.halvings < SEARCH_HALVINGS:
        raise measure.MeasureError(f"{item.id}: bracket {found_value.failing:.4g} s to {found_value.value:.4g} s "
                                   f"left open after {found_value.halvings} halvings")
    return found_value


# ---------------------------------------------------------------------------
# Cell probe
# ---------------------------------------------------------------------------
# The probe runs every state at the slew floor and the first sizing load, and
# each switching state at the second as well, with a window unit that starts
# from the corner's fanout-of-four delay and doubles until every point settles.

class ProbeBuilder(FlopBuilder):
    def __init__(self, result, header, netlist, ports, units):
        super().__init__(result, header, netlist, ports)
        self.units = units

    def add(self, state, slew, load, group, owner, stretch=0):
        cell, corner = self.result.cell, self.result.corner
        ident = f"p{len(self.points)}"
        item = transient(cell, state, slew, load, group, ident, corner, self.header, self.units, self.edge_time)
        self.points.append(item)
        self.owners[ident] = owner
        self.requests[ident] = (state, slew, load, group, owner, stretch)
        return item


def probe_deck(kit, corner, cell, header, root, corner_probe, doubling):
    result = characterise.CellResult(cell, corner, "extracted", corner_probe)
    netlist = netlists.extracted_netlist(kit, cell.short, root)
    units = PROBE_UNIT_FO4 * corner_probe.d4 * 2 ** doubling
    builder = ProbeBuilder(result, header, netlist, netlists.subckt_ports(netlist, cell.full), units)
    for pin in cell.inputs:
        for state in cell.states[pin]:
            loads = probe.SIZING_LOADS if state.kind == "switching" else probe.SIZING_LOADS[:1]
            for load in loads:
                builder.add(state, corner_probe.floor, load, "probe", (state.name, load))
    return builder


def probe_figures(kit, corner, cell, header, builder, values, corner_probe):
    """Delay and slew fits of the arcs, max_capacitance and the settled pin charge."""
    found = {}
    for point in builder.points:
        raw = values[point.id]
        check_stored(point, raw, corner.vdd)
        found[builder.owners[point.id]] = measure.figures(point, raw, corner, header, None)

    rule = cell.spec.flop
    span = probe.SIZING_LOADS[1] - probe.SIZING_LOADS[0]
    fits = {}
    for state in cell.arcs():
        names = arc_tables(rule, state)
        delay = next(figure for name, figure in names.items() if name.startswith("cell_"))
        slew = next(figure for name, figure in names.items() if name.endswith("_transition"))
        low, high = (found[(state.name, load)] for load in probe.SIZING_LOADS)
        fit = {}
        for key, figure in (("d", delay), ("s", slew)):
            slope = (getattr(high, figure) - getattr(low, figure)) / span
            fit[key] = probe.Fit(getattr(low, figure) - slope * probe.SIZING_LOADS[0], slope)
        if fit["s"].slope <= 0:
            raise probe.ProbeError(f"{cell.full}: Q's slew does not grow with load in {state.name}")
        fits[state.name] = fit

    fitted = min((corner_probe.max_transition - fit["s"].offset) / fit["s"].slope for fit in fits.values())
    max_capacitance = fitted
    if probe.kit_limits(corner, header):
        max_capacitance = max(fitted, kits.max_capacitance(kit, cell.short) * header.load_scale())
    if max_capacitance <= probe.LOAD_FIRST * 2:
        raise probe.ProbeError(f"{cell.full} at {corner.name}: max_capacitance {max_capacitance:.3g} F "
                               f"is below the first load")

    settled = {}
    for pin in cell.inputs:
        charges = []
        for state in cell.states[pin]:
            figures = found[(state.name, probe.SIZING_LOADS[0])]
            charges += [figures.rise_settled, figures.fall_settled]
        settled[pin] = float(np.mean(charges))
    return probe.CellProbe(max_capacitance=max_capacitance,
                           load_axis=table.geometric_axis(probe.LOAD_FIRST, max_capacitance, probe.GRID_POINTS),
                           fits=fits, settled=settled, fitted_capacitance=fitted)


def after_when(cell, state, edge):
    """The leakage state that a pin's edge leaves the flip-flop in."""
    rule = cell.spec.flop
    levels = {**state.levels, state.pin: 1 if edge == "rise" else 0}
    after_rise, after_fall = rails(rule, state)
    return leakage_when(rule, cell, levels, after_rise if edge == "rise" else after_fall)
