# ---------------------------------------------------------------------------
# measure.py: testbench points and the figures they give
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field

from gapin import logic

OPEN_OHMS     = 1e15
HOLD_OHMS     = 1.0
SETTLE_WINDOW = 10.0
STRETCH_LIMIT = 3
SETTLED_CURRENT = 1e-3
SETTLED_RAIL    = 1e-2


class MeasureError(Exception):
    pass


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
    t1:      float
    t2:      float
    tend:    float
    stop:    float
    step:    float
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
    windows: list = field(default_factory=list)
    peaks:   list = field(default_factory=list)
    finals:  list = field(default_factory=list)
    supply:  list = field(default_factory=list)
    delays:  list = field(default_factory=list)
    slews:   list = field(default_factory=list)

    def expected_keys(self):
        keys = ["a_slew", "a_temp", "a_vdd", "a_load"] + [f"a_{side}" for side in self.sides]
        keys += [name for name, *_ in self.windows]
        keys += [f"{name}_{end}" for name, *_ in self.peaks for end in ("max", "min")]
        keys += [f"{name}_{end}" for name, *_ in self.finals for end in ("i", "v")]
        keys += [name for name, *_ in self.supply]
        keys += [name for name, *_ in self.delays]
        keys += [name for name, _ in self.slews]
        return keys


# ---------------------------------------------------------------------------
# Windows
# ---------------------------------------------------------------------------

def output_edges(sense):
    """Output edge after the input rises, and after it falls."""
    return ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")


def settle_time(fits, edge, load):
    """Time from the end of the input ramp to a settled output, from the probe's fits."""
    return SETTLE_WINDOW * max(fits[f"d_{edge}"](load) + fits[f"s_{edge}"](load), 0.0)


def transient(cell, state, fits, slew, load, group, ident, corner, header, stretch=0):
    """One point: the pin rises at t1 and falls at t2, side inputs held.

    Each stretch doubles the settling windows, for a point that did not settle.
    """
    vdd = corner.vdd
    low = header.slew_lower_threshold_pct_rise / 100
    high = header.slew_upper_threshold_pct_rise / 100
    # the header works in the library's time unit of 1 ns
    tr = header.ramp_full_scale(slew * 1e9) * 1e-9
    if state.kind == "switching":
        after_rise, after_fall = output_edges(state.sense)
        wait_rise = settle_time(fits, after_rise, load)
        wait_fall = settle_time(fits, after_fall, load)
    else:
        wait_rise = wait_fall = max(settle_time(fit, edge, load) for fit in fits for edge in ("rise", "fall"))
    window_rise = tr + wait_rise * 2 ** stretch
    window_fall = tr + wait_fall * 2 ** stretch
    t1 = 0.1 * window_rise
    t2 = t1 + window_rise
    tend = t2 + window_fall
    stop = tend + 0.01 * window_fall

    levels = {name: (vdd * level, vdd * level) for name, level in state.levels.items()}
    levels[state.pin] = (0.0, vdd)
    rail_high = vdd * cell.output_level({**state.levels, state.pin: 1})
    rail_low = vdd * cell.output_level({**state.levels, state.pin: 0})
    held = state.kind == "held"
    point = Point(
        group=group, id=ident, state=state.name, pin=state.pin, kind=state.kind, sense=state.sense,
        slew=slew, load=load, tr=tr, t1=t1, t2=t2, tend=tend, stop=stop, step=stop / 5000,
        levels=levels, sides=list(state.levels), rh=HOLD_OHMS if held else OPEN_OHMS,
        vh=rail_low if held else 0.0, v_low=low * vdd, v_high=high * vdd,
        v_in=header.input_threshold_pct_rise / 100 * vdd, v_out=header.output_threshold_pct_rise / 100 * vdd,
        rails=(rail_low, rail_low) if held else (rail_high, rail_low), held=held,
        after=tuple({name: {**state.levels, state.pin: level}[name] for name in cell.inputs}
                    for level in (1, 0)))

    # pin charge, edge parts in time order, then settled
    point.windows = [
        ("q_rise_1", t1 + low * tr,        t1 + 0.5 * tr),
        ("q_rise_2", t1 + 0.5 * tr,        t1 + high * tr),
        ("q_fall_1", t2 + (1 - high) * tr, t2 + 0.5 * tr),
        ("q_fall_2", t2 + 0.5 * tr,        t2 + (1 - low) * tr),
        ("q_rise_settled", t1, t2),
        ("q_fall_settled", t2, tend),
    ]
    point.peaks = [("i_rise", t1, t2), ("i_fall", t2, tend)]
    # Current at the end of each window is averaged over its last tenth, because the
    # trapezoidal integrator leaves a ringing current on a driven capacitive node.
    point.finals = [("end_rise", t2, 0.1 * window_rise), ("end_fall", tend, 0.1 * window_fall)]
    point.supply = [("q_supply_rise", t1, t2), ("q_supply_fall", t2, tend)]
    if state.kind == "switching" and group != "reference":
        after_rise, after_fall = output_edges(state.sense)
        point.delays = [("delay_in_rise", "rise", after_rise), ("delay_in_fall", "fall", after_fall)]
        point.slews = [("slew_in_rise", after_rise), ("slew_in_fall", after_fall)]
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
                               f"over 0.1 % of its peak {peak:.3g} A")
        if abs(raw[f"end_{end}_v"] - rail) > SETTLED_RAIL * vdd:
            raise MeasureError(f"{point.id}: output at {raw[f'end_{end}_v']:.4g} V after the {end} edge, "
                               f"not within 1 % of {rail:.4g} V")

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
        window_rise=point.t2 - point.t1,
        window_fall=point.tend - point.t2,
    )
    if point.delays:
        result.delay_in_rise = raw["delay_in_rise"]
        result.delay_in_fall = raw["delay_in_fall"]
        result.slew_in_rise = raw["slew_in_rise"] / derate
        result.slew_in_fall = raw["slew_in_fall"] / derate
    return result
