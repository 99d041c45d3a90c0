# ---------------------------------------------------------------------------
# constraintcheck.py: dfrtp_1 constraints proved by direct runs
# ---------------------------------------------------------------------------
import argparse
import math
import re
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from gapin import corners, edge, flop, kits, measure, netlists, pending, spice, table as grids

CELL          = "dfrtp_1"
MARGIN_SEC    = 2e-12
MARGIN_PCT    = 2.0
BOUND_SEC     = 2e-12             # between grid points, the specification's bound
BOUND_PCT     = 5.0
HOLDOUTS      = 2                 # points a table that no table was built from
DELAY_RATIO   = 1.10
SETTLED_SHARE = 0.10              # of vdd, Q's level at the end against its rail
TIME_UNIT     = 1e-9              # s in the written library's time unit
LOAD_UNIT     = 1e-12             # F in its capacitance unit
PS            = 1e12

# Timeline in stages, one stage being the written CLK to Q delay and Q
# transition at the point plus the full-scale time of the slowest input edge
RELEASE       = 1                 # RESET_B released, where the kind does not hold it
PREPARE_RISE  = 3                 # clock pulse that stores a 1, where Q starts high
PREPARE_FALL  = 6
PRELUDE       = 9                 # Q and D stand at their levels before the edges
RELAXED       = 5                 # offset of the relaxed run
NEAR          = 0.5               # of that offset, a second relaxed run
NEAR_AGREE    = 1e-3              # of the relaxed delay, between the two
SETTLE        = 6                 # after the last edge, to the end of the window
FORCE         = 0.5               # before the end, where a missing Q crossing is forced
END           = 0.01              # before the end, where Q's last level is read
STEPS         = 20000             # time steps in the window
JOBS          = 2                 # ngspice runs at a time
APPLIED_SHARE = 1e-7              # of the window, a measured offset against its request
OFFSET_SHARE  = 0.1               # of the margin, the same

REFERENCE_CORNER = kits.REFERENCE_CORNER


class ConstraintError(Exception):
    pass


class CellAbsent(ConstraintError):
    pass


# ---------------------------------------------------------------------------
# Kinds
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Kind:
    """One constraint table and the runs that prove it. The moved edge sits the value before
    the anchor edge (before) or after it, so that a larger value is always the safe side."""
    name:        str
    timing:      str              # timing_type
    pin:         str              # pin group that holds the table
    related:     str              # related_pin
    table:       str
    moved:       str              # pin whose edge the value places
    moved_rises: bool
    anchor:      str              # pin of the fixed edge
    anchor_rises: bool
    before:      bool
    clock:       int              # levels at the start of the measured part
    data:        int
    reset_held:  bool             # RESET_B stays low until the moved edge
    prepare:     bool             # a clock pulse stores a 1 first
    q_start:     int
    q_end:       int
    switches:    bool             # Q switches on the clock edge, its delay judged
    other:       str = None       # timing_type whose value is planted in place of this one's
    hold_clock:  bool = False     # the clock stays high after the pulse that stores a 1

    @property
    def grid(self):
        return "3x3" if self.timing != "min_pulse_width" else "1x3"


KINDS = (
    #    name            timing             pin        related    table              moved     rises  anchor     rises  before clk d  held   prep   q0 q1 switches other
    Kind("setup_rise",   "setup_rising",    "D",       "CLK",     "rise_constraint", "D",       True,  "CLK",     True,  True,  0, 0, False, False, 0, 1, True,  "hold_rising"),
    Kind("setup_fall",   "setup_rising",    "D",       "CLK",     "fall_constraint", "D",       False, "CLK",     True,  True,  0, 1, False, True,  1, 0, True,  "hold_rising"),
    Kind("hold_rise",    "hold_rising",     "D",       "CLK",     "rise_constraint", "D",       True,  "CLK",     True,  False, 0, 0, False, True,  1, 0, True,  "setup_rising"),
    Kind("hold_fall",    "hold_rising",     "D",       "CLK",     "fall_constraint", "D",       False, "CLK",     True,  False, 0, 1, False, False, 0, 1, True,  "setup_rising"),
    Kind("recovery",     "recovery_rising", "RESET_B", "CLK",     "rise_constraint", "RESET_B", True,  "CLK",     True,  True,  0, 1, True,  False, 0, 1, True,  "removal_rising"),
    Kind("removal",      "removal_rising",  "RESET_B", "CLK",     "rise_constraint", "RESET_B", True,  "CLK",     True,  False, 0, 1, True,  False, 0, 0, False, "recovery_rising"),
    Kind("clock_high",   "min_pulse_width", "CLK",     "CLK",     "rise_constraint", "CLK",     False, "CLK",     True,  False, 0, 1, False, False, 0, 1, True),
    Kind("clock_low",    "min_pulse_width", "CLK",     "CLK",     "fall_constraint", "CLK",     False, "CLK",     True,  True,  1, 1, False, False, 0, 1, True),
    Kind("reset_low",    "min_pulse_width", "RESET_B", "RESET_B", "fall_constraint", "RESET_B", True,  "RESET_B", False, False, 0, 1, False, True,  1, 0, False),
    Kind("reset_high",   "min_pulse_width", "RESET_B", "RESET_B", "fall_constraint", "RESET_B", True,  "RESET_B", False, False, 0, 1, False, True,  1, 0, False,
         hold_clock=True),
)


KIND_NAMED = {kind.name: kind for kind in KINDS}


@dataclass(frozen=True)
class Listed:
    """A point between grid points, kept as a case of its own."""
    kit:         str
    corner:      str
    kind:        str
    related:     float            # ns
    constrained: float            # ns


# Cases of their own, the points where the 3 by 3 tables of commit b7ecc32
# missed the bound, setup and removal on the unsafe side
LISTED = (
    #      kit     corner          kind          CLK    constrained pin
    Listed("hd",   "tt_025C_1v80", "setup_rise", 0.1,   0.3),
    Listed("hdll", "tt_025C_1v80", "setup_rise", 0.1,   0.3),
    Listed("hd",   "tt_025C_1v80", "removal",    0.307, 0.522),
    Listed("hdll", "tt_025C_1v80", "removal",    0.307, 0.522),
    Listed("hd",   "tt_025C_1v80", "recovery",   0.307, 0.522),
    Listed("hdll", "tt_025C_1v80", "hold_rise",  0.1,   0.3),
)


