# ---------------------------------------------------------------------------
# scalars.py: capacitance scalar definitions judged on whole paths
# ---------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

from gapin import bench, checks, corners, kits, paths, pincap, ranges, spice


# ---------------------------------------------------------------------------
# Definitions
# ---------------------------------------------------------------------------

def at_reference(result, pin):
    return pincap.reference_edges(result, pin)


def at_s4(result, pin):
    return pincap.edges_at_slew(result, pin, result.probe.s4)


def slower(result, pin):
    """Greatest edge value over the real states at the reference load and every slew index from the
    reference slew up, where the Miller charge of a slow edge falls inside the edge."""
    found = [pincap.edges_at_slew(result, pin, slew) for slew in result.probe.slew_axis
             if slew >= result.probe.reference_slew * (1 - 1e-9)]
    return max(rise for rise, _ in found), max(fall for _, fall in found)


def by_supply(low_voltage):
    """The reference edge value at the kit's own supply, another definition below it."""
    def chosen(result, pin):
        if not pincap.at_kit_supply(result):
            return low_voltage(result, pin)
        return at_reference(result, pin)
    return chosen


DEFINITIONS = {
    "reference":     ("greatest edge value over the states at the reference point (the first library's)",
                      at_reference),
    "s4":            ("greatest edge value over the real states at the corner's s4 and the reference load",
                      at_s4),
    "slower":        ("greatest edge value over the real states at the reference load and every slew index "
                      "from the reference slew up", slower),
    "settled":       ("greatest settled value over the real states", pincap.settled_greatest),
    "supply_settled": ("the reference edge value at 1.8 V, the settled value at 0.5 V (written)",
                       by_supply(pincap.settled_greatest)),
    "supply_s4":     ("the reference edge value at 1.8 V, the edge value at s4 at 0.5 V", by_supply(at_s4)),
}


# ---------------------------------------------------------------------------
# Liberty variants
# ---------------------------------------------------------------------------

SCALAR_LINE = re.compile(r'^(\s*)(capacitance|rise_capacitance|fall_capacitance) : [^;]+;\s*$')


def variant(text, scalars):
    """Liberty text whose input pins carry the given rise and fall scalars (F), capacitance their mean.
    Range groups are dropped, because OpenSTA ignores the scalars where a range is present."""
    lines, cell, pin, seen = [], None, None, set()
    for line in text.splitlines():
        if ranges.RANGE_LINE.match(line):
            continue
        if match := ranges.CELL_LINE.match(line):
            cell = match.group(1)
        elif match := ranges.PIN_LINE.match(line):
            pin = match.group(1)
        elif (match := SCALAR_LINE.match(line)) and (cell, pin) in scalars:
            rise, fall = scalars[(cell, pin)]
            value = {"capacitance": 0.5 * (rise + fall), "rise_capacitance": rise, "fall_capacitance": fall}
            line = f"{match.group(1)}{match.group(2)} : {value[match.group(2)] * 1e12:.7g};"
            seen.add((cell, pin))
        lines.append(line)
    if seen != set(scalars):
        missing = ", ".join(f"{cell} {pin}" for cell, pin in sorted(set(scalars) - seen))
        raise paths.PathError(f"no scalar lines for {missing}")
    return "\n".join(lines) + "\n"


def scalars_of(results, definition):
    function = DEFINITIONS[definition][1]
    return {(result.cell.full, pin): function(result, pin)
            for result in results.values() for pin in result.cell.inputs}


# ---------------------------------------------------------------------------
# Study
# ---------------------------------------------------------------------------

def study(kit_name, corner_name, root, cells=None):
    """Rows of every definition and tie style against one set of ngspice arrivals."""
    kit = kits.kit(kit_name)
    corner = corners.corner(corner_name)
    liberty = paths.characterised_path(kit_name, corner_name)
    outputs = paths.outputs_of(liberty)
    timed = [path for path in paths.PATHS if all(kit.cell_name(cell) in outputs for cell in path.cells())
             and (cells is None or set(path.cells()) <= set(cells))]
    if not timed:
        raise paths.PathError(f"no path runs on the cells of {liberty}")
    transitions = paths.transitions_for(timed, paths.load_probe(kit_name, corner_name))
    folder = spice.build_dir() / "scalars" / kit_name / corner_name
    results = checks.load_results(kit_name, corner_name)
    text = liberty.read_text()

    timings = {}
    for definition in DEFINITIONS:
        path = folder / f"{definition}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(variant(text, scalars_of(results, definition)))
        timings[definition] = paths.time_library(kit, path, timed, transitions, outputs, folder / definition)

    # one ngspice run, its window long enough for the slowest variant
    longest = {key: max(found[key] for timing in timings.values() for found in timing.values())
               for key in timings["reference"]["constant"]}
    simulated, _ = paths.simulate(kit, corner, timed, transitions, longest, outputs, root)

    rows = []
    for definition, timing in timings.items():
        for ties, arrivals in timing.items():
            rows += [(definition, row) for row in paths.judge(kit_name, corner_name, timed, arrivals, simulated, ties)]
    return rows


