# ---------------------------------------------------------------------------
# coldcase.py: settle rule of the cell decks at -40 C and 0.5 V
# ---------------------------------------------------------------------------
import argparse
import itertools
import json
import sys

from gapin import cells, characterise, corners, flow, kits, logic, measure, netlists, spice

KIT    = "hd"
CORNER = "tt_n40C_0v50"
CELL   = "a21oi_1"
PIN    = "A1"
MV     = 1e3


class CaseError(Exception):
    pass


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def run_case(root=spice.ROOT, jobs=1):
    """Every state of the pin at the corner's reference point, with the output's operating points.

    Returns (corner, static, rows). static maps a when string to the output level; each row holds
    the state, its point, its raw values and its stretch.
    """
    corner = corners.corner(CORNER)
    kit = kits.kit(KIT)
    header = kits.read_header(kit)
    corner_probe, reason = flow.probes([(KIT, CORNER)], [CELL], root, jobs)[0]
    if corner_probe is None:
        raise CaseError(reason)
    if CELL in corner_probe.failed:
        raise CaseError(corner_probe.failed[CELL])

    cell = cells.load(kit, CELL)
    case = characterise.CellResult(cell, corner, "extracted", corner_probe)
    netlist = characterise.netlist_for(cell, "extracted", root)
    ports = netlists.subckt_ports(netlist, cell.full)
    load = corner_probe.cells[CELL].reference_load(PIN)

    # Each state runs until it settles against its operating point, stretched as the build would.
    static, rows = None, {}
    waiting = {state.name: 0 for state in cell.states[PIN]}
    while waiting:
        builder = characterise.DeckBuilder(case, header, netlist, ports)
        for state in cell.states[PIN]:
            if state.name in waiting:
                builder.add(state, corner_probe.reference_slew, load, "reference", ("reference", state.name),
                            waiting[state.name])
        if static is None:
            for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
                builder.add_leakage(dict(zip(cell.inputs, bits)))
        values = spice.run(builder.deck(f"coldcase{max(waiting.values())}"))
        if static is None:
            static = {logic.when(owner[1]): values[ident]["v_out"]
                      for ident, owner in builder.owners.items() if owner[0] == "leakage"}
        for point, (state, *_, stretch) in zip(builder.points, builder.requests.values()):
            try:
                measure.figures(point, values[point.id], corner, header, static)
            except measure.MeasureError:
                if stretch >= measure.STRETCH_LIMIT:
                    raise
                waiting[state.name] = stretch + 1
                continue
            rows[state.name] = (state, point, values[point.id], stretch)
            waiting.pop(state.name)
    return corner, header, static, [rows[state.name] for state in cell.states[PIN]]


# ---------------------------------------------------------------------------
# Judge
# ---------------------------------------------------------------------------

def judge(corner, header, static, rows):
    """A line per state and edge: the end level, its operating point and what the rail test says."""
    lines = []
    for state, point, raw, stretch in rows:
        try:
            measure.figures(point, raw, corner, header)
            rail = "settles against the rail too"
        except measure.MeasureError as error:
            rail = f"fails against the rail ({error})"
        for edge, levels in zip(("rise", "fall"), point.after):
            level = static[logic.when(levels)]
            lines.append(dict(state=state.name, edge=edge, stretch=stretch, end_v=raw[f"end_{edge}_v"],
                              operating_v=level, from_rail_mv=min(corner.vdd - level, level) * MV,
                              rail=rail))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gapin.coldcase")
    parser.parse_args(argv)
    try:
        corner, header, static, rows = run_case()
    except (CaseError, spice.RunError, measure.MeasureError, KeyError) as error:
        print(f"FAIL  cold case cannot run: {error}")
        return 1

    lines = judge(corner, header, static, rows)
    for line in lines:
        print(f"pass  {KIT} {CELL} {PIN} {line['state']:24} pin {line['edge']:4} stretch {line['stretch']}: "
              f"output {line['end_v']:.5f} V against its operating point {line['operating_v']:.5f} V, "
              f"{line['from_rail_mv']:.2f} mV from its rail; {line['rail']}")
    path = spice.build_dir() / "reports" / "cold_case.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(lines, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
