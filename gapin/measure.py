# ---------------------------------------------------------------------------
# measure.py: testbench points and the figures they give
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field

from gapin import edge as input_edges, logic

OPEN_OHMS         = 1e15
HOLD_OHMS         = 1.0
SETTLE_WINDOW     = 10.0
STRETCH_LIMIT     = 6
SETTLED_CURRENT   = 1e-3
SETTLED_RAIL      = 1e-2
STEPS             = 250
TRTOL             = 0.2
CHGTOL            = 1e-18
EDGE_START        = 0.05
INTEGRATOR_FARADS = 1e-12
INTEGRATOR_OHMS   = 1e15
OFF_CURRENT       = 1e-9
PULL_RATIO        = 10.0
RELEASE_FRACTION  = 0.1
PRELUDE           = 4.0
PRELUDE_FARADS    = 20e-15
PRELUDE_TIME_CONSTANTS = 10.0


class MeasureError(Exception):
    pass


class DriverOnError(MeasureError):
    """The released output drew current at rest: the point is failed, and a longer window
    cannot mend it."""


@dataclass
class Edge:
    """One transient: the pin makes one edge and the output settles."""
    name:    str                   # rise or fall, the pin's edge
    low:     float                 # pin level before the edge
    high:    float                 # pin level after it
    t1:      float
    tend:    float
    stop:    float
    step:    float
    window:  float
    windows: list                  # (key, start, end) of pin charge
    peak:    tuple                 # (key, start, end) of pin current
    final:   tuple                 # (key, time, span) of current and output level at the end
    supply:  tuple                 # (key, start, end) of supply charge
    delay:   tuple = None          # (key, input edge, output edge)
    slew:    tuple = None          # (key, output edge)
    sources: dict = field(default_factory=dict)     # input -> PWL times and levels, flattened
    release: tuple = None          # (key, direction, level offset): a three-state output let go
    rest:    tuple = None          # (key, start, end) of source current at rest, driver off
    released: bool = False         # the output is released after the edge and may still drift
    crossing: str = "1"            # which output crossing of each threshold the delay and slew take
    after:   float = None          # crossings are looked for after this time, past a flip-flop's prelude
    stored:  tuple = None          # (key, time, level) of a flip-flop's Q before its edge


@dataclass
class Point:
    group:   str
    id:      str
    state:   str
    pin:     str
    kind:    str
    sense:   str
    slew:    float
    load:    float
    tr:      float
    levels:  dict
    sides:   list
    rh:      float
    vh:      float
    v_low:   float
    v_high:  float
    v_in:    float
    v_out:   float
    rails:   tuple
    after:   tuple
    held:    bool
    edges:   list = field(default_factory=list)
    three_state: bool = False
    let_go:  tuple = (False, False)    # the output released after the rise and after the fall
    pull:    str = None

    def edge(self, name):
        return next(edge for edge in self.edges if edge.name == name)

    def expected_keys(self):
        keys = ["a_slew", "a_temp", "a_vdd", "a_load"] + [f"a_{side}" for side in self.sides]
        for edge in self.edges:
            keys += [name for name, *_ in edge.windows]
            keys += [f"{edge.peak[0]}_{end}" for end in ("max", "min")]
            keys += [f"{edge.final[0]}_{end}" for end in ("i", "v")]
            keys.append(edge.supply[0])
            if edge.delay:
                keys += [edge.delay[0], edge.slew[0]]
            if edge.release:
                keys.append(edge.release[0])
            if edge.rest:
                keys.append(edge.rest[0])
            if edge.stored:
                keys.append(edge.stored[0])
        return keys


# ---------------------------------------------------------------------------
# Windows
# ---------------------------------------------------------------------------

def output_edges(sense):
    """Output edge after the input rises, and after it falls."""
    return ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")


def crossings(header):
    """Fractions of a ramp's time at which it crosses the slew and delay thresholds,
    rising or falling, in time order."""
    levels = [header.slew_lower_threshold_pct_rise, header.input_threshold_pct_rise,
              header.slew_upper_threshold_pct_rise]
    return sorted({round(level / 100, 9) for level in levels} | {round(1 - level / 100, 9) for level in levels})


