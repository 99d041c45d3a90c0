# ---------------------------------------------------------------------------
# flow.py: probes, cell decks and refinement over kits and corners
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field

from gapin import cells, characterise, edge, flop, kits, measure, netlists, probe, spice, table
from gapin.corners import corner as corner_named

# Each point has its own stretch limit and each table its axis limit; this bound
# only ends the loop, and is large enough for both to run out, as every refining
# deck adds at least one index to some axis.
ROUNDS = (measure.STRETCH_LIMIT + 1) * (characterise.REFINE_DECKS + 1 + 2 * table.AXIS_LIMIT)


@dataclass
class Outcome:
    kit:     str
    corner:  str
    probe:   object = None
    results: dict = field(default_factory=dict)     # cell short -> CellResult
    failed:  dict = field(default_factory=dict)     # cell short -> reason


def prepare_netlists(kit_names, shorts, root):
    """Extract and convert every netlist once, before any parallel job needs it."""
    for kit_name in sorted(set(kit_names)):
        kit = kits.kit(kit_name)
        for short in ("inv_1", "inv_8"):
            netlists.plain_netlist(kit, short, spice.build_dir() / "netlists" / kit.name / "plain")
        for short in shorts:
            netlists.extracted_netlist(kit, short, root)
            netlists.plain_netlist(kit, short, spice.build_dir() / "netlists" / kit.name / "plain")


def probes(pairs, shorts, root, jobs):
    """Corner figures of each kit and corner, then each cell's ranges from a deck of its own.

    Returns (CornerProbe, None) or (None, reason) for each pair. A cell whose own deck
    fails stands in the probe's failed map with its reason.
    """
    prepare_netlists([kit_name for kit_name, _ in pairs], shorts, root)
    settings = [(kits.kit(k), corner_named(c)) for k, c in pairs]
    headers = [kits.read_header(kit) for kit, _ in settings]

    # corner decks
    found = []
    decks = [probe.corner_deck(kit, corner, header) for (kit, corner), header in zip(settings, headers)]
    for (kit, corner), header, (values, error) in zip(settings, headers, spice.run_all(decks, jobs)):
        if error:
            found.append((None, f"corner deck failed: {error}"))
            continue
        try:
            found.append((probe.corner_figures(kit, corner, header, values), None))
        except (probe.ProbeError, ValueError) as failure:
            found.append((None, f"corner deck failed: {failure}"))

    # edge decks, below threshold, where the tables are driven by the kit's own gate edge
    edged = [index for index, ((kit, corner), (corner_probe, _)) in enumerate(zip(settings, found))
             if corner_probe is not None and edge.gate_edge(corner)]
    decks = [edge.edge_deck(*settings[index], headers[index], found[index][0]) for index in edged]
    for index, (values, error) in zip(edged, spice.run_all(decks, jobs)):
        kit, corner = settings[index]
        try:
            if error:
                raise edge.EdgeError(error)
            edge.write_record(kit.name, corner.name, edge.recorded_edge(corner, values))
        except (edge.EdgeError, KeyError) as failure:
            found[index] = (None, f"edge deck failed: {failure}")

    # cell decks
    work, flops = [], []
    for (kit, corner), header, (corner_probe, _) in zip(settings, headers, found):
        if corner_probe is None:
            continue
        for short in shorts:
            cell = cells.load(kit, short)
            if flop.is_flop(cell):
                flops.append((corner_probe, kit, corner, cell, edge.corner_header(kit, corner)))
                continue
            deck, arcs, charges = probe.cell_deck(kit, corner, cell, header, root, corner_probe.stop,
                                                  corner_probe.floor)
            work.append((corner_probe, kit, corner, cell, header, deck, arcs, charges))
    outcomes = spice.run_all([item[5] for item in work], jobs)
    for (corner_probe, kit, corner, cell, header, _, arcs, charges), (values, error) in zip(work, outcomes):
        if error:
            corner_probe.failed[cell.short] = f"cell probe failed: {error}"
            continue
        try:
            corner_probe.cells[cell.short] = probe.cell_figures(kit, corner, cell, header, values, arcs, charges,
                                                                corner_probe)
        except (probe.ProbeError, ValueError) as failure:
            corner_probe.failed[cell.short] = f"cell probe failed: {failure}"
    flop_probes(flops, root, jobs)
    return found


def flop_probes(work, root, jobs):
    """A flip-flop's probe, its window unit doubled until every point settles."""
    for doubling in range(flop.PROBE_DOUBLINGS + 1):
        if not work:
            return
        builders = [flop.probe_deck(kit, corner, cell, header, root, corner_probe, doubling)
                    for corner_probe, kit, corner, cell, header in work]
        unsettled = []
        for item, builder, (values, error) in zip(work, builders,
                                                  spice.run_all([b.deck("probe") for b in builders], jobs)):
            corner_probe, kit, corner, cell, header = item
            try:
                if error:
                    raise probe.ProbeError(error)
                corner_probe.cells[cell.short] = flop.probe_figures(kit, corner, cell, header, builder, values,
                                                                    corner_probe)
            except measure.MeasureError as failure:
                if doubling == flop.PROBE_DOUBLINGS:
                    corner_probe.failed[cell.short] = f"cell probe failed after {doubling} doublings: {failure}"
                else:
                    unsettled.append(item)
            except (probe.ProbeError, KeyError, ValueError) as failure:
                corner_probe.failed[cell.short] = f"cell probe failed: {failure}"
        work = unsettled