NODES = {"CLK": "nclk", "D": "nd", "RESET_B": "nreset", "Q": "nq", "VPWR": "vpwr", "VPB": "vpwr",
         "VGND": "vgnd", "VNB": "vgnd"}


def flop_ports(netlist, full_name):
    """Testbench nodes of the flip-flop's subcircuit ports, in their order."""
    ports = []
    for port in netlists.subckt_ports(netlist, full_name):
        if port not in NODES:
            raise ConstraintError(f"{full_name}: port {port} has no connection")
        ports.append(NODES[port])
    return ports


def margin(value):
    """At least twice the search's stopping bracket, so that a correct value passes above and fails below."""
    return max(MARGIN_SEC, MARGIN_PCT / 100 * abs(value))


def bounds(written):
    """The least and greatest direct value that the written value meets within 5 % of the direct value
    or 2 ps, whichever is larger."""
    share = BOUND_PCT / 100
    low, high = sorted((written / (1 + share), written / (1 - share)))
    return min(written - BOUND_SEC, low), max(written + BOUND_SEC, high)


def between_points(kit_name, corner_name, kind, table):
    """Listed cases of the kind's table, then hold-out points drawn on its grid, the first in the last
    interval of both axes; each as (where, point in ns)."""
    found = []
    for case in LISTED:
        named = KIND_NAMED[case.kind]
        if (case.kit, case.corner) == (kit_name, corner_name) and (named.timing, named.pin, named.table) == (
                kind.timing, kind.pin, kind.table):
            found.append(("listed", (case.related,) if table.index_2 is None else (case.related, case.constrained)))
    if len(table.index_1) < 2:
        raise ConstraintError(f"{kind.timing} {kind.table} has one index point and no point between")
    drawn = grids.holdout_points(table.index_1, table.index_2, HOLDOUTS)
    for number, (first, second) in enumerate(drawn, 1):
        found.append((f"hold-out {number}", (first,) if second is None else (first, second)))
    return found


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Table:
    index_1: tuple                # ns
    index_2: tuple                # ns or pF, None for a 1 by N table
    values:  tuple                # rows over index_1, ns

    def __post_init__(self):
        for name, index in (("index_1", self.index_1), ("index_2", self.index_2)):
            if index is None:
                continue
            if not index or any(not math.isfinite(value) for value in index):
                raise ConstraintError(f"{name} is empty or not finite")
            if any(b <= a for a, b in zip(index, index[1:])):
                raise ConstraintError(f"{name} does not rise")
        columns = len(self.index_2) if self.index_2 is not None else len(self.index_1)
        rows = len(self.index_1) if self.index_2 is not None else 1
        if len(self.values) != rows or any(len(row) != columns for row in self.values):
            raise ConstraintError(f"values are not {rows} by {columns}")
        if any(not math.isfinite(value) for row in self.values for value in row):
            raise ConstraintError("values are not finite")


def _bracket(index, value, clamp):
    """Interval of an index that holds value, and the share of the way through it."""
    if len(index) == 1:
        if not clamp and not math.isclose(value, index[0], rel_tol=1e-9, abs_tol=1e-15):
            raise ConstraintError(f"{value:.6g} is not the single index point {index[0]:.6g}")
        return 0, 0, 0.0
    low, high = index[0], index[-1]
    slack = 1e-9 * (high - low)
    if value < low - slack or value > high + slack:
        if not clamp:
            raise ConstraintError(f"{value:.6g} lies outside the index {low:.6g} to {high:.6g}")
    value = min(max(value, low), high)
    for k in range(len(index) - 1):
        if value <= index[k + 1] or k == len(index) - 2:
            return k, k + 1, (value - index[k]) / (index[k + 1] - index[k])


def interpolate(table, first, second=None, clamp=False):
    """A table's value at a point within its index range, linear in each axis between the index
    points that bracket it. clamp moves a point outside the range onto its edge."""
    i, i_next, u = _bracket(table.index_1, first, clamp)
    if table.index_2 is None:
        row = table.values[0]
        return row[i] + u * (row[i_next] - row[i])
    if second is None:
        raise ConstraintError("a two-axis table needs a point in both axes")
    j, j_next, v = _bracket(table.index_2, second, clamp)
    low = table.values[i][j] + v * (table.values[i][j_next] - table.values[i][j])
    high = table.values[i_next][j] + v * (table.values[i_next][j_next] - table.values[i_next][j])
    return low + u * (high - low)


# ---------------------------------------------------------------------------
# Liberty reading
# ---------------------------------------------------------------------------

def _label(group):
    return ", ".join(str(getattr(arg, "value", arg)).strip('"') for arg in group.args)


def _text(group, key):
    found = group.get_attributes(key)
    if len(found) != 1:
        raise ConstraintError(f"{group.group_name} ({_label(group)}) has {len(found)} {key} attributes")
    return str(getattr(found[0], "value", found[0])).strip().strip('"')


def _numbers(group, key):
    try:
        return tuple(float(value) for value in group.get_array(key).ravel())
    except Exception as error:
        raise ConstraintError(f"{key} of {group.group_name} is not a list of numbers: {error}") from None


def _table(group):
    index_1 = _numbers(group, "index_1")
    index_2 = _numbers(group, "index_2") if group.get_attributes("index_2") else None
    try:
        rows = [tuple(float(value) for value in row) for row in group.get_array("values")]
    except Exception as error:
        raise ConstraintError(f"values of {group.group_name} are not a table of numbers: {error}") from None
    try:
        return Table(index_1, index_2, tuple(rows))
    except ConstraintError as error:
        raise ConstraintError(f"{group.group_name}: {error}") from None


def timing_tables(cell):
    """Every table of a parsed cell group, keyed by pin, timing_type, related_pin and table. A key
    that two timing groups share, as the kit's arcs under different when conditions do, maps to
    None, and a lookup of it fails."""
    found = {}
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = _text(timing, "timing_type") if timing.get_attributes("timing_type") else "combinational"
            related = _text(timing, "related_pin")
            for group in timing.groups:
                key = (_label(pin), kind, related, group.group_name)
                found[key] = None if key in found else _table(group)
    return found


