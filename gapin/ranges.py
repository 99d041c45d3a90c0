# ---------------------------------------------------------------------------
# ranges.py: capacitance range definitions judged on whole paths
# ---------------------------------------------------------------------------
import argparse
import gzip
import re
import sys
from dataclasses import replace
from pathlib import Path

from gapin import bench, checks, corners, kits, paths, pincap, readback, spice, table

# review path: p1 at the 50 ps input transition and 10 fF load of the review
REVIEW_TRANSITION = 50e-12
REFERENCE         = paths.PATHS[0]
KIT               = "kit"


# ---------------------------------------------------------------------------
# Definitions
# ---------------------------------------------------------------------------

def _edges(found):
    return [item.rise for item in found], [item.fall for item in found]


def over_grid(result, pin):
    """Every state at its reference point and at every grid and sweep point."""
    found = []
    for state in result.cell.states[pin]:
        found.append(result.reference[state.name])
        if state.name in result.arcs:
            found += list(result.arcs[state.name].points.values())
        if state.name in result.sweeps:
            found += list(result.sweeps[state.name].points.values())
    return _edges(found)


def over_every_state(result, pin):
    """Every state at the reference point, the held state of a one-class pin included."""
    return _edges([result.reference[state.name] for state in result.cell.states[pin]])


def over_states(result, pin):
    """The switching and holding states at the reference point; pincap's definition."""
    return pincap.range_edges(result, pin)


def _over_slews(result, pin, slews_from):
    """Every real state at the reference load, at each slew index from the given one up."""
    rises, falls = [], []
    load = result.probe.cells[result.cell.short].reference_load(pin)
    for state in result.cell.states[pin]:
        if state.kind == "held":
            continue
        if state.name in result.arcs:
            arc = result.arcs[state.name]
            for edge, out in (("rise", rises), ("fall", falls)):
                values = [[getattr(arc.points[(x, y)], edge) for y in arc.index_2] for x in arc.index_1]
                lookup = table.Table(arc.index_1, arc.index_2, values)
                out += [lookup.lookup(x, load) for x in arc.index_1 if x >= slews_from(result)]
        else:
            sweep = result.sweeps[state.name]
            for x in sweep.index_1:
                if x >= slews_from(result):
                    rises.append(sweep.points[x].rise)
                    falls.append(sweep.points[x].fall)
    return rises, falls


def slower_edges(result, pin):
    """Least over the real states at the reference point, greatest over them at the reference
    load and every slew from the reference one to max_transition."""
    low_rises, low_falls = pincap.range_edges(result, pin)
    rises, falls = _over_slews(result, pin, lambda found: found.probe.reference_slew * (1 - 1e-9))
    return low_rises + [max(rises)], low_falls + [max(falls)]


def settled_upper(result, pin):
    """Least edge value over the real states at the reference point, greatest settled
    value over them, which holds the whole Miller charge that a slow edge delivers."""
    rises, falls = pincap.range_edges(result, pin)
    states = [result.reference[state.name] for state in result.cell.states[pin] if state.kind != "held"]
    upper = max(pincap.settled(found) for found in states)
    return rises + [upper], falls + [upper]


def by_supply(result, pin):
    """The written scalar's spread over the switching and holding states."""
    rise, fall = pincap.written_ranges(result, pin, kinds=("switching", "holding"))
    return list(rise), list(fall)


def by_supply_switching(result, pin):
    """The written definition, the written scalar's spread over the switching states alone, in
    which the pin's edge reaches the output, as every receiver on a timed path is."""
    rise, fall = pincap.written_ranges(result, pin)
    return list(rise), list(fall)


def every_slew(result, pin):
    """Every real state at the reference load and every slew index."""
    return _over_slews(result, pin, lambda found: 0.0)


DEFINITIONS = {
    "grid":        ("every state at every grid and sweep point (the first library)", over_grid),
    "every_state": ("every state at the reference point, held states included", over_every_state),
    "states":      ("switching and holding states at the reference point, as the datasheet spread", over_states),
    "slower":      ("least at the reference point, greatest at slower edges, reference load", slower_edges),
    "settled":     ("least edge value at the reference point, greatest settled value", settled_upper),
    "every_slew":  ("switching and holding states at every slew index, reference load", every_slew),
    "supply":      ("least and greatest of the written scalar's value over the switching and holding states",
                    by_supply),
    "switching":   ("least and greatest of the written scalar's value over the switching states (written)",
                    by_supply_switching),
    "none":        ("no range attributes, so that OpenSTA uses rise and fall_capacitance", None),
}


