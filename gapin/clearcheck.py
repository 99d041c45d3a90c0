# ---------------------------------------------------------------------------
# clearcheck.py: dfrtp_1's clear arc against a direct run
# ---------------------------------------------------------------------------
import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from gapin import constraintcheck as written, corners, edge, kits, measure, netlists, pending, spice

BOUND_PCT     = 5.0
BOUND_SEC     = 2e-12
STAGES        = dict(release=2, clock_rise=4, clock_fall=6, clear=10, stop=20)
STEPS         = 20000.5
SETTLED_SHARE = 0.1
JOBS          = 2


class ClearError(Exception):
    pass


# ---------------------------------------------------------------------------
# Verdicts
# ---------------------------------------------------------------------------
# signoff simulates no clear arc, so the RESET_B to Q delay and Q's falling
# transition are run here at one grid point, by the arc bound of signoff.

def within(written_value, simulated):
    """Whether a written time lies within 5 % or 2 ps of the simulated one, whichever is larger."""
    return abs(written_value - simulated) <= max(BOUND_SEC, BOUND_PCT / 100 * abs(simulated))


@dataclass
class Row:
    item:      str
    written:   float              # s
    simulated: float              # s
    planted:   list = field(default_factory=list)   # (name, value)

    @property
    def passed(self):
        return within(self.written, self.simulated)

    @property
    def caught(self):
        """Every planted value misses the bound, so that the comparison would see it."""
        return all(not within(value, self.simulated) for _, value in self.planted)

    def line(self):
        planted = ", ".join(f"{name} {written.shown(value)} {'caught' if not within(value, self.simulated) else 'MISSED'}"
                            for name, value in self.planted)
        verdict = "pass" if self.passed and self.caught else "FAIL"
        return (f"{verdict:4}  {self.item}: written {written.shown(self.written)}, simulated "
                f"{written.shown(self.simulated)}, error {(self.written / self.simulated - 1) * 100:+.2f} %; "
                f"planted {planted}")


# ---------------------------------------------------------------------------
# Point and deck
# ---------------------------------------------------------------------------

def point(tables):
    """The grid point, at the middle index of each axis of the clear arc's cell_fall, with the
    written delay and transition there, and the planted values each must be told from."""
    delay = written.lookup(tables, ("Q", "clear", "RESET_B", "cell_fall"))
    transition = written.lookup(tables, ("Q", "clear", "RESET_B", "fall_transition"))
    if delay.index_2 is None or transition.index_1 != delay.index_1 or transition.index_2 != delay.index_2:
        raise ClearError("the clear arc's cell_fall and fall_transition do not share a slew by load grid")
    i, j = len(delay.index_1) // 2, len(delay.index_2) // 2
    slew, load = delay.index_1[i], delay.index_2[j]
    values = (delay.values[i][j] * written.TIME_UNIT, transition.values[i][j] * written.TIME_UNIT)
    clock = written.lookup(tables, ("Q", "rising_edge", "CLK", "cell_fall"))
    swapped = written.interpolate(clock, slew, load, clamp=True) * written.TIME_UNIT
    return slew * written.TIME_UNIT, load * written.LOAD_UNIT, values, swapped


def stimulus(header, vdd, slew, stage):
    """Sources that clear a stored 1: RESET_B low from the operating point, then released, a
    clock pulse with D = 1, and RESET_B's falling edge drawn at the table's slew."""
    fast = edge.full_scale(header, slew)
    times = {name: count * stage for name, count in STAGES.items()}

    def steps(start, moves):
        pairs, level = [(0.0, start)], start
        for time, new in moves:
            pairs += [(time, level), (time + fast, new)]
            level = new
        pairs.append((times["stop"], level))
        return [value for pair in pairs for value in pair]

    low, high, tr, shape, measured = measure.edge_terms(header, slew)
    clear = measure.shaped(times["clear"], shape, measured, tr, times["stop"], vdd, 0.0,
                           measure.ramp_fractions(header))
    reset = steps(0.0, [(times["release"], vdd)])[:-2] + clear[2:]
    sources = {"CLK": steps(0.0, [(times["clock_rise"], vdd), (times["clock_fall"], 0.0)]),
               "D": steps(vdd, []), "RESET_B": reset}
    middle = times["clear"] + measure.crossing_times(shape, measured, tr)(0.5)
    return sources, times, middle, (low, high)