def _absorb(outcome, result, builder, values, error, header):
    """Take one deck's values; a failed run or point leaves the cell out with its reason."""
    short = result.cell.short
    if error:
        outcome.failed[short] = error
        outcome.results.pop(short, None)
        return False
    try:
        characterise.absorb(result, builder, values, header)
    except (measure.MeasureError, KeyError, ValueError) as failure:
        outcome.failed[short] = f"{type(failure).__name__}: {failure}"
        outcome.results.pop(short, None)
        return False
    return True


def run_builders(builders, part, jobs):
    """Every deck of each builder side by side, and each builder's values over its decks, or the
    errors of those that failed."""
    decks, owners = [], []
    for number, builder in enumerate(builders):
        for deck in builder.decks(part):
            decks.append(deck)
            owners.append(number)
    values = [{} for _ in builders]
    errors = [[] for _ in builders]
    for number, (found, error) in zip(owners, spice.run_all(decks, jobs)):
        if error:
            errors[number].append(error)
        else:
            values[number].update(found)
    return [(None, "\n".join(error)) if error else (value, None) for value, error in zip(values, errors)]


def run(kit_names, corner_names, shorts, root, variant="extracted", timing=True, jobs=None):
    jobs = jobs or spice.default_jobs()
    pairs = [(k, c) for k in kit_names for c in corner_names]
    outcomes = {pair: Outcome(*pair) for pair in pairs}

    # corner and cell probes
    for pair, (found, error) in zip(pairs, probes(pairs, shorts, root, jobs)):
        outcomes[pair].probe = found
        for short in shorts:
            if error:
                outcomes[pair].failed[short] = error
            elif short in found.failed:
                outcomes[pair].failed[short] = found.failed[short]

    # first decks, longest first
    work = []
    for (kit_name, corner_name), outcome in outcomes.items():
        if outcome.probe is None:
            continue
        kit = kits.kit(kit_name)
        try:
            header = edge.corner_header(kit, corner_named(corner_name))
        except edge.EdgeError as failure:
            for short in shorts:
                outcome.failed.setdefault(short, f"no input edge: {failure}")
            continue
        for short in shorts:
            if short in outcome.failed:
                continue
            cell = cells.load(kit, short)
            result = characterise.CellResult(cell, corner_named(corner_name), variant, outcome.probe)
            builder = characterise.first_deck(result, header, root, timing=timing)
            work.append((outcome, result, builder, header))
    work.sort(key=lambda item: -item[2].size)
    live = []
    for (outcome, result, builder, header), (values, error) in zip(
            work, run_builders([item[2] for item in work], "first", jobs)):
        outcome.results[result.cell.short] = result
        if _absorb(outcome, result, builder, values, error, header):
            live.append((outcome, result, header))

    # retries and refinement
    for part in range(1, ROUNDS + 1):
        work = []
        for outcome, result, header in live:
            if result.cell.short in outcome.failed:
                continue
            try:
                builder = characterise.next_deck(result, header, root)
            except (KeyError, ValueError) as failure:
                outcome.failed[result.cell.short] = f"{type(failure).__name__}: {failure}"
                outcome.results.pop(result.cell.short, None)
                continue
            if builder:
                work.append((outcome, result, builder, header))
        if not work:
            break
        found = run_builders([item[2] for item in work], f"round{part}", jobs)
        for (outcome, result, builder, header), (values, error) in zip(work, found):
            _absorb(outcome, result, builder, values, error, header)

    for outcome, result, header in live:
        short = result.cell.short
        if short in outcome.failed:
            continue
        if result.retries:
            outcome.failed[short] = f"{len(result.retries)} points still unsettled after the last round"
            outcome.results.pop(short, None)
            continue
        characterise.finish(result)

        missed = signoff_misses(result)
        if missed:
            outcome.failed[short] = "; ".join(missed)
            outcome.results.pop(short, None)
            continue
        result.left_out = constraint_misses(result)
    return outcomes


def signoff_misses(result):
    """Each timing table that still misses the signoff bound at a midpoint, its axes at their limit,
    which leaves the cell out. A constraint table that misses leaves its group out (constraint_misses)."""
    missed = []
    for arc in result.arcs.values():
        for name, found in characterise.midpoint_report(arc).items():
            if found["signoff_misses"]:
                missed.append(f"{arc.state.name} {name} {miss_text(found)}")
    return missed


def constraint_misses(result):
    """Constraint groups left out of the written library, each as (timing, pin) with its reason: a
    table of the group still misses the signoff bound at a midpoint after its last refinement."""
    missed = {}
    for grid in result.constraints.values():
        for name, found in grid.report().items():
            if found["signoff_misses"]:
                kind = grid.kinds[0]
                missed.setdefault((kind.timing, kind.pin), []).append(f"{name} {miss_text(found)}")
    return {key: "; ".join(reasons) for key, reasons in missed.items()}


def miss_text(found):
    # A constraint searched at zero has no relative error to give.
    if found.get("worst_value_ps") == 0.0:
        off = f"off by {found['worst_ps']:.2f} ps at a midpoint whose searched value is 0"
    else:
        off = f"off by {found['worst_pct']:.2f} % and {found['worst_ps']:.2f} ps at a midpoint"
    size = " by ".join(str(points) for points in found["size"])
    return f"{off}, with {size} points, the axis limit being {table.AXIS_LIMIT}"