def ramp_fractions(header):
    """Corners of the input ramp: the threshold crossings and every tenth. ngspice cuts its step
    at each corner, which keeps the pin charge integral fine through the ramp at any step bound."""
    return sorted(set(crossings(header)) | {round(tenth / 10, 9) for tenth in range(1, 10)})


def ramp(t1, tr, tend, start, end, fractions, holds=()):
    """A straight ramp with a corner at each fraction, so that ngspice steps on each
    threshold crossing, and a flat corner at each hold time after it, as flattened PWL pairs."""
    corners = [(0.0, start), (t1, start)]
    corners += [(t1 + fraction * tr, start + fraction * (end - start)) for fraction in fractions]
    corners += [(t1 + tr, end)] + [(time, end) for time in sorted(holds) if t1 + tr < time < tend] + [(tend, end)]
    return [value for pair in corners for value in pair]


def crossing_times(shape, measured, tr):
    """Time into the edge at which it has travelled a share of the swing. The ramp keeps its
    fraction of the full-scale time, so that decks at the kit's supply stay as they were."""
    if shape.name == "ramp":
        return lambda share: share * tr
    return lambda share: shape.time_at(share, measured)


def shaped(t1, shape, measured, tr, tend, start, end, fractions, holds=()):
    """An input edge of the given shape and full-scale time tr, as ramp() draws a straight one."""
    if shape.name == "ramp":
        return ramp(t1, tr, tend, start, end, fractions, holds)
    corners = [(0.0, start), (t1, start)]
    corners += [(t1 + time, start + share * (end - start)) for time, share in shape.corners(measured, fractions)
                if share > 0.0]
    corners += [(time, end) for time in sorted(holds) if t1 + tr < time < tend] + [(tend, end)]
    return [value for pair in corners for value in pair]


def settle_time(fits, input_edge, output_edge, load):
    """Time from the end of the input ramp to a settled output, from the probe's fits: the
    delay after the input edge and the slew of the output edge it causes."""
    return SETTLE_WINDOW * max(fits[f"d_{input_edge}"](load) + fits[f"s_{output_edge}"](load), 0.0)


def static_key(when, pull=None):
    """Key of an operating point: the input levels, and the pull up where it holds a released output."""
    return f"{when}@up" if pull == "up" else when


def pull_ohms(fits):
    """The pull that holds a released three-state output, ten times the driver's resistance
    as the slope of its delay against load, so that the driven level sits near its rail."""
    if not fits:
        raise MeasureError("no driven arc to size the pull from")
    return PULL_RATIO * max(fit[key].slope for fit in fits for key in ("d_rise", "d_fall"))


def edge_terms(header, slew):
    """Slew thresholds as shares of the swing, and the full-scale time, shape and measured 20 % to
    80 % time of the corner's input edge at a Liberty slew."""
    return (header.slew_lower_threshold_pct_rise / 100, header.slew_upper_threshold_pct_rise / 100,
            input_edges.full_scale(header, slew), input_edges.of(header), slew * header.slew_derate_from_library)