def lookup(tables, key):
    if key not in tables:
        raise ConstraintError(f"no {key[1]} {key[3]} in pin {key[0]} against {key[2]}")
    if tables[key] is None:
        raise ConstraintError(f"pin {key[0]} has more than one {key[1]} {key[3]} against {key[2]}")
    return tables[key]


def cell_name(kit_name):
    if kit_name not in kits.LAYOUT:
        raise ConstraintError(f"unknown kit {kit_name!r}")
    return f"{kits.LAYOUT[kit_name]['library']}__{CELL}"


def written_cell(path, kit_name):
    """The parsed dfrtp_1 group of a written Liberty, after its time and capacitance units."""
    path = Path(path)
    if not path.is_file():
        raise ConstraintError(f"no written library at {path}")
    full = cell_name(kit_name)
    try:
        text = path.read_text()
        header = parse_liberty(kits._header_text(path))
    except Exception as error:
        raise ConstraintError(f"cannot read the header of {path}: {error}") from None
    time_unit = _text(header, "time_unit")
    load_unit = header.get_attributes("capacitive_load_unit")
    if time_unit != "1ns":
        raise ConstraintError(f"{path} has time_unit {time_unit!r}, not 1ns")
    if len(load_unit) != 1 or float(load_unit[0][0]) != 1.0 or str(load_unit[0][1]).strip('"').lower() != "pf":
        raise ConstraintError(f"{path} has capacitive_load_unit {load_unit!r}, not 1 pf")
    if not re.search(r'cell\s*\(\s*"?' + re.escape(full) + r'"?\s*\)', text):
        raise CellAbsent(f"{full} is not in {path}")
    try:
        return parse_liberty(kits._cell_text(text, full))
    except Exception as error:
        raise ConstraintError(f"cannot parse {full} in {path}: {error}") from None


def kit_cell(kit_name):
    """The kit's own dfrtp_1 group at the reference corner, for the report alone."""
    try:
        return kits._cell_group(kits.kit(kit_name), CELL, REFERENCE_CORNER)
    except kits.KitError as error:
        raise ConstraintError(f"kit {kit_name}: {error}") from None


def constraint_table(tables, kind, timing=None):
    key = (kind.pin, timing or kind.timing, kind.related, kind.table)
    table = lookup(tables, key)
    if (table.index_2 is None) != (kind.grid == "1x3"):
        raise ConstraintError(f"{key[1]} {kind.table} in pin {kind.pin} is not a {kind.grid} table")
    return table


def clock_to_q(tables, slew):
    """Written CLK to Q delay and Q transition at the point, the larger edge, in s."""
    found = []
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        table = lookup(tables, ("Q", "rising_edge", "CLK", name))
        found.append(interpolate(table, slew, flop.CONSTRAINT_LOAD / LOAD_UNIT, clamp=True) * TIME_UNIT)
    if not all(value > 0 for value in found[:2]):
        raise ConstraintError(f"the written CLK to Q delay is not positive: {found[:2]}")
    return max(found[:2]), max(found[2:])


# ---------------------------------------------------------------------------
# Pending rows
# ---------------------------------------------------------------------------

def group_row(kit_name, corner_name, kind, rows):
    """The pending row of a constraint group that the build left out of the written library."""
    key = f"gapin:constraint:{cell_name(kit_name)}/{corner_name}/{kind.timing}/{kind.pin}"
    return key if key in {found for found, _ in rows} else None


def written_table(tables, kind, kit_name, corner_name, rows):
    """The kind's written table, or None where its group is absent and a pending row names it."""
    try:
        return constraint_table(tables, kind)
    except ConstraintError:
        if not any(key[:2] == (kind.pin, kind.timing) for key in tables) and group_row(
                kit_name, corner_name, kind, rows):
            return None
        raise


def pending_row(kit_name, corner_name, rows):
    """The pending row that names dfrtp_1 of this kit at this corner, or the cell at large."""
    needle = f"{cell_name(kit_name)}/{corner_name}"
    for key, _ in rows:
        if needle in key or key == f"gapin:cells:{CELL}":
            return key
    return None


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------

@dataclass
class Setting:
    """The edges and timeline shared by every run of one kind."""
    header:   object
    vdd:      float
    slews:    dict                # pin -> s
    stage:    float               # s
    span:     float               # s, each side of the anchor
    anchor:   float               # s, 50 % crossing of the anchor edge
    stop:     float               # s
    prelude:  float               # s, full-scale time of the prelude's straight ramps

    def start(self, pin, when):
        """Start of a pin's edge whose 50 % crossing is at when."""
        shape = edge.of(self.header)
        slew = self.slews[pin]
        measured = slew * self.header.slew_derate_from_library
        return when - measure.crossing_times(shape, measured, edge.full_scale(self.header, slew))(0.5)


def waveform(setting, pin, level, crossings):
    """PWL pairs of a pin that starts at level and makes an edge at each (50 % crossing, marked) in turn.
    A marked edge is drawn at the pin's slew, any other as the prelude's straight ramp. Edges that
    overlap add, as a pulse narrower than its edges does, and stop short of the rail."""
    header, vdd = setting.header, setting.vdd
    slew = setting.slews[pin]
    shape = edge.of(header)
    measured = slew * header.slew_derate_from_library
    full = edge.full_scale(header, slew)
    edges, times, after = [], {0.0}, level
    for when, marked in crossings:
        start = setting.start(pin, when) if marked else when - 0.5 * setting.prelude
        if start <= 0.0:
            raise ConstraintError(f"{pin}: the edge at {shown(when)} starts before the window")
        sign = 1 if after == 0 else -1
        if marked:
            drawn = measure.shaped(start, shape, measured, full, setting.stop, 0.0, sign * vdd,
                                   measure.ramp_fractions(header))
        else:
            drawn = measure.ramp(start, setting.prelude, setting.stop, 0.0, sign * vdd, ())
        edges.append((drawn[0::2], drawn[1::2]))
        times.update(drawn[0::2][:-1])
        after = 1 - after
    if max(times) >= setting.stop:
        raise ConstraintError(f"{pin}: an edge ends past the window")
    times = sorted(times)
    volts = level * vdd + sum(np.interp(times, edge_times, edge_volts) for edge_times, edge_volts in edges)
    pairs = list(zip(times, np.atleast_1d(volts).tolist()))
    # The last corner lies past the stop time, because one that rounds to a hair after it is a
    # breakpoint that ngspice cannot step onto.
    pairs.append((2 * setting.stop, after * vdd))
    return [float(value) for pair in pairs for value in pair]


