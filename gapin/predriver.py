# ---------------------------------------------------------------------------
# predriver.py: hdll arc driven by a kit inverter against the ramp
# ---------------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from gapin import bench, cells, corners, kits, measure, netlists, paths, probe, spice

KIT        = "hdll"
CORNER     = "tt_025C_1v80"
CELL       = "a21oi_1"
PIN        = "A1"
SIDES      = {"A2": 1, "B1": 0}
INVERTER   = "inv_1"
SWEEP      = 11
SWEEP_LOW  = 1 / 8
SWEEP_HIGH = 64.0
DECKS      = 3
TOLERANCE  = 0.01
SETTLE     = 20.0


class PredriverError(Exception):
    pass


def deck(kit, corner, header, cell, slew, load, drives, root):
    """One transient for each predriver input ramp, beside the ramp-driven cell."""
    netlist = netlists.extracted_netlist(kit, cell.short, root)
    ports = netlists.subckt_ports(netlist, cell.full)
    inverter = netlists.plain_netlist(kit, INVERTER, spice.build_dir() / "netlists" / kit.name / "plain")
    vdd = corner.vdd
    ramp = header.ramp_full_scale(slew * 1e9) * 1e-9
    runs = []
    for drive in drives:
        wait = SETTLE * max(ramp, drive)
        runs.append(dict(drive=drive, t1=0.1 * wait, t2=1.1 * wait, stop=2.1 * wait, step=2.1 * wait / measure.STEPS))
    text = spice.render(
        "decks/predriver.sp.j2", title=f"gapin predriver kit={kit.name} corner={corner.name} cell={cell.full}",
        models=kit.models, netlists=[inverter, netlist], temp=corner.temp, vdd=vdd, cell=cell.full,
        inverter=kit.cell_name(INVERTER), pin=PIN,
        ramp_ports=probe.instance_ports(cell, ports, "ramp", PIN, SIDES),
        pre_ports=probe.instance_ports(cell, ports, "pre", PIN, SIDES), load=load, ramp=ramp, runs=runs,
        trtol=measure.TRTOL, chgtol=measure.CHGTOL,
        low=header.slew_lower_threshold_pct_rise / 100 * vdd, high=header.slew_upper_threshold_pct_rise / 100 * vdd,
        middle=header.input_threshold_pct_rise / 100 * vdd)
    keys = ["a_temp"] + [f"{name}_{edge}_{figure}" for name in ("ramp", "pre") for edge in ("rise", "fall")
                         for figure in ("slew", "delay", "charge")]
    expect = {f"d{index}": keys for index in range(len(drives))}
    applied = {(f"d{index}", "a_temp"): (corner.temp, 0.01) for index in range(len(drives))}
    return spice.Deck(title=f"predriver {kit.name} {corner.name} {cell.short}", text=text,
                      includes=[kit.models, inverter, netlist], expect=expect, applied=applied,
                      spinit=kit.spinit)


def solve(drives, slews, target):
    """The predriver input ramp that gives the target pin slew, by monotone interpolation in logs."""
    order = np.argsort(slews)
    x, y = np.log(np.asarray(slews)[order]), np.log(np.asarray(drives)[order])
    if np.any(np.diff(x) <= 0):
        raise PredriverError("pin slew does not grow with the predriver's input ramp")
    if not x[0] <= math.log(target) <= x[-1]:
        raise PredriverError(f"target slew {target:.4g} s lies outside the swept {math.exp(x[0]):.4g} s "
                             f"to {math.exp(x[-1]):.4g} s")
    return float(np.exp(PchipInterpolator(x, y)(math.log(target))))


def figures(found, vdd, span):
    """Delay in s and edge capacitance in F of each driver and edge."""
    result = {}
    for name in ("ramp", "pre"):
        for edge, sign in (("rise", 1.0), ("fall", -1.0)):
            result[(name, edge)] = dict(slew=found[f"{name}_{edge}_slew"], delay=found[f"{name}_{edge}_delay"],
                                        capacitance=sign * found[f"{name}_{edge}_charge"] / (span * vdd))
    return result


def compare(root):
    kit = kits.kit(KIT)
    corner = corners.corner(CORNER)
    header = kits.read_header(kit)
    cell = cells.load(kit, CELL)
    corner_probe = paths.load_probe(KIT, CORNER)
    slew = corner_probe.reference_slew
    load = corner_probe.cells[CELL].reference_load(PIN)
    target = slew * header.slew_derate_from_library
    span = header.slew_span()

    # sweep, then decks at the interpolated ramps until each edge's pin slew holds
    # The inverter's own edge sets a floor under the pin slew, so the sweep reaches far above the target.
    drives = list(np.geomspace(target * SWEEP_LOW, target * SWEEP_HIGH, SWEEP))
    seen = {"rise": [], "fall": []}
    chosen = None
    for count in range(DECKS):
        values = spice.run(deck(kit, corner, header, cell, slew, load, drives, root))
        passes = [figures(values[f"d{index}"], corner.vdd, span) for index in range(len(drives))]
        for drive, found in zip(drives, passes):
            for edge in seen:
                seen[edge].append((drive, found[("pre", edge)]["slew"]))
        if chosen is not None:
            held = {edge: abs(passes[index][("pre", edge)]["slew"] / target - 1) <= TOLERANCE
                    for index, edge in enumerate(("rise", "fall"))}
            if all(held.values()):
                return dict(rise=passes[0], fall=passes[1], drives=drives, target=target, load=load, slew=slew)
        chosen = [solve(*zip(*sorted(seen[edge])), target) for edge in ("rise", "fall")]
        drives = chosen
    raise PredriverError(f"the predriver's pin slew missed {target:.4g} s by more than {TOLERANCE:.0%} "
                         f"after {DECKS} decks")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gapin.predriver")
    parser.add_argument("--report")
    arguments = parser.parse_args(argv)
    try:
        found = compare(spice.ROOT)
    except (PredriverError, spice.RunError, paths.PathError, kits.KitError, OSError) as error:
        print(f"FAIL  predriver: cannot run: {error}")
        return 1
    lines = [f"hdll {CELL} {PIN} ({', '.join(f'{k} = {v}' for k, v in SIDES.items())}) at {CORNER}, "
             f"reference slew {found['slew'] * 1e12:.4g} ps and load {found['load'] * 1e15:.4g} fF, "
             f"driven by {kits.kit(KIT).cell_name(INVERTER)} against the straight ramp:"]
    for edge in ("rise", "fall"):
        ramp, pre = found[edge][("ramp", edge)], found[edge][("pre", edge)]
        lines.append(
            f"  pin {edge:4}  slew {ramp['slew'] * 1e12:8.4g} ps ramp, {pre['slew'] * 1e12:8.4g} ps predriver; "
            f"delay {ramp['delay'] * 1e12:8.4g} ps and {pre['delay'] * 1e12:8.4g} ps "
            f"({(pre['delay'] / ramp['delay'] - 1) * 100:+.2f} %); capacitance {ramp['capacitance'] * 1e15:.4g} fF "
            f"and {pre['capacitance'] * 1e15:.4g} fF ({(pre['capacitance'] / ramp['capacitance'] - 1) * 100:+.2f} %)")
    print("\n".join(lines))
    if arguments.report:
        text = ["# hdll driver", "",
                f"Generated by gapin.predriver from the run 'make predriver at commit {bench.commit()}'.", ""]
        Path(arguments.report).write_text("\n".join(text + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
