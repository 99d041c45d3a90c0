# ---------------------------------------------------------------------------
# liberty.py: Liberty writer for one kit and corner
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from gapin import characterise, edge, flop, kits, logic, measure, pincap, probe, spice, table

NS = 1e9
PF = 1e12
PJ = 1e12
NW = 1e9


class LibertyError(Exception):
    pass


def number(value):
    if not np.isfinite(value):
        raise LibertyError(f"non-finite value {value} in a written table")
    return f"{float(value):.7g}"


def _axis(values, scale):
    return [number(v * scale) for v in values]


def _table2(item, values, scale_1=NS, scale_2=PF, scale=1.0):
    return dict(index_1=_axis(item.index_1, scale_1), index_2=_axis(item.index_2, scale_2),
                rows=[[number(v * scale) for v in row] for row in values])


class Templates:
    def __init__(self):
        self.known = {}

    def name(self, kind, prefix, variables, sizes):
        key = (kind, prefix, sizes)
        if key not in self.known:
            label = "x".join(str(size) for size in sizes)
            self.known[key] = dict(
                kind=kind, name=f"{prefix}_{label}", variable_1=variables[0],
                index_1=[str(k + 1) for k in range(sizes[0])],
                variable_2=variables[1] if len(sizes) > 1 else None,
                index_2=[str(k + 1) for k in range(sizes[1])] if len(sizes) > 1 else None)
        return self.known[key]["name"]

    def listed(self):
        return list(self.known.values())


SLEW_LOAD = ("input_net_transition", "total_output_net_capacitance")
POWER     = ("input_transition_time", "total_output_net_capacitance")


# ---------------------------------------------------------------------------
# Arcs
# ---------------------------------------------------------------------------

def senses(result, pin):
    """Timing senses of a pin's switching states, in the order of the cell table."""
    found = []
    for state in result.cell.states[pin]:
        if state.kind == "switching" and not getattr(state, "three_state", False) and state.sense not in found:
            found.append(state.sense)
    return found


def slowest(result, pin, table_name, sense=None):
    """Switching state of pin, of one sense if given, with the largest table value at the
    reference point."""
    cell_probe = result.probe.cells[result.cell.short]
    x, y = result.probe.reference_slew, cell_probe.reference_load(pin)
    best = None
    for state in result.cell.states[pin]:
        if state.kind != "switching" or getattr(state, "three_state", False) or (sense and state.sense != sense):
            continue
        value = result.arcs[state.name].tables[table_name].lookup(x, y)
        if best is None or value > best[1]:
            best = (state.name, value)
    if best is None:
        raise LibertyError(f"{result.cell.full} {pin}: no switching state of sense {sense}")
    return best[0]


def internal_energy(result, arc, edge):
    """Energy table for an output edge: supply energy less the load's C*V^2 and leakage."""
    vdd = result.corner.vdd
    input_edge = characterise.input_edge(arc.state.sense, edge)
    levels = {**arc.state.levels, arc.state.pin: 1 if input_edge == "rise" else 0}
    leakage = result.leakage[logic.when({name: levels[name] for name in result.cell.inputs})]
    return energy_rows(arc, input_edge, leakage, edge == "rise", vdd)


def energy_rows(arc, input_edge, leakage, charged, vdd):
    """Supply energy of an arc's input edge at every grid point, less the leakage over its window
    and, where the output rises and charges it, the load's C*V^2."""
    rows = []
    for x in arc.index_1:
        row = []
        for y in arc.index_2:
            found = arc.points[(x, y)]
            energy = getattr(found, f"energy_{input_edge}")
            energy -= leakage * getattr(found, f"window_{input_edge}")
            if charged:
                energy -= y * vdd * vdd
            row.append(energy)
        rows.append(row)
    return np.array(rows)


def arc_context(result, templates, states, when):
    """One timing group; states maps each table to the side state it is taken in."""
    tables, receiver = {}, {}
    for name in characterise.TIMING_TABLES:
        arc = result.arcs[states[name]]
        size = (len(arc.index_1), len(arc.index_2))
        tables[name] = dict(_table2(arc, arc.tables[name].values, scale=NS),
                            template=templates.name("lu_table_template", "delay", SLEW_LOAD, size))
    for name in characterise.RECEIVER_TABLES:
        arc = result.arcs[states[name]]
        size = (len(arc.index_1), len(arc.index_2))
        receiver[name] = dict(_table2(arc, arc.tables[name].values, scale=PF),
                              template=templates.name("lu_table_template", "receiver", SLEW_LOAD, size))
    first = result.arcs[states["cell_rise"]].state
    note = None
    if when is None:
        side = {edge: logic.when(result.arcs[states[f"cell_{edge}"]].state.levels) or "no side input"
                for edge in ("rise", "fall")}
        note = f"side state taken: cell_rise {side['rise']}, cell_fall {side['fall']}"
    return dict(pin=first.pin, sense=first.sense, when=when, sdf_cond=when, tables=tables, receiver=receiver,
                note=note, kind="combinational", zero=[])