def stimulus(kind, setting, value):
    """Sources of one run at an offset value, and the two marked edges: first and second in the
    order of the table's definition, value = t50(second) - t50(first)."""
    stage = setting.stage
    anchor = setting.anchor
    if kind.moved == kind.anchor and not value > 0:
        raise ConstraintError(f"{kind.name}: a pulse of {shown(value)} cannot be drawn")
    # Overlapping edges add, so a pulse narrower than half an edge's full-scale time never reaches
    # the delay threshold and has no width to measure.
    if kind.moved == kind.anchor and value < 0.5 * edge.full_scale(setting.header, setting.slews[kind.moved]):
        raise ConstraintError(f"{kind.name}: a pulse of {shown(value)} does not reach the delay threshold")
    moved = anchor - value if kind.before else anchor + value

    # Prelude edges
    clock, data = [], []
    reset = [] if kind.reset_held else [(RELEASE * stage, False)]
    data_start = 1 if kind.prepare else kind.data
    if kind.prepare:
        clock += [(PREPARE_RISE * stage, False)] + ([] if kind.hold_clock else [(PREPARE_FALL * stage, False)])
    if data_start != kind.data:
        data.append((PRELUDE * stage, False))

    # Marked edges
    edges = {"CLK": clock, "D": data, "RESET_B": reset}
    edges[kind.anchor].append((anchor, True))
    edges[kind.moved].append((moved, True))
    for pin in edges:
        edges[pin].sort()
    sources = {"CLK": waveform(setting, "CLK", kind.clock, edges["CLK"]),
               "D": waveform(setting, "D", data_start, edges["D"]),
               "RESET_B": waveform(setting, "RESET_B", 0, edges["RESET_B"])}
    node = {"CLK": "nclk", "D": "nd", "RESET_B": "nreset"}
    marked = {"anchor": (kind.anchor, kind.anchor_rises, anchor), "moved": (kind.moved, kind.moved_rises, moved)}
    order = ("moved", "anchor") if kind.before else ("anchor", "moved")
    found = []
    for key, role in zip(("first", "second"), order):
        pin, rises, when = marked[role]
        found.append({"key": key, "node": node[pin], "direction": "rise" if rises else "fall",
                      "after": setting.start(pin, when) - 0.25 * stage, "role": role})
    anchor_key = next(item["key"] for item in found if item["role"] == "anchor")
    return sources, found, anchor_key


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

@dataclass
class Plan:
    kit:      str
    corner:   str
    kind:     Kind
    slews:    dict                # related and constrained, s
    written:  float               # s
    values:   dict                # run id -> offset, s
    planted:  list                # (name, value) in s
    vdd:      float
    deck:     object = None
    force:    float = None        # s after the anchor, where a missing Q crossing is forced
    where:    str = "first grid point"
    bound:    tuple = None        # least and greatest direct value met, between grid points
    runs:     list = field(default_factory=list)
    between:  list = field(default_factory=list)     # (run id prefix, Plan) of each point between
    error:    str = None          # why a point between could not be drawn


def run_values(written, planted, relaxed):
    """Offsets of every run of a kind: the relaxed one, then each tested value each side."""
    values = {"relaxed": relaxed, "relaxed_near": NEAR * relaxed, "written_plus": written + margin(written),
              "written_minus": written - margin(written)}
    for name, value in planted:
        values[f"{name}_plus"] = value + margin(value)
        values[f"{name}_minus"] = value - margin(value)
    return values


def bound_values(written, relaxed):
    """Offsets of a point between grid points: the relaxed runs, then the bounds each side."""
    low, high = bounds(written)
    return {"relaxed": relaxed, "relaxed_near": NEAR * relaxed, "written_plus": high, "written_minus": low}


def planted_values(kind, written, tables, point, left_out=()):
    """Twice and half the value, and the other kind's value unless its group is left out and listed."""
    planted = [("twice", 2 * written), ("half", 0.5 * written)]
    if kind.other and kind.other not in left_out:
        other = interpolate(constraint_table(tables, kind, kind.other), *point) * TIME_UNIT
        planted.append(("other", other))
    return planted


def trial(kit_name, corner_name, kind, tables, header, corner, point, where, left_out=()):
    """The runs of one point and their timeline. The first grid point runs the written value each side of
    the margin with the planted values, a point between grid points the bounds each side."""
    table = constraint_table(tables, kind)
    related, constrained = point[0], point[-1]
    written = interpolate(table, *point) * TIME_UNIT
    slews = {pin: related * TIME_UNIT for pin in ("CLK", "D", "RESET_B")}
    if kind.grid == "3x3":
        slews[kind.moved] = constrained * TIME_UNIT

    # Timeline
    delay, transition = clock_to_q(tables, related)
    full = max(edge.full_scale(header, slew) for slew in slews.values())
    stage = delay + transition + full
    relaxed = RELAXED * stage
    first = where == "first grid point"
    planted = planted_values(kind, written, tables, point, left_out) if first else []
    values = run_values(written, planted, relaxed) if first else bound_values(written, relaxed)
    span = max(relaxed, max(abs(value) for value in values.values())) + stage
    anchor = PRELUDE * stage + span
    # The prelude's edges are drawn as the build draws its own, straight ramps at the table's first slew,
    # the corner's slew floor. A node of the master's pull-up floats once the clear is released and keeps
    # the charge that the release coupled in, so the hold at a slow clock depends on how the clear was
    # released (method description, section 8.2).
    prelude = header.ramp_full_scale(table.index_1[0]) * TIME_UNIT
    setting = Setting(header, corner.vdd, slews, stage, span, anchor, anchor + span + SETTLE * stage, prelude)
    # Half a step is left over at the stop time. With a whole number of steps, ngspice aborted
    # runs on a last step of 1e-24 s ("timestep too small").
    step = setting.stop / (STEPS + 0.5)

    # Runs
    # A pulse narrower than its edges' full-scale time never reaches a slew threshold, so its runs
    # measure no slew. The relaxed runs of the same point, wide pulses of the same edges, measure it.
    runs = []
    pulse = kind.moved == kind.anchor
    pulse_full = edge.full_scale(header, slews[kind.moved]) if pulse else 0.0
    for ident, value in values.items():
        sources, marked, anchor_key = stimulus(kind, setting, value)
        runs.append(dict(id=ident, label=f"{where}, offset {shown(value)}", sources=sources, edges=marked,
                         anchor=anchor_key, before=PRELUDE * stage,
                         q_direction="rise" if kind.q_start == 0 else "fall",
                         q_after=min(item["after"] for item in marked), step=step, stop=setting.stop,
                         settled=setting.stop - END * stage, force=setting.stop - FORCE * stage,
                         overlapped=pulse and value < pulse_full))
    return Plan(kit_name, corner_name, kind, {"related": related * TIME_UNIT, "constrained": constrained * TIME_UNIT},
                written, values, planted, corner.vdd, force=setting.stop - FORCE * stage - anchor, where=where,
                bound=None if first else bounds(written), runs=runs)


