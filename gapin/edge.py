# ---------------------------------------------------------------------------
# edge.py: the input edge that drives a corner's tables
# ---------------------------------------------------------------------------
import argparse
import dataclasses
import json
import os
import sys
import tomllib
from dataclasses import dataclass

import numpy as np

from gapin import corners, kits, netlists, spice

# Corners below this supply run below threshold, where a gate's edge is far
# from a ramp, so their tables are driven by the kit's own gate edge.
GATE_EDGE_BELOW = 1.0             # V
STAGES          = 5
MEASURED        = 3               # stage whose output edge is recorded
STAGE_WINDOWS   = 30              # delays and slews of one stage between input edges
STEP_DIVISOR    = 100             # steps in the corner's fanout-of-one slew
LEVEL_SLACK     = 0.01            # of vdd, between the recorded node at rest and its rail
LEVELS          = (0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98)
SHAPES          = ("ramp", "rise", "fall", "mean")
SHAPE           = "fall"          # the only shape that kept every path within 10 %, reports/edge.md
DECLARATION_PCT = 0.1             # of the 20 % to 80 % time, declared against recorded
DECLARED        = spice.ROOT / "signoff" / "edges"


class EdgeError(Exception):
    pass


# ---------------------------------------------------------------------------
# Shapes
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class InputEdge:
    """A rising input edge, mirrored for a falling one: the share of the swing travelled against
    time from the start of the edge, in units of its time between the slew thresholds."""
    name:   str
    shares: tuple
    times:  tuple

    def __post_init__(self):
        shares, times = np.array(self.shares), np.array(self.times)
        if shares.size < 2 or shares.shape != times.shape:
            raise EdgeError(f"edge {self.name}: shares and times must pair up, at least two of each")
        if shares[0] != 0.0 or shares[-1] != 1.0 or np.any(np.diff(shares) <= 0):
            raise EdgeError(f"edge {self.name}: shares must rise from 0 to 1")
        if times[0] != 0.0 or np.any(np.diff(times) <= 0):
            raise EdgeError(f"edge {self.name}: times must rise from 0")

    def full_scale(self, measured):
        """Seconds from the start to the end of an edge whose slew-threshold time is measured."""
        return self.times[-1] * measured

    def time_at(self, share, measured):
        return float(np.interp(share, self.shares, self.times)) * measured

    def corners(self, measured, shares=()):
        """(time, share) at each of the edge's own shares and at the shares given."""
        listed = sorted(set(self.shares) | {float(share) for share in shares if 0.0 < share < 1.0})
        return [(self.time_at(share, measured), share) for share in listed]

    def waveform(self):
        """The shape as signoff's [models] waveform takes it: time and share of swing."""
        return [[float(time), float(share)] for time, share in zip(self.times, self.shares)]


