# ---------------------------------------------------------------------------
# crosscheck.py: one-point checks of pin capacitance and Miller part
# ---------------------------------------------------------------------------
import argparse
import json
import pickle
import sys
from pathlib import Path

import numpy as np

from gapin import characterise, corners, kits, netlists, pincap, spice

ROOT = spice.ROOT

KIT             = "hd"
CORNER          = "tt_025C_1v80"
CELL            = "a21oi_1"
AC_PIN          = "A1"
AC_LEVELS       = {"A2": 0, "B1": 1}
VARIANT         = "extracted"

AC_POINTS       = 21
AC_FREQUENCY    = 1e6
AC_BOUND_PCT    = 10.0
BIAS_TOLERANCE  = 1e-6
TEMP_TOLERANCE  = 0.01
SIDE_TOLERANCE  = 1e-3
OUTPUT_RAIL     = 1e-2

# The band catches a factor of 2 either way. The hand figure leaves out channel
# charge, junction terms and overlap to internal nodes.
MILLER_LEAST    = 0.6
MILLER_GREATEST = 1.4
MILLER_PIN      = "A1"


class CrossCheckError(Exception):
    pass


# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

def result_path(kit_name, corner_name, cell_short):
    return spice.build_dir() / "results" / VARIANT / kit_name / corner_name / f"{cell_short}.pkl"


def load_result(kit_name, corner_name, cell_short):
    path = result_path(kit_name, corner_name, cell_short)
    if not path.is_file():
        raise CrossCheckError(f"no result file {path}")
    try:
        with open(path, "rb") as handle:
            result = pickle.load(handle)
    except Exception as error:
        raise CrossCheckError(f"cannot read {path}: {error}") from error
    if not isinstance(result, characterise.CellResult):
        raise CrossCheckError(f"{path} holds a {type(result).__name__}, not a CellResult")
    found = (result.cell.kit.name, result.corner.name, result.cell.short, result.variant)
    if found != (kit_name, corner_name, cell_short, VARIANT):
        raise CrossCheckError(f"{path} holds {' '.join(found)}")
    return result


def holding_state(cell, pin, levels):
    for state in cell.states.get(pin, []):
        if state.kind == "holding" and state.levels == levels:
            return state
    raise CrossCheckError(f"{cell.short} pin {pin} has no holding state with {levels}")


# ---------------------------------------------------------------------------
# AC small-signal capacitance
# ---------------------------------------------------------------------------

def trapezoid_mean(voltages, capacitances):
    """Mean of C(V) over the swing, which is the settled charge over the swing."""
    voltages = np.asarray(voltages, dtype=float)
    capacitances = np.asarray(capacitances, dtype=float)
    if voltages.ndim != 1 or voltages.shape != capacitances.shape or len(voltages) < 2:
        raise CrossCheckError("C(V) needs two or more points with one capacitance each")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(capacitances))):
        raise CrossCheckError("C(V) holds a non-finite value")
    steps = np.diff(voltages)
    if np.any(steps <= 0):
        raise CrossCheckError("C(V) voltages are not increasing")
    area = float(np.sum(0.5 * (capacitances[1:] + capacitances[:-1]) * steps))
    return area / float(voltages[-1] - voltages[0])


def error_pct(found, reference):
    if not reference > 0:
        raise CrossCheckError(f"reference capacitance {reference} is not positive")
    return float(100.0 * (found - reference) / reference)


def ac_passed(error):
    return bool(abs(error) <= AC_BOUND_PCT)


def ac_deck(kit, corner, cell, netlist, pin, levels, load):
    ports = characterise.port_nodes(cell, netlists.subckt_ports(netlist, cell.full))
    vdd = corner.vdd
    biases = np.linspace(0.0, vdd, AC_POINTS)
    points = [dict(id=f"p{index:02d}", bias=float(bias)) for index, bias in enumerate(biases)]
    sides = [name for name in cell.inputs if name != pin]
    title = (f"gapin ac cell={cell.full} kit={kit.name} corner={corner.name} "
             f"variant={VARIANT} pin={pin}")
    text = spice.render("decks/ac.sp.j2", title=title, models=kit.models, netlists=[netlist],
                        temp=corner.temp, vdd=vdd, inputs=cell.inputs, pin=pin, sides=sides,
                        levels={name: vdd * levels[name] for name in sides}, ports=ports,
                        cell=cell.full, load=load, points=points, frequency=AC_FREQUENCY)

    # echoes and applied values
    expect, applied = {}, {}
    for point in points:
        ident = point["id"]
        expect[ident] = ["a_bias", "a_temp", "a_vdd", "a_out", "c_pin"] + [f"a_{side}" for side in sides]
        applied[(ident, "a_bias")] = (point["bias"], BIAS_TOLERANCE)
        applied[(ident, "a_temp")] = (corner.temp, TEMP_TOLERANCE)
        applied[(ident, "a_vdd")] = (vdd, BIAS_TOLERANCE)
        for side in sides:
            applied[(ident, f"a_{side}")] = (vdd * levels[side], SIDE_TOLERANCE * vdd)
    deck = spice.Deck(title=title, text=text, includes=[kit.models, netlist],
                      expect=expect, applied=applied, spinit=kit.spinit)
    return deck, points


