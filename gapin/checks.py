# ---------------------------------------------------------------------------
# checks.py: receiver hold-out and per-pin second-deck checks
# ---------------------------------------------------------------------------
import itertools
import json
import pickle
from dataclasses import dataclass

from gapin import (characterise, corners, datasheet, edge, kits, liberty, logic, measure, netlists, pincap,
                   probe, readback, spice)

BOUND_PCT = 5.0
BOUND_FF  = 0.05
SETTLE    = 10.0
OPEN_OHMS = 1e15
HOLD_OHMS = 1.0
FF        = 1e15


class CheckError(Exception):
    pass


@dataclass
class Row:
    kit:      str
    corner:   str
    cell:     str
    pin:      str
    item:     str
    expected: float          # fF, from simulation
    written:  float          # fF, as written
    bound:    float          # fF

    @property
    def error(self):
        return self.written - self.expected

    @property
    def passed(self):
        return abs(self.error) <= self.bound

    def line(self):
        verdict = "pass" if self.passed else "FAIL"
        return (f"{verdict:4}  {self.kit:4} {self.corner:12} {self.cell:8} {self.pin:3} {self.item:40} "
                f"simulated {self.expected:8.4f} fF  written {self.written:8.4f} fF  "
                f"error {self.error:+8.4f} fF  bound {self.bound:.4f} fF")


def bound(value_ff):
    """5 % or 0.05 fF, whichever is larger."""
    return max(BOUND_FF, BOUND_PCT / 100 * abs(value_ff))


def load_results(kit_name, corner_name, variant="extracted"):
    folder = spice.build_dir() / "results" / variant / kit_name / corner_name
    found = {}
    for path in sorted(folder.glob("*.pkl")):
        if path.stem == "probe":
            continue
        with open(path, "rb") as handle:
            found[path.stem] = pickle.load(handle)
    if not found:
        raise CheckError(f"no results in {folder}")
    return found


def library_path(kit_name, corner_name):
    """The characterised library, which holds every cell the path gate may later leave out."""
    return spice.build_dir() / "characterised" / kit_name / f"{corner_name}.lib"


# ---------------------------------------------------------------------------
# Receiver tables at hold-out points
# ---------------------------------------------------------------------------

def _arc_state(result, arc, name):
    """The side state behind one table of a written arc."""
    if getattr(result.cell, "flop", None):
        return liberty.flop_receiver_state(result, arc.pin, name)
    if arc.when:
        for state in result.cell.states[arc.pin]:
            if state.kind == "switching" and logic.when(state.levels) == arc.when:
                return state.name
        raise CheckError(f"{result.cell.full}: no state of {arc.pin} for when {arc.when!r}")
    return liberty.default_states(result, arc.pin, arc.sense)[name]


def holdout(kit_name, corner_name):
    rows = []
    written = readback.read(library_path(kit_name, corner_name))
    for short, result in load_results(kit_name, corner_name).items():
        cell = written.get(result.cell.full)
        if cell is None:
            raise CheckError(f"{result.cell.full} has results but is not in the written library")
        # three-state arcs carry no receiver tables; the enable pin's own stand on the pin
        for arc in (arc for arc in cell.arcs if arc.receiver):
            label = f"{arc.pin} when {arc.when}" if arc.when else f"{arc.pin} default"
            for name in readback.RECEIVER:
                state = _arc_state(result, arc, name)
                points = result.arcs[state].holdouts
                if not points:
                    raise CheckError(f"{result.cell.full} {state} has no hold-out points")
                for (x, y), found in points.items():
                    simulated = getattr(found, characterise.RECEIVER_TABLES[name]) * FF
                    value = arc.receiver[name].lookup(x, y) * 1e3
                    rows.append(Row(kit_name, corner_name, short, arc.pin,
                                    f"{name} {label} at {x * 1e12:.4g} ps {y * FF:.4g} fF",
                                    simulated, value, bound(simulated)))
        for pin_name, pin in cell.inputs.items():
            rise_sweep, fall_sweep = pincap.receiver_sweeps(result, pin_name)
            for name in readback.RECEIVER:
                sweep = rise_sweep if name.endswith("rise") else fall_sweep
                if not sweep.holdouts:
                    raise CheckError(f"{result.cell.full} {sweep.state.name} has no hold-out slews")
                for x, found in sweep.holdouts.items():
                    simulated = getattr(found, characterise.RECEIVER_TABLES[name]) * FF
                    value = pin.receiver[name].lookup(x) * 1e3
                    rows.append(Row(kit_name, corner_name, short, pin_name,
                                    f"{name} pin at {x * 1e12:.4g} ps", simulated, value, bound(simulated)))
    return rows


