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
    """Cells that the last build of this kit and corner left out, with their reasons."""
    path = spice.build_dir() / "reports" / f"left_out_{variant}.json"
    if not path.exists():
        raise CheckError(f"no build report {path} of the cells left out")
    try:
        items = json.loads(path.read_text())
        return [item for item in items if item["kit"] == kit_name and item["corner"] == corner_name]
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
        ports = []
        for port in netlists.subckt_ports(netlist, full):
            if port in cell.inputs:
                ports.append(f"pin_{port.lower()}")
            elif port == cell.output:
                ports.append("output")
            elif port in ("VPWR", "VPB"):
                ports.append("supply")
            elif port in ("VGND", "VNB"):
                ports.append("ground")
            else:
                raise CheckError(f"{full}: port {port} has no connection")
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