def plan(kit_name, corner_name, kind, tables, header, netlist, kit, corner, points=(), left_out=()):
    """The deck of one kind: its first grid point, and each (where, point) between grid points."""
    table = constraint_table(tables, kind)
    first = (table.index_1[0],) if table.index_2 is None else (table.index_1[0], table.index_2[0])
    found = trial(kit_name, corner_name, kind, tables, header, corner, first, "first grid point", left_out)
    for number, (where, point) in enumerate(points):
        try:
            item = trial(kit_name, corner_name, kind, tables, header, corner, point, where)
        except ConstraintError as error:
            slews = {"related": point[0] * TIME_UNIT, "constrained": point[-1] * TIME_UNIT}
            item = Plan(kit_name, corner_name, kind, slews, math.nan, {}, [], corner.vdd, where=where, error=str(error))
        found.between.append((f"b{number}_", item))
    runs = list(found.runs)
    for prefix, item in found.between:
        runs += [dict(run, id=prefix + run["id"]) for run in item.runs]

    # Deck
    low = header.slew_lower_threshold_pct_rise / 100 * corner.vdd
    high = header.slew_upper_threshold_pct_rise / 100 * corner.vdd
    middle = header.input_threshold_pct_rise / 100 * corner.vdd
    if header.output_threshold_pct_rise != header.input_threshold_pct_rise:
        raise ConstraintError("the input and output thresholds differ; Q's crossing would be taken at the wrong level")
    full_name = kit.cell_name(CELL)
    ports = flop_ports(netlist, full_name)
    title = f"gapin constraint_check cell={full_name} kit={kit_name} corner={corner_name} kind={kind.name}"
    text = spice.render("decks/constraint_check.sp.j2", title=title, models=kit.models, netlists=[netlist],
                        temp=corner.temp, vdd=corner.vdd, cell=full_name, ports=ports, load=flop.CONSTRAINT_LOAD,
                        runs=runs, lower=low, upper=high, middle=middle)
    keys = ["a_temp", "a_vdd", "a_offset", "q_before", "q_end", "q_high", "q_low", "delay"]
    slew_keys = ["a_slew_first", "a_slew_second"]
    applied = {}
    derate = header.slew_derate_from_library
    for prefix, item in [("", found)] + found.between:
        slews = {"anchor": item.slews["related"] if kind.anchor == kind.related else item.slews["constrained"],
                 "moved": item.slews["constrained"] if kind.grid == "3x3" else item.slews["related"]}
        for run in item.runs:
            ident, value = prefix + run["id"], item.values[run["id"]]
            applied[(ident, "a_temp")] = (corner.temp, 0.01)
            applied[(ident, "a_vdd")] = (corner.vdd, 1e-6)
            # ngspice places its time points near the corners of a long window, not on them, which
            # moved a measured crossing by up to 0.6 ns in the hdll windows at 0.5 V. An offset within a
            # tenth of the margin leaves both verdicts on their side of the value.
            applied[(ident, "a_offset")] = (value, max(OFFSET_SHARE * margin(value), APPLIED_SHARE * run["stop"]))
            for marked in [] if run["overlapped"] else run["edges"]:
                measured = slews[marked["role"]] * derate
                applied[(ident, f"a_slew_{marked['key']}")] = (measured, 2e-3 * measured)
    expect = {run["id"]: keys + ([] if run["overlapped"] else slew_keys) for run in runs}
    found.deck = spice.Deck(title=f"constraint_check {kit_name} {corner_name} {kind.name}", text=text,
                            includes=[kit.models, netlist], expect=expect, applied=applied, spinit=kit.spinit)
    return found


# ---------------------------------------------------------------------------
# Verdicts
# ---------------------------------------------------------------------------

@dataclass
class Outcome:
    value:   float                # s
    delay:   float                # s
    q_end:   float                # V
    passed:  bool
    reason:  str
    q_peak:  float = None         # V, the furthest Q gets from its level before the edges


def judge_run(kind, values, vdd, relaxed_delay=None, force_delay=None):
    """Pass or fail of one run by the kind's criterion. relaxed_delay None judges the relaxed run
    itself, which must switch and settle."""
    rail = kind.q_end * vdd
    start = kind.q_start * vdd
    if abs(values["q_before"] - start) > SETTLED_SHARE * vdd:
        raise ConstraintError(f"{kind.name}: Q stands at {values['q_before']:.4g} V before the edges, not at "
                              f"{start:.4g} V, so the run does not start from its state")
    delay = values["delay"]
    reasons = []
    if abs(values["q_end"] - rail) > SETTLED_SHARE * vdd:
        reasons.append(f"Q ends at {values['q_end']:.3g} V")
    if kind.switches or kind.q_end != kind.q_start:
        if force_delay is not None and delay >= force_delay:
            reasons.append("Q never crosses 50 %")
        if kind.switches and relaxed_delay is not None and delay > DELAY_RATIO * relaxed_delay:
            reasons.append(f"delay {delay / relaxed_delay:.3f} of relaxed")
    else:
        crossed = values["q_high"] >= 0.5 * vdd if kind.q_end == 0 else values["q_low"] <= 0.5 * vdd
        if crossed:
            reasons.append("Q crosses 50 %")
    peak = values["q_high"] if kind.q_start == 0 else values["q_low"]
    return Outcome(values["a_offset"], delay, values["q_end"], not reasons, ", ".join(reasons), peak)