# ---------------------------------------------------------------------------
# Second deck
# ---------------------------------------------------------------------------

def second_states(function, inputs, pin, three_state=None):
    """Side states derived afresh from the written function: (kind, levels, pull) triples. With a
    three_state attribute, the released output is held by a pull to each rail in turn, and a
    state in which the output stays driven is taken once, with no pull."""
    if three_state:
        off = logic.Expression(three_state)
        states = []
        for pull in ("down", "up"):
            switching, holding = logic.side_states(logic.resolved(function, three_state, pull), inputs, pin)
            for kind, items in (("switching", switching), ("holding", holding)):
                for levels in items:
                    released = any(off({**levels, pin: edge}) for edge in (0, 1))
                    item = (kind, levels, pull if released else None)
                    if item not in states:
                        states.append(item)
        return states
    switching, holding = logic.side_states(function, inputs, pin)
    states = [("switching", levels, None) for levels in switching] + [("holding", levels, None) for levels in holding]
    if not holding:
        states += [("held", levels, None) for levels in switching]
    return states


def released_states(inputs, three_state):
    """Input levels at which the output is released, for its own capacitance."""
    off = logic.Expression(three_state)
    found = [dict(zip(inputs, values)) for values in itertools.product((0, 1), repeat=len(inputs))]
    found = [levels for levels in found if off(levels)]
    if not found:
        raise CheckError(f"three_state {three_state!r} is never true")
    return found


def left_out(kit_name, corner_name, variant="extracted"):
    """Cells that the last build of this kit and corner left out, with their reasons. A left-out
    constraint group leaves its cell written and is not among them."""
    path = spice.build_dir() / "reports" / f"left_out_{variant}.json"
    if not path.exists():
        raise CheckError(f"no build report {path} of the cells left out")
    try:
        items = json.loads(path.read_text())
        return [item for item in items if item["kit"] == kit_name and item["corner"] == corner_name
                and "arc" not in item]
    except (ValueError, TypeError, KeyError) as error:
        raise CheckError(f"{path} cannot be read: {error}") from error


def _settle_window(cell, pin, slew, load):
    longest = 0.0
    for arc in cell.arcs:
        if arc.pin != pin or arc.disable:
            continue
        for edge in ("rise", "fall"):
            delay = arc.timing[f"cell_{edge}"].lookup(slew, load) * 1e-9
            transition = arc.timing[f"{edge}_transition"].lookup(slew, load) * 1e-9
            longest = max(longest, delay + transition)
    if longest <= 0:
        raise CheckError(f"{cell.name}: no arc of pin {pin} to size the settling window")
    return SETTLE * longest


def _reference_point(sheet, short, pin, header, kit_name, corner_name):
    """The datasheet's reference slew and load of a pin, in s and F, and its full-scale ramp time."""
    row = sheet.get((short, pin))
    if row is None:
        raise CheckError(f"the datasheet has no row for {short} {pin} at {kit_name} {corner_name}")
    slew = float(row["reference_slew_ps"]) * 1e-12
    load = float(row["reference_load_ff"]) * 1e-15
    return slew, load, edge.full_scale(header, slew)