def transient(cell, state, fits, slew, load, group, ident, corner, header, stretch=0, pull=None):
    """One point: a transient for the pin's rising edge and one for its falling edge,
    side inputs held. Each runs over its own window, sized by its own output edge.

    Each stretch doubles the settling windows, for a point that did not settle. pull is the
    resistance that holds a released three-state output, for a three-state cell.
    """
    vdd = corner.vdd
    low, high, tr, shape, measured = edge_terms(header, slew)
    three_state = getattr(state, "three_state", False)
    if state.kind == "switching" and not three_state:
        after = dict(zip(("rise", "fall"), output_edges(state.sense)))
        waits = {edge: settle_time(fits, edge, after[edge], load) for edge in after}
    else:
        longest = max(settle_time(fit, first, second, load) for fit in fits
                      for first in ("rise", "fall") for second in ("rise", "fall"))
        waits = {"rise": longest, "fall": longest}

    levels = {name: (vdd * level, vdd * level) for name, level in state.levels.items()}
    levels[state.pin] = (0.0, vdd)
    off = state.kind == "off"
    if off:
        rail_high, rail_low = vdd, 0.0
    elif getattr(state, "function", None):
        rail_high = vdd * int(logic.Expression(state.function)({**state.levels, state.pin: 1}))
        rail_low = vdd * int(logic.Expression(state.function)({**state.levels, state.pin: 0}))
    else:
        rail_high = vdd * cell.output_level({**state.levels, state.pin: 1})
        rail_low = vdd * cell.output_level({**state.levels, state.pin: 0})
    held = state.kind == "held" or off
    point = Point(
        group=group, id=ident, state=state.name, pin=state.pin, kind=state.kind, sense=state.sense,
        slew=slew, load=load, tr=tr, levels=levels, sides=list(state.levels),
        rh=HOLD_OHMS if held else OPEN_OHMS, vh=rail_low if held else 0.0, v_low=low * vdd, v_high=high * vdd,
        v_in=header.input_threshold_pct_rise / 100 * vdd, v_out=header.output_threshold_pct_rise / 100 * vdd,
        rails=(rail_high, rail_low) if off else (rail_low, rail_low) if held else (rail_high, rail_low), held=held,
        three_state=bool(getattr(cell, "three_state", None)),
        after=tuple({name: {**state.levels, state.pin: level}[name] for name in cell.inputs}
                    for level in (1, 0)))
    if point.three_state:
        point.let_go = tuple(not cell.driven(levels) for levels in point.after)
        point.pull = getattr(state, "pull", None)

    for name, start, end in (("rise", 0.0, vdd), ("fall", vdd, 0.0)):
        window = tr + waits[name] * 2 ** stretch
        t1 = EDGE_START * window
        # An enabling edge follows a prelude of four delays and slews, in which the output is
        # driven, released and pulled to the other rail (_three_state_edge).
        if _enabling(cell, state, name):
            t1 += PRELUDE * waits[name] / SETTLE_WINDOW
        tend = t1 + window
        stop = tend + 0.01 * window
        # A stretched window keeps the step of the first, so that the edges stay resolved
        # while the tail grows.
        step = (1 + EDGE_START + 0.01) * (tr + waits[name]) / STEPS
        # pin charge, the edge's two parts in time order, then settled
        first, second = (low, high) if name == "rise" else (1 - high, 1 - low)
        cross = crossing_times(shape, measured, tr)
        edge = Edge(
            name=name, low=start, high=end, t1=t1, tend=tend, stop=stop, window=window, step=step,
            windows=[(f"q_{name}_1", t1 + cross(first), t1 + cross(0.5)),
                     (f"q_{name}_2", t1 + cross(0.5), t1 + cross(second)),
                     (f"q_{name}_settled", t1, tend)],
            peak=(f"i_{name}", t1, tend),
            # Current at the end of the window is averaged over the last tenth of the time after
            # the ramp, because the trapezoidal integrator leaves a ringing current on a driven
            # capacitive node, and a slow ramp can take most of the window.
            final=(f"end_{name}", tend, 0.1 * (window - tr)),
            supply=(f"q_supply_{name}", t1, tend))
        if state.kind == "switching" and group != "reference" and not three_state:
            edge.delay = (f"delay_in_{name}", name, output_edges(state.sense)[0 if name == "rise" else 1])
            edge.slew = (f"slew_in_{name}", edge.delay[2])
        for pin in cell.inputs:
            if pin == state.pin:
                # a time point where the end current's average starts
                edge.sources[pin] = shaped(t1, shape, measured, tr, tend, start, end, ramp_fractions(header),
                                           holds=[tend - edge.final[2]])
            else:
                level = levels[pin][0]
                edge.sources[pin] = [0.0, level, tend, level]
        if point.three_state:
            _three_state_edge(cell, state, edge, point, group, pull, vdd, tr, header)
        point.edges.append(edge)
    return point


def _enabling(cell, state, edge_name):
    """Whether this edge of a three-state cell's state enables the output: the falling edge of
    an enable pin that releases the output when high."""
    three_state = getattr(cell, "three_state", None)
    return (bool(three_state) and getattr(state, "pull", None) is not None and edge_name == "fall"
            and state.pin in logic.Expression(three_state).names())


