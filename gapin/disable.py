# ---------------------------------------------------------------------------
# disable.py: three-state disable time by the driver current
# ---------------------------------------------------------------------------
import argparse
import json
import sys
from dataclasses import dataclass

import numpy as np

from gapin import characterise, checks, corners, edge, kits, logic, measure, netlists, readback, spice

SAMPLES     = 2000
SETTLE      = 10.0
START       = 0.05
BOUND_PCT   = 5.0
BOUND_SEC   = 2e-12
PS          = 1e12


class DisableError(Exception):
    pass


@dataclass
class Row:
    kit:      str
    corner:   str
    cell:     str
    table:    str
    slew:     float          # s
    load:     float          # F
    written:  float          # s
    measured: float          # s
    other:    float          # s, the other edge's written value at the same point

    @property
    def bound(self):
        return max(BOUND_SEC, BOUND_PCT / 100 * abs(self.measured))

    @property
    def passed(self):
        return abs(self.written - self.measured) <= self.bound

    @property
    def swap_caught(self):
        """Whether the other edge's table, written here by mistake, would fail."""
        return abs(self.other - self.measured) > self.bound

    def line(self):
        return (f"{'pass' if self.passed else 'FAIL':4}  {self.kit:4} {self.corner:12} {self.cell:8} "
                f"{self.table:9} at {self.slew * PS:.4g} ps {self.load * 1e15:.4g} fF: written "
                f"{self.written * PS:.4g} ps, driver current {self.measured * PS:.4g} ps, bound "
                f"{self.bound * PS:.3g} ps; the other edge's {self.other * PS:.4g} ps "
                f"{'would fail' if self.swap_caught else 'would pass'}")


# ---------------------------------------------------------------------------
# Released level from the driver current
# ---------------------------------------------------------------------------

def reconstruct(times, current, load, ohms, rail):
    """Output voltage of the load and pull from the current that the driver gives them, by the
    trapezoidal rule, starting at rest: C dV/dt = i - (V - rail) / R."""
    times, current = np.asarray(times, dtype=float), np.asarray(current, dtype=float)
    if len(times) < 3 or len(times) != len(current) or np.any(np.diff(times) <= 0):
        raise DisableError("the driver current needs three or more samples in time order")
    volts = np.empty_like(current)
    volts[0] = rail + current[0] * ohms
    for k in range(1, len(times)):
        step = times[k] - times[k - 1]
        ratio = step / (2 * ohms * load)
        charge = step / load * 0.5 * (current[k] + current[k - 1])
        volts[k] = (volts[k - 1] * (1 - ratio) + charge + 2 * ratio * rail) / (1 + ratio)
    return volts


def release_time(times, volts, start, offset):
    """First time after start at which the output has moved offset from its level at rest."""
    times, volts = np.asarray(times, dtype=float), np.asarray(volts, dtype=float)
    target = volts[0] + offset
    moved = (volts - target) * np.sign(offset)
    after = np.nonzero((times >= start) & (moved >= 0))[0]
    if not len(after):
        raise DisableError(f"the output never moves {abs(offset):.3g} V from its level at rest")
    k = after[0]
    if k == 0:
        raise DisableError("the output starts past its release level")
    share = (target - volts[k - 1]) / (volts[k] - volts[k - 1])
    return times[k - 1] + share * (times[k] - times[k - 1])


def samples(values):
    """Time and current samples from one point's echoed values, every index present."""
    if "count" not in values:
        raise DisableError("the deck gave no sample count")
    count = int(round(values["count"]))
    missing = [k for k in range(count) if f"t{k}" not in values or f"i{k}" not in values]
    if count < 3 or missing:
        raise DisableError(f"{len(missing)} of {count} samples are missing")
    return ([values[f"t{k}"] for k in range(count)], [values[f"i{k}"] for k in range(count)])


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

def grid_point(own, other):
    """The grid point of a written table, as slew and load in s and F, at which the other edge's
    table differs from it most, so that a swap of the two would show there."""
    best = None
    for i, slew in enumerate(own.index_1):
        for j, load in enumerate(own.index_2):
            value = float(own.values[i][j])
            apart = abs(value - other.lookup(float(slew), float(load))) / max(BOUND_SEC * 1e9, BOUND_PCT / 100 * abs(value))
            if best is None or apart > best[0]:
                best = (apart, float(slew), float(load))
    return best[1], best[2]


def edges(cell):
    """Disable table, data level and pull rail of each released edge, from the written function and
    three_state: 0 to Z leaves a driven low, pulled up; 1 to Z a driven high, pulled down."""
    names = logic.Expression(cell.three_state).names()
    data = [pin for pin in logic.Expression(cell.function).names() if pin not in names]
    if len(names) != 1 or len(data) != 1 or set(cell.inputs) != {names[0], data[0]}:
        raise DisableError(f"{cell.name}: only a buffer with one data pin and one enable pin is judged")
    if not logic.Expression(cell.three_state)({names[0]: 1}) or logic.Expression(cell.three_state)({names[0]: 0}):
        raise DisableError(f"{cell.name}: only an enable that releases the output when high is judged")
    found = []
    for table, low in (("cell_rise", True), ("cell_fall", False)):
        level = next(value for value in (0, 1)
                     if int(logic.Expression(cell.function)({data[0]: value, names[0]: 0})) == (0 if low else 1))
        found.append((table, names[0], data[0], level, 1 if low else 0))
    return found