def _windows(header, slew, ton, toff, tedge, low, high):
    """Edge windows of the rising edge at ton and the falling one at toff, with the shaped source
    of the measured pin where the corner's edge is not the ramp."""
    shape = edge.of(header)
    if shape.name == "ramp":
        return dict(rise_from=ton + low * tedge, rise_to=ton + high * tedge,
                    fall_from=toff + (1 - high) * tedge, fall_to=toff + (1 - low) * tedge), None
    measured = slew * header.slew_derate_from_library
    return (dict(rise_from=ton + shape.time_at(low, measured), rise_to=ton + shape.time_at(high, measured),
                 fall_from=toff + shape.time_at(1 - high, measured), fall_to=toff + shape.time_at(1 - low, measured)),
            (shape, measured))


def _shaped_source(shape, measured, start, swing, ton, toff, fractions):
    """PWL pairs of a pin that makes the shaped edge at ton and its mirror at toff."""
    corners = [(time, share) for time, share in shape.corners(measured, fractions) if share > 0.0]
    pairs = [(0.0, start), (ton, start)]
    pairs += [(ton + time, start + share * swing) for time, share in corners]
    pairs += [(toff, start + swing)]
    pairs += [(toff + time, start + swing - share * swing) for time, share in corners]
    return [value for pair in pairs for value in pair]


def _pull_ohms(kit_name, corner_name, short):
    """The pull of a three-state cell's released output, from its probe fits."""
    result = load_results(kit_name, corner_name).get(short)
    if result is None:
        raise CheckError(f"no results of {short} at {kit_name} {corner_name} to size its pull")
    return characterise.pull_ohms(result)


def _ports(netlist, full, cell, supply, ground):
    """Testbench nodes of the subcircuit's ports, in their order, with the rails named as the deck names them."""
    ports = []
    for port in netlists.subckt_ports(netlist, full):
        if port in cell.inputs:
            ports.append(f"pin_{port.lower()}")
        elif port == cell.output:
            ports.append("output")
        elif port in ("VPWR", "VPB"):
            ports.append(supply)
        elif port in ("VGND", "VNB"):
            ports.append(ground)
        else:
            raise CheckError(f"{full}: port {port} has no connection")
    return ports