def three_state_arcs(result, templates, pin):
    """three_state_enable and three_state_disable of an enable pin. The pull-down state gives Z
    rising on the enabling edge and falling from 1 to Z on the releasing one, the pull-up state
    the other two."""
    cell = result.cell
    off = logic.Expression(cell.three_state)
    states = {state.pull: result.arcs[state.name] for state in cell.states[pin] if state.three_state}
    if set(states) != {"down", "up"}:
        raise LibertyError(f"{cell.full} {pin}: a three-state enable pin needs a switching state under each pull")
    if any(not off({**arc.state.levels, pin: 1}) or off({**arc.state.levels, pin: 0}) for arc in states.values()):
        raise LibertyError(f"{cell.full} {pin}: only an enable that releases the output when high is measured")

    def group(kind, sense, sources, note):
        tables = {}
        for name, (pull, figure) in sources.items():
            arc = states[pull]
            size = (len(arc.index_1), len(arc.index_2))
            tables[name] = dict(_table2(arc, arc.tables[figure].values, scale=NS),
                                template=templates.name("lu_table_template", "delay", SLEW_LOAD, size))
        return dict(pin=pin, sense=sense, when=None, sdf_cond=None, tables=tables, receiver={}, note=note, kind=kind,
                    zero=[])

    ohms = characterise.pull_ohms(result)
    arcs = [
        group("three_state_enable", "negative_unate",
              {"cell_rise": ("down", "enable_delay"), "rise_transition": ("down", "enable_slew"),
               "cell_fall": ("up", "enable_delay"), "fall_transition": ("up", "enable_slew")},
              f"enabled with {cell.output} starting at the other rail, released before the edge; "
              f"cell_rise taken with {logic.when(states['down'].state.levels)}, "
              f"cell_fall with {logic.when(states['up'].state.levels)}"),
        group("three_state_disable", "positive_unate",
              {"cell_rise": ("up", "release"), "cell_fall": ("down", "release")},
              f"{cell.output} counts as released once it has moved {measure.RELEASE_FRACTION:.0%} of vdd from "
              f"its driven level towards a pull of {ohms:.4g} ohm to the other rail, with the table's load; "
              f"cell_rise is 0 to Z, cell_fall is 1 to Z; a released output makes no edge, so its "
              f"transitions are zero"),
    ]
    arcs[1]["zero"] = ["rise_transition", "fall_transition"]
    return arcs


def default_states(result, pin, sense=None):
    """Tables of the arc without when of one sense: each output edge from its slowest state of
    that sense, and each receiver table from the state that sets the output edge its input edge
    causes. The sense may be left out where the pin has one. Power follows the slowest state of
    each output edge over every sense, because a pin has one internal_power group."""
    found = senses(result, pin)
    if sense is None:
        if len(found) != 1:
            raise LibertyError(f"{result.cell.full} {pin}: side states differ in sense, so name the default arc's")
        sense = found[0]
    elif sense not in found:
        raise LibertyError(f"{result.cell.full} {pin}: no switching state is {sense}")
    by_output = {edge: slowest(result, pin, f"cell_{edge}", sense) for edge in ("rise", "fall")}
    after_rise, after_fall = measure.output_edges(sense)
    states = {name: by_output[edge] for name, (_, edge) in characterise.TIMING_TABLES.items()}
    for name in characterise.RECEIVER_TABLES:
        states[name] = by_output[after_rise if name.endswith("rise") else after_fall]
    states["rise_power"] = slowest(result, pin, "cell_rise")
    states["fall_power"] = slowest(result, pin, "cell_fall")
    return states


