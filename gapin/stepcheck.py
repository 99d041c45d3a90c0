# ---------------------------------------------------------------------------
# stepcheck.py: cell-deck figures against finer steps and the first deck
# ---------------------------------------------------------------------------
import argparse
import json
import math
import os
import pickle
import subprocess
import sys
from pathlib import Path

from gapin import bench, cells, characterise, corners, kits, measure, netlists, spice

FIRST_LIBRARY = "e10477f"
FINE_STEPS    = 20000
KINDS = {
    # figure kind: keys, unit and scale of the printed absolute difference
    "edge charge":    (["q_rise_1", "q_rise_2", "q_fall_1", "q_fall_2"], "fC", 1e15),
    "settled charge": (["q_rise_settled", "q_fall_settled"], "fC", 1e15),
    "supply charge":  (["q_supply_rise", "q_supply_fall"], "fC", 1e15),
    "delay":          (["delay_in_rise", "delay_in_fall"], "ps", 1e12),
    "slew":           (["slew_in_rise", "slew_in_fall"], "ps", 1e12),
}

# The first library's deck, built by that commit's own code from the same point list.
FIRST_DECK = """
import json, pickle, sys
from gapin import cells, characterise, kits, corners, netlists, spice
kit_name, corner_name, short, probe_path, points_path = sys.argv[1:6]
kit = kits.kit(kit_name)
corner = corners.corner(corner_name)
cell = cells.load(kit, short)
with open(probe_path, "rb") as handle:
    probe = pickle.load(handle)
result = characterise.CellResult(cell, corner, "extracted", probe)
netlist = characterise.netlist_for(cell, "extracted", spice.ROOT)
builder = characterise.DeckBuilder(result, kits.read_header(kit), netlist, netlists.subckt_ports(netlist, cell.full))
states = {state.name: state for pin in cell.inputs for state in cell.states[pin]}
for name, slew, load, group in json.load(open(points_path)):
    builder.add(states[name], slew, load, group, (group, name, slew, load))
deck = builder.deck("stepcheck")
print(json.dumps({"hash": spice.deck_hash(deck), "values": spice.run(deck)}))
"""


class StepCheckError(Exception):
    pass


# ---------------------------------------------------------------------------
# Points and decks
# ---------------------------------------------------------------------------