def second_deck(kit_name, corner_name, root):
    kit = kits.kit(kit_name)
    corner = corners.corner(corner_name)
    header = edge.corner_header(kit, corner)
    written = readback.read(library_path(kit_name, corner_name))
    sheet = {(row["cell"], row["pin"]): row
             for row in datasheet.read_csv(spice.build_dir() / "reports" / "pincap_extracted.csv")
             if row["kit"] == kit_name and row["corner"] == corner_name}
    low = header.slew_lower_threshold_pct_rise / 100
    high = header.slew_upper_threshold_pct_rise / 100
    vdd = corner.vdd
    decks = []
    for full, cell in written.items():
        short = full.split("__", 1)[1]
        netlist = netlists.extracted_netlist(kit, short, root)
        if cell.ff:
            decks.append(_flop_deck(kit, corner, header, sheet, short, cell, netlist))
            continue
        ports = _ports(netlist, full, cell, "supply", "ground")
        inputs = list(cell.inputs)
        expression = logic.Expression(cell.function)
        ohms = _pull_ohms(kit_name, corner_name, short) if cell.three_state else OPEN_OHMS
        points = []
        for pin in inputs:
            slew, load, tedge = _reference_point(sheet, short, pin, header, kit_name, corner_name)
            wait = tedge + _settle_window(cell, pin, slew, load)
            for kind, levels, pull in second_states(cell.function, inputs, pin, cell.three_state):
                ton = 0.1 * wait
                toff = ton + wait
                tend = toff + wait
                start = {name: vdd * levels.get(name, 0) for name in inputs}
                swing = {name: 0.0 for name in inputs}
                swing[pin] = vdd
                held = kind == "held"
                windows, shaped = _windows(header, slew, ton, toff, tedge, low, high)
                source = shaped and _shaped_source(*shaped, start[pin], vdd, ton, toff, measure.crossings(header))
                points.append(dict(
                    id=f"p{len(points)}", pin=pin, kind=kind, label=logic.when(levels) or "none",
                    start=start, swing=swing, ton=ton, toff=toff, tedge=tedge, tend=tend,
                    stop=tend + 0.01 * wait, step=(tend + 0.01 * wait) / 5000, load=load,
                    rholder=HOLD_OHMS if held else OPEN_OHMS,
                    vholder=vdd * int(expression({**levels, pin: 0})) if held else 0.0,
                    rpull=(ohms if kind == "switching" else HOLD_OHMS) if pull else OPEN_OHMS,
                    vpull=vdd if pull == "up" else 0.0, rdrive=OPEN_OHMS,
                    released_start=0.0, released_swing=0.0, source=source, **windows))
        if cell.three_state:
            points += _released_points(cell, sheet, short, header, kit_name, corner_name, vdd, low, high, len(points))
        title = f"gapin second deck cell={full} kit={kit_name} corner={corner_name}"
        text = spice.render("decks/second.sp.j2", title=title, models=kit.models, netlist=netlist,
                            temp=corner.temp, vdd=vdd, inputs=inputs, ports=ports, cell=full,
                            points=points, open_ohms=OPEN_OHMS, three_state=bool(cell.three_state),
                            output=cell.output)
        expect = {point["id"]: ["applied_temp", "edge_rise", "edge_fall", "full_rise", "full_fall"]
                  for point in points}
        applied = {(point["id"], "applied_temp"): (corner.temp, 0.01) for point in points}
        decks.append((short, cell, points, spice.Deck(
            title=title, text=text, includes=[kit.models, netlist], expect=expect, applied=applied,
            spinit=kit.spinit)))

    outcomes = spice.run_all([item[3] for item in decks])
    rows = []
    for (short, cell, points, deck), (values, error) in zip(decks, outcomes):
        if error:
            raise CheckError(error)
        if cell.ff:
            rows += _flop_rows(kit_name, corner, header, sheet, short, cell, points, values)
            continue
        span = (high - low) * vdd
        judged = dict(cell.inputs)
        if cell.released:
            judged[cell.output] = cell.released
        for pin, written_pin in judged.items():
            mine = [point for point in points if point["pin"] == pin]
            if pin == cell.output:
                # each point's first edge is the one judged, rising or falling from rest
                sign = {point["id"]: 1 if point["edge"] == "rise" else -1 for point in mine}
                rise = {key: values[key]["edge_rise"] / span * FF for key in sign if sign[key] > 0}
                fall = {key: -values[key]["edge_rise"] / span * FF for key in sign if sign[key] < 0}
                full = {key: sign[key] * values[key]["full_rise"] / vdd * FF for key in sign}
            else:
                rise = {point["id"]: values[point["id"]]["edge_rise"] / span * FF for point in mine}
                fall = {point["id"]: -values[point["id"]]["edge_fall"] / span * FF for point in mine}
                full = {point["id"]: 0.5 * (values[point["id"]]["full_rise"] - values[point["id"]]["full_fall"])
                        / vdd * FF for point in mine}
            best_rise = max(rise.values())
            best_fall = max(fall.values())

            # away from the kit's supply the scalars are the greatest settled value of the real states,
            # and a released output's stay its edge values
            if not probe.kit_limits(corner, header) and pin != cell.output:
                best_rise = best_fall = max(full[point["id"]] for point in mine if point["kind"] != "held")
            scalars = [
                Row(kit_name, corner_name, short, pin, "rise_capacitance", best_rise,
                    written_pin.rise_capacitance * 1e3, bound(best_rise)),
                Row(kit_name, corner_name, short, pin, "fall_capacitance", best_fall,
                    written_pin.fall_capacitance * 1e3, bound(best_fall)),
                Row(kit_name, corner_name, short, pin, "capacitance", 0.5 * (best_rise + best_fall),
                    written_pin.capacitance * 1e3, bound(0.5 * (best_rise + best_fall))),
            ]
            # the released output has no Miller part, and its datasheet row says so
            if pin == cell.output:
                rows += scalars
                continue
            switching = max(full[point["id"]] for point in mine if point["kind"] == "switching")
            holding = max(full[point["id"]] for point in mine if point["kind"] != "switching")
            miller = switching - holding
            row = sheet[(short, pin)]
            rows += scalars + [
                Row(kit_name, corner_name, short, pin, "datasheet Miller part", miller,
                    float(row["miller_ff"]), bound(miller)),
            ]
    return rows