def _three_state_edge(cell, state, edge, point, group, pull, vdd, tr, header):
    """Holder, pull and measures of one edge of a three-state cell.

    The released output is held at the state's rail, through the holder's resistance in a holding
    state and through the pull resistance in a switching one. An enabling edge follows a prelude
    that gives the cell the history of an output enabled from the other rail: the driver holds
    the output at its own level from the operating point, the enable pin releases it early, and a
    strong pull then takes it to the other rail and lets go before the edge, so that the driver
    alone moves it, as signoff simulates it. Through a releasing edge the pull of the state's
    resistance stays on, and the output counts as released once it has moved a tenth of vdd from
    its driven level towards the pull's rail.
    """
    t1, tend = edge.t1, edge.tend
    level = vdd if state.pull == "up" else 0.0
    conductance = 0.0
    if state.pull and state.three_state:
        if not pull:
            raise MeasureError(f"{point.id}: a three-state state needs the pull resistance")
        conductance = 1.0 / pull
    elif state.pull:
        # A holding state's output stays at the pull's rail, so it is held there through the
        # holder's resistance; a weak pull would leave it to relax for longer than the window.
        conductance = 1.0 / HOLD_OHMS
    if state.kind == "off":
        edge.sources["HOLD"] = shaped(t1, input_edges.of(header), point.slew * header.slew_derate_from_library, tr,
                                      tend, edge.low, edge.high, ramp_fractions(header), holds=[tend - edge.final[2]])
        edge.rest = (f"rest_{edge.name}", 0.2 * t1, 0.9 * t1)
    else:
        edge.sources["HOLD"] = [0.0, point.vh, tend, point.vh]
    if _enabling(cell, state, edge.name):
        edge.sources[state.pin] = [0.0, 0.0, 0.1 * t1, 0.0, 0.12 * t1, vdd] + edge.sources[state.pin][2:]
        strong = PRELUDE_TIME_CONSTANTS * (point.load + PRELUDE_FARADS) / (0.63 * t1)
        edge.sources["PULLG"] = [0.0, 0.0, 0.3 * t1, 0.0, 0.31 * t1, strong, 0.94 * t1, strong,
                                 0.95 * t1, 0.0, tend, 0.0]
    else:
        edge.sources["PULLG"] = [0.0, conductance, tend, conductance]
    edge.sources["PULL"] = [0.0, level, tend, level]
    if not state.three_state:
        return
    if edge.name == "rise":
        edge.released = True
        if group != "reference":
            direction = "rise" if state.pull == "up" else "fall"
            offset = RELEASE_FRACTION * vdd * (1 if direction == "rise" else -1)
            edge.release = ("release_in_rise", direction, offset)
    elif group != "reference":
        after = "fall" if state.pull == "up" else "rise"
        edge.delay = ("delay_in_fall", "fall", after)
        edge.slew = ("slew_in_fall", after)
        # A light load floats after the prelude lets go, and at 0.5 V the slow enabling edge
        # couples it past the first slew threshold before the driver turns on. The driven edge is
        # the last crossing of each threshold, so the delay and slew take that one.
        edge.crossing = "LAST"


def applied(point, corner, header):
    """Requested values that the deck must echo back, with absolute tolerances."""
    derate = header.slew_derate_from_library
    measured_slew = point.slew * derate
    checks = {
        (point.id, "a_slew"): (measured_slew, 2e-3 * measured_slew),
        (point.id, "a_temp"): (corner.temp, 0.01),
        (point.id, "a_vdd"):  (corner.vdd, 1e-6),
        (point.id, "a_load"): (point.load, 1e-4 * point.load),
    }
    for side in point.sides:
        checks[(point.id, f"a_{side}")] = (point.levels[side][0], 1e-3 * corner.vdd)
    return checks


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