def limiting_point(result, max_transition):
    """The least load at which any arc's output slew reaches max_transition, over every state, edge
    and input slew index, interpolated along the load axis, with the arc, table and input slew
    that reach it there. Where no slew reaches it, the last load, and no arc."""
    least, last = None, None
    for arc in result.arcs.values():
        loads = np.asarray(arc.index_2, dtype=float)
        last = loads[-1] if last is None else min(last, loads[-1])
        slews = (("enable_slew",) if getattr(arc.state, "three_state", False)
                 else tuple(name for name in ("rise_transition", "fall_transition") if name in arc.tables))
        for name in slews:
            for slew, row in zip(arc.index_1, np.asarray(arc.tables[name].values, dtype=float)):
                past = np.nonzero(row >= max_transition)[0]
                if not len(past):
                    continue
                index = past[0]
                if index == 0:
                    raise LibertyError(f"{result.cell.full} {arc.state.name} {name}: the slew reaches "
                                       f"max_transition at the first load")
                low, high = row[index - 1], row[index]
                load = loads[index - 1] + (max_transition - low) / (high - low) * (loads[index] - loads[index - 1])
                if least is None or load < least[0]:
                    least = (float(load), arc, name, float(slew))
    if last is None:
        raise LibertyError(f"{result.cell.full}: no arc to take max_capacitance from")
    if least is None or least[0] > last:
        return float(last), None, None, None
    return least


def load_at_transition(result, max_transition):
    """max_capacitance: the load of the limiting point."""
    return limiting_point(result, max_transition)[0]


def output_limits(kit, corner, result, context):
    """The written max_capacitance and the kit's tt_025C_1v80 value in fF, the kit's only at its supply."""
    header = kits.read_header(kit)
    written = float(context["output"]["max_capacitance"]) * 1e3
    if not probe.kit_limits(corner, header):
        return written, "none"
    return written, kits.max_capacitance(kit, result.cell.short) * header.load_scale() * 1e15


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

def cell_context(result, templates):
    cell, kit = result.cell, result.cell.kit
    if getattr(cell, "flop", None):
        return flop_context(result, templates)

    inputs = []
    figures = {}
    for pin in cell.inputs:
        found = pincap.pin_figures(result, pin)
        figures[pin] = found
        inputs.append(input_context(result, templates, pin, found))

    released = None
    if getattr(cell, "three_state", None):
        found = pincap.pin_figures(result, cell.output)
        figures[cell.output] = found
        rise_range, fall_range = pincap.written_ranges(result, cell.output, kinds=("off",))
        released = dict(
            three_state=cell.three_state,
            rise_range=", ".join(number(value * PF) for value in rise_range),
            fall_range=", ".join(number(value * PF) for value in fall_range),
            capacitance=number(found.capacitance * PF),
            rise_capacitance=number(found.rise_capacitance * PF),
            fall_capacitance=number(found.fall_capacitance * PF))

    arcs, power = [], []
    for pin in cell.inputs:
        if any(getattr(state, "three_state", False) for state in cell.states[pin]):
            arcs += three_state_arcs(result, templates, pin)
            continue
        switching = [state for state in cell.states[pin] if state.kind == "switching"]
        for sense in senses(result, pin):
            states = default_states(result, pin, sense)
            arcs.append(arc_context(result, templates, states, None))
        if len(switching) > 1:
            for state in switching:
                own = {name: state.name for name in states}
                arcs.append(arc_context(result, templates, own, logic.when(state.levels)))
        tables = {}
        for edge in ("rise", "fall"):
            arc = result.arcs[states[f"{edge}_power"]]
            size = (len(arc.index_1), len(arc.index_2))
            tables[f"{edge}_power"] = dict(_table2(arc, internal_energy(result, arc, edge), scale=PJ),
                                           template=templates.name("power_lut_template", "energy", POWER, size))
        power.append(dict(pin=pin, tables=tables))

    return dict(common_context(result), inputs=inputs,
                output=dict(output_context(result), function=cell.function, released=released, arcs=arcs,
                            power=power),
                figures=figures)


def common_context(result):
    """Name, area, leakage and power pins of a cell."""
    cell, kit = result.cell, result.cell.kit
    pg_pins = []
    for name, pg_type, voltage in kits.read_pg_pins(kit, cell.short):
        bias = {"VGND": "VNB", "VPWR": "VPB"}.get(name)
        pg_pins.append(dict(name=name, type=pg_type, voltage=voltage, bias=bias))
    leakage = [dict(when=when, value=number(value * NW)) for when, value in sorted(result.leakage.items())]
    return dict(name=cell.full, area=number(kits.cell_area(kit, cell.short)), footprint=cell.full.rsplit("_", 1)[0],
                leakage=leakage, leakage_mean=number(np.mean(list(result.leakage.values())) * NW),
                pg_pins=pg_pins, ff=None)


def output_context(result):
    max_transition = result.probe.max_transition
    return dict(name=result.cell.output, max_capacitance=number(load_at_transition(result, max_transition) * PF),
                max_transition=number(max_transition * NS))