def _released_points(cell, sheet, short, header, kit_name, corner_name, vdd, low, high, first):
    """The released output driven through its ammeter at each level of the inputs that releases it.
    Each edge starts from rest at its own rail, as in the cell deck, because an internal node of
    the output stack follows the output slowly through a device near threshold."""
    pin = cell.output
    slew, load, tedge = _reference_point(sheet, short, pin, header, kit_name, corner_name)
    wait = tedge + max(_settle_window(cell, arc.pin, slew, load) for arc in cell.arcs if not arc.disable)

    points = []
    for levels in released_states(list(cell.inputs), cell.three_state):
        for edge in ("rise", "fall"):
            ton = 0.1 * wait
            toff = ton + wait
            tend = toff + wait
            lower, upper = (low, high) if edge == "rise" else (1 - high, 1 - low)
            windows, shaped = _windows(header, slew, ton, toff, tedge, lower, upper)
            released_start, released_swing = (0.0, vdd) if edge == "rise" else (vdd, -vdd)
            source = shaped and _shaped_source(*shaped, released_start, released_swing, ton, toff,
                                               measure.crossings(header))
            points.append(dict(
                id=f"p{first + len(points)}", pin=pin, kind="off", label=logic.when(levels), edge=edge,
                start={name: vdd * levels[name] for name in cell.inputs}, swing={name: 0.0 for name in cell.inputs},
                ton=ton, toff=toff, tedge=tedge, tend=tend, stop=tend + 0.01 * wait, step=(tend + 0.01 * wait) / 5000,
                load=0.0, rholder=OPEN_OHMS, vholder=0.0, rpull=OPEN_OHMS, vpull=0.0, rdrive=HOLD_OHMS,
                released_start=released_start, released_swing=released_swing, source=source, **windows))
    return points


# ---------------------------------------------------------------------------
# Second deck of a flip-flop
# ---------------------------------------------------------------------------
# A flip-flop's pin state holds Q, which no level of the inputs gives. So each
# edge runs in a transient of its own, after a prelude that starts from the
# cleared state at rest, releases the clear, clocks in Q and sets the levels
# that stand before the edge, one move a step.

PRELUDE_UNITS = 3.0       # window units between prelude moves
Q_SHARE       = 0.1       # of vdd, Q against the level that the ff group gives
WINDOW_STEPS  = 2000      # time steps in the window of the measured edge


@dataclass(frozen=True)
class FlopRoles:
    clock:    str
    data:     str
    clear:    str
    asserted: int         # level of the clear pin that clears Q
    loads:    tuple       # Q that the clock's rising edge loads at data = 0 and at data = 1


@dataclass(frozen=True)
class FlopEdge:
    pin:    str
    edge:   str           # rise or fall of the pin
    before: tuple         # (pin, level) of every input before the edge
    stored: int           # Q before the edge
    after:  int           # Q after the edge, by the ff group

    @property
    def label(self):
        return " ".join(f"{pin}={level}" for pin, level in self.before if pin != self.pin)


@dataclass(frozen=True)
class FlopState:
    pin:   str
    kind:  str            # switching or holding
    label: str
    rise:  FlopEdge
    fall:  FlopEdge


@dataclass
class FlopPlan:
    states: dict          # pin -> FlopState list
    ids:    dict          # FlopEdge -> point id


