# ---------------------------------------------------------------------------
# mapping.py: Yosys mapping and OpenSTA timing of a test design
# ---------------------------------------------------------------------------
import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from gapin import kits, pending, spice

CASES         = spice.ROOT / "tests" / "cases"
YOSYS_SCRIPT  = spice.ROOT / "tcl" / "mapping_yosys.tcl"
STA_SCRIPT    = spice.ROOT / "tcl" / "mapping_sta.tcl"
PENDING       = spice.ROOT / "signoff" / "pending"
# Every port has the same delay, so at any period the path of least slack in a
# design without flops is the latest arrival.
PERIOD        = 100.0          # library time units
IO_DELAY      = 0.0            # library time units
TOOL_SECONDS  = 600


class MappingError(Exception):
    pass


class Refused(MappingError):
    """ABC refused the library or ended on it."""


# ---------------------------------------------------------------------------
# Tool logs
# ---------------------------------------------------------------------------

PROBLEM = re.compile(r"\b(warning|error)", re.I)
# ABC's refusals of a library name neither warning nor error, so they are matched by their own text.
REFUSAL = re.compile(r"cannot be used|assertion .* failed|segmentation fault", re.I)
# Yosys gives the signal that ended yosys-abc in hex, B for a segmentation fault.
ABC_STATUS = re.compile(r"ABC failed with status ([0-9A-F]+)$")
# The scorr step of ABC's default script says this of every network that it maps, the flops of a
# design staying outside ABC. It names no fault of the library, so this one exact line is let through.
HARMLESS = {'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'}


def problems(log):
    """Lines of a tool log that fail the check, ABC's refusals first, then errors, then warnings."""
    found = []
    for line in log.splitlines():
        line = line.strip()
        if line in HARMLESS or line in found:
            continue
        if REFUSAL.search(line) or PROBLEM.search(line):
            found.append(line)
    return sorted(found, key=lambda line: (not REFUSAL.search(line), not re.search("error", line, re.I)))


def run_tool(tool, command, environment, log_path):
    try:
        result = subprocess.run(command, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=TOOL_SECONDS)
    except FileNotFoundError as error:
        raise MappingError(f"{command[0]} is not on the PATH") from error
    except subprocess.TimeoutExpired as error:
        raise MappingError(f"{tool} did not finish in {TOOL_SECONDS} s") from error
    log_path.write_text(result.stdout)

    found = problems(result.stdout)
    if result.returncode < 0:
        found.insert(0, f"killed by signal {-result.returncode}")
    elif result.returncode != 0 and not found:
        found.append(f"exit code {result.returncode}")
    if found:
        signal = ABC_STATUS.search(found[0])
        refused = tool == "Yosys" and (REFUSAL.search(found[0]) or signal)
        if signal:
            found[0] += f" (yosys-abc ended on signal {int(signal[1], 16)})"
        more = f" (and {len(found) - 1} more lines in {log_path})" if len(found) > 1 else ""
        raise (Refused if refused else MappingError)(f"{tool}: {found[0]}{more}")


# ---------------------------------------------------------------------------
# Three-state cell
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class ThreeState:
    cell:          str
    data:          str
    enable:        str
    output:        str
    data_inverted: bool        # function is the complement of the data pin
    active_low:    bool        # three_state is the enable pin itself, so 0 on it drives


PIN_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


def single_pin(expression):
    """(pin, inverted) for a Liberty expression of one pin, None for anything else."""
    text, inverted = expression.strip(), False
    while True:
        if text.startswith("(") and text.endswith(")"):
            text = text[1:-1].strip()
        elif text.startswith("!"):
            text, inverted = text[1:].strip(), not inverted
        elif text.endswith("'"):
            text, inverted = text[:-1].strip(), not inverted
        else:
            break
    return (text, inverted) if PIN_NAME.match(text) else None


def plain(value):
    return str(getattr(value, "value", value))