def decks(kit_name, corner_name, root):
    kit = kits.kit(kit_name)
    corner = corners.corner(corner_name)
    header = edge.corner_header(kit, corner)
    written = readback.read(checks.library_path(kit_name, corner_name))
    results = checks.load_results(kit_name, corner_name)
    work = []
    for full, cell in written.items():
        if not cell.three_state:
            continue
        short = full.split("__", 1)[1]
        result = results.get(short)
        if result is None:
            raise DisableError(f"{short} is written but has no results")
        ohms = characterise.pull_ohms(result)
        disable = [arc for arc in cell.arcs if arc.disable]
        enable = [arc for arc in cell.arcs if arc.kind == "three_state_enable"]
        if len(disable) != 1 or len(enable) != 1:
            raise DisableError(f"{full} has {len(disable)} disable and {len(enable)} enable arcs, not one each")
        netlist = netlists.extracted_netlist(kit, short, root)
        for table, enable_pin, data_pin, level, rail in edges(cell):
            found = disable[0].timing[table]
            other = disable[0].timing["cell_fall" if table == "cell_rise" else "cell_rise"]
            slew, load = grid_point(found, other)
            tr = edge.full_scale(header, slew)
            rising = edge.rising(header, slew)[1:]
            settle = max(enable[0].timing[f"cell_{edge}"].lookup(slew, load) + enable[0].timing[f"{edge}_transition"]
                         .lookup(slew, load) for edge in ("rise", "fall")) * 1e-9
            window = tr + SETTLE * settle
            start = START * window
            stop = start + window
            ports = []
            for port in netlists.subckt_ports(netlist, full):
                ports.append({enable_pin: "pin_enable", data_pin: "pin_data", cell.output: "output",
                              "VPWR": "supply", "VPB": "supply", "VGND": "ground", "VNB": "ground"}.get(port))
                if ports[-1] is None:
                    raise DisableError(f"{full}: port {port} has no connection")
            point = f"{short}_{table}"
            title = f"gapin disable cell={full} kit={kit_name} corner={corner_name} table={table}"
            text = spice.render(
                "decks/disable.sp.j2", title=title, models=kit.models, netlist=netlist, temp=corner.temp,
                vdd=corner.vdd, cell=full, ports=ports, point=point, load=load, ohms=ohms, rail=rail * corner.vdd,
                data=level * corner.vdd, ramp=[0.0, 0.0, start, 0.0] + [value for time, share in rising for value in (start + time, share * corner.vdd)]
                + [stop, corner.vdd],
                step=window / SAMPLES, stop=stop, start=start)
            deck = spice.Deck(title=title, text=text, includes=[kit.models, netlist],
                              expect={point: ["applied_temp", "count"]},
                              applied={(point, "applied_temp"): (corner.temp, 0.01)}, spinit=kit.spinit)
            offset = measure.RELEASE_FRACTION * corner.vdd * (1 if rail else -1)
            written_value = found.lookup(slew, load) * 1e-9
            other_value = other.lookup(slew, load) * 1e-9
            work.append((deck, dict(kit=kit_name, corner=corner_name, cell=short, table=table, slew=slew, load=load,
                                    written=written_value, other=other_value, point=point, ohms=ohms,
                                    rail=rail * corner.vdd, offset=offset, middle=start + 0.5 * tr, start=start)))
    return work


def judge(work, outcomes):
    rows = []
    for (deck, item), (values, error) in zip(work, outcomes):
        if error:
            raise DisableError(error)
        times, current = samples(values[item["point"]])
        volts = reconstruct(times, current, item["load"], item["ohms"], item["rail"])
        measured = release_time(times, volts, item["start"], item["offset"]) - item["middle"]
        rows.append(Row(item["kit"], item["corner"], item["cell"], item["table"], item["slew"], item["load"],
                        item["written"], measured, item["other"]))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gapin.disable")
    parser.add_argument("--kit", action="append", choices=["hd", "hdll"])
    parser.add_argument("--corner", action="append")
    parser.add_argument("--report")
    arguments = parser.parse_args(argv)
    failed, report = 0, {}
    for kit_name in arguments.kit or ["hd", "hdll"]:
        for corner_name in arguments.corner or ["tt_025C_1v80"]:
            label = f"disable {kit_name} {corner_name}"
            try:
                work = decks(kit_name, corner_name, spice.ROOT)
                if not work:
                    raise DisableError("the written library holds no three-state cell")
                rows = judge(work, spice.run_all([deck for deck, _ in work]))
            except (DisableError, checks.CheckError, readback.ReadbackError, spice.RunError, FileNotFoundError,
                    KeyError, ValueError) as error:
                print(f"FAIL  {label}: cannot run: {error}")
                failed += 1
                report[label] = {"ran": False, "reason": str(error)}
                continue
            for row in rows:
                print(row.line())
            misses = [row for row in rows if not row.passed]
            unswapped = [row for row in rows if not row.swap_caught]
            print(f"{'FAIL' if misses else 'PASS'}  {label}: {len(rows) - len(misses)} of {len(rows)} disable "
                  f"times within {BOUND_PCT:g} % or {BOUND_SEC * PS:g} ps of the driver-current route"
                  + (f"; at {len(unswapped)} points a swapped edge would not show" if unswapped else ""))
            failed += bool(misses)
            report[label] = {"ran": True, "rows": [dict(table=row.table, slew_ps=row.slew * PS,
                                                        load_ff=row.load * 1e15, written_ps=row.written * PS,
                                                        measured_ps=row.measured * PS, other_ps=row.other * PS,
                                                        passed=row.passed, swap_caught=row.swap_caught)
                                                   for row in rows]}
    if arguments.report:
        path = spice.build_dir() / "reports" / arguments.report
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(report, indent=1, default=bool))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