def flop_roles(ff, inputs, function):
    """Clock, data and clear pins of a written ff group, read afresh from its expressions."""
    if not ff:
        raise CheckError("the cell has no ff group")
    missing = [key for key in ("state", "clocked_on", "next_state", "clear") if not ff.get(key)]
    if missing:
        raise CheckError(f"the ff group lacks {', '.join(missing)}")

    expressions = {}
    for key in ("clocked_on", "next_state", "clear"):
        try:
            expressions[key] = logic.Expression(ff[key])
        except logic.FunctionError as error:
            raise CheckError(f"the ff {key} cannot be read: {error}") from error
        names = expressions[key].names()
        if len(names) != 1 or names[0] not in inputs:
            raise CheckError(f"the ff {key} {ff[key]!r} does not name one input of {', '.join(inputs)}")
    clock, data, clear = (expressions[key].names()[0] for key in ("clocked_on", "next_state", "clear"))
    if sorted({clock, data, clear}) != sorted(inputs):
        raise CheckError(f"the ff clock {clock}, data {data} and clear {clear} are not the inputs "
                         f"{', '.join(inputs)}")

    if not expressions["clocked_on"]({clock: 1}) or expressions["clocked_on"]({clock: 0}):
        raise CheckError(f"the ff clocked_on {ff['clocked_on']!r} is not the rising edge of {clock}")
    asserted = [level for level in (0, 1) if expressions["clear"]({clear: level})]
    if len(asserted) != 1:
        raise CheckError(f"the ff clear {ff['clear']!r} is not asserted at one level of {clear}")
    loads = tuple(int(expressions["next_state"]({data: level})) for level in (0, 1))
    if loads[0] == loads[1]:
        raise CheckError(f"the ff next_state {ff['next_state']!r} does not follow {data}")
    if (function or "").strip().strip('"') != ff["state"]:
        raise CheckError(f"the output function {function!r} is not the ff state {ff['state']!r}")
    return FlopRoles(clock, data, clear, asserted[0], loads)


def flop_after(roles, levels, pin, level, stored):
    """Q after one input moves to a level: cleared while the clear is asserted, loaded on the
    clock's rising edge, held otherwise."""
    after = {**levels, pin: level}
    if after[roles.clear] == roles.asserted:
        return 0
    if pin == roles.clock and levels[pin] == 0 and level == 1:
        return roles.loads[after[roles.data]]
    return stored


def flop_states(roles, pin):
    """The classes of a pin (Gapin architecture, section 6.1): the clock with each D and Q, the data
    pin with the master open and closed at Q = 0, and the clear at CLK = D = 0 with Q at 1 and at 0.
    A state switches where either of its edges moves Q."""
    released = 1 - roles.asserted
    if pin == roles.clock:
        sides = [({roles.data: data, roles.clear: released}, stored)
                 for data, stored in itertools.product((0, 1), repeat=2)]
    elif pin == roles.data:
        sides = [({roles.clock: clock, roles.clear: released}, 0) for clock in (0, 1)]
    elif pin == roles.clear:
        sides = [({roles.clock: 0, roles.data: 0}, stored) for stored in (1, 0)]
    else:
        raise CheckError(f"pin {pin} is not the clock, data or clear of the ff group")

    states = []
    for levels, stored in sides:
        edges = {}
        for name, start in (("rise", 0), ("fall", 1)):
            before = {**levels, pin: start}
            # an edge that starts with the clear asserted starts from the cleared state
            held = 0 if before[roles.clear] == roles.asserted else stored
            edges[name] = FlopEdge(pin, name, tuple(sorted(before.items())), held,
                                   flop_after(roles, before, pin, 1 - start, held))
        kind = "switching" if any(item.after != item.stored for item in edges.values()) else "holding"
        label = " ".join(f"{name}={level}" for name, level in levels.items()) + f" Q={stored}"
        states.append(FlopState(pin, kind, label, edges["rise"], edges["fall"]))
    return states


def flop_prelude(roles, item):
    """Input moves, one a step, from the cleared state at rest (the clear asserted, the other
    inputs low) to the levels and Q before an edge. The moves are replayed through the ff group,
    which must give the Q that the edge needs."""
    before = dict(item.before)
    levels = {roles.clock: 0, roles.data: 0, roles.clear: roles.asserted}
    moves = []
    stored = 0

    def move(pin, level):
        nonlocal stored
        if levels[pin] != level:
            stored = flop_after(roles, levels, pin, level, stored)
            levels[pin] = level
            moves.append((pin, level))

    # release, clock in Q, then the levels before the edge
    if before[roles.clear] != roles.asserted:
        move(roles.clear, 1 - roles.asserted)
        move(roles.data, roles.loads.index(item.stored))
        move(roles.clock, 1)
    move(roles.clock, before[roles.clock])
    move(roles.data, before[roles.data])
    move(roles.clear, before[roles.clear])

    if levels != before or stored != item.stored:
        raise CheckError(f"the prelude of the {item.pin} {item.edge} edge from {item.label} leaves Q = {stored}, "
                         f"the edge needs Q = {item.stored}")
    return moves