def three_state_cell(liberty):
    """The first cell whose output has a three_state attribute, with its pins and senses."""
    try:
        library = parse_liberty(Path(liberty).read_text(errors="replace"))
    except Exception as error:
        raise MappingError(f"{liberty}: unparsed Liberty ({error})") from error

    for cell in library.get_groups("cell"):
        name = plain(cell.args[0])
        pins = cell.get_groups("pin")
        inputs = {plain(pin.args[0]) for pin in pins
                  if [plain(value) for value in pin.get_attributes("direction")] == ["input"]}
        for pin in pins:
            attributes = pin.get_attributes("three_state")
            if not attributes:
                continue
            output, three_state = plain(pin.args[0]), plain(attributes[0])
            enable = single_pin(three_state)
            if enable is None or enable[0] not in inputs:
                raise MappingError(f'{name}: three_state "{three_state}" of pin {output} names no input pin')
            functions = [plain(value) for value in pin.get_attributes("function")]
            data = single_pin(functions[0]) if len(functions) == 1 else None
            if data is None or data[0] not in inputs or data[0] == enable[0]:
                raise MappingError(f"{name}: pin {output} is neither buffer nor inverter of one data pin")
            return ThreeState(name, data[0], enable[0], output, data_inverted=data[1], active_low=not enable[1])
    raise MappingError(f"{liberty}: no cell with a three_state output")


def write_three_state_map(driver, path):
    """Yosys techmap of $_TBUF_ (Y = A while E = 1) onto the library's three-state cell."""
    data   = "~A" if driver.data_inverted else "A"
    enable = "~E" if driver.active_low else "E"
    path.write_text(f"// $_TBUF_ onto {driver.cell}, written by gapin.mapping\n"
                    f"module \\$_TBUF_ (input A, input E, output Y);\n"
                    f"  \\{driver.cell} _TECHMAP_REPLACE_ (.\\{driver.data} ({data}), "
                    f".\\{driver.enable} ({enable}), .\\{driver.output} (Y));\n"
                    f"endmodule\n")


# ---------------------------------------------------------------------------
# Mapping
# ---------------------------------------------------------------------------

CELL_GROUP = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', re.M)


def library_cells(liberty):
    cells = set(CELL_GROUP.findall(Path(liberty).read_text(errors="replace")))
    if not cells:
        raise MappingError(f"{liberty}: no cell group")
    return cells


@dataclass(frozen=True)
class Design:
    path:      Path
    top:       str
    clock:     str = ""        # clock port, none in a design without flops
    registers: int = 0         # flops, each of which must map to the library's flop


ADDER      = Design(CASES / "adder4.v", "adder4")
ADDER_OE   = Design(CASES / "adder4_oe.v", "adder4_oe")
COUNTER    = Design(CASES / "counter4.v", "counter4", "clk", 4)
COUNTER_OE = Design(CASES / "counter4_oe.v", "counter4_oe", "clk", 4)

KIND_GROUP  = re.compile(r"^\s*(ff|latch|ff_bank|latch_bank)\s*\(", re.M)
THREE_STATE = re.compile(r"^\s*three_state\s*:", re.M)
DESIGNS     = {frozenset():                             ADDER,
               frozenset({"three-state"}):              ADDER_OE,
               frozenset({"sequential"}):               COUNTER,
               frozenset({"sequential", "three-state"}): COUNTER_OE}


def cell_kinds(liberty):
    """Kinds of cell beyond the combinational that the library holds."""
    text = Path(liberty).read_text(errors="replace")
    kinds = set()
    if KIND_GROUP.search(text):
        kinds.add("sequential")
    if THREE_STATE.search(text):
        kinds.add("three-state")
    return frozenset(kinds)


def design_for(liberty):
    """The mapping design for the kinds of cell that the library holds."""
    kinds = cell_kinds(liberty)
    try:
        return DESIGNS[kinds]
    except KeyError:
        raise MappingError(f"{liberty}: no mapping design for a library with {' and '.join(sorted(kinds))} "
                           f"cells") from None


# ---------------------------------------------------------------------------
# Flops
# ---------------------------------------------------------------------------

