# ---------------------------------------------------------------------------
# limits.py: slew floor and design limits of a written library
# ---------------------------------------------------------------------------
import argparse
import json
import math
import pickle
import sys
from dataclasses import dataclass

from gapin import characterise, checks, corners, kits, liberty, measure, netlists, probe, readback, spice

NS = 1e9
PF = 1e12
# written figures carry 7 significant digits
ROUNDING = 1e-6

# The one cell a kit and corner whose max_capacitance is run again in ngspice: at 1.8 V its
# written value lies below the kit's, so it is the cell the rule moved.
SIMULATED_CELL = "a21oi_1"


@dataclass
class Finding:
    kit:    str
    corner: str
    item:   str
    passed: bool
    text:   str

    def line(self):
        return f"{'pass' if self.passed else 'FAIL':4}  {self.kit:4} {self.corner:12} {self.item:40} {self.text}"


def _at_least(value, bound):
    return value >= bound * (1 - ROUNDING)


def slew_floor(kit_name, corner_name, cells):
    """No written output slew lies below the first slew index of its table."""
    findings = []
    for name, cell in cells.items():
        for arc in (arc for arc in cell.arcs if not arc.disable):
            label = f"{name.split('__')[-1]} {arc.pin}" + (f" when {arc.when}" if arc.when else "")
            for table_name in ("rise_transition", "fall_transition"):
                found = arc.timing[table_name]
                least = float(found.values.min())
                first = float(found.index_1[0]) * NS
                findings.append(Finding(kit_name, corner_name, f"floor {label} {table_name}", _at_least(least, first),
                                        f"least slew {least:.6g} ns, first index {first:.6g} ns"))
    return findings


def slew_at_max_capacitance(cell):
    """Greatest written output slew at max_capacitance over every arc and input slew index, in ns,
    and the last load index in pF."""
    greatest, last = 0.0, None
    for arc in (arc for arc in cell.arcs if not arc.disable):
        for table_name in ("rise_transition", "fall_transition"):
            found = arc.timing[table_name]
            index = float(found.index_2[-1]) * PF
            last = index if last is None else min(last, index)
            for slew in found.index_1:
                greatest = max(greatest, found.lookup(float(slew), cell.max_capacitance / PF))
    return greatest, last


def design_limits(kit, corner, header, cells, default_max_transition, corner_probe):
    """The kit's tt_025C_1v80 max_transition at the kit's supply, ten times s4 elsewhere, and every
    output's slew at its max_capacitance within the corner's max_transition."""
    findings = []
    kit_name, corner_name = kit.name, corner.name
    if probe.kit_limits(corner, header):
        bound = header.default_max_transition
        findings.append(Finding(kit_name, corner_name, "default_max_transition at least the kit's",
                                _at_least(default_max_transition, bound),
                                f"{default_max_transition:.6g} ns against the kit's {bound:.6g} ns"))
    else:
        expected = probe.TRANSITION_FO4 * corner_probe.s4 * NS
        findings.append(Finding(kit_name, corner_name, "default_max_transition ten times s4",
                                math.isclose(default_max_transition, expected, rel_tol=ROUNDING),
                                f"{default_max_transition:.6g} ns against {expected:.6g} ns"))
    for name, cell in cells.items():
        short = name.split("__")[-1]
        greatest, last = slew_at_max_capacitance(cell)
        findings.append(Finding(kit_name, corner_name, f"{short} max_capacitance within the load axis",
                                cell.max_capacitance <= last * (1 + ROUNDING),
                                f"max_capacitance {cell.max_capacitance:.6g} pF, last load {last:.6g} pF"))
        findings.append(Finding(kit_name, corner_name, f"{short} slew at max_capacitance within max_transition",
                                greatest <= default_max_transition * (1 + ROUNDING),
                                f"greatest slew there {greatest:.6g} ns, max_transition {default_max_transition:.6g} ns"))
        findings.append(Finding(kit_name, corner_name, f"{short} max_transition is the corner's",
                                math.isclose(cell.max_transition, default_max_transition, rel_tol=ROUNDING),
                                f"{cell.max_transition:.6g} ns against {default_max_transition:.6g} ns"))
    return findings



# ---------------------------------------------------------------------------
# max_capacitance against a direct run
# ---------------------------------------------------------------------------