def verdict(plus, minus):
    """A value stands when the run above it passes and the run below it fails."""
    return plus.passed and not minus.passed


def group_verdicts(results):
    """Each result's verdict, where kinds that write one table from several states stand together:
    the written value stands when every state passes above it and at least one fails below it,
    and a planted value is caught when that does not hold for it."""
    groups = {}
    for result in results:
        groups.setdefault((result.kit, result.corner, result.kind.timing, result.kind.pin, result.kind.table,
                           result.where, tuple(sorted(result.slews.items()))), []).append(result)
    verdicts = {}
    for members in groups.values():
        if len(members) == 1 or any(member.error is not None or member.pending is not None for member in members):
            for member in members:
                verdicts[id(member)] = member.passed
            continue

        def stands(name):
            return (all(member.outcomes[f"{name}_plus"].passed for member in members)
                    and any(not member.outcomes[f"{name}_minus"].passed for member in members))
        caught = all(not stands(name) for name, *_ in members[0].planted)
        holds = all(member.relaxed_holds for member in members)
        for member in members:
            verdicts[id(member)] = stands("written") and caught and holds
    return verdicts


def distinguishable(written, planted):
    """Whether a planted value lies clear of the written one by both margins, so that a correct
    written value rules it out."""
    return abs(planted - written) > margin(written) + margin(planted)


@dataclass
class Result:
    kit:      str
    corner:   str
    kind:     Kind
    slews:    dict
    written:  float
    relaxed:  Outcome = None
    outcomes: dict = field(default_factory=dict)
    planted:  list = field(default_factory=list)     # (name, value, caught, distinguishable)
    error:    str = None
    pending:  str = None
    near:     Outcome = None      # the relaxed run at half its offset
    where:    str = "first grid point"
    bound:    tuple = None        # least and greatest direct value met, between grid points

    @property
    def stands(self):
        return verdict(self.outcomes["written_plus"], self.outcomes["written_minus"])

    @property
    def drift(self):
        """Change of the relaxed delay from half its offset to its offset, as a share of it."""
        if not (self.kind.switches and self.near is not None):
            return 0.0
        return (self.near.delay - self.relaxed.delay) / self.relaxed.delay

    @property
    def relaxed_holds(self):
        return abs(self.drift) <= NEAR_AGREE

    @property
    def passed(self):
        if self.error is None and self.pending is not None:
            return True
        return (self.error is None and self.relaxed_holds and self.stands
                and all(caught for _, _, caught, _ in self.planted))

    def line(self):
        if self.error is None and self.pending is not None:
            if ":constraint:" in self.pending:
                return (f"not run  {self.kit} {self.corner} {self.kind.name}: {self.kind.timing} on {self.kind.pin} "
                        f"is not in the written library, pending row {self.pending}")
            return f"not run  {self.kit} {self.corner}: {CELL} is not in the written library, pending row {self.pending}"
        label = f"{self.kit:4} {self.corner:12} {self.kind.name:10}"
        if self.where != "first grid point":
            label += f" {self.where}"
        if self.error is not None:
            return f"FAIL  {label}: cannot run: {self.error}"
        kind = self.kind
        slews = self.slews_shown()

        def run(name):
            outcome = self.outcomes[name]
            said = "pass" if outcome.passed else f"fail ({outcome.reason})"
            if kind.switches or kind.q_end != kind.q_start:
                return f"{said}, delay {shown(outcome.delay)}"
            return f"{said}, Q peak {outcome.q_peak:.3g} V"
        planted = []
        for name, value, caught, clear in self.planted:
            runs = "".join(f" {sign}{'pass' if self.outcomes[f'{name}_{side}'].passed else 'fail'}"
                           for sign, side in (("+", "plus"), ("-", "minus")))
            said = "caught" if caught else "MISSED"
            if not clear:
                said += (", indistinguishable within the margins, a miss of the check's power" if not caught
                         else ", although within the margins")
            planted.append(f"{name} {shown(value)} ({runs.strip()}) {said}")
        relaxed = (f"relaxed delay {shown(self.relaxed.delay)}" if kind.switches or kind.q_end != kind.q_start
                   else f"relaxed Q peak {self.relaxed.q_peak:.3g} V")
        if kind.switches:
            relaxed += (f" ({shown(self.near.delay)} at half its offset, {self.drift * 100:+.2f} %"
                        + ("" if self.relaxed_holds else f", over {NEAR_AGREE * 100:g} %: NOT RELAXED") + ")")
        head = (f"{'PASS' if self.passed else 'FAIL'}  {label}: {kind.timing} {kind.table} on {kind.pin} against "
                f"{kind.related}, slews {slews}; written {shown(self.written)}")
        if self.bound is not None:
            return (f"{head}, met by a direct value from {shown(self.bound[0])} to {shown(self.bound[1])}; "
                    f"at {shown(self.bound[1])} {run('written_plus')}; at {shown(self.bound[0])} "
                    f"{run('written_minus')}; {relaxed}")
        return (f"{head}, margin {shown(margin(self.written))}; +margin {run('written_plus')}; -margin "
                f"{run('written_minus')}; {relaxed}; planted " + "; ".join(planted))

    def slews_shown(self):
        slews = f"{self.kind.related} {shown(self.slews['related'])}"
        if self.kind.grid == "3x3":
            slews += f", {self.kind.moved} {shown(self.slews['constrained'])}"
        return slews


def shown(seconds):
    """A time in ps, or in ns where it is 10 ns or longer."""
    if abs(seconds) >= 10e-9:
        return f"{seconds * 1e9:.5g} ns"
    return f"{seconds * PS:.5g} ps"