def flop_scalars(states, found, at_kit_supply):
    """rise_capacitance, fall_capacitance and Miller part of one pin, in fF, from the edge and settled
    values of its states' edges: the greatest edge value at the kit's supply and the greatest settled
    value below it. The Miller part is None where no state switches."""
    settled = [(state.kind, 0.5 * (found[state.rise]["settled"] + found[state.fall]["settled"]))
               for state in states]
    holding = [value for kind, value in settled if kind == "holding"]
    switching = [value for kind, value in settled if kind == "switching"]
    if not holding:
        raise CheckError(f"pin {states[0].pin if states else '?'} has no holding state")
    if at_kit_supply:
        rise = max(found[state.rise]["edge"] for state in states)
        fall = max(found[state.fall]["edge"] for state in states)
    else:
        rise = fall = max(value for _, value in settled)
    miller = max(switching) - max(holding) if switching else None
    return rise, fall, miller


def check_q(item, found, vdd):
    """Q before and after a measured edge within Q_SHARE of vdd of the levels of the ff group."""
    for key, when, level in (("q_before", "before", item.stored), ("q_after", "after", item.after)):
        if abs(found[key] - level * vdd) > Q_SHARE * vdd:
            raise CheckError(f"Q at {found[key]:.4g} V {when} the {item.pin} {item.edge} edge from {item.label}, "
                             f"the ff group gives {level * vdd:.4g} V")


def _flop_unit(cell, roles, slew, load):
    """Greatest delay plus Q's transition of the written clock and clear arcs at a point, in s."""
    found = {}
    for arc in cell.arcs:
        if (arc.pin, arc.kind) not in ((roles.clock, "rising_edge"), (roles.clear, "clear")):
            continue
        for edge in ("rise", "fall"):
            if f"cell_{edge}" in arc.timing:
                value = (arc.timing[f"cell_{edge}"].lookup(slew, load)
                         + arc.timing[f"{edge}_transition"].lookup(slew, load)) * 1e-9
                found[arc.pin] = max(found.get(arc.pin, 0.0), value)
    for pin in (roles.clock, roles.clear):
        if found.get(pin, 0.0) <= 0:
            raise CheckError(f"{cell.name}: no written arc from {pin} to {cell.output} sizes the prelude")
    return max(found.values())


def _flop_point(ident, roles, item, inputs, header, slew, load, tedge, unit, vdd, low, high):
    moves = flop_prelude(roles, item)
    gap = PRELUDE_UNITS * unit + tedge
    t1 = (len(moves) + 1) * gap
    window = tedge + SETTLE * unit
    tend = t1 + window
    stop = tend + 0.01 * window

    # prelude moves, each a ramp of the edge's full time
    levels = {roles.clock: 0, roles.data: 0, roles.clear: roles.asserted}
    pairs = {pin: [(0.0, vdd * levels[pin])] for pin in inputs}
    for count, (pin, level) in enumerate(moves, 1):
        pairs[pin] += [(count * gap, vdd * levels[pin]), (count * gap + tedge, vdd * level)]
        levels[pin] = level

    # measured edge, drawn as the corner draws it
    start, end = (0, 1) if item.edge == "rise" else (1, 0)
    windows, shaped = _windows(header, slew, t1, t1, tedge, low, high)
    if shaped:
        drawn = _shaped_source(*shaped, vdd * start, vdd * (end - start), t1, stop, measure.crossings(header))
        pairs[item.pin] += [pair for pair in list(zip(drawn[0::2], drawn[1::2]))[1:] if pair[0] <= stop]
    else:
        pairs[item.pin] += [(t1, vdd * start), (t1 + tedge, vdd * end)]
    for pin in inputs:
        if pairs[pin][-1][0] < stop:
            pairs[pin].append((stop, pairs[pin][-1][1]))

    return dict(id=ident, pin=item.pin, edge=item.edge, label=item.label, stored=item.stored, after=item.after,
                sources={pin: [value for pair in pairs[pin] for value in pair] for pin in inputs},
                load=load, t1=t1, tend=tend, stop=stop, step=window / WINDOW_STEPS,
                edge_from=windows[f"{item.edge}_from"], edge_to=windows[f"{item.edge}_to"])