# ---------------------------------------------------------------------------
# Liberty variants
# ---------------------------------------------------------------------------

CELL_LINE  = re.compile(r'^\s*cell \("([^"]+)"\)')
PIN_LINE   = re.compile(r'^\s*pin \("([^"]+)"\)')
RANGE_LINE = re.compile(r'^\s*(rise|fall)_capacitance_range \(')
FALL_LINE  = re.compile(r'^(\s*)fall_capacitance : ')


def variant(text, ranges):
    """Liberty text whose inputs carry the given ranges after fall_capacitance, or none where
    ranges is None. Ranges already in the text are dropped."""
    lines, cell, pin = [], None, None
    for line in text.splitlines():
        if match := CELL_LINE.match(line):
            cell = match.group(1)
        elif match := PIN_LINE.match(line):
            pin = match.group(1)
        elif RANGE_LINE.match(line):
            continue
        lines.append(line)
        if (match := FALL_LINE.match(line)) and ranges is not None:
            for edge in ("rise", "fall"):
                low, high = ranges[(cell, pin)][edge]
                lines.append(f"{match.group(1)}{edge}_capacitance_range ({low * 1e12:.7g}, {high * 1e12:.7g});")
    return "\n".join(lines) + "\n"


def ranges_of(results, definition):
    function = DEFINITIONS[definition][1]
    if function is None:
        return None
    found = {}
    for result in results.values():
        for pin in result.cell.inputs:
            rises, falls = function(result, pin)
            found[(result.cell.full, pin)] = {"rise": (min(rises), max(rises)), "fall": (min(falls), max(falls))}
    return found


# ---------------------------------------------------------------------------
# Study
# ---------------------------------------------------------------------------

def study(kit_name, corner_name, root):
    """Rows of every definition and tie style, and of the kit's own Liberty where the kit ships
    the corner, against one set of ngspice arrivals."""
    kit = kits.kit(kit_name)
    corner = corners.corner(corner_name)
    liberty = paths.characterised_path(kit_name, corner_name)
    outputs = paths.outputs_of(liberty)
    probe = paths.load_probe(kit_name, corner_name)
    timed = [path for path in paths.PATHS if all(kit.cell_name(cell) in outputs for cell in path.cells())]
    transitions = paths.transitions_for(timed, probe)
    if kits.read_header(kit).nom_voltage == corner.vdd:
        timed.append(replace(REFERENCE, name="review", transition=REVIEW_TRANSITION / probe.s1))
        transitions["review"] = REVIEW_TRANSITION
    folder = spice.build_dir() / "ranges" / kit_name / corner_name
    written = paths.sta_arrivals(liberty, paths.verilog(kit, timed, outputs), paths.sdc(timed, transitions),
                                 timed, folder / "written")
    simulated, _ = paths.simulate(kit, corner, timed, transitions, written, outputs, root)

    results = checks.load_results(kit_name, corner_name)
    text = liberty.read_text()
    variants = {}
    for definition in DEFINITIONS:
        path = folder / f"{definition}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(variant(text, ranges_of(results, definition)))
        variants[definition] = path

    # the kit's Liberty, uncompressed, where it ships the corner
    shipped = kit.liberty(corner_name)
    if shipped is not None:
        variants[KIT] = folder / "kit.lib"
        opener = gzip.open if shipped.suffix == ".gz" else open
        with opener(shipped, "rt") as source:
            variants[KIT].write_text(source.read())

    cells = readback.read(liberty)
    past = {path.name for path in timed if paths.beyond_limits(kit, path, cells)}
    rows = []
    for definition, path in variants.items():
        for ties in paths.TIES:
            sta = paths.sta_arrivals(path, paths.verilog(kit, timed, outputs, ties), paths.sdc(timed, transitions, ties),
                                     timed, folder / f"{definition}_{ties}")
            for row in paths.judge(kit_name, corner_name, timed, sta, simulated, ties):
                row.beyond = "past a design limit" if row.path in past else ""
                rows.append((definition, ties, row))
    return rows


