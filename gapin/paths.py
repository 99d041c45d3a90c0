# ---------------------------------------------------------------------------
# paths.py: whole timed paths, OpenSTA against ngspice
# ---------------------------------------------------------------------------
import argparse
import json
import math
import os
import pickle
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pandas

from gapin import corners, edge, kits, netlists, ordercheck, pending, readback, spice

BOUND_PCT     = 10.0
SETTLE        = 10.0
STEPS         = 10000
CLOCK_PERIOD  = 1000.0         # clock input transitions
HELD_SHARE    = 0.1            # of the supply, the launch output's reach from its rail
TOP           = "gapin_paths"
SCRIPT        = spice.ROOT / "tcl" / "paths.tcl"


class PathError(Exception):
    pass


# ---------------------------------------------------------------------------
# Path table
# ---------------------------------------------------------------------------
# Each stage names a cell, its input on the path and the levels of its side
# inputs, which OpenSTA gets by case analysis and ngspice as rails. Branches
# hang extra receivers on a path net, in the state given. Input transitions
# are multiples of the corner probe's fanout-of-one slew, so that each path
# runs at every corner at an edge rate natural to that corner.
#
# A register path starts at a clock port that drives two flops. Net 0 is the
# clock, net 1 the launch flop's output, and the stages run from there to the
# capture flop's data pin, which ends the timed path. The load hangs on the
# capture flop's output. Reset and the launch flop's data input are held high
# for OpenSTA, while ngspice drives them to set the flops' state before each
# timed clock edge.

@dataclass(frozen=True)
class Stage:
    cell:  str
    pin:   str
    sides: tuple = ()              # (pin, level) pairs


@dataclass(frozen=True)
class Branch:
    net:   int                     # path net index, 0 the path input
    stage: Stage


@dataclass(frozen=True)
class Flop:
    cell:   str
    clock:  str
    data:   str
    reset:  str                    # active low
    output: str


@dataclass(frozen=True)
class TimedPath:
    name:       str
    stages:     tuple
    transition: float              # times the corner's s1, or its slew floor
    load:       float              # F
    branches:   tuple = ()
    purpose:    str = ""
    unit:       str = "s1"
    flop:       Flop = None        # launch and capture flop of a register path

    def cells(self):
        found = {stage.cell for stage in self.stages} | {branch.stage.cell for branch in self.branches}
        return sorted(found | ({self.flop.cell} if self.flop else set()))

    def ports(self):
        return (f"{self.name}_clk" if self.flop else f"{self.name}_in"), f"{self.name}_out"


INV   = Stage("inv_8", "A")
A1    = Stage("a21oi_1", "A1", (("A2", 1), ("B1", 0)))
A2    = Stage("a21oi_1", "A2", (("A1", 1), ("B1", 0)))
B1_00 = Stage("a21oi_1", "B1", (("A1", 0), ("A2", 0)))
B1_10 = Stage("a21oi_1", "B1", (("A1", 1), ("A2", 0)))
B1_01 = Stage("a21oi_1", "B1", (("A1", 0), ("A2", 1)))
B1_11 = Stage("a21oi_1", "B1", (("A1", 1), ("A2", 1)))
O_A1  = Stage("o21ai_1", "A1", (("A2", 0), ("B1", 1)))
O_B1  = Stage("o21ai_1", "B1", (("A1", 1), ("A2", 0)))
O_B11 = Stage("o21ai_1", "B1", (("A1", 1), ("A2", 1)))
X_A1  = Stage("xor2_1", "A", (("B", 1),))
X_B0  = Stage("xor2_1", "B", (("A", 0),))
M_S01 = Stage("mux2_1", "S", (("A0", 0), ("A1", 1)))
M_S10 = Stage("mux2_1", "S", (("A0", 1), ("A1", 0)))
M_A0  = Stage("mux2_1", "A0", (("A1", 1), ("S", 0)))
M_A1  = Stage("mux2_1", "A1", (("A0", 0), ("S", 1)))
BUF   = Stage("buf_1", "A")
N_A   = Stage("nand2_1", "A", (("B", 1),))
N_B   = Stage("nand2_1", "B", (("A", 1),))
N_B0  = Stage("nand2_1", "B", (("A", 0),))
E_A   = Stage("ebufn_2", "A", (("TE_B", 0),))
E_OFF = Stage("ebufn_2", "A", (("TE_B", 1),))

DFRTP = Flop("dfrtp_1", "CLK", "D", "RESET_B", "Q")


def chain(stage, purpose):
    """Five stages of one cell, each the only load of the one before, the last loaded by a sixth."""
    return TimedPath(f"chain_{stage.cell}", (stage,) * 5, 1.0, 0.0, branches=(Branch(5, stage),),
                     purpose=purpose)