def deck(kit, corner, header, netlist, slew, load, stage):
    vdd = corner.vdd
    sources, times, middle, (low, high) = stimulus(header, vdd, slew, stage)
    try:
        ports = written.flop_ports(netlist, kit.cell_name(written.CELL))
    except written.ConstraintError as error:
        raise ClearError(str(error)) from None
    title = f"gapin clear_check cell={kit.cell_name(written.CELL)} kit={kit.name} corner={corner.name}"
    text = spice.render("decks/clear_check.sp.j2", title=title, models=kit.models, netlists=[netlist],
                        temp=corner.temp, vdd=vdd, cell=kit.cell_name(written.CELL), ports=ports, load=load,
                        sources=sources, step=times["stop"] / STEPS, stop=times["stop"],
                        before=times["clear"], after=0.99 * times["clear"], middle=0.5 * vdd,
                        lower=low * vdd, upper=high * vdd)
    derate = header.slew_derate_from_library
    return spice.Deck(
        title=f"clear_check {kit.name} {corner.name}", text=text, includes=[kit.models, netlist],
        expect={"clear": ["a_temp", "a_vdd", "a_slew", "a_load", "q_before", "q_end", "t_clear", "delay", "slew"]},
        applied={("clear", "a_temp"): (corner.temp, 0.01), ("clear", "a_vdd"): (vdd, 1e-6),
                 ("clear", "a_slew"): (slew * derate, 2e-3 * slew * derate),
                 ("clear", "a_load"): (load, 1e-4 * load),
                 ("clear", "t_clear"): (middle, 1e-3 * stage)},
        spinit=kit.spinit), derate


def judge(values, vdd, derate, point_values, swapped):
    found = values["clear"]
    if abs(found["q_before"] - vdd) > SETTLED_SHARE * vdd:
        raise ClearError(f"Q stands at {found['q_before']:.4g} V before RESET_B falls, not at {vdd:g} V")
    if abs(found["q_end"]) > SETTLED_SHARE * vdd:
        raise ClearError(f"Q ends at {found['q_end']:.4g} V after RESET_B falls")
    delay, transition = point_values
    simulated_transition = found["slew"] / derate
    return [Row("cell_fall", delay, found["delay"],
                [("twice", 2 * delay), ("half", 0.5 * delay), ("CLK to Q cell_fall", swapped)]),
            Row("fall_transition", transition, simulated_transition,
                [("twice", 2 * transition), ("half", 0.5 * transition), ("cell_fall", delay)])]


def check(kit_name, corner_name, liberty_root, rows_pending, jobs=JOBS):
    """Rows of one kit and corner, or the pending row that names dfrtp_1 where it is not written."""
    path = Path(liberty_root) / kit_name / f"{corner_name}.lib"
    try:
        tables = written.timing_tables(written.written_cell(path, kit_name))
    except written.CellAbsent as error:
        row = written.pending_row(kit_name, corner_name, rows_pending)
        if row is None:
            raise ClearError(f"{error}, and no pending row names it") from None
        return row, []
    except written.ConstraintError as error:
        raise ClearError(str(error)) from None
    kit = kits.kit(kit_name)
    corner = corners.corner(corner_name)
    header = edge.corner_header(kit, corner)
    slew, load, point_values, swapped = point(tables)
    stage = sum(point_values) + edge.full_scale(header, slew)
    netlist = netlists.extracted_netlist(kit, written.CELL, spice.ROOT)
    built, derate = deck(kit, corner, header, netlist, slew, load, stage)
    (values, error), = spice.run_all([built], jobs)
    if error:
        raise ClearError(error)
    return None, judge(values, corner.vdd, derate, point_values, swapped)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gapin.clearcheck")
    parser.add_argument("--kit", action="append", choices=list(kits.LAYOUT), required=True)
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--liberty-root", type=Path, default=None)
    arguments = parser.parse_args(argv)
    root = arguments.liberty_root or spice.build_dir() / "lib"
    try:
        rows_pending = pending.read(spice.ROOT / "signoff" / "pending")
    except pending.PendingError as error:
        print(f"FAIL  clear check: {error}")
        return 1
    failed = 0
    for kit_name in arguments.kit:
        for corner_name in arguments.corner:
            label = f"{kit_name:4} {corner_name:12}"
            try:
                row, rows = check(kit_name, corner_name, root, rows_pending)
            except (ClearError, kits.KitError, corners.CornerError, edge.EdgeError, netlists.NetlistError,
                    spice.RunError, KeyError) as error:
                print(f"FAIL  {label} clear arc: cannot run: {error}")
                failed += 1
                continue
            if row is not None:
                print(f"not run  {label}: {written.cell_name(kit_name)} is not written, pending row {row}")
                continue
            for item in rows:
                print(f"{item.line()[:6]}{label} {item.line()[6:]}")
                failed += not (item.passed and item.caught)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
