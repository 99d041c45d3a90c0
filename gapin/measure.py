# ---------------------------------------------------------------------------
# measure.py: testbench points and the figures they give
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field

from gapin import logic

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


class MeasureError(Exception):
    pass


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


def settle_time(fits, input_edge, output_edge, load):
    """Time from the end of the input ramp to a settled output, from the probe's fits: the
    delay after the input edge and the slew of the output edge it causes."""
    return SETTLE_WINDOW * max(fits[f"d_{input_edge}"](load) + fits[f"s_{output_edge}"](load), 0.0)


def transient(cell, state, fits, slew, load, group, ident, corner, header, stretch=0):
    """One point: a transient for the pin's rising edge and one for its falling edge,
    side inputs held. Each runs over its own window, sized by its own output edge.

    Each stretch doubles the settling windows, for a point that did not settle.
    """
    vdd = corner.vdd
    low = header.slew_lower_threshold_pct_rise / 100
    high = header.slew_upper_threshold_pct_rise / 100
    # the header works in the library's time unit of 1 ns
    tr = header.ramp_full_scale(slew * 1e9) * 1e-9
    if state.kind == "switching":
        after = dict(zip(("rise", "fall"), output_edges(state.sense)))
        waits = {edge: settle_time(fits, edge, after[edge], load) for edge in after}
    else:
        longest = max(settle_time(fit, first, second, load) for fit in fits
                      for first in ("rise", "fall") for second in ("rise", "fall"))
        waits = {"rise": longest, "fall": longest}

    levels = {name: (vdd * level, vdd * level) for name, level in state.levels.items()}
    levels[state.pin] = (0.0, vdd)
    rail_high = vdd * cell.output_level({**state.levels, state.pin: 1})
    rail_low = vdd * cell.output_level({**state.levels, state.pin: 0})
    held = state.kind == "held"
    point = Point(
        group=group, id=ident, state=state.name, pin=state.pin, kind=state.kind, sense=state.sense,
        slew=slew, load=load, tr=tr, levels=levels, sides=list(state.levels),
        rh=HOLD_OHMS if held else OPEN_OHMS, vh=rail_low if held else 0.0, v_low=low * vdd, v_high=high * vdd,
        v_in=header.input_threshold_pct_rise / 100 * vdd, v_out=header.output_threshold_pct_rise / 100 * vdd,
        rails=(rail_low, rail_low) if held else (rail_high, rail_low), held=held,
        after=tuple({name: {**state.levels, state.pin: level}[name] for name in cell.inputs}
                    for level in (1, 0)))

    for name, start, end in (("rise", 0.0, vdd), ("fall", vdd, 0.0)):
        window = tr + waits[name] * 2 ** stretch
        t1 = EDGE_START * window
        tend = t1 + window
        stop = tend + 0.01 * window
        # A stretched window keeps the step of the first, so that the edges stay resolved
        # while the tail grows.
        step = (1 + EDGE_START + 0.01) * (tr + waits[name]) / STEPS
        # pin charge, the edge's two parts in time order, then settled
        first, second = (low, high) if name == "rise" else (1 - high, 1 - low)
        edge = Edge(
            name=name, low=start, high=end, t1=t1, tend=tend, stop=stop, window=window, step=step,
            windows=[(f"q_{name}_1", t1 + first * tr, t1 + 0.5 * tr),
                     (f"q_{name}_2", t1 + 0.5 * tr, t1 + second * tr),
                     (f"q_{name}_settled", t1, tend)],
            peak=(f"i_{name}", t1, tend),
            # Current at the end of the window is averaged over the last tenth of the time after
            # the ramp, because the trapezoidal integrator leaves a ringing current on a driven
            # capacitive node, and a slow ramp can take most of the window.
            final=(f"end_{name}", tend, 0.1 * (window - tr)),
            supply=(f"q_supply_{name}", t1, tend))
        if state.kind == "switching" and group != "reference":
            edge.delay = (f"delay_in_{name}", name, output_edges(state.sense)[0 if name == "rise" else 1])
            edge.slew = (f"slew_in_{name}", edge.delay[2])
        for pin in cell.inputs:
            if pin == state.pin:
                # a time point where the end current's average starts
                edge.sources[pin] = ramp(t1, tr, tend, start, end, ramp_fractions(header),
                                         holds=[tend - edge.final[2]])
            else:
                level = levels[pin][0]
                edge.sources[pin] = [0.0, level, tend, level]
        point.edges.append(edge)
    return point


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

    # settling
    rails = point.rails
    if static is not None and not point.held:
        rails = tuple(static[logic.when(levels)] for levels in point.after)
    for end, rail in zip(("rise", "fall"), rails):
        peak = max(abs(raw[f"i_{end}_max"]), abs(raw[f"i_{end}_min"]))
        current = abs(raw[f"end_{end}_i"])
        if current > SETTLED_CURRENT * peak:
            raise MeasureError(f"{point.id}: pin current after the {end} edge is {current:.3g} A, "
                               f"over {SETTLED_CURRENT:.1%} of its peak {peak:.3g} A")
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
    if point.edge("rise").delay:
        result.delay_in_rise = raw["delay_in_rise"]
        result.delay_in_fall = raw["delay_in_fall"]
        result.slew_in_rise = raw["slew_in_rise"] / derate
        result.slew_in_fall = raw["slew_in_fall"] / derate
    return result