def ramp(header):
    span = (header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100
    return InputEdge("ramp", (0.0, 1.0), (0.0, 1.0 / span))


def normalised(name, shares, times, low, high):
    """A recorded edge scaled to its slew-threshold time, and carried on straight from its first
    and last two levels to the rails, where the node's own tail would never arrive."""
    shares, times = np.asarray(shares, dtype=float), np.asarray(times, dtype=float)
    if np.any(np.diff(times) <= 0):
        raise EdgeError(f"edge {name}: the recorded crossings are not in time order")
    span = np.interp(high, shares, times) - np.interp(low, shares, times)
    if not span > 0:
        raise EdgeError(f"edge {name}: no time between the slew thresholds")
    scaled = (times - times[0]) / span
    head = -(shares[0]) * (scaled[1] - scaled[0]) / (shares[1] - shares[0])
    tail = scaled[-1] + (1.0 - shares[-1]) * (scaled[-1] - scaled[-2]) / (shares[-1] - shares[-2])
    full = np.concatenate(([head], scaled, [tail])) - head
    return InputEdge(name, tuple([0.0, *shares.tolist(), 1.0]), tuple(float(time) for time in full))


def candidates(recorded, header):
    """Every shape that a corner's tables may take: the ramp, each recorded edge, and between."""
    low = header.slew_lower_threshold_pct_rise / 100
    high = header.slew_upper_threshold_pct_rise / 100
    rise = normalised("gate_rise", recorded["shares"], recorded["rise"], low, high)
    fall = normalised("gate_fall", recorded["shares"], recorded["fall"], low, high)
    mean = InputEdge("gate_mean", rise.shares, tuple(0.5 * (a + b) for a, b in zip(rise.times, fall.times)))
    return {"ramp": ramp(header), "rise": rise, "fall": fall, "mean": mean}


# ---------------------------------------------------------------------------
# Edge deck
# ---------------------------------------------------------------------------

def gate_edge(corner):
    return corner.vdd < GATE_EDGE_BELOW


def edge_deck(kit, corner, header, probe):
    """A chain of the kit's inv_1 at a fanout of one, timed by the corner probe."""
    inverter = netlists.plain_netlist(kit, "inv_1", spice.build_dir() / "netlists" / kit.name / "plain")
    # A fanout-of-four stage outlasts a stage of the chain, so it sizes the windows.
    derate = header.slew_derate_from_library
    slew = probe.s1 * derate
    stage = probe.d4 + probe.s4 * derate
    ramp_time = slew / header.slew_span()
    t_rise = 5 * stage + ramp_time
    t_fall = t_rise + STAGE_WINDOWS * stage
    stop = t_fall + STAGE_WINDOWS * stage
    title = f"gapin edge kit={kit.name} corner={corner.name}"
    text = spice.render("decks/edge.sp.j2", title=title, models=kit.models, netlists=[inverter],
                        temp=corner.temp, vdd=corner.vdd, inv1=kit.cell_name("inv_1"), stages=STAGES,
                        measured=MEASURED, levels=LEVELS, t_rise=t_rise, t_fall=t_fall, ramp=ramp_time,
                        stop=stop, step=slew / STEP_DIVISOR)
    expect = {"corner": ["a_temp", "a_vdd"], "levels": ["before_fall", "before_rise", "after_rise"],
              "rise": [f"s{index}" for index in range(len(LEVELS))],
              "fall": [f"s{index}" for index in range(len(LEVELS))]}
    applied = {("corner", "a_temp"): (corner.temp, 0.01), ("corner", "a_vdd"): (corner.vdd, 1e-6)}
    return spice.Deck(title=f"edge {kit.name} {corner.name}", text=text, includes=[kit.models, inverter],
                      expect=expect, applied=applied, spinit=kit.spinit)


def recorded_edge(corner, values):
    """Crossing times of the recorded node, rising and falling, as a share of the swing travelled."""
    vdd = corner.vdd
    levels = values["levels"]
    for key, rail in (("before_fall", vdd), ("before_rise", 0.0), ("after_rise", vdd)):
        if abs(levels[key] - rail) > LEVEL_SLACK * vdd:
            raise EdgeError(f"edge deck at {corner.name}: the recorded node sits at {levels[key]:.4g} V "
                            f"({key}), further than {LEVEL_SLACK:.0%} of vdd from its rail")
    count = len(LEVELS)
    return dict(shares=list(LEVELS), rise=[values["rise"][f"s{index}"] for index in range(count)],
                fall=[values["fall"][f"s{index}"] for index in range(count)])


# ---------------------------------------------------------------------------
# Corner header
# ---------------------------------------------------------------------------

def record_path(kit_name, corner_name):
    return spice.build_dir() / "edges" / kit_name / f"{corner_name}.json"


def write_record(kit_name, corner_name, recorded):
    path = record_path(kit_name, corner_name)
    path.parent.mkdir(parents=True, exist_ok=True)
    spice.write_atomic(path, json.dumps(recorded, indent=1))


def shape_name():
    name = os.environ.get("GAPIN_EDGE_SHAPE", SHAPE)
    if name not in SHAPES:
        raise EdgeError(f"GAPIN_EDGE_SHAPE is {name!r}, not one of {', '.join(SHAPES)}")
    return name


def corner_edge(kit, corner, header):
    """The edge of this corner's tables: the ramp at the kit's supplies, the chosen shape of the
    recorded gate edge below threshold."""
    if not gate_edge(corner):
        return ramp(header)
    path = record_path(kit.name, corner.name)
    if not path.exists():
        raise EdgeError(f"no recorded edge of {kit.name} at {corner.name} in {path}; the build's edge deck "
                        f"records it")
    try:
        recorded = json.loads(path.read_text())
        return candidates(recorded, header)[shape_name()]
    except (ValueError, KeyError, TypeError) as error:
        raise EdgeError(f"{path}: {error}") from None


def corner_header(kit, corner):
    """The kit's header with the corner's input edge."""
    header = kits.read_header(kit)
    return dataclasses.replace(header, input_edge=corner_edge(kit, corner, header))


def of(header):
    """The input edge that a header carries, the straight ramp by default."""
    shape = getattr(header, "input_edge", None)
    return shape if shape is not None else ramp(header)


def full_scale(header, slew):
    """Seconds from the start to the end of the input edge of a table slew. The ramp keeps the
    kit header's own figure, so that decks at the kit's supply stay as they were."""
    shape = of(header)
    if shape.name == "ramp":
        return header.ramp_full_scale(slew * 1e9) * 1e-9
    return shape.full_scale(slew * header.slew_derate_from_library)


def rising(header, slew):
    """(time, share) corners of a rising input edge of a table slew, from its start to the far rail."""
    shape = of(header)
    if shape.name == "ramp":
        return [(0.0, 0.0), (full_scale(header, slew), 1.0)]
    return shape.corners(slew * header.slew_derate_from_library)


# ---------------------------------------------------------------------------
# Liberty and signoff
# ---------------------------------------------------------------------------

def liberty_waveform(header, slews):
    """normalized_driver_waveform of a gate edge: times at each share for each slew, in the
    library's units, each slew being the derated time between the slew thresholds."""
    shape = of(header)
    if shape.name == "ramp":
        return None
    derate = header.slew_derate_from_library
    return {"name": shape.name, "index_1": [float(slew) for slew in slews],
            "index_2": list(shape.shares),
            "values": [[time * slew * derate for time in shape.times] for slew in slews]}


def declaration_path(kit_name, corner_name):
    return DECLARED / f"{kit_name}_{corner_name}.toml"


def declaration_text(kit_name, corner_name, shape, run):
    rows = ",\n".join(f"  [{time:.6g}, {share:.6g}]" for time, share in shape.waveform())
    return (f"# {kit_name}_{corner_name}.toml: the input edge of {kit_name} {corner_name}, declared to signoff\n"
            f"# Generated by gapin.edge --write from {run}. The shape is the {shape.name} edge of the\n"
            f"# kit's inv_1 in a chain at a fanout of one, time in units of its 20 % to 80 % time.\n"
            f"\n[models]\nwaveform = [\n{rows},\n]\n")


def declared(kit_name, corner_name):
    path = declaration_path(kit_name, corner_name)
    if not path.exists():
        raise EdgeError(f"no declared edge at {path}")
    try:
        pairs = tomllib.loads(path.read_text())["models"]["waveform"]
        return InputEdge("declared", tuple(float(share) for _, share in pairs),
                         tuple(float(time) for time, _ in pairs))
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise EdgeError(f"{path}: {error}") from None


def compare(used, stated):
    """Worst difference in time, in percent of the slew-threshold time, at every share of either."""
    shares = sorted(set(used.shares) | set(stated.shares))
    return max(abs(float(np.interp(share, used.shares, used.times))
                   - float(np.interp(share, stated.shares, stated.times))) * 100 for share in shares)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="gapin.edge")
    parser.add_argument("--kit", action="append", required=True)
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--write", metavar="RUN", help="write each declaration from the recorded edge, naming the run")
    arguments = parser.parse_args(argv)

    status = 0
    for kit_name in arguments.kit:
        kit = kits.kit(kit_name)
        for corner_name in arguments.corner:
            corner = corners.corner(corner_name)
            if not gate_edge(corner):
                print(f"ramp  edge {kit_name} {corner_name}: the kit's supply, driven by the ramp")
                continue
            try:
                used = corner_edge(kit, corner, kits.read_header(kit))
                if arguments.write:
                    path = declaration_path(kit_name, corner_name)
                    path.parent.mkdir(parents=True, exist_ok=True)
                    path.write_text(declaration_text(kit_name, corner_name, used, arguments.write))
                    print(f"wrote {path} ({used.name})")
                    continue
                worst = compare(used, declared(kit_name, corner_name))
            except EdgeError as error:
                print(f"FAIL  edge {kit_name} {corner_name}: {error}")
                status = 1
                continue
            verdict = "PASS" if worst <= DECLARATION_PCT else "FAIL"
            print(f"{verdict}  edge {kit_name} {corner_name}: the {used.name} edge of the tables lies within "
                  f"{worst:.4f} % of its slew-threshold time of the edge declared to signoff, against "
                  f"{DECLARATION_PCT} %")
            status |= verdict == "FAIL"
    return status


if __name__ == "__main__":
    sys.exit(main())