def input_context(result, templates, pin, found):
    """An input pin's capacitance, ranges and pin-level receiver tables."""
    rise_sweep, fall_sweep = pincap.receiver_sweeps(result, pin)
    receiver = {}
    for name, sweep in (("receiver_capacitance1_rise", rise_sweep), ("receiver_capacitance2_rise", rise_sweep),
                        ("receiver_capacitance1_fall", fall_sweep), ("receiver_capacitance2_fall", fall_sweep)):
        item = sweep.tables[name]
        receiver[name] = dict(index_1=_axis(item.index_1, NS), entries=[number(v * PF) for v in item.values])
    rise_range, fall_range = pincap.written_ranges(result, pin)
    return dict(
        name=pin,
        rise_range=", ".join(number(value * PF) for value in rise_range),
        fall_range=", ".join(number(value * PF) for value in fall_range),
        capacitance=number(found.capacitance * PF),
        rise_capacitance=number(found.rise_capacitance * PF),
        fall_capacitance=number(found.fall_capacitance * PF),
        receiver=receiver,
        receiver_template=templates.name("lu_table_template", "receiver_slew", SLEW_LOAD[:1],
                                         (len(rise_sweep.index_1),)))


# ---------------------------------------------------------------------------
# Library
# ---------------------------------------------------------------------------

def voltage_map(header, vdd):
    mapped = []
    for name, value in header.voltage_map.items():
        mapped.append((name, number(vdd if value > 0 else 0.0)))
    return mapped


def waveform_context(wave):
    if wave is None:
        return None
    return dict(name=wave["name"], index_1=[number(v) for v in wave["index_1"]],
                index_2=[number(v) for v in wave["index_2"]],
                rows=[[number(v) for v in row] for row in wave["values"]])


def write(kit, corner, results, probe, path, banner):
    header = edge.corner_header(kit, corner)
    templates = Templates()
    cells = [cell_context(result, templates) for result in results]

    # below threshold the corner's own gate edge is declared in place of the kit's waveform
    wave = header.driver_waveform
    if edge.gate_edge(corner):
        wave = edge.liberty_waveform(header, [slew * NS for slew in probe.slew_axis])
    text = spice.render(
        "liberty/library.lib.j2", banner=banner, library=f"{kit.library}__{corner.name}",
        header=header, corner=corner, max_transition=number(probe.max_transition * NS),
        voltage_map=voltage_map(header, corner.vdd), templates=templates.listed(),
        waveform=waveform_context(wave), cells=cells)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return cells


# ---------------------------------------------------------------------------
# Flip-flops
# ---------------------------------------------------------------------------

CONSTRAINT = ("related_pin_transition", "constrained_pin_transition")
INPUT_POWER = ("input_transition_time",)


def _largest_arc(result, arcs, table_name, pin):
    """The arc whose table is greatest at the pin's reference point."""
    x, y = result.probe.reference_slew, result.probe.cells[result.cell.short].reference_load(pin)
    return max(arcs, key=lambda arc: arc.tables[table_name].lookup(x, y))


def flop_receiver_state(result, pin, table_name):
    """The switching state whose receiver table a timing group of Q carries."""
    arcs = [arc for arc in result.arcs.values() if arc.state.pin == pin]
    return _largest_arc(result, arcs, table_name, pin).state.name


def flop_arc(result, templates, pin, kind, sense):
    """One timing group of Q: each table from the switching state that has it, and each receiver
    table from the one that is greatest at the reference point."""
    arcs = [arc for arc in result.arcs.values() if arc.state.pin == pin]
    tables, receiver = {}, {}
    for name in characterise.TIMING_TABLES:
        owners = [arc for arc in arcs if name in arc.tables]
        if not owners:
            continue
        arc = owners[0]
        size = (len(arc.index_1), len(arc.index_2))
        tables[name] = dict(_table2(arc, arc.tables[name].values, scale=NS),
                            template=templates.name("lu_table_template", "delay", SLEW_LOAD, size))
    for name in characterise.RECEIVER_TABLES:
        arc = _largest_arc(result, arcs, name, pin)
        size = (len(arc.index_1), len(arc.index_2))
        receiver[name] = dict(_table2(arc, arc.tables[name].values, scale=PF),
                              template=templates.name("lu_table_template", "receiver", SLEW_LOAD, size))
    note = "; ".join(f"{name} taken with {arc.state.name}" for arc in arcs for name in arc.timing_names)
    return dict(pin=pin, sense=sense, when=None, sdf_cond=None, tables=tables, receiver=receiver, note=note,
                kind=kind, zero=[])