def slew_finding(kit_name, corner_name, label, simulated, max_transition):
    """The simulated output slew at max_capacitance against max_transition, both in s, within the
    signoff arc bound of 5 % or 2 ps."""
    error = simulated - max_transition
    bound = max(characterise.SIGNOFF_PCT / 100 * max_transition, characterise.SIGNOFF_SEC)
    return Finding(kit_name, corner_name, f"{label} simulated slew at max_capacitance",
                   math.isfinite(simulated) and abs(error) <= bound,
                   f"{simulated * NS:.6g} ns in ngspice against max_transition {max_transition * NS:.6g} ns, "
                   f"error {error * NS:+.4g} ns, bound {bound * NS:.4g} ns")


def simulated_limit(kit_name, corner_name, cells, header, short=SIMULATED_CELL):
    """One cell run at its written max_capacitance, with the state, edge and input slew whose
    written slew reaches max_transition there."""
    try:
        result = checks.load_results(kit_name, corner_name)[short]
    except (checks.CheckError, KeyError):
        raise readback.ReadbackError(f"no results of {short} at {kit_name} {corner_name}") from None
    cell = cells.get(result.cell.full)
    if cell is None:
        raise readback.ReadbackError(f"{result.cell.full} is not in the characterised library")
    max_transition = cell.max_transition / NS
    load, arc, table_name, slew = liberty.limiting_point(result, max_transition)
    if arc is None:
        raise readback.ReadbackError(f"{short}: no written slew reaches max_transition, so nothing to run")
    written_load = cell.max_capacitance / PF
    if not math.isclose(written_load, load, rel_tol=ROUNDING):
        raise readback.ReadbackError(f"{short}: written max_capacitance {written_load:.6g} F is not the "
                                     f"results' {load:.6g} F")

    netlist = characterise.netlist_for(result.cell, result.variant, spice.ROOT)
    ports = netlists.subckt_ports(netlist, result.cell.full)
    for stretch in range(measure.STRETCH_LIMIT + 1):
        builder = characterise.DeckBuilder(result, header, netlist, ports)
        point = builder.add(arc.state, slew, written_load, "limit", ("limit",), stretch)
        (values, error), = spice.run_all([builder.deck(f"limit{stretch}")])
        if error:
            raise readback.ReadbackError(f"{short} at max_capacitance: {error}")
        try:
            found = measure.figures(point, values[point.id], result.corner, header, result.static)
        except measure.MeasureError:
            continue
        label = f"{short} {arc.state.name} {table_name} at {slew * NS:.4g} ns"
        return slew_finding(kit_name, corner_name, label, arc.figure(table_name, found), max_transition)
    raise readback.ReadbackError(f"{short} at max_capacitance did not settle in {measure.STRETCH_LIMIT} stretches")


def judge(kit_name, corner_name):
    kit = kits.kit(kit_name)
    corner = corners.corner(corner_name)
    header = kits.read_header(kit)
    path = spice.build_dir() / "characterised" / kit_name / f"{corner_name}.lib"
    cells = readback.read(path)
    probe_path = spice.build_dir() / "results" / "extracted" / kit_name / corner_name / "probe.pkl"
    if not probe_path.exists():
        raise readback.ReadbackError(f"no corner probe at {probe_path}")
    with open(probe_path, "rb") as handle:
        corner_probe = pickle.load(handle)
    return (slew_floor(kit_name, corner_name, cells)
            + design_limits(kit, corner, header, cells, readback.default_max_transition(path), corner_probe)
            + [simulated_limit(kit_name, corner_name, cells, header)])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gapin.limits")
    parser.add_argument("--kit", action="append", choices=["hd", "hdll"])
    parser.add_argument("--corner", action="append")
    parser.add_argument("--verbose", action="store_true")
    arguments = parser.parse_args(argv)
    status, report = 0, {}
    for kit_name in arguments.kit or ["hd", "hdll"]:
        for corner_name in arguments.corner or [kits.REFERENCE_CORNER]:
            label = f"limits {kit_name} {corner_name}"
            try:
                findings = judge(kit_name, corner_name)
            except (readback.ReadbackError, kits.KitError, corners.CornerError, liberty.LibertyError,
                    spice.RunError, OSError) as error:
                print(f"FAIL  {label}: cannot run: {error}")
                report[label] = {"ran": False, "reason": str(error)}
                status = 1
                continue
            misses = [item for item in findings if not item.passed]
            for item in (findings if arguments.verbose else misses):
                print(item.line())
            print(f"{'FAIL' if misses else 'PASS'}  {label}: {len(findings) - len(misses)} of {len(findings)} held")
            report[label] = {"ran": True, "items": len(findings), "missed": len(misses)}
            status |= bool(misses)
    reports = spice.build_dir() / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / "limits.json").write_text(json.dumps(report, indent=1))
    return status


if __name__ == "__main__":
    sys.exit(main())