PATHS = [
    TimedPath("p1", (INV, A1, INV, B1_00, INV), 1.0, 10e-15,
              purpose="the review path; B1 with A1 = A2 = 0 is a when arc under case analysis"),
    TimedPath("p2", (INV, A2, B1_10, INV, B1_01, INV), 4.0, 20e-15,
              branches=(Branch(1, B1_11), Branch(3, INV)),
              purpose="A2 and two more B1 states, a gate driving a gate, and a holding branch"),
    TimedPath("p3", (INV, INV, A1, INV), 0.5, 2e-15,
              branches=(Branch(1, INV), Branch(1, INV), Branch(1, INV)),
              purpose="an inv_8 at a fanout of four and a fast input edge"),
    TimedPath("p4", (INV, O_A1, INV, O_B1, INV), 1.0, 10e-15,
              branches=(Branch(2, O_B11),),
              purpose="o21ai_1 A1 and B1, and a B1 branch in another side state"),
    TimedPath("p5", (INV, X_A1, INV, X_B0, INV), 2.0, 10e-15,
              purpose="xor2_1 inverting on A and following on B"),
    TimedPath("p6", (INV, M_S01, INV, M_S10, M_A0, INV), 1.0, 10e-15,
              purpose="mux2_1 select in both senses and a data input driven by the select path"),
    TimedPath("p7", (INV, A1, INV, B1_00, INV), 2.0, 10e-15,
              branches=(Branch(2, INV), Branch(2, INV), Branch(4, INV), Branch(4, INV)),
              purpose="rising and falling a21oi_1 outputs, each loaded by three inv_8 inputs"),
    TimedPath("p9", (INV, A1, INV, B1_00, INV), 2.0, 10e-15, branches=(Branch(2, INV), Branch(4, INV)),
              purpose="p7 with two inv_8 inputs on each a21oi_1 output, within its max_capacitance at every CI corner"),
    TimedPath("p8", (M_A1, O_B1, INV), 1.0, 10e-15,
              purpose="the review's path whose OpenSTA min arrival lay above its max under case analysis"),
    TimedPath("p12", (M_A1, O_B1, INV), 2.0, 10e-15, branches=(Branch(1, INV), Branch(2, INV)), unit="floor",
              purpose="p8 with an inv_8 on each internal net at twice the slew floor, whose stage errors "
                      "cancelled at 0.5 V behind the ramp"),
    chain(INV, "inv_8 driving inv_8, the stage pair of the ring"),
    chain(A1, "a21oi_1 A1 driving a21oi_1 A1, a weak stacked driver behind its own Miller plateau"),
    chain(O_A1, "o21ai_1 A1 driving o21ai_1 A1"),
    TimedPath("p10", (INV, N_A, BUF, INV, N_B, BUF, INV), 1.0, 10e-15, branches=(Branch(2, N_B0),),
              purpose="nand2_1 on both inputs and buf_1, the two cells that mapping needs"),
    chain(N_A, "nand2_1 A driving nand2_1 A"),
    TimedPath("p11", (INV, E_A, INV, E_A, INV), 1.0, 10e-15, branches=(Branch(2, E_OFF),),
              purpose="ebufn_2 A to Z enabled, twice, and an A input whose driver is released"),
    TimedPath("r1", (INV,), 1.0, 10e-15, flop=DFRTP,
              purpose="dfrtp_1 clock to Q into an inv_8 and the D pin of a second dfrtp_1 on the same clock"),
]


# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

def _instances(kit, path, driven=False):
    """Instances of one path: (name, cell, {pin: net or level}, output net), and the path nets.
    With driven, the flops' reset and the launch flop's data input are the nets of their own
    sources, else the level that OpenSTA holds them at."""
    found = []
    flop = path.flop
    nets = [f"{path.name}_n{index}" for index in range(len(path.stages) + 1 + bool(flop))]
    inputs = nets
    if flop:
        launch = f"{path.name}_d" if driven else 1
        reset = f"{path.name}_reset" if driven else 1
        found.append((f"{path.name}_launch", kit.cell_name(flop.cell),
                      {flop.clock: nets[0], flop.data: launch, flop.reset: reset}, nets[1]))
        inputs = nets[1:]
    for index, stage in enumerate(path.stages):
        found.append((f"{path.name}_u{index + 1}", kit.cell_name(stage.cell),
                      {stage.pin: inputs[index], **dict(stage.sides)}, inputs[index + 1]))
    if flop:
        found.append((f"{path.name}_capture", kit.cell_name(flop.cell),
                      {flop.clock: nets[0], flop.data: nets[-1], flop.reset: reset}, f"{path.name}_out"))
    for index, branch in enumerate(path.branches):
        stage = branch.stage
        found.append((f"{path.name}_b{index + 1}", kit.cell_name(stage.cell),
                      {stage.pin: nets[branch.net], **dict(stage.sides)}, f"{path.name}_b{index + 1}_out"))
    return found, nets


def timed_pins(path):
    """From, through and to pins of a register path in the netlist."""
    flop = path.flop
    return (f"{path.name}_launch/{flop.clock}", f"{path.name}_launch/{flop.output}",
            f"{path.name}_capture/{flop.data}")


TIES = {
    # side inputs as netlist constants, which OpenSTA propagates as logic values
    "constant": {1: "1'b1", 0: "1'b0"},
    # side inputs as two ports held by set_case_analysis
    "case":     {1: "tie_hi", 0: "tie_lo"},
}


