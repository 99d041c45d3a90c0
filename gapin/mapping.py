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

from gapin import kits, pending, spice

TOP           = "adder4"
DESIGN        = spice.ROOT / "tests" / "cases" / "adder4.v"
YOSYS_SCRIPT  = spice.ROOT / "tcl" / "mapping_yosys.tcl"
STA_SCRIPT    = spice.ROOT / "tcl" / "mapping_sta.tcl"
PENDING       = spice.ROOT / "signoff" / "pending"
# Every port has the same delay, so at any period the path of least slack is
# the latest arrival.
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
# The scorr step of ABC's default script says this of every design without flip-flops. It names
# no fault of the library, so this one exact line is let through.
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
# Mapping
# ---------------------------------------------------------------------------

CELL_GROUP = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', re.M)


def library_cells(liberty):
    cells = set(CELL_GROUP.findall(Path(liberty).read_text(errors="replace")))
    if not cells:
        raise MappingError(f"{liberty}: no cell group")
    return cells


# A flip-flop or three-state cell calls for the counter of the plan, which comes
# with dfrtp_1 and ebufn_2; until then such a library has no design and fails.
KIND_GROUP  = re.compile(r"^\s*(ff|latch|ff_bank|latch_bank)\s*\(", re.M)
THREE_STATE = re.compile(r"^\s*three_state\s*:", re.M)
DESIGNS     = {frozenset(): (DESIGN, TOP)}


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
    """The mapping design and its top for the kinds of cell that the library holds."""
    kinds = cell_kinds(liberty)
    try:
        return DESIGNS[kinds]
    except KeyError:
        raise MappingError(f"{liberty}: no mapping design for a library with {' and '.join(sorted(kinds))} "
                           f"cells") from None


def map_design(liberty, folder, design=DESIGN, top=TOP):
    """Cell counts of the design mapped to the library, {cell: count}; the netlist goes to the folder."""
    liberty, folder = Path(liberty), Path(folder)
    if not liberty.is_file():
        raise MappingError(f"no library at {liberty}")
    folder.mkdir(parents=True, exist_ok=True)
    netlist, stat = folder / f"{top}.v", folder / "stat.json"
    for stale in (netlist, stat):
        stale.unlink(missing_ok=True)

    environment = dict(os.environ, GAPIN_LIBERTY=str(liberty), GAPIN_DESIGN=str(design), GAPIN_TOP=top,
                       GAPIN_NETLIST=str(netlist), GAPIN_STAT=str(stat))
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


def time_design(liberty, folder, top=TOP):
    folder = Path(folder)
    report = folder / "worst.json"
    report.unlink(missing_ok=True)
    environment = dict(os.environ, GAPIN_LIBERTY=str(liberty), GAPIN_NETLIST=str(folder / f"{top}.v"),
                       GAPIN_TOP=top, GAPIN_PERIOD=f"{PERIOD:g}", GAPIN_IO_DELAY=f"{IO_DELAY:g}",
                       GAPIN_REPORT=str(report))
    run_tool("OpenSTA", ["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], environment,
             folder / "sta.log")
    return read_worst(report)


def check(liberty, folder):
    if not Path(liberty).is_file():
        raise MappingError(f"no library at {liberty}")
    design, top = design_for(liberty)
    counts = map_design(liberty, folder, design, top)
    return counts, time_design(liberty, folder, top)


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
            print(f"PASS  {label}: {cells} cells of {len(counts)} types, worst arrival "
                  f"{worst.arrival * 1e9:.5g} ns from {worst.startpoint} to {worst.endpoint}")
            report[label] = {"ran": True, "cells": counts, "arrival_ns": worst.arrival * 1e9,
                             "startpoint": worst.startpoint, "endpoint": worst.endpoint}

    reports = build / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / "mapping.json").write_text(json.dumps(report, indent=1))
    return status


if __name__ == "__main__":
    sys.exit(main())