def judge(planned, values, force_delay):
    """Result of one kind from the values of its deck."""
    kind = planned.kind
    result = Result(planned.kit, planned.corner, kind, planned.slews, planned.written, where=planned.where,
                    bound=planned.bound)
    result.relaxed = judge_run(kind, values["relaxed"], planned.vdd, None, force_delay)
    near = judge_run(kind, values["relaxed_near"], planned.vdd, None, force_delay)
    for name, outcome in (("relaxed", result.relaxed), ("nearer relaxed", near)):
        if not outcome.passed:
            raise ConstraintError(f"{kind.name}: the {name} run fails ({outcome.reason})")
    result.near = near
    for ident in planned.values:
        if ident.startswith("relaxed"):
            continue
        result.outcomes[ident] = judge_run(kind, values[ident], planned.vdd, result.relaxed.delay, force_delay)
    for name, value in planned.planted:
        caught = not verdict(result.outcomes[f"{name}_plus"], result.outcomes[f"{name}_minus"])
        result.planted.append((name, value, caught, distinguishable(planned.written, value)))
    return result


# ---------------------------------------------------------------------------
# Kit median
# ---------------------------------------------------------------------------

@dataclass
class Median:
    kit:      str
    kind:     Kind
    count:    int
    percent:  float
    ps:       float
    note:     str = None


def kit_points(written, shipped):
    """Index points of the kit's table that lie within the written table's range."""
    def inside(index, value):
        slack = 1e-9 * (index[-1] - index[0])
        return index[0] - slack <= value <= index[-1] + slack
    points = []
    for i, first in enumerate(shipped.index_1):
        if not inside(written.index_1, first):
            continue
        if shipped.index_2 is None:
            points.append(((first,), shipped.values[0][i]))
            continue
        for j, second in enumerate(shipped.index_2):
            if inside(written.index_2, second):
                points.append(((first, second), shipped.values[i][j]))
    return points


def median_of(kit_name, kind, written_tables, shipped_tables):
    written = constraint_table(written_tables, kind)
    shipped = constraint_table(shipped_tables, kind)
    points = kit_points(written, shipped)
    if not points:
        return Median(kit_name, kind, 0, math.nan, math.nan, "no kit index point within the written range")
    differences = [(interpolate(written, *point) - value) for point, value in points]
    shares = [difference / abs(value) * 100 for difference, (_, value) in zip(differences, points) if value != 0]
    note = None if len(shares) == len(points) else f"{len(points) - len(shares)} kit values of 0 left out of the %"
    return Median(kit_name, kind, len(points), statistics.median(shares) if shares else math.nan,
                  statistics.median(differences) * TIME_UNIT * PS, note)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def check(kit_name, corner_name, liberty_root, rows_pending, jobs):
    """Results of every kind of one kit and corner. Where the written library lacks dfrtp_1, each
    result carries the pending row that names it, or fails for want of one."""
    corner = corners.corner(corner_name)
    path = Path(liberty_root) / kit_name / f"{corner_name}.lib"
    blank = [Result(kit_name, corner_name, kind, {}, math.nan) for kind in KINDS]
    try:
        tables = timing_tables(written_cell(path, kit_name))
    except CellAbsent as error:
        row = pending_row(kit_name, corner_name, rows_pending)
        for result in blank:
            result.pending = row
            if row is None:
                result.error = f"{error}, and no pending row names {cell_name(kit_name)}/{corner_name}"
        return blank
    kit = kits.kit(kit_name)
    header = edge.corner_header(kit, corner)
    netlist = netlists.extracted_netlist(kit, CELL, spice.ROOT)
    plans, results, written = [], [], {}
    for kind in KINDS:
        try:
            written[kind.name] = written_table(tables, kind, kit_name, corner_name, rows_pending)
        except ConstraintError as error:
            written[kind.name] = error
    left_out = {kind.timing for kind in KINDS if written[kind.name] is None}
    for kind, result in zip(KINDS, blank):
        found = written[kind.name]
        if found is None:
            result.pending = group_row(kit_name, corner_name, kind, rows_pending)
            plans.append(None)
            continue
        try:
            if isinstance(found, ConstraintError):
                raise found
            points = between_points(kit_name, corner_name, kind, found)
            plans.append(plan(kit_name, corner_name, kind, tables, header, netlist, kit, corner, points, left_out))
        except (ConstraintError, edge.EdgeError, kits.KitError) as error:
            result.error = str(error)
            plans.append(None)
    decks = [item.deck for item in plans if item is not None]
    outcomes = iter(spice.run_all(decks, jobs) if decks else [])
    for kind, item, result in zip(KINDS, plans, blank):
        if item is None:
            results.append(result)
            continue
        values, error = next(outcomes)
        for prefix, planned in [("", item)] + item.between:
            if error or planned.error:
                reason = planned.error or "; ".join(line.strip() for line in error.splitlines())
                results.append(Result(kit_name, corner_name, kind, planned.slews, planned.written, where=planned.where,
                                      error=reason))
                continue
            try:
                results.append(judge(planned, {ident: values[prefix + ident] for ident in planned.values},
                                     planned.force))
            except ConstraintError as failure:
                results.append(Result(kit_name, corner_name, kind, planned.slews, planned.written,
                                      where=planned.where, error=str(failure)))
    return results


def medians(kit_name, liberty_root, rows=()):
    path = Path(liberty_root) / kit_name / f"{REFERENCE_CORNER}.lib"
    written = timing_tables(written_cell(path, kit_name))
    shipped = timing_tables(kit_cell(kit_name))
    found = []
    for kind in KINDS:
        if written_table(written, kind, kit_name, REFERENCE_CORNER, rows) is None:
            found.append(Median(kit_name, kind, 0, math.nan, math.nan, "left out of the written library"))
            continue
        found.append(median_of(kit_name, kind, written, shipped))
    return found