def summary(rows):
    """Worst max-path and min-path error of each definition and tie style, review path aside."""
    table = {}
    for definition, ties, row in rows:
        if row.path == "review" or row.beyond:
            continue
        entry = table.setdefault((definition, ties), {"max": None, "min": None, "misses": 0, "rows": 0})
        current = entry[row.kind]
        if current is None or abs(row.error_pct) > abs(current.error_pct):
            entry[row.kind] = row
        entry["misses"] += not row.passed
        entry["rows"] += 1
    return table


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def report(found, run):
    lines = ["# Capacitance range definitions", "",
             f"Generated by gapin.ranges from the run '{run}', on the characterised libraries.",
             "Each definition below is written into a copy of the library, and OpenSTA times every path of",
             "gapin/paths.py whose cells the library holds, with the side inputs tied as netlist constants and",
             "as ports under set_case_analysis, and the arcs that constants disable disabled explicitly.",
             "ngspice times the same paths once on the extracted netlists. A path past a driver's",
             f"max_capacitance is left out of the table. The bound is {paths.BOUND_PCT:g} %.", "",
             "## 1. Definitions", "",
             "The table below names each definition of rise_capacitance_range and fall_capacitance_range.", "",
             "| definition | range of each pin and edge |", "|------------|----------------------------|"]
    lines += [f"| {name} | {meaning} |" for name, (meaning, _) in DEFINITIONS.items()]
    lines += [f"| {KIT} | the kit's own Liberty, where the kit ships the corner |", "",
              "## 2. Worst path errors", "",
              "The table below gives the worst error of max and min paths, OpenSTA against ngspice, the",
              "count of path, sense and edge rows outside the bound, and the least margin to it.", "",
              "| kit | corner | definition | ties | worst max (%) | worst min (%) | outside | margin (%) |",
              "|-----|--------|------------|------|---------------|---------------|---------|------------|"]
    for (kit_name, corner_name), rows in found.items():
        for (definition, ties), entry in summary(rows).items():
            worst_max, worst_min = entry["max"], entry["min"]
            lines.append(f"| {kit_name} | {corner_name} | {definition} | {ties} | "
                         f"{worst_max.error_pct:+.2f} ({worst_max.path} {worst_max.edge}) | "
                         f"{worst_min.error_pct:+.2f} ({worst_min.path} {worst_min.edge}) | "
                         f"{entry['misses']} of {entry['rows']} | "
                         f"{paths.BOUND_PCT - max(abs(worst_max.error_pct), abs(worst_min.error_pct)):+.2f} |")
    lines += ["", "## 3. Review path", "",
              "The table below gives the review's five-stage path at 50 ps and 10 fF with its side inputs under",
              "case analysis, as the review timed it. Arrivals are in ns, for a rising and a falling input.", "",
              "| kit | definition | max rise | max fall | min rise | min fall | ngspice rise | ngspice fall |",
              "|-----|------------|----------|----------|----------|----------|--------------|--------------|"]
    for (kit_name, corner_name), rows in found.items():
        review = {}
        for definition, ties, row in rows:
            if row.path == "review" and ties == "case":
                review.setdefault(definition, {})[(row.kind, row.edge)] = row
        for definition, cells in review.items():
            lines.append(f"| {kit_name} | {definition} | "
                         + " | ".join(f"{cells[(kind, edge)].sta * 1e9:.4f}" for kind in ("max", "min")
                                      for edge in ("rise", "fall"))
                         + " | " + " | ".join(f"{cells[('max', edge)].spice * 1e9:.4f}" for edge in ("rise", "fall"))
                         + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gapin.ranges")
    parser.add_argument("--kit", action="append", choices=["hd", "hdll"])
    parser.add_argument("--corner", action="append")
    parser.add_argument("--report")
    arguments = parser.parse_args(argv)
    kit_names = arguments.kit or ["hd", "hdll"]
    corner_names = arguments.corner or [kits.REFERENCE_CORNER]

    found = {}
    try:
        for kit_name in kit_names:
            for corner_name in corner_names:
                found[(kit_name, corner_name)] = study(kit_name, corner_name, spice.ROOT)
    except (paths.PathError, checks.CheckError, spice.RunError, kits.KitError) as error:
        print(f"ranges: {error}")
        return 1
    text = report(found, f"make ranges at commit {bench.commit()}")
    print(text)
    if arguments.report:
        Path(arguments.report).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