def verilog(kit, paths, outputs, ties="constant"):
    """Gate-level netlist of the paths, one input and one output port each."""
    tie = TIES[ties]
    ports = ["tie_hi", "tie_lo"] if ties == "case" else []
    ports += [port for path in paths for port in path.ports()]
    lines = [f"module {TOP} ({', '.join(ports)});"]
    if ties == "case":
        lines.append("  input tie_hi, tie_lo;")
    for path in paths:
        start, end = path.ports()
        lines.append(f"  input {start};")
        lines.append(f"  output {end};")
    for path in paths:
        instances, nets = _instances(kit, path)
        start, end = path.ports()
        ends = {nets[0]: start} if path.flop else {nets[0]: start, nets[-1]: end}
        wires = []
        for net in nets[1:] + [output for *_, output in instances]:
            if net not in ends and net != end and net not in wires:
                wires.append(net)
        if wires:
            lines.append("  wire " + ", ".join(wires) + ";")
        for name, cell, pins, output in instances:
            connections = [f".{pin}({tie[value] if isinstance(value, int) else ends.get(value, value)})"
                           for pin, value in pins.items()]
            connections.append(f".{outputs[cell]}({ends.get(output, output)})")
            lines.append(f"  {cell} {name} ({', '.join(connections)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def sdc(paths, transitions, ties="constant"):
    lines = []
    if ties == "case":
        lines += ["set_case_analysis 1 [get_ports tie_hi]", "set_case_analysis 0 [get_ports tie_lo]"]
    for path in paths:
        start, end = path.ports()
        # An ideal clock reaches the flops with no slew at all, so the clock is propagated
        # and its pins take the port's input transition. The period sets only the capture
        # flop's setup check, which the path gate does not judge.
        if path.flop:
            period = CLOCK_PERIOD * transitions[path.name] * 1e9
            lines.append(f"create_clock -name {start} -period {period:.6g} [get_ports {start}]")
            lines.append(f"set_propagated_clock [get_clocks {start}]")
        lines.append(f"set_input_transition {transitions[path.name] * 1e9:.6g} [get_ports {start}]")
        lines.append(f"set_load {path.load * 1e12:.6g} [get_ports {end}]")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# OpenSTA
# ---------------------------------------------------------------------------

STA_PROBLEM = re.compile(r"^(warning|error)\b", re.I)


def sta_arrivals(liberty, netlist_text, sdc_text, paths, folder, hold=True):
    """Arrival at each path output: {(path, kind, edge): seconds}, edge of the path input, or of
    the launch flop's output on a register path, whose arrival is taken at the capture flop's
    data pin. With hold, arcs disabled by constants are disabled again explicitly, so that their
    slews stay out."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "paths.v").write_text(netlist_text)
    (folder / "paths.sdc").write_text(sdc_text)
    for stale in folder.glob("*.json"):
        stale.unlink()
    listed = " ".join(f"{path.name} {' '.join(path.ports())}" for path in paths if not path.flop)
    registers = " ".join(f"{path.name} {' '.join(timed_pins(path))}" for path in paths if path.flop)
    environment = dict(os.environ, GAPIN_LIBERTY=str(liberty), GAPIN_NETLIST=str(folder / "paths.v"),
                       GAPIN_SDC=str(folder / "paths.sdc"), GAPIN_TOP=TOP, GAPIN_PATHS=listed,
                       GAPIN_REGISTERS=registers, GAPIN_OUT=str(folder),
                       GAPIN_HOLD_CONSTANTS="1" if hold else "0")
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError as error:
        raise PathError("sta is not on the PATH") from error
    log = result.stdout + result.stderr
    (folder / "sta.log").write_text(log)
    problems = [line for line in log.splitlines() if STA_PROBLEM.match(line.strip())]
    if result.returncode != 0 or problems:
        shown = "; ".join(problems[:5]) or f"exit code {result.returncode}"
        raise PathError(f"OpenSTA on {liberty}: {shown}")

    arrivals = {}
    for path in paths:
        endpoint = timed_pins(path)[2] if path.flop else path.ports()[1]
        for kind in ("max", "min"):
            for edge in ("rise", "fall"):
                report = folder / f"{path.name}_{kind}_{edge}.json"
                arrivals[(path.name, kind, edge)] = read_arrival(report, endpoint)
    return arrivals


def read_arrival(report, endpoint):
    try:
        checks = json.loads(Path(report).read_text())["checks"]
    except (OSError, ValueError, KeyError) as error:
        raise PathError(f"{report}: no readable OpenSTA report ({error})") from error
    if len(checks) != 1:
        raise PathError(f"{report}: {len(checks)} paths reported, one expected")
    last = checks[0]["source_path"][-1]
    if last.get("pin") != endpoint:
        raise PathError(f"{report}: path ends at {last.get('pin')}, not {endpoint}")
    arrival = float(last["arrival"])
    if not math.isfinite(arrival) or arrival <= 0:
        raise PathError(f"{report}: arrival {arrival} at {endpoint}")
    return arrival


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------

def _round_up(value):
    """Up to two significant digits, so that small library changes keep the deck text."""
    scale = 10 ** math.floor(math.log10(value))
    return math.ceil(value / scale * 10) / 10 * scale


def _netlists(kit, paths, root):
    cells = sorted({cell for path in paths for cell in path.cells()})
    files = {cell: netlists.extracted_netlist(kit, cell, root) for cell in cells}
    ports = {kit.cell_name(cell): netlists.subckt_ports(files[cell], kit.cell_name(cell)) for cell in cells}
    return files, ports


def _rendered(kit, path, outputs, ports, driven=False):
    """Subcircuit calls of one path, {name, cell, nodes} each in the order of the cell's ports."""
    instances, nets = _instances(kit, path, driven)
    items = []
    for name, cell, pins, output in instances:
        nodes = []
        for port in ports[cell]:
            if port in pins:
                value = pins[port]
                nodes.append({1: "vpwr", 0: "vgnd"}.get(value, value) if isinstance(value, int) else value)
            elif port in ("VPWR", "VPB"):
                nodes.append("vpwr")
            elif port in ("VGND", "VNB"):
                nodes.append("vgnd")
            elif port == outputs[cell]:
                nodes.append(output)
            else:
                raise PathError(f"{cell}: port {port} has no connection")
        items.append(dict(name=name, cell=cell, nodes=nodes))
    return items, nets


def _window(header, paths, transitions, arrivals):
    """Time between the deck's edges, from the latest OpenSTA arrival of its paths."""
    names = {path.name for path in paths}
    longest = max(value for key, value in arrivals.items() if key[0] in names)
    ramps = [edge.full_scale(header, transitions[path.name]) for path in paths]
    return _round_up(SETTLE * longest + max(ramps))


def _deck(kit, corner, header, title, files, rendered, transitions, times):
    vdd = corner.vdd
    low = header.slew_lower_threshold_pct_rise / 100
    high = header.slew_upper_threshold_pct_rise / 100
    middle = header.input_threshold_pct_rise / 100
    text = spice.render("decks/paths.sp.j2", title=title, models=kit.models, netlists=list(files.values()),
                        temp=corner.temp, vdd=vdd, paths=rendered, t1=times["t1"], t2=times["t2"],
                        stop=times["stop"], step=times["stop"] / STEPS, middle=middle * vdd, low=low * vdd,
                        high=high * vdd)
    expect, applied = {"corner": ["a_temp", "a_vdd", "t2"]}, {}
    applied[("corner", "a_temp")] = (corner.temp, 0.01)
    applied[("corner", "a_vdd")] = (vdd, 1e-6)
    for path in rendered:
        keys = ["a_slew"] + [f"{net}_{edge}" for net in path["nets"] for edge in ("rise", "fall")]
        if path["clocked"]:
            keys += ["q_before_rise", "q_before_fall"]
        expect[path["name"]] = keys
        measured = transitions[path["name"]] * header.slew_derate_from_library
        applied[(path["name"], "a_slew")] = (measured, 2e-3 * measured)
    return spice.Deck(title=title, text=text, includes=[kit.models, *files.values()],
                      expect=expect, applied=applied, spinit=kit.spinit)


def _pwl(level, edges, vdd):
    """Flattened PWL pairs of a source at the level given from time 0, with each of the edges
    (start time, rising, corners of the rising edge) in turn."""
    pairs = [(0.0, level)]
    for time, rising, shape in edges:
        pairs += [(time + offset, share * vdd if rising else vdd - share * vdd) for offset, share in shape]
    return [value for pair in pairs for value in pair]


def spice_deck(kit, corner, paths, transitions, arrivals, outputs, root):
    """The deck of the paths without flops, each input rising at t1 and falling at t2."""
    if any(path.flop for path in paths):
        raise PathError("a register path needs the register deck")
    header = edge.corner_header(kit, corner)
    vdd = corner.vdd
    window = _window(header, paths, transitions, arrivals)
    t1 = 0.1 * window
    t2 = t1 + window
    stop = t2 + window

    # each path input makes the corner's edge at t1 and its mirror at t2
    sources = {}
    for path in paths:
        rising = edge.rising(header, transitions[path.name])
        sources[path.name] = _pwl(0.0, [(t1, True, rising), (t2, False, rising)], vdd)

    files, ports = _netlists(kit, paths, root)
    rendered = []
    for path in paths:
        items, nets = _rendered(kit, path, outputs, ports)
        rendered.append(dict(name=path.name, nets=nets, instances=items, load=path.load, load_net=nets[-1],
                             source=sources[path.name], clocked=False))
    title = f"gapin paths kit={kit.name} corner={corner.name}"
    return _deck(kit, corner, header, title, files, rendered, transitions, dict(t1=t1, t2=t2, stop=stop))


# Register paths run in a deck of their own, so that the deck of the other paths
# and its cache entry stay as they are. Events lie half a window or more apart,
# the window being ten times the latest OpenSTA arrival plus the edge, so that
# recovery, hold, setup and pulse width are met many times over at any corner.
# Both flops start cleared, the reset being low at the operating point.

def register_deck(kit, corner, paths, transitions, arrivals, outputs, root):
    """The deck of the register paths: the clock rises at t1 with the launch data input high and
    at t2 with it low, so that the launch flop's output rises at t1 and falls at t2."""
    if not all(path.flop for path in paths):
        raise PathError("a path without flops needs the path deck")
    header = edge.corner_header(kit, corner)
    vdd = corner.vdd
    window = _window(header, paths, transitions, arrivals)
    release = 0.1 * window
    t1 = release + window
    t2 = t1 + 2 * window
    stop = t2 + window

    # reset released, D falling between the clock edges, and the clock low from t1 + window
    files, ports = _netlists(kit, paths, root)
    rendered = []
    for path in paths:
        rising = edge.rising(header, transitions[path.name])
        items, nets = _rendered(kit, path, outputs, ports, driven=True)
        sources = [dict(name=path.name, net=nets[0],
                        points=_pwl(0.0, [(t1, True, rising), (t1 + window, False, rising), (t2, True, rising)],
                                    vdd)),
                   dict(name=f"{path.name}_d", net=f"{path.name}_d",
                        points=_pwl(vdd, [(t1 + window / 2, False, rising)], vdd)),
                   dict(name=f"{path.name}_reset", net=f"{path.name}_reset",
                        points=_pwl(0.0, [(release, True, rising)], vdd))]
        rendered.append(dict(name=path.name, nets=nets, instances=items, load=path.load,
                             load_net=f"{path.name}_out", sources=sources, clocked=True))
    title = f"gapin register paths kit={kit.name} corner={corner.name}"
    return _deck(kit, corner, header, title, files, rendered, transitions, dict(t1=t1, t2=t2, stop=stop))


def groups(paths):
    """The paths of each deck: those without flops, then the register paths, each where any."""
    found = [[path for path in paths if not path.flop], [path for path in paths if path.flop]]
    return [group for group in found if group]


def decks(kit, corner, paths, transitions, arrivals, outputs, root):
    found = []
    for group in groups(paths):
        make = register_deck if group[0].flop else spice_deck
        found.append(make(kit, corner, group, transitions, arrivals, outputs, root))
    return found


def deck_arrivals(values, paths):
    """ngspice arrivals and net times of the paths from the values of each of their decks."""
    found = groups(paths)
    if len(values) != len(found):
        raise PathError(f"{len(values)} deck results for {len(found)} decks")
    arrivals, nets = {}, {}
    for group, each in zip(found, values):
        more, times = spice_arrivals(each, group)
        arrivals.update(more)
        nets.update(times)
    return arrivals, nets


def spice_arrivals(values, paths):
    """Arrival at each path output after each input edge, and at every net for the report. A
    register path's edge is that of the launch flop's output, and its output the capture flop's
    data pin."""
    arrivals, nets = {}, {}
    second_edge = values["corner"]["t2"]
    for path in paths:
        found = values[path.name]
        last = len(path.stages) + bool(path.flop)
        if path.flop:
            held(path, found, values["corner"]["a_vdd"])
        for edge in ("rise", "fall"):
            crossings = [found[f"{path.name}_n{index}_{edge}"] for index in range(last + 1)]
            if edge == "rise" and max(crossings) >= second_edge:
                second = "second clock edge" if path.flop else "falling input edge"
                raise PathError(f"{path.name}: a net had not crossed before the {second}")
            times = [crossing - crossings[0] for crossing in crossings]
            if times[-1] <= 0:
                raise PathError(f"{path.name}: output crossed {times[-1]:.4g} s after the {edge} input edge")
            arrivals[(path.name, edge)] = times[-1]
            nets[(path.name, edge)] = times
    return arrivals, nets


def held(path, found, vdd):
    """Fails unless the launch flop's output lies at the rail it leaves at each timed clock edge."""
    for edge, rail in (("rise", 0.0), ("fall", vdd)):
        level = found[f"q_before_{edge}"]
        if abs(level - rail) > HELD_SHARE * vdd:
            raise PathError(f"{path.name}: the launch flop's output lies at {level:.4g} V as the clock "
                            f"rises for its {edge}, not within {HELD_SHARE * 100:g} % of {rail:g} V")


# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

@dataclass
class Row:
    kit:    str
    corner: str
    path:   str
    kind:   str                    # max or min
    edge:   str                    # edge of the path input, or of a register path's launch output
    sta:    float                  # s
    spice:  float                  # s
    ties:   str = "constant"
    stock:  float = None           # s, OpenSTA with the disabled arcs' slews merged
    beyond: str = ""               # nets past their driver's max_capacitance

    @property
    def error_pct(self):
        return (self.sta - self.spice) / self.spice * 100

    @property
    def stock_pct(self):
        return (self.stock - self.spice) / self.spice * 100

    @property
    def passed(self):
        return abs(self.error_pct) <= BOUND_PCT

    def line(self):
        verdict = "past" if self.beyond else "pass" if self.passed else "miss"
        return (f"{verdict:4}  {self.kit:4} {self.corner:12} {self.path:17} {self.ties:8} {self.kind} {self.edge:4}  "
                f"OpenSTA {self.sta * 1e9:10.5g} ns  ngspice {self.spice * 1e9:10.5g} ns  "
                f"error {self.error_pct:+7.2f} %"
                + (f"  stock {self.stock_pct:+7.2f} %" if self.stock is not None else ""))


def judge(kit_name, corner_name, paths, sta, spice_found, ties="constant"):
    rows = []
    for path in paths:
        for kind in ("max", "min"):
            for edge in ("rise", "fall"):
                rows.append(Row(kit_name, corner_name, path.name, kind, edge,
                                sta[(path.name, kind, edge)], spice_found[(path.name, edge)], ties))
    return rows


def runnable(paths, written, kit, corner, rows_pending):
    """Paths whose cells are all written, and a line for each path that is not run."""
    kept, notes, missing = [], [], []
    for path in paths:
        absent = [cell for cell in path.cells() if kit.cell_name(cell) not in written]
        if not absent:
            kept.append(path)
            continue
        for cell in absent:
            needle = f"{kit.cell_name(cell)}/{corner}"
            listed = [key for key, _ in rows_pending if needle in key]
            if listed:
                notes.append(f"not run  {kit.name} {corner} {path.name}: {cell} is left out, pending row {listed[0]}")
            else:
                missing.append(f"FAIL  {kit.name} {corner} {path.name}: {cell} is not in the written library "
                               f"and no pending row names {needle}")
    return kept, notes, missing


# ---------------------------------------------------------------------------
# Design limits
# ---------------------------------------------------------------------------
# A net loaded past its driver's max_capacitance is outside the library's legal
# use, where OpenSTA extrapolates the driver's tables, so its path is timed and
# printed but judges no cell. Each such path stands on the pending list.

def beyond_limits(kit, path, cells):
    """Lines naming each net of a path whose load exceeds its driver's max_capacitance."""
    def capacitance(item):
        pin = cells[kit.cell_name(item.cell)].inputs[item.pin]
        return max(pin.rise_capacitance, pin.fall_capacitance)

    # each stage takes the path net of its own index, the launch flop net 0, the clock
    flop = path.flop
    chain = list(path.stages)
    if flop:
        chain = [Stage(flop.cell, flop.clock)] + chain + [Stage(flop.cell, flop.data)]
    last = len(chain) - 1 if flop else len(chain)
    nets = []
    for net in range(1, last + 1):
        receivers = chain[net:net + 1] + [branch.stage for branch in path.branches if branch.net == net]
        load = sum(capacitance(item) for item in receivers) * 1e-12
        load += path.load if net == last and not flop else 0.0
        nets.append((f"{path.name}_n{net}", chain[net - 1].cell, load))
    if flop:
        nets.append((f"{path.name}_out", flop.cell, path.load))

    found = []
    for name, driver, load in nets:
        limit = cells[kit.cell_name(driver)].max_capacitance * 1e-12
        if load > limit * (1 + 1e-6):
            found.append(f"{name} carries {load * 1e15:.4g} fF past the {limit * 1e15:.4g} fF "
                         f"max_capacitance of {driver}")
    return found


def limits_row(kit_name, corner_name, path_name):
    return f"gapin:limits:beyond_max_capacitance/{kit_name}/{corner_name}/{path_name}"


# ---------------------------------------------------------------------------
# Leaving out
# ---------------------------------------------------------------------------
# A missed path is blamed on its cells that no passing path runs through, or on
# all its cells where every one of them also lies on a passing path. A blamed
# cell that the corner's paths depend on leaves the whole corner out.

# inv_8 runs through the corner's paths, and without buf_1 and nand2_1 no design maps
CORNER_CELLS = ("inv_8", "buf_1", "nand2_1")


def blame(rows, paths, corner_cells=CORNER_CELLS):
    """Cells to leave out, each with its worst missed row, and the row that leaves the corner out."""
    by_path = {}
    for row in rows:
        by_path.setdefault(row.path, []).append(row)
    timed = [path for path in paths if path.name in by_path]
    missed = [path for path in timed if not all(row.passed for row in by_path[path.name])]
    cleared = {cell for path in timed if path not in missed for cell in path.cells()}

    cells = {}
    for path in missed:
        worst = max(by_path[path.name], key=lambda row: abs(row.error_pct))
        suspects = [cell for cell in path.cells() if cell not in cleared] or path.cells()
        for cell in suspects:
            if cell not in cells or abs(worst.error_pct) > abs(cells[cell].error_pct):
                cells[cell] = worst
    corner = [cells[cell] for cell in corner_cells if cell in cells]
    return cells, max(corner, key=lambda row: abs(row.error_pct)) if corner else None


def missing_corner_cells(kit, written, requested=None):
    """Corner cells of this build that the characterised library lacks."""
    return [cell for cell in CORNER_CELLS if (not requested or cell in requested)
            and kit.cell_name(cell) not in written]


def reason(row):
    return (f"{row.path} {row.ties} {row.kind} {row.edge} misses the {BOUND_PCT:g} % path bound by "
            f"{row.error_pct:+.2f} % (OpenSTA {row.sta * 1e9:.5g} ns, ngspice {row.spice * 1e9:.5g} ns)")


def without_cells(text, names):
    """Liberty text with the named cell groups removed, each with its own lines."""
    try:
        return ordercheck.without_cells(text, names)
    except ordercheck.OrderError as error:
        raise PathError(str(error)) from error


def characterised_path(kit_name, corner_name):
    return spice.build_dir() / "characterised" / kit_name / f"{corner_name}.lib"


def written_path(kit_name, corner_name):
    return spice.build_dir() / "lib" / kit_name / f"{corner_name}.lib"


def write_library(kit, corner_name, cells, corner_reason):
    """The written library: the characterised one less the blamed cells, or none for a corner left out.
    Returns the left-out items in the form of the build's report."""
    source = characterised_path(kit.name, corner_name)
    target = written_path(kit.name, corner_name)
    if corner_reason is not None:
        target.unlink(missing_ok=True)
        return [dict(kit=kit.name, corner=corner_name, cell=None, variant="extracted",
                     reason=f"the corner is left out, as its paths and mapping need {', '.join(CORNER_CELLS)}: "
                            f"{corner_reason}")]
    text = source.read_text()
    if cells:
        note = "".join(f"/* {kit.cell_name(cell)} left out by the path gate: {reason(row)} */\n"
                       for cell, row in sorted(cells.items()))
        text = note + without_cells(text, [kit.cell_name(cell) for cell in cells])
    target.parent.mkdir(parents=True, exist_ok=True)
    staged = target.with_suffix(".lib.part")
    staged.write_text(text)
    staged.replace(target)
    return [dict(kit=kit.name, corner=corner_name, cell=cell, variant="extracted", reason=reason(row))
            for cell, row in sorted(cells.items())]


# ---------------------------------------------------------------------------
# One kit and corner
# ---------------------------------------------------------------------------

def load_probe(kit_name, corner_name):
    path = spice.build_dir() / "results" / "extracted" / kit_name / corner_name / "probe.pkl"
    if not path.exists():
        raise PathError(f"no corner probe at {path}")
    with open(path, "rb") as handle:
        return pickle.load(handle)


def outputs_of(liberty_path):
    return {name: cell.output for name, cell in readback.read(liberty_path).items()}


def transitions_for(paths, probe):
    scale = {"s1": probe.s1, "floor": probe.floor}
    return {path.name: path.transition * scale[path.unit] for path in paths}


def simulate(kit, corner, paths, transitions, sta, outputs, root):
    """ngspice arrivals; the window comes from OpenSTA's arrivals of the library under test."""
    found = decks(kit, corner, paths, transitions, sta, outputs, root)
    return deck_arrivals([spice.run(deck) for deck in found], paths)


def time_library(kit, liberty, paths, transitions, outputs, folder, hold=True):
    """OpenSTA arrivals of each tie style from one library."""
    return {ties: sta_arrivals(liberty, verilog(kit, paths, outputs, ties), sdc(paths, transitions, ties),
                               paths, Path(folder) / (ties if hold else f"{ties}_stock"), hold)
            for ties in TIES}


@dataclass
class Plan:
    """One kit and corner timed in OpenSTA, with its ngspice deck still to run."""
    kit:      object
    corner:   object
    kept:     list
    notes:    list
    failures: list
    written:  dict = None          # output pin of each cell of the characterised library
    sta:      dict = None
    stock:    dict = None
    beyond:   dict = None
    decks:    list = None


def plan(kit_name, corner_name, root, paths=PATHS, liberty=None, pending_path=None, folder=None):
    kit = kits.kit(kit_name)
    corner = corners.corner(corner_name)
    liberty = Path(liberty or characterised_path(kit_name, corner_name))
    cells = readback.read(liberty)
    written = {name: cell.output for name, cell in cells.items()}
    rows_pending = pending.read(pending_path or Path(root) / "signoff" / "pending")
    kept, notes, failures = runnable(paths, written, kit, corner_name, rows_pending)
    found = Plan(kit, corner, kept, notes, failures, written)
    if not kept:
        return found

    found.beyond = {path.name: beyond_limits(kit, path, cells) for path in kept}
    transitions = transitions_for(kept, load_probe(kit_name, corner_name))
    folder = Path(folder or spice.build_dir() / "paths" / kit_name / corner_name)
    found.sta = time_library(kit, liberty, kept, transitions, written, folder)
    found.stock = time_library(kit, liberty, kept, transitions, written, folder, hold=False)
    longest = {key: max(arrivals[key] for arrivals in found.sta.values()) for key in found.sta["constant"]}
    found.decks = decks(kit, corner, kept, transitions, longest, written, root)
    return found


def rows_of(found, values):
    """Rows of a plan once its decks have run, from the values of each deck in turn, and the
    crossing times of every net."""
    simulated, nets = deck_arrivals(values, found.kept)
    rows = []
    for ties, arrivals in found.sta.items():
        for row in judge(found.kit.name, found.corner.name, found.kept, arrivals, simulated, ties):
            row.stock = found.stock[ties][(row.path, row.kind, row.edge)]
            row.beyond = "; ".join(found.beyond[row.path])
            rows.append(row)
    return rows, nets


def check(kit_name, corner_name, root, paths=PATHS, liberty=None, pending_path=None, folder=None):
    """Rows of one kit and corner, lines for paths not run, lines that fail outright, and net times."""
    found = plan(kit_name, corner_name, root, paths, liberty, pending_path, folder)
    if not found.kept:
        return [], found.notes, found.failures, None
    rows, nets = rows_of(found, [spice.run(deck) for deck in found.decks])
    return rows, found.notes, found.failures, nets


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="gapin.paths")
    parser.add_argument("--kit", action="append", choices=["hd", "hdll"])
    parser.add_argument("--corner", action="append")
    # the cells of this build; a path through another cell belongs to another run
    parser.add_argument("--cell", action="append")
    arguments = parser.parse_args(argv)
    kit_names = arguments.kit or ["hd", "hdll"]
    corner_names = arguments.corner or [kits.REFERENCE_CORNER]

    paths = PATHS
    if arguments.cell:
        paths = [path for path in PATHS if set(path.cells()) <= set(arguments.cell)]
        for path in PATHS:
            if path not in paths:
                outside = sorted(set(path.cells()) - set(arguments.cell))
                print(f"other run  {path.name}: {', '.join(outside)} outside this build's cells")
        if not paths:
            print(f"FAIL  paths: no path runs on the cells {', '.join(arguments.cell)}")
            return 1

    status, rows, report, left_out = 0, [], {}, []
    try:
        rows_pending = pending.read(spice.ROOT / "signoff" / "pending")
    except pending.PendingError as error:
        print(f"FAIL  paths: {error}")
        return 1
    # OpenSTA first, then every ngspice deck at once
    plans = {}
    for kit_name in kit_names:
        for corner_name in corner_names:
            label = f"paths {kit_name} {corner_name}"
            try:
                plans[label] = plan(kit_name, corner_name, spice.ROOT, paths)
            except (PathError, readback.ReadbackError, pending.PendingError, kits.KitError,
                    corners.CornerError, netlists.NetlistError, OSError) as error:
                print(f"FAIL  {label}: cannot run: {error}")
                report[label] = {"ran": False, "reason": str(error)}
                status = 1
    jobs = [(label, deck) for label, found in plans.items() if found.kept for deck in found.decks]
    outcomes = {}
    for (label, _), outcome in zip(jobs, spice.run_all([deck for _, deck in jobs])):
        outcomes.setdefault(label, []).append(outcome)

    for kit_name in kit_names:
        for corner_name in corner_names:
            label = f"paths {kit_name} {corner_name}"
            if label not in plans:
                continue
            notes, failures, found = plans[label].notes, plans[label].failures, []
            if label in outcomes:
                try:
                    errors = [error for _, error in outcomes[label] if error]
                    if errors:
                        raise PathError("; ".join(errors))
                    found, _ = rows_of(plans[label], [values for values, _ in outcomes[label]])
                except (PathError, KeyError) as failure:
                    print(f"FAIL  {label}: cannot run: {failure}")
                    report[label] = {"ran": False, "reason": str(failure)}
                    status = 1
                    continue
            for line in notes + failures:
                print(line)
            if failures:
                status = 1
            if not found:
                if not notes:
                    print(f"FAIL  {label}: no path was timed")
                    status = 1
                report[label] = {"ran": False, "reason": "; ".join(notes + failures)}
                continue
            for row in found:
                print(row.line())

            # paths past a design limit are printed and listed, and judge no cell
            beyond = {row.path: row.beyond for row in found if row.beyond}
            for name, text in beyond.items():
                key = limits_row(kit_name, corner_name, name)
                if key in {listed for listed, _ in rows_pending}:
                    print(f"past  {label} {name}: {text}; pending row {key}")
                else:
                    print(f"FAIL  {label} {name}: {text}, and no pending row {key}")
                    status = 1
            judged = [row for row in found if not row.beyond]
            if not judged:
                print(f"FAIL  {label}: every path timed lies past a design limit")
                status = 1
                continue

            # the written library keeps only what the paths clear, and a corner without
            # one of its corner cells is left out whole
            kit = kits.kit(kit_name)
            blamed, corner_row = blame(judged, paths)
            corner_reason = reason(corner_row) if corner_row is not None else None
            absent = missing_corner_cells(kit, plans[label].written, arguments.cell)
            if absent and corner_reason is None:
                corner_reason = f"{', '.join(absent)} is left out of the characterised library"
            try:
                items = write_library(kit, corner_name, blamed, corner_reason)
            except (PathError, OSError) as error:
                print(f"FAIL  {label}: cannot write the library: {error}")
                status = 1
                continue
            left_out += items
            for item in pending.unlisted(rows_pending, items):
                print(f"FAIL  {label}: {item['cell'] or 'the corner'} is left out with no pending row naming "
                      f"{pending.needle(item)}")
                status = 1

            misses = [row for row in judged if not row.passed]
            worst = max(judged, key=lambda row: abs(row.error_pct))
            stock = max(found, key=lambda row: abs(row.stock_pct))
            summary = (f"{len(judged) - len(misses)} of {len(judged)} within {BOUND_PCT:g} %; "
                       f"worst {worst.path} {worst.ties} {worst.kind} {worst.edge} {worst.error_pct:+.2f} %; "
                       f"stock OpenSTA worst {stock.path} {stock.ties} {stock.kind} {stock.edge} "
                       f"{stock.stock_pct:+.2f} %")
            if not misses and corner_reason is None:
                print(f"PASS  {label}: {summary}")
            elif corner_reason is not None:
                print(f"OUT   {label}: {summary}; the corner is left out of the written library")
            else:
                print(f"OUT   {label}: {summary}; left out of the written library: "
                      f"{', '.join(sorted(blamed))}")
            report[label] = {"ran": True, "items": len(judged), "missed": len(misses), "beyond_limits": beyond,
                             "worst_pct": worst.error_pct,
                             "worst": f"{worst.path} {worst.ties} {worst.kind} {worst.edge}",
                             "stock_worst_pct": stock.stock_pct,
                             "stock_worst": f"{stock.path} {stock.ties} {stock.kind} {stock.edge}",
                             "left_out": None if corner_reason is None and not blamed
                             else "corner" if corner_reason is not None else sorted(blamed)}
            rows += found

    reports = spice.build_dir() / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / "paths.json").write_text(json.dumps(report, indent=1))
    (reports / "left_out_paths.json").write_text(json.dumps(left_out, indent=1))
    if rows:
        table = pandas.DataFrame([dict(kit=row.kit, corner=row.corner, path=row.path, ties=row.ties,
                                       kind=row.kind, edge=row.edge, sta_ns=row.sta * 1e9,
                                       ngspice_ns=row.spice * 1e9, error_pct=row.error_pct,
                                       stock_ns=row.stock * 1e9, stock_pct=row.stock_pct,
                                       beyond_limits=row.beyond) for row in rows])
        table.to_csv(reports / "paths.csv", index=False, float_format="%.6g")
    return status


if __name__ == "__main__":
    sys.exit(main())