def markdown(results, found, failures):
    verdicts = group_verdicts(results)
    firsts = [result for result in results if result.where == "first grid point"]
    betweens = [result for result in results if result.where != "first grid point"]
    lines = ["# dfrtp_1 constraint check", "",
             "## 1. Check at the fastest slews", "",
             f"Each written value is run {MARGIN_PCT:g} % or {MARGIN_SEC * PS:g} ps above and below, whichever is "
             f"larger, and stands when it passes above and fails below. A run passes when Q ends within "
             f"{SETTLED_SHARE * 100:g} % of vdd of its rail and, where Q switches on the clock edge, its CLK to Q "
             f"delay is within {DELAY_RATIO:.2f} times the relaxed one. Removal passes while Q stays below half of "
             "vdd, and the RESET_B pulse passes when Q ends low. A planted value is caught when it does not stand. "
             "The table gives each run's verdict with its delay, or with Q's peak where Q must not switch. A table "
             "searched from two states stands when both pass above and one fails below.", "",
             "| kit | corner | kind | written | +margin | -margin | relaxed | planted | verdict |",
             "|-----|--------|------|---------|---------|---------|---------|---------|---------|"]

    def cell(result, outcome):
        said = "pass" if outcome.passed else "fail"
        if result.kind.switches or result.kind.q_end != result.kind.q_start:
            return f"{said} {shown(outcome.delay)}"
        return f"{said}, Q peak {outcome.q_peak:.3g} V"

    def relaxed(result):
        kind = result.kind
        said = (shown(result.relaxed.delay) if kind.switches or kind.q_end != kind.q_start
                else f"Q peak {result.relaxed.q_peak:.3g} V")
        return said + (f" ({result.drift * 100:+.2f} % at half its offset)" if kind.switches else "")

    for result in firsts:
        if result.error is None and result.pending is not None:
            named = result.kind.name if ":constraint:" in result.pending else "all"
            row = f"| {result.kit} | {result.corner} | {named} | | | | | | not run, pending row {result.pending} |"
            if row not in lines:
                lines.append(row)
            continue
        if result.error is not None:
            lines.append(f"| {result.kit} | {result.corner} | {result.kind.name} | | | | | | "
                         f"cannot run: {result.error} |")
            continue
        planted = ", ".join(f"{name} {shown(value)} {'caught' if caught else 'missed'}"
                            for name, value, caught, _ in result.planted)
        lines.append(f"| {result.kit} | {result.corner} | {result.kind.name} | {shown(result.written)} | "
                     f"{cell(result, result.outcomes['written_plus'])} | "
                     f"{cell(result, result.outcomes['written_minus'])} | {relaxed(result)} | {planted} | "
                     f"{'pass' if verdicts[id(result)] else 'FAIL'} |")

    lines += ["", "## 2. Points between grid points", "",
              f"Each point lies between the grid points of its table, a listed case or a hold-out point drawn on "
              f"the table's own grid, the first in its last interval in both axes. The written value there is "
              f"the table's, interpolated as OpenSTA does. It stands when the direct runs place the boundary "
              f"within {BOUND_PCT:g} % of the direct value or {BOUND_SEC * PS:g} ps, whichever is larger: the run "
              f"at the greatest direct value that the written one meets must pass and the run at the least must "
              f"fail, by the criterion of section 1.", "",
              "| kit | corner | kind | point | slews | written | greatest | least | relaxed | verdict |",
              "|-----|--------|------|-------|-------|---------|----------|-------|---------|---------|"]
    for result in betweens:
        label = f"| {result.kit} | {result.corner} | {result.kind.name} | {result.where} |"
        if result.error is not None:
            lines.append(f"{label} | | | | | cannot run: {result.error} |")
            continue
        lines.append(f"{label} {result.slews_shown()} | {shown(result.written)} | "
                     f"{shown(result.bound[1])}, {cell(result, result.outcomes['written_plus'])} | "
                     f"{shown(result.bound[0])}, {cell(result, result.outcomes['written_minus'])} | "
                     f"{relaxed(result)} | {'pass' if verdicts[id(result)] else 'FAIL'} |")

    lines += ["", f"## 3. Kit median at {REFERENCE_CORNER}", "",
              "The written table is interpolated at each index point of the kit's own table that lies within its "
              "range. The table gives the median of the signed error against the kit, in percent of the kit's "
              "value and in ps. It is a report and gates nothing.", "",
              "| kit | kind | points | median error % | median error ps | note |",
              "|-----|------|--------|----------------|-----------------|------|"]
    for item in found:
        lines.append(f"| {item.kit} | {item.kind.name} | {item.count} | {item.percent:+.2f} | {item.ps:+.4g} | "
                     f"{item.note or ''} |")
    for kit_name, reason in failures:
        lines.append(f"| {kit_name} | all | 0 | | | not reported: {reason} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gapin.constraintcheck")
    parser.add_argument("--kit", action="append", choices=list(kits.LAYOUT))
    parser.add_argument("--corner", action="append")
    parser.add_argument("--liberty-root", type=Path, default=None,
                        help="folder of KIT/CORNER.lib, the build's written libraries by default")
    parser.add_argument("--report", type=Path)
    arguments = parser.parse_args(argv)
    root = arguments.liberty_root or spice.build_dir() / "lib"
    kit_names = arguments.kit or ["hd", "hdll"]

    failed = 0
    try:
        rows_pending = pending.read(spice.ROOT / "signoff" / "pending")
    except pending.PendingError as error:
        print(f"FAIL  constraint check: {error}")
        return 1

    # Check
    results = []
    for kit_name in kit_names:
        for corner_name in arguments.corner or [REFERENCE_CORNER]:
            try:
                found = check(kit_name, corner_name, root, rows_pending, JOBS)
            except (ConstraintError, kits.KitError, corners.CornerError, edge.EdgeError,
                    netlists.NetlistError, spice.RunError) as error:
                print(f"FAIL  {kit_name} {corner_name}: cannot run: {error}")
                failed += 1
                results += [Result(kit_name, corner_name, kind, {}, math.nan, error=str(error)) for kind in KINDS]
                continue
            printed = set()
            verdicts = group_verdicts(found)
            for result in found:
                line = result.line()
                if verdicts[id(result)] != result.passed:
                    line = ("pass" if verdicts[id(result)] else "FAIL") + line[4:] + ", judged with the other states of its table"
                if line not in printed:
                    print(line)
                printed.add(line)
                failed += not verdicts[id(result)]
            results += found

    # Kit median
    print(f"\nkit median at {REFERENCE_CORNER}, a report")
    reported, failures = [], []
    for kit_name in kit_names:
        try:
            found = medians(kit_name, root, rows_pending)
        except ConstraintError as error:
            print(f"not reported  {kit_name}: {error}")
            failures.append((kit_name, str(error)))
            continue
        for item in found:
            print(f"  {item.kit:4} {item.kind.name:10} {item.count} points: median {item.percent:+.2f} %, "
                  f"{item.ps:+.4g} ps" + (f" ({item.note})" if item.note else ""))
        reported += found
    if arguments.report:
        arguments.report.parent.mkdir(parents=True, exist_ok=True)
        arguments.report.write_text(markdown(results, reported, failures))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