@dataclass
class Figures:
    rise_1:         float
    rise_2:         float
    fall_1:         float
    fall_2:         float
    rise:           float
    fall:           float
    rise_settled:   float
    fall_settled:   float
    energy_rise:    float
    energy_fall:    float
    window_rise:    float
    window_fall:    float
    delay_in_rise:  float = None
    delay_in_fall:  float = None
    slew_in_rise:   float = None
    slew_in_fall:   float = None
    release_in_rise: float = None


def figures(point, raw, corner, header, static=None):
    """Capacitances in F, energies in J, times in s, slews as Liberty values.

    static maps a when string to the output's operating point in that input
    state. Settling is judged against it, because at 0.5 V and -40 C a static
    high level can sit a few percent below the rail.
    """
    vdd = corner.vdd
    low = header.slew_lower_threshold_pct_rise / 100
    high = header.slew_upper_threshold_pct_rise / 100
    derate = header.slew_derate_from_library

    # Driver off at rest, at both rails. Each transient starts from its operating point, the
    # rise at 0 V and the fall at vdd, so the current before the edge is the current at rest;
    # after the edge an internal node still follows through a device near threshold.
    for edge in point.edges:
        if edge.rest:
            key = edge.rest[0]
            if abs(raw[key]) > OFF_CURRENT:
                raise DriverOnError(
                    f"{point.id}: driver-off assertion failed, the source current at rest with {point.pin} "
                    f"at {edge.low:g} V is {raw[key]:.3g} A, over {OFF_CURRENT:.0e} A, so {point.pin} is driven")

    # settling
    rails = point.rails
    if static is not None and not point.held:
        rails = tuple(static[static_key(logic.when(levels), point.pull if released else None)]
                      for levels, released in zip(point.after, point.let_go))
    for end, rail in zip(("rise", "fall"), rails):
        peak = max(abs(raw[f"i_{end}_max"]), abs(raw[f"i_{end}_min"]))
        current = abs(raw[f"end_{end}_i"])
        # A released output is judged by its current at rest and its edge windows alone: at 0.5 V
        # an internal node charges through a device below threshold for longer than any window,
        # so its current never falls to a share of its peak, and its settled value is not written.
        if point.kind != "off" and current > SETTLED_CURRENT * peak:
            raise MeasureError(f"{point.id}: pin current after the {end} edge is {current:.3g} A, "
                               f"over {SETTLED_CURRENT:.1%} of its peak {peak:.3g} A")
        # a released output drifts towards its pull for as long as the load holds charge
        if point.edge(end).released:
            continue
        if abs(raw[f"end_{end}_v"] - rail) > SETTLED_RAIL * vdd:
            raise MeasureError(f"{point.id}: output at {raw[f'end_{end}_v']:.4g} V after the {end} edge, "
                               f"not within {SETTLED_RAIL:.0%} of vdd of {rail:.4g} V")

    # The source current is positive into the source, so charge delivered to the pin is -q.
    rise_1 = -raw["q_rise_1"] / ((0.5 - low) * vdd)
    rise_2 = -raw["q_rise_2"] / ((high - 0.5) * vdd)
    fall_1 = raw["q_fall_1"] / ((high - 0.5) * vdd)
    fall_2 = raw["q_fall_2"] / ((0.5 - low) * vdd)
    result = Figures(
        rise_1=rise_1, rise_2=rise_2, fall_1=fall_1, fall_2=fall_2,
        rise=-(raw["q_rise_1"] + raw["q_rise_2"]) / ((high - low) * vdd),
        fall=(raw["q_fall_1"] + raw["q_fall_2"]) / ((high - low) * vdd),
        rise_settled=-raw["q_rise_settled"] / vdd,
        fall_settled=raw["q_fall_settled"] / vdd,
        energy_rise=-raw["q_supply_rise"] * vdd,
        energy_fall=-raw["q_supply_fall"] * vdd,
        window_rise=point.edge("rise").window,
        window_fall=point.edge("fall").window,
    )
    for edge in point.edges:
        if edge.delay:
            setattr(result, edge.delay[0], raw[edge.delay[0]])
            setattr(result, edge.slew[0], raw[edge.slew[0]] / derate)
        if edge.release:
            result.release_in_rise = raw[edge.release[0]]
    return result