def _flop_deck(kit, corner, header, sheet, short, cell, netlist):
    """A flip-flop's second deck: each distinct edge of its pins' states once, after its prelude."""
    inputs = list(cell.inputs)
    roles = flop_roles(cell.ff, inputs, cell.function)
    vdd = corner.vdd
    low = header.slew_lower_threshold_pct_rise / 100
    high = header.slew_upper_threshold_pct_rise / 100

    ports = _ports(netlist, cell.name, cell, "vpwr", "vgnd")

    plan = FlopPlan(states={}, ids={})
    points = []
    for pin in inputs:
        slew, load, tedge = _reference_point(sheet, short, pin, header, kit.name, corner.name)
        unit = _flop_unit(cell, roles, slew, load)
        plan.states[pin] = flop_states(roles, pin)
        for item in dict.fromkeys(edge for state in plan.states[pin] for edge in (state.rise, state.fall)):
            plan.ids[item] = f"p{len(points)}"
            points.append(_flop_point(plan.ids[item], roles, item, inputs, header, slew, load, tedge, unit, vdd,
                                      low, high))

    title = f"gapin second deck cell={cell.name} kit={kit.name} corner={corner.name}"
    text = spice.render("decks/second_flop.sp.j2", title=title, models=kit.models, netlists=[netlist],
                        temp=corner.temp, vdd=vdd, inputs=inputs, ports=ports, cell=cell.name, points=points)
    expect = {point["id"]: ["applied_temp", "q_before", "q_after", "edge", "settled"] for point in points}
    applied = {(point["id"], "applied_temp"): (corner.temp, 0.01) for point in points}
    return short, cell, plan, spice.Deck(title=title, text=text, includes=[kit.models, netlist], expect=expect,
                                         applied=applied, spinit=kit.spinit)


def _flop_rows(kit_name, corner, header, sheet, short, cell, plan, values):
    vdd = corner.vdd
    span = (header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100 * vdd
    found = {}
    for item, ident in plan.ids.items():
        check_q(item, values[ident], vdd)
        sign = 1 if item.edge == "rise" else -1
        found[item] = dict(edge=sign * values[ident]["edge"] / span * FF,
                           settled=sign * values[ident]["settled"] / vdd * FF)

    rows = []
    for pin, written in cell.inputs.items():
        rise, fall, miller = flop_scalars(plan.states[pin], found, probe.kit_limits(corner, header))
        mean = 0.5 * (rise + fall)
        rows += [
            Row(kit_name, corner.name, short, pin, "rise_capacitance", rise, written.rise_capacitance * 1e3,
                bound(rise)),
            Row(kit_name, corner.name, short, pin, "fall_capacitance", fall, written.fall_capacitance * 1e3,
                bound(fall)),
            Row(kit_name, corner.name, short, pin, "capacitance", mean, written.capacitance * 1e3, bound(mean)),
        ]

        # a pin whose edges never move Q has no Miller part, and its datasheet row must say so
        stated = sheet[(short, pin)]["miller_ff"]
        if miller is None or stated == datasheet.NONE:
            if miller is not None or stated != datasheet.NONE:
                raise CheckError(f"{short} {pin}: the datasheet gives a Miller part of {stated}, and the pin's "
                                 f"states give {'none' if miller is None else f'{miller:.4g} fF'}")
            continue
        rows.append(Row(kit_name, corner.name, short, pin, "datasheet Miller part", miller, float(stated),
                        bound(miller)))
    return rows