def flop_energy(result, arc, table_name):
    """Q's energy table of one arc: supply energy of the edge that moves Q, less the leakage of the
    state it leaves and the load's C*V^2 where Q rises."""
    edge = arc.names[table_name].rsplit("_", 1)[1]
    leakage = result.leakage[flop.after_when(result.cell, arc.state, edge)]
    return energy_rows(arc, edge, leakage, table_name.startswith("cell_rise"), result.corner.vdd)


def flop_power(result, templates, pin):
    arcs = [arc for arc in result.arcs.values() if arc.state.pin == pin]
    tables = {}
    for arc in arcs:
        for name in arc.timing_names:
            if not name.startswith("cell_"):
                continue
            power = name.replace("cell_", "") + "_power"
            size = (len(arc.index_1), len(arc.index_2))
            tables[power] = dict(_table2(arc, flop_energy(result, arc, name), scale=PJ),
                                 template=templates.name("power_lut_template", "energy", POWER, size))
    return dict(pin=pin, tables=dict(sorted(tables.items())))


def clock_power(result, templates, pin):
    """Energy of the clock's edges with Q held, from the holding state that draws the most at the
    reference slew, over the slew axis."""
    sweeps = [sweep for sweep in result.sweeps.values() if sweep.state.pin == pin and sweep.state.kind == "holding"]
    x = result.probe.reference_slew
    tables = {}
    for edge in ("rise", "fall"):
        def energy(sweep, slew):
            found = sweep.points[slew]
            after = flop.after_when(result.cell, sweep.state, edge)
            return getattr(found, f"energy_{edge}") - result.leakage[after] * getattr(found, f"window_{edge}")
        chosen = max(sweeps, key=lambda sweep: table.Table(sweep.index_1, None,
                                                             [energy(sweep, s) for s in sweep.index_1]).lookup(x))
        tables[f"{edge}_power"] = dict(index_1=_axis(chosen.index_1, NS),
                                       entries=[number(energy(chosen, s) * PJ) for s in chosen.index_1],
                                       template=templates.name("power_lut_template", "energy_slew", INPUT_POWER,
                                                               (len(chosen.index_1),)))
    return [dict(tables=tables)]


def constraint_checks(result, templates, pin):
    """setup, hold, recovery, removal and pulse-width groups of one pin, in the kit's order."""
    rule = result.cell.spec.flop
    groups = {}
    for kind in flop.kinds(rule):
        if kind.pin != pin or (kind.timing, kind.pin) in getattr(result, "left_out", {}):
            continue
        item = result.constraints[flop.table_key(kind)].table
        related = pin if flop.pulse(kind) else kind.related
        group = groups.setdefault(kind.timing, dict(related=related, kind=kind.timing, tables={}, note=None))
        if flop.pulse(kind):
            group["tables"][kind.table] = dict(
                index_1=_axis(item.index_1, NS), entries=[number(value * NS) for value in item.values],
                template=templates.name("lu_table_template", "pulse", CONSTRAINT[:1], (len(item.index_1),)))
            continue
        group["tables"][kind.table] = dict(_table2(item, item.values, scale_2=NS, scale=NS),
                                           template=templates.name("lu_table_template", "constraint", CONSTRAINT,
                                                                   (len(item.index_1), len(item.index_2))))
    for group in groups.values():
        group["note"] = (f"bisection to {flop.SEARCH_SECONDS * 1e12:g} ps or {flop.SEARCH_PERCENT:g} %, Q loaded "
                         f"with {flop.CONSTRAINT_LOAD * 1e15:g} fF; passes where Q settles and the clock to Q "
                         f"delay grows by at most {(flop.DEGRADE - 1) * 100:.0f} %")
    return list(groups.values())


def flop_context(result, templates):
    cell = result.cell
    rule = cell.spec.flop
    inputs, figures = [], {}
    for pin in cell.inputs:
        found = pincap.pin_figures(result, pin)
        figures[pin] = found
        item = input_context(result, templates, pin, found)
        item["clock"] = pin == rule.clock
        item["checks"] = constraint_checks(result, templates, pin)
        item["power"] = clock_power(result, templates, pin) if pin == rule.clock else []
        inputs.append(item)
    arcs = [flop_arc(result, templates, rule.clock, "rising_edge", "non_unate"),
            flop_arc(result, templates, rule.clear, "clear", "positive_unate")]
    power = [flop_power(result, templates, rule.clock), flop_power(result, templates, rule.clear)]
    context = common_context(result)
    context["ff"] = dict(cell.flop)
    return dict(context, inputs=inputs,
                output=dict(output_context(result), function=cell.function, released=None, arcs=arcs, power=power),
                figures=figures)