def summary(rows):
    """Worst max-path and min-path error of each definition, and its count outside the bound."""
    found = {}
    for definition, row in rows:
        entry = found.setdefault(definition, {"max": None, "min": None, "misses": 0, "rows": 0})
        current = entry[row.kind]
        if current is None or abs(row.error_pct) > abs(current.error_pct):
            entry[row.kind] = row
        entry["misses"] += not row.passed
        entry["rows"] += 1
    return found


def margin(entry):
    """Least distance to the bound over both senses, in percent; negative where a row misses."""
    return paths.BOUND_PCT - max(abs(entry["max"].error_pct), abs(entry["min"].error_pct))


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def report(found, run):
    lines = ["# Capacitance scalar definitions", "",
             f"Generated by gapin.scalars from the run '{run}'.",
             "Each definition below is written into a copy of each characterised library, without its range",
             "groups, and OpenSTA times every path of gapin/paths.py whose cells the library holds, with the",
             "side inputs as netlist constants and as ports under set_case_analysis, against one ngspice run",
             f"of the same paths on the extracted netlists. The bound is {paths.BOUND_PCT:g} %.", "",
             "## 1. Definitions", "",
             "The table below names each definition of rise_capacitance and fall_capacitance.", "",
             "| definition | value of each input pin and edge |", "|------------|------------------|"]
    lines += [f"| {name} | {meaning} |" for name, (meaning, _) in DEFINITIONS.items()]
    lines += ["", "## 2. Worst path errors", "",
              "The table below gives the worst error of max and min paths over both tie styles, OpenSTA against",
              "ngspice, the count of rows outside the bound and the least margin to it.", "",
              "| kit | corner | definition | worst max (%) | worst min (%) | outside | margin (%) |",
              "|-----|--------|------------|---------------|---------------|---------|------------|"]
    for (kit_name, corner_name), rows in found.items():
        for definition, entry in summary(rows).items():
            worst_max, worst_min = entry["max"], entry["min"]
            lines.append(f"| {kit_name} | {corner_name} | {definition} | "
                         f"{worst_max.error_pct:+.2f} ({worst_max.path} {worst_max.ties} {worst_max.edge}) | "
                         f"{worst_min.error_pct:+.2f} ({worst_min.path} {worst_min.ties} {worst_min.edge}) | "
                         f"{entry['misses']} of {entry['rows']} | {margin(entry):+.2f} |")
    lines += ["", "## 3. Every path", "",
              "The table below gives each path's worst row under each definition, in percent.", ""]
    names = list(DEFINITIONS)
    lines += ["| kit | corner | path | " + " | ".join(names) + " |",
              "|-----|--------|------|" + "|".join("---" for _ in names) + "|"]
    for (kit_name, corner_name), rows in found.items():
        worst = {}
        for definition, row in rows:
            key = (row.path, definition)
            if key not in worst or abs(row.error_pct) > abs(worst[key].error_pct):
                worst[key] = row
        for path in dict.fromkeys(row.path for _, row in rows):
            lines.append(f"| {kit_name} | {corner_name} | {path} | "
                         + " | ".join(f"{worst[(path, name)].error_pct:+.2f}" for name in names) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gapin.scalars")
    parser.add_argument("--kit", action="append", choices=["hd", "hdll"])
    parser.add_argument("--corner", action="append")
    parser.add_argument("--cell", action="append")
    parser.add_argument("--report")
    arguments = parser.parse_args(argv)
    kit_names = arguments.kit or ["hd", "hdll"]
    corner_names = arguments.corner or [kits.REFERENCE_CORNER]

    found = {}
    try:
        for kit_name in kit_names:
            for corner_name in corner_names:
                found[(kit_name, corner_name)] = study(kit_name, corner_name, spice.ROOT, arguments.cell)
    except (paths.PathError, checks.CheckError, spice.RunError, kits.KitError, pincap.PinCapError) as error:
        print(f"scalars: {error}")
        return 1
    text = report(found, f"make scalars at commit {bench.commit()}")
    print(text)
    if arguments.report:
        Path(arguments.report).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