def ac_check(kit_name, corner_name, cell_short, pin, levels):
    result = load_result(kit_name, corner_name, cell_short)
    kit = kits.kit(kit_name)
    corner = corners.corner(corner_name)
    cell = result.cell
    state = holding_state(cell, pin, levels)
    if state.name not in result.reference:
        raise CrossCheckError(f"{cell_short} result has no reference figure for {state.name}")
    settled = pincap.settled(result.reference[state.name])

    # Output load as in the reference point
    load = result.probe.cells[cell_short].reference_load(pin)
    netlist = netlists.extracted_netlist(kit, cell_short, ROOT)
    deck, points = ac_deck(kit, corner, cell, netlist, pin, levels, load)
    values = spice.run(deck)

    # The output must stay at its rail at every bias.
    rail = corner.vdd * cell.output_level({**levels, pin: 0})
    for point in points:
        level = values[point["id"]]["a_out"]
        if abs(level - rail) > OUTPUT_RAIL * corner.vdd:
            raise CrossCheckError(f"{deck.title}: output at {level:.4g} V with {pin} at "
                                  f"{point['bias']:.3g} V, not held at {rail:.3g} V")

    voltages = [values[point["id"]]["a_bias"] for point in points]
    capacitances = [values[point["id"]]["c_pin"] for point in points]
    mean = trapezoid_mean(voltages, capacitances)
    error = error_pct(mean, settled)
    return dict(ac_ff=mean * 1e15, settled_ff=settled * 1e15, error_pct=error, passed=ac_passed(error),
                state=state.name, bias_v=voltages, c_ff=[value * 1e15 for value in capacitances])


# ---------------------------------------------------------------------------
# Miller part against gate-drain overlap
# ---------------------------------------------------------------------------

def overlap_devices(text, pin, output):
    """Devices whose gate is the pin and whose drain or source is the output."""
    return [device for device in netlists.devices(text)
            if device["gate"] == pin and output in (device["drain"], device["source"])]


def coupling(text, first, second):
    """Sum of the extracted capacitors between two nets, in F."""
    total = 0.0
    for line in netlists._joined_lines(text):
        if not line.lower().startswith("c"):
            continue
        words = line.split()
        if len(words) < 4:
            raise CrossCheckError(f"capacitor line needs two nodes and a value: {line!r}")
        if {words[1], words[2]} == {first, second} and first != second:
            total += netlists.spice_number(words[3])
    return total


def size_key(device):
    return (device["model"], device["w"], device["l"])


def overlap_sum(devices, per_width):
    """Overlap of every device, per_width in F per um of width keyed by model, w and l."""
    total = 0.0
    for device in devices:
        key = size_key(device)
        if key not in per_width:
            raise CrossCheckError(f"no overlap per width for {device['name']} ({key[0]} w={key[1]} l={key[2]})")
        total += per_width[key] * device["w"] * device["m"]
    return total


def overlap_per_width(kit, corner, devices):
    """Overlap per um of width from the models, asked of one instance of each size."""
    # An instance's cgdo is the overlap that BSIM4 applies at zero bias. It holds the
    # card's cgdo, the outer fringe cf and, where the card sets cgdl, its share at Vgd = 0.
    sizes = sorted({size_key(device) for device in devices})
    if not sizes:
        return {}
    probes = [dict(id=f"d{index}", model=model, w=f"{w:g}", l=f"{l:g}")
              for index, (model, w, l) in enumerate(sizes)]
    title = f"gapin overlap kit={kit.name} corner={corner.name} devices={len(probes)}"
    text = spice.render("decks/overlap.sp.j2", title=title, models=kit.models, netlists=[],
                        temp=corner.temp, vdd=corner.vdd, devices=probes)
    expect = {"op": ["a_temp"], **{probe["id"]: ["cgdo"] for probe in probes}}
    deck = spice.Deck(title=title, text=text, includes=[kit.models], expect=expect,
                      applied={("op", "a_temp"): (corner.temp, TEMP_TOLERANCE)}, spinit=kit.spinit)
    values = spice.run(deck)

    per_width = {}
    for probe, size in zip(probes, sizes):
        overlap = values[probe["id"]]["cgdo"]
        if not overlap > 0:
            raise CrossCheckError(f"{title}: overlap of {size[0]} w={size[1]} l={size[2]} is {overlap}")
        per_width[size] = overlap / size[1]
    return per_width