def point_list(cell, probe):
    """Every state's reference point and a three by three grid of each switching state."""
    cell_probe = probe.cells[cell.short]
    slews, loads = probe.slew_axis, cell_probe.load_axis
    listed = []
    for pin in cell.inputs:
        for state in cell.states[pin]:
            listed.append((state.name, probe.reference_slew, cell_probe.reference_load(pin), "reference"))
            if state.kind == "switching":
                for x in (slews[0], slews[len(slews) // 2], slews[-1]):
                    for y in (loads[0], loads[len(loads) // 2], loads[-1]):
                        listed.append((state.name, float(x), float(y), "grid"))
    return listed


def current_deck(cell, corner, probe, listed, steps):
    result = characterise.CellResult(cell, corner, "extracted", probe)
    netlist = characterise.netlist_for(cell, "extracted", spice.ROOT)
    kept = measure.STEPS
    measure.STEPS = steps
    try:
        builder = characterise.DeckBuilder(result, kits.read_header(cell.kit), netlist,
                                           netlists.subckt_ports(netlist, cell.full))
        states = {state.name: state for pin in cell.inputs for state in cell.states[pin]}
        for name, slew, load, group in listed:
            builder.add(states[name], slew, load, group, (group, name, slew, load))
        return builder.deck("stepcheck" if steps == kept else f"stepcheck{steps}")
    finally:
        measure.STEPS = kept


def first_library():
    """A work tree of the first library's commit, made once in the build folder."""
    tree = spice.build_dir() / "firstlib"
    if not (tree / "gapin").is_dir():
        result = subprocess.run(["git", "worktree", "add", "--detach", str(tree), FIRST_LIBRARY],
                                cwd=spice.ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise StepCheckError(f"cannot check out {FIRST_LIBRARY}: {result.stderr.strip()}")
    return tree


def first_deck(kit_name, corner_name, short, probe_path, listed, folder):
    tree = first_library()
    points_path = folder / f"{kit_name}_{corner_name}_{short}.json"
    points_path.write_text(json.dumps(listed))
    # The first deck's netlists are read from this build, so that both decks simulate one netlist.
    (tree / "build").mkdir(exist_ok=True)
    extracted = tree / "build" / "extracted"
    if not extracted.exists():
        extracted.symlink_to(spice.build_dir() / "extracted")
    environment = dict(os.environ, PYTHONPATH=str(tree), GAPIN_BUILD=str(spice.build_dir()))
    result = subprocess.run([sys.executable, "-c", FIRST_DECK, kit_name, corner_name, short, str(probe_path),
                             str(points_path)], cwd=tree, env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        raise StepCheckError(f"the first deck of {kit_name} {corner_name} {short} failed: "
                             f"{result.stderr.strip()[-400:]}")
    return json.loads(result.stdout.splitlines()[-1])


def cost(key):
    entry = spice.build_dir() / "cache" / f"{key}.json"
    return json.loads(entry.read_text())["cost"]


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def worst(values, other, reference, points):
    """Worst difference of each figure kind between two decks, relative to the reference deck's
    value. Supply charge is taken relative to the larger supply charge of the point, because one
    edge draws almost none. A difference against a zero reference is infinite."""
    found = {}
    for kind, (keys, unit, scale) in KINDS.items():
        relative, absolute = 0.0, 0.0
        for point in points:
            for deck in (values, other, reference):
                if point not in deck:
                    raise StepCheckError(f"point {point} is missing from a deck")
            base_supply = max(abs(reference[point]["q_supply_rise"]), abs(reference[point]["q_supply_fall"]))
            for key in keys:
                if key not in reference[point]:
                    continue
                difference = abs(values[point][key] - other[point][key])
                base = base_supply if kind == "supply charge" else abs(reference[point][key])
                if base:
                    relative = max(relative, difference / base * 100)
                elif difference:
                    relative = math.inf
                absolute = max(absolute, difference * scale)
        found[kind] = (relative, absolute, unit)
    return found


def check(kit_name, corner_name, short, folder, steps=None):
    kit = kits.kit(kit_name)
    corner = corners.corner(corner_name)
    cell = cells.load(kit, short)
    probe_path = spice.build_dir() / "results" / "extracted" / kit_name / corner_name / "probe.pkl"
    if not probe_path.exists():
        raise StepCheckError(f"no corner probe at {probe_path}")
    with open(probe_path, "rb") as handle:
        probe = pickle.load(handle)
    listed = point_list(cell, probe)

    decks = {"current": current_deck(cell, corner, probe, listed, steps or measure.STEPS),
             "fine": current_deck(cell, corner, probe, listed, FINE_STEPS)}
    values = {name: spice.run(deck) for name, deck in decks.items()}
    costs = {name: cost(spice.deck_hash(deck)) for name, deck in decks.items()}
    first = first_deck(kit_name, corner_name, short, probe_path, listed, folder)
    values["first"] = first["values"]
    costs["first"] = cost(first["hash"])

    points = sorted(values["fine"])
    fine = values["fine"]
    return dict(points=len(listed),
                current=worst(values["current"], fine, fine, points),
                first=worst(values["first"], fine, fine, points),
                moved=worst(values["current"], values["first"], fine, points),
                seconds={name: found["wall_s"] for name, found in costs.items()})


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="gapin.stepcheck")
    parser.add_argument("--kit", action="append", choices=["hd", "hdll"])
    parser.add_argument("--corner", action="append")
    parser.add_argument("--cell", action="append")
    parser.add_argument("--report", required=True)
    # a step bound other than the cell deck's, to show what it would change
    parser.add_argument("--steps", type=int, default=measure.STEPS)
    arguments = parser.parse_args(argv)
    folder = spice.build_dir() / "stepcheck"
    folder.mkdir(parents=True, exist_ok=True)

    rows = []
    for kit_name in arguments.kit or ["hd", "hdll"]:
        for corner_name in arguments.corner or ["tt_025C_1v80", "tt_000C_0v50"]:
            for short in arguments.cell or list(cells.CELLS):
                found = check(kit_name, corner_name, short, folder, arguments.steps)
                rows.append((kit_name, corner_name, short, found))
                print(f"{kit_name} {corner_name} {short}: {found['points']} points, deck seconds "
                      + ", ".join(f"{name} {value:.1f}" for name, value in found["seconds"].items()))

    run = f"make stepcheck at commit {bench.commit()}"
    if arguments.steps != measure.STEPS:
        run = f"python -m gapin.stepcheck --steps {arguments.steps} at commit {bench.commit()}"
    lines = ["# Transient measurement check", "",
             f"Generated by gapin.stepcheck from the run '{run}'. Each cell deck of the CI sample is run on a",
             "fixed set of points, every state's reference point and a three by three grid of slew and load",
             f"for each switching state, in three ways: the current deck at a step bound of a {arguments.steps}th of",
             f"each window, the current deck at a {FINE_STEPS}th (the fine deck), and the deck that wrote the first library, at commit",
             f"{FIRST_LIBRARY}, on the same netlist. Every relative difference is taken against the fine deck's",
             "value. Supply charge differences are taken relative to the larger supply charge of the point,",
             "because the edge that discharges the output draws almost none.", "",
             "## 1. Worst difference of each figure kind", "",
             "The table below gives, for each kit, corner and cell, the worst relative and absolute",
             "difference of each kind between the current and the fine deck, between the first and the fine",
             "deck, and between the current and the first deck.", "",
             "| kit | corner | cell | figure | current against fine | first against fine | current against first |",
             "|---|---|---|---|---|---|---|"]
    for kit_name, corner_name, short, found in rows:
        for kind in KINDS:
            cells_text = []
            for name in ("current", "first", "moved"):
                relative, absolute, unit = found[name][kind]
                cells_text.append(f"{relative:.2f} % ({absolute:.3g} {unit})")
            lines.append(f"| {kit_name} | {corner_name} | {short} | {kind} | " + " | ".join(cells_text) + " |")
    lines += ["", "## 2. Deck time", "",
              "The table below gives the wall time of each deck and its time a point, with the model load",
              "of each deck included.", "",
              "| kit | corner | cell | points | current (s) | first (s) | fine (s) | first over current |",
              "|---|---|---|---|---|---|---|---|"]
    for kit_name, corner_name, short, found in rows:
        seconds = found["seconds"]
        lines.append(f"| {kit_name} | {corner_name} | {short} | {found['points']} | {seconds['current']:.1f} | "
                     f"{seconds['first']:.1f} | {seconds['fine']:.1f} | {seconds['first'] / seconds['current']:.2f} |")
    Path(arguments.report).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