def reset_flops(liberty):
    """Sequential cells of the library, each with True where it is a flop on the rising clock with
    an active-low clear and no preset, the kind that the counter's registers take."""
    try:
        library = parse_liberty(Path(liberty).read_text(errors="replace"))
    except Exception as error:
        raise MappingError(f"{liberty}: unparsed Liberty ({error})") from error

    found = {}
    for cell in library.get_groups("cell"):
        name = plain(cell.args[0])
        groups = [group for kind in ("ff", "latch", "ff_bank", "latch_bank") for group in cell.get_groups(kind)]
        if not groups:
            continue
        inputs = {plain(pin.args[0]) for pin in cell.get_groups("pin")
                  if [plain(value) for value in pin.get_attributes("direction")] == ["input"]}
        found[name] = False
        if len(groups) != 1 or groups[0].group_name != "ff":
            continue
        values = {key: [plain(value) for value in groups[0].get_attributes(key)]
                  for key in ("clocked_on", "next_state", "clear", "preset")}
        clock = single_pin(values["clocked_on"][0]) if len(values["clocked_on"]) == 1 else None
        data = single_pin(values["next_state"][0]) if len(values["next_state"]) == 1 else None
        clear = single_pin(values["clear"][0]) if len(values["clear"]) == 1 else None
        found[name] = (clock is not None and clock[0] in inputs and not clock[1]
                       and data is not None and data[0] in inputs and not data[1]
                       and clear is not None and clear[0] in inputs and clear[1] and not values["preset"])
    return found


def check_flops(counts, liberty, design):
    """Fails unless the design's registers all mapped to the library's flop with clear, and no
    other sequential cell appears."""
    sequential = reset_flops(liberty)
    mapped = {cell: count for cell, count in counts.items() if cell in sequential}
    wrong = sorted(cell for cell in mapped if not sequential[cell])
    if wrong:
        raise MappingError(f"{design.top} mapped to the sequential cells {', '.join(wrong)}, which are not "
                           f"flops with an active-low clear")
    if sum(mapped.values()) != design.registers:
        raise MappingError(f"{design.top} has {design.registers} registers and mapped to "
                           f"{sum(mapped.values())} flops")


# ---------------------------------------------------------------------------
# Mapping
# ---------------------------------------------------------------------------