def ratio_passed(ratio):
    return bool(MILLER_LEAST <= ratio <= MILLER_GREATEST)


def miller_check(kit_name, corner_name, cell_short, pin):
    result = load_result(kit_name, corner_name, cell_short)
    kit = kits.kit(kit_name)
    corner = corners.corner(corner_name)
    cell = result.cell
    if pin not in cell.inputs or not any(state.kind == "holding" for state in cell.states[pin]):
        raise CrossCheckError(f"{cell_short} pin {pin} has no holding state")
    measured = pincap.pin_figures(result, pin).miller

    # Hand figure from device sizes and extracted coupling
    netlist = netlists.extracted_netlist(kit, cell_short, ROOT)
    text = netlists.subckt_text(Path(netlist), cell.full)
    per_width = overlap_per_width(kit, corner, netlists.devices(text))
    counted = overlap_devices(text, pin, cell.output)
    overlap = overlap_sum(counted, per_width)
    wiring = coupling(text, pin, cell.output)
    hand = overlap + wiring
    if not hand > 0:
        raise CrossCheckError(f"{cell_short} pin {pin}: no overlap or coupling to {cell.output}")
    ratio = measured / hand
    return dict(hand_ff=hand * 1e15, measured_ff=measured * 1e15, ratio=ratio, passed=ratio_passed(ratio),
                overlap_ff=overlap * 1e15, coupling_ff=wiring * 1e15,
                devices=[device["name"] for device in counted])


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------

FAILURES = (CrossCheckError, spice.RunError, netlists.NetlistError, kits.KitError,
            corners.CornerError, pincap.PinCapError, characterise.CharacteriseError)


def _verdict(passed):
    return "PASS" if passed else "FAIL"


def pending_keys(path=spice.ROOT / "signoff" / "pending"):
    if not Path(path).exists():
        return set()
    return {line.split()[0] for line in Path(path).read_text().splitlines()
            if line.strip() and not line.startswith("#")}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gapin.crosscheck",
                                     description="one-point checks of pin capacitance and Miller part")
    parser.parse_args(argv)
    label = f"{KIT} {CORNER} {CELL}"
    report = dict(kit=KIT, corner=CORNER, cell=CELL, variant=VARIANT, ac=None, miller={}, problems=[])

    # AC in one holding state
    try:
        found = ac_check(KIT, CORNER, CELL, AC_PIN, AC_LEVELS)
        report["ac"] = found
        print(f"ac     {label} {found['state']}: small-signal {found['ac_ff']:.4f} fF, "
              f"settled {found['settled_ff']:.4f} fF, error {found['error_pct']:+.2f} % "
              f"(bound {AC_BOUND_PCT:g} %) {_verdict(found['passed'])}")
    except FAILURES as error:
        report["problems"].append(f"ac: {error}")
        print(f"ac     {label} {AC_PIN}: {error} FAIL")

    # Miller part of every pin with a holding state
    try:
        result = load_result(KIT, CORNER, CELL)
        pins = [pin for pin in result.cell.inputs
                if any(state.kind == "holding" for state in result.cell.states[pin])]
    except FAILURES as error:
        report["problems"].append(f"miller: {error}")
        print(f"miller {label}: {error} FAIL")
        pins = []
    for pin in pins:
        try:
            found = miller_check(KIT, CORNER, CELL, pin)
            report["miller"][pin] = found
            print(f"miller {label} {pin}: hand {found['hand_ff']:.4f} fF "
                  f"(overlap {found['overlap_ff']:.4f}, coupling {found['coupling_ff']:.4f}), "
                  f"measured {found['measured_ff']:.4f} fF, ratio {found['ratio']:.3f} "
                  f"(band {MILLER_LEAST:g} to {MILLER_GREATEST:g}) {_verdict(found['passed'])}")
        except FAILURES as error:
            report["problems"].append(f"miller {pin}: {error}")
            print(f"miller {label} {pin}: {error} FAIL")

    # Report
    # The gated point is MILLER_PIN. The other pins are judged too; a miss there
    # stands as a listed miss when signoff/pending names it, and fails CI otherwise.
    listed = pending_keys()
    gated = [report["ac"], report["miller"].get(MILLER_PIN)]
    for pin, found in report["miller"].items():
        if pin == MILLER_PIN or found["passed"]:
            continue
        key = f"gapin:crosscheck:miller_hand/{CELL}/{pin}"
        if key in listed:
            print(f"listed miss  {key}: ratio {found['ratio']:.3f}")
        else:
            report["problems"].append(f"miller {pin}: ratio {found['ratio']:.3f} with no pending row {key}")
            print(f"FAIL  miller {pin} missed with no pending row {key}")
    report["passed"] = (not report["problems"] and bool(pins)
                        and all(check is not None and check["passed"] for check in gated))
    path = spice.build_dir() / "reports" / "crosscheck.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=1))
    return 0 if report["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