def map_design(liberty, folder, design=ADDER, driver=None):
    """Cell counts of the design mapped to the library, {cell: count}; the netlist goes to the folder.

    A three-state driver takes the design's $_TBUF_ cells, and the netlist must then hold it. The
    registers of a design with a clock go onto the library's flops."""
    liberty, folder = Path(liberty), Path(folder)
    if not liberty.is_file():
        raise MappingError(f"no library at {liberty}")
    folder.mkdir(parents=True, exist_ok=True)
    top = design.top
    netlist, stat, techmap = folder / f"{top}.v", folder / "stat.json", folder / "three_state_map.v"
    for stale in (netlist, stat, techmap):
        stale.unlink(missing_ok=True)
    if driver:
        write_three_state_map(driver, techmap)

    environment = dict(os.environ, GAPIN_LIBERTY=str(liberty), GAPIN_DESIGN=str(design.path), GAPIN_TOP=top,
                       GAPIN_NETLIST=str(netlist), GAPIN_STAT=str(stat),
                       GAPIN_THREE_STATE_MAP=str(techmap) if driver else "",
                       GAPIN_FLOPS="1" if design.registers else "0")
    run_tool("Yosys", ["yosys", "-Q", "-c", str(YOSYS_SCRIPT)], environment, folder / "yosys.log")

    try:
        counts = json.loads(stat.read_text())["modules"][f"\\{top}"]["num_cells_by_type"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MappingError(f"{stat}: no readable Yosys cell count ({error})") from error
    if not counts or not netlist.is_file():
        raise MappingError(f"Yosys left no mapped cell of {top}")
    outside = sorted(set(counts) - library_cells(liberty))
    if outside:
        raise MappingError(f"cells outside the library: {', '.join(outside)}")
    if driver and driver.cell not in counts:
        raise MappingError(f"{top} mapped without the three-state cell {driver.cell}")
    check_flops(counts, liberty, design)
    return counts


# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Worst:
    arrival:    float          # s
    startpoint: str
    endpoint:   str


def read_worst(report):
    try:
        checks = json.loads(Path(report).read_text())["checks"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MappingError(f"{report}: no readable OpenSTA report ({error})") from error
    if len(checks) != 1:
        raise MappingError(f"{report}: {len(checks)} paths reported, one expected")
    try:
        check = checks[0]
        worst = Worst(float(check["data_arrival_time"]), check["startpoint"], check["endpoint"])
        last = check["source_path"][-1]["pin"]
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise MappingError(f"{report}: unparsed path ({error})") from error
    if last != worst.endpoint:
        raise MappingError(f"{report}: path ends at {last}, not {worst.endpoint}")
    if not math.isfinite(worst.arrival) or worst.arrival <= 0:
        raise MappingError(f"{report}: arrival {worst.arrival} at {worst.endpoint}")
    return worst


def time_design(liberty, folder, design=ADDER):
    """The path of least slack, under a clock on the design's clock port or a virtual one."""
    folder = Path(folder)
    report = folder / "worst.json"
    report.unlink(missing_ok=True)
    environment = dict(os.environ, GAPIN_LIBERTY=str(liberty), GAPIN_NETLIST=str(folder / f"{design.top}.v"),
                       GAPIN_TOP=design.top, GAPIN_CLOCK=design.clock, GAPIN_PERIOD=f"{PERIOD:g}",
                       GAPIN_IO_DELAY=f"{IO_DELAY:g}", GAPIN_REPORT=str(report))
    run_tool("OpenSTA", ["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], environment,
             folder / "sta.log")
    return read_worst(report)


def check(liberty, folder):
    if not Path(liberty).is_file():
        raise MappingError(f"no library at {liberty}")
    design = design_for(liberty)
    driver = three_state_cell(liberty) if "three-state" in cell_kinds(liberty) else None
    counts = map_design(liberty, folder, design, driver)
    return counts, time_design(liberty, folder, design)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="gapin.mapping")
    parser.add_argument("--kit", action="append", choices=["hd", "hdll"])
    parser.add_argument("--corner", action="append")
    arguments = parser.parse_args(argv)
    build = spice.build_dir()

    status, report = 0, {}
    for kit_name in arguments.kit or ["hd", "hdll"]:
        for corner_name in arguments.corner or [kits.REFERENCE_CORNER]:
            label = f"mapping {kit_name} {corner_name}"
            liberty = build / "lib" / kit_name / f"{corner_name}.lib"
            corner_out = dict(kit=kit_name, cell=None, corner=corner_name)
            rows = [key for key, _ in pending.read(PENDING) if pending.names(key, corner_out)]
            if not liberty.exists() and rows:
                print(f"not run  {label}: the corner is left out of the written library, pending row {rows[0]}")
                report[label] = {"ran": False, "reason": f"corner left out, {rows[0]}"}
                continue
            try:
                counts, worst = check(liberty, build / "mapping" / kit_name / corner_name)
            except (MappingError, OSError) as error:
                print(f"FAIL  {label}: {error}")
                report[label] = {"ran": False, "reason": str(error)}
                status = 1
                continue
            cells = sum(counts.values())
            top = design_for(liberty).top
            print(f"PASS  {label}: {top} in {cells} cells of {len(counts)} types, worst arrival "
                  f"{worst.arrival * 1e9:.5g} ns from {worst.startpoint} to {worst.endpoint}")
            report[label] = {"ran": True, "design": top, "cells": counts, "arrival_ns": worst.arrival * 1e9,
                             "startpoint": worst.startpoint, "endpoint": worst.endpoint}

    reports = build / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / "mapping.json").write_text(json.dumps(report, indent=1))
    return status


if __name__ == "__main__":
    sys.exit(main())
