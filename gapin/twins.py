# ---------------------------------------------------------------------------
# twins.py: hdll twins of the specification cells, by name
# ---------------------------------------------------------------------------
import argparse
import functools
import os
import re
import sys
import zlib
from dataclasses import dataclass
from pathlib import Path

from gapin import bench, cells, kits
from gapin.kits import KitError

HOME          = "hd"
TWIN          = "hdll"
SPECIFICATION = [*(cell for cell in cells.CELLS if cell not in cells.MAPPING), *cells.PLANNED]
VIEWS         = ("netlist", "LEF", "GDS", "Liberty")

GDS = {
    "hd":   "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds",
    "hdll": "sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds",
}

RULES = {
    "drive":  "same family, nearest other drive strength",
    "prefix": "longest shared name prefix",
}


# ---------------------------------------------------------------------------
# View readers
# ---------------------------------------------------------------------------
# Each reader returns every cell name its file declares, and fails on a file
# it cannot read whole, so that a missing or garbled view never passes for a
# view that lacks the cell.

NAME       = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
SUBCKT     = re.compile(r"^[ \t]*\.subckt\b(.*)$", re.IGNORECASE | re.MULTILINE)
ENDS       = re.compile(r"^[ \t]*\.ends\b", re.IGNORECASE | re.MULTILINE)
MACRO      = re.compile(r"^MACRO\b(.*)$", re.MULTILINE)
MACRO_END  = re.compile(r"^END[ \t]+(\S+)[ \t]*$", re.MULTILINE)
LIBRARY    = re.compile(r"\s*library\s*\(")
CELL_LINE  = re.compile(r"cell[ \t]*\((.*)$", re.MULTILINE)
CELL_GROUP = re.compile(r'[ \t]*("?)([A-Za-z_][A-Za-z0-9_]*)\1[ \t]*\)[ \t]*\{[ \t]*')

GDS_HEADER  = 0x00
GDS_ENDLIB  = 0x04
GDS_STRNAME = 0x06


def _text(path: Path) -> str:
    try:
        with kits._open_text(path) as stream:
            return stream.read()
    except FileNotFoundError:
        raise KitError(f"no file {path}") from None
    except (OSError, EOFError, zlib.error, UnicodeDecodeError) as error:
        raise KitError(f"cannot read {path}: {error}") from error


def _unparsed(path: Path, line: str) -> KitError:
    return KitError(f"unparsed line in {path}: {line.strip()[:80]!r}")


def _declared(names: list[str], path: Path, what: str) -> frozenset[str]:
    if not names:
        raise KitError(f"no {what} in {path}")
    seen = set()
    for name in names:
        if name in seen:
            raise KitError(f"{what} {name} is declared twice in {path}")
        seen.add(name)
    return frozenset(names)


@functools.lru_cache(maxsize=None)
def netlist_cells(path: Path) -> frozenset[str]:
    text = _text(path)
    names = []
    for hit in SUBCKT.finditer(text):
        fields = hit.group(1).split()
        if not fields or not NAME.fullmatch(fields[0]):
            raise _unparsed(path, hit.group(0))
        names.append(fields[0])
    ends = len(ENDS.findall(text))
    if ends != len(names):
        raise KitError(f"{path} opens {len(names)} subcircuits and closes {ends}")
    return _declared(names, path, "subcircuit")


@functools.lru_cache(maxsize=None)
def lef_cells(path: Path) -> frozenset[str]:
    text = _text(path)
    names = []
    for hit in MACRO.finditer(text):
        fields = hit.group(1).split()
        if len(fields) != 1 or not NAME.fullmatch(fields[0]):
            raise _unparsed(path, hit.group(0))
        names.append(fields[0])
    closed = set(MACRO_END.findall(text))
    for name in names:
        if name not in closed:
            raise KitError(f"macro {name} in {path} has no END {name} line")
    return _declared(names, path, "macro")


@functools.lru_cache(maxsize=None)
def gds_cells(path: Path) -> frozenset[str]:
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise KitError(f"no file {path}") from None
    except OSError as error:
        raise KitError(f"cannot read {path}: {error}") from error
    if len(data) < 4 or data[2] != GDS_HEADER:
        raise KitError(f"{path} does not open with a GDSII HEADER record")

    # record walk to ENDLIB
    names = []
    offset, kind, size = 0, None, len(data)
    while offset + 4 <= size:
        length = data[offset] << 8 | data[offset + 1]
        kind = data[offset + 2]
        if length < 4 or length % 2 or offset + length > size:
            raise KitError(f"{path} has a malformed GDSII record at byte {offset}")
        if kind == GDS_STRNAME:
            name = data[offset + 4:offset + length].rstrip(b"\0").decode("ascii", errors="replace")
            if not NAME.fullmatch(name):
                raise KitError(f"{path} has a structure name {name!r} at byte {offset}")
            names.append(name)
        offset += length
        if kind == GDS_ENDLIB:
            break
    if kind != GDS_ENDLIB:
        raise KitError(f"{path} ends before its ENDLIB record")

    # Writers pad the stream to whole blocks with zero bytes, so only zeros may follow ENDLIB.
    if data[offset:].strip(b"\0"):
        raise KitError(f"{path} holds data after its ENDLIB record")
    return _declared(names, path, "structure")


@functools.lru_cache(maxsize=None)
def liberty_cells(path: Path) -> frozenset[str]:
    text = _text(path)
    if not LIBRARY.match(text):
        raise KitError(f"{path} does not open with a library group")
    names = []

    # Start the pattern with a literal and test the line head after, because a
    # leading ^ makes the search over the 17 MB hdll text fifteen times slower.
    for hit in CELL_LINE.finditer(text):
        if text[text.rfind("\n", 0, hit.start()) + 1:hit.start()].strip(" \t"):
            continue
        found = CELL_GROUP.fullmatch(hit.group(1))
        if not found:
            raise _unparsed(path, hit.group(0))
        names.append(found.group(2))
    return _declared(names, path, "cell group")


READERS = {
    "netlist": netlist_cells,
    "LEF":     lef_cells,
    "GDS":     gds_cells,
    "Liberty": liberty_cells,
}


# ---------------------------------------------------------------------------
# Kit views
# ---------------------------------------------------------------------------

def view_files(kit: kits.Kit) -> dict[str, Path]:
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set")
    if kit.name not in GDS:
        raise KitError(f"no GDS known for kit {kit.name}")
    liberty = kit.liberty(kits.REFERENCE_CORNER)
    if liberty is None:
        raise KitError(f"kit {kit.name} ships no Liberty for corner {kits.REFERENCE_CORNER}")
    return {
        "netlist": kit.plain_source,
        "LEF":     kit.lef,
        "GDS":     Path(root) / GDS[kit.name],
        "Liberty": liberty,
    }


def library_cells(library: str, files: dict[str, Path]) -> dict[str, frozenset[str]]:
    """Short names of the library's cells in each view."""
    prefix = f"{library}__"
    views = {}
    for view in VIEWS:
        names = READERS[view](files[view])
        views[view] = frozenset(name[len(prefix):] for name in names if name.startswith(prefix))
        if not views[view]:
            raise KitError(f"no cell of {library} in {files[view]}")
    return views


def complete(views: dict[str, frozenset[str]]) -> frozenset[str]:
    return frozenset.intersection(*(views[view] for view in VIEWS))


def lacking(short: str, views: dict[str, frozenset[str]]) -> tuple[str, ...]:
    return tuple(view for view in VIEWS if short not in views[view])


# ---------------------------------------------------------------------------
# Nearest twin
# ---------------------------------------------------------------------------

DRIVE = re.compile(r"(.+)_(\d+)")


def family(short: str) -> tuple[str, int]:
    found = DRIVE.fullmatch(short)
    return (found.group(1), int(found.group(2))) if found else (short, 0)


def nearest(short: str, candidates: frozenset[str]) -> tuple[str | None, str | None]:
    """The candidate nearest the cell, with the rule that picked it."""
    wanted, drive = family(short)

    def by_drive(name):
        return abs(family(name)[1] - drive), family(name)[1], name

    kin = [name for name in candidates if name != short and family(name)[0] == wanted]
    if kin:
        return min(kin, key=by_drive), "drive"

    shared = {name: len(os.path.commonprefix([short, name])) for name in candidates}
    longest = max(shared.values(), default=0)
    if longest == 0:
        return None, None
    return min((name for name, length in shared.items() if length == longest), key=by_drive), "prefix"


@dataclass(frozen=True)
class Twin:
    short:   str
    home:    tuple[str, ...]
    missing: tuple[str, ...]
    nearest: str | None = None
    rule:    str | None = None

    @property
    def found(self) -> bool:
        return not self.missing


def twin(short: str, home_views: dict[str, frozenset[str]], twin_views: dict[str, frozenset[str]]) -> Twin:
    home = lacking(short, home_views)
    missing = lacking(short, twin_views)
    if not missing:
        return Twin(short, home, missing)
    name, rule = nearest(short, complete(twin_views))
    return Twin(short, home, missing, name, rule)


# ---------------------------------------------------------------------------
# Survey
# ---------------------------------------------------------------------------

@dataclass
class Survey:
    kits:  dict[str, kits.Kit]
    files: dict[str, dict[str, Path]]
    views: dict[str, dict[str, frozenset[str]]]
    rows:  list[Twin]


def survey(shorts: list[str]) -> Survey:
    found = {name: kits.kit(name) for name in (HOME, TWIN)}
    files = {name: view_files(kit) for name, kit in found.items()}
    views = {name: library_cells(kit.library, files[name]) for name, kit in found.items()}

    # names checked before any lookup
    for short in shorts:
        found[TWIN].cell_name(short)

    rows = [twin(short, views[HOME], views[TWIN]) for short in shorts]
    return Survey(found, files, views, rows)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def _listed(views: tuple[str, ...]) -> str:
    if len(views) == 1:
        return views[0]
    return ", ".join(views[:-1]) + " and " + views[-1]


def _relative(path: Path) -> str:
    root = Path(os.environ["PDK_ROOT"])
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


def partial(views: dict[str, frozenset[str]]) -> dict[tuple[str, ...], list[str]]:
    """Cells that some views declare and others lack, grouped by the views that lack them."""
    groups = {}
    for short in sorted(frozenset.union(*views.values()) - complete(views)):
        groups.setdefault(lacking(short, views), []).append(short)
    return groups


def report(found: Survey, run: str) -> str:
    home, other = found.kits[HOME], found.kits[TWIN]
    lines = [
        "# hdll twins", "",
        f"Generated by gapin.twins from the run '{run}'.", "",
        "Each cell of the specification is looked up by name in four views of each kit, the netlist",
        "(a .subckt line), the LEF (a MACRO statement), the GDS (a structure) and the",
        f"{kits.REFERENCE_CORNER} Liberty (a cell group). The twin of {home.library}__NAME is",
        f"{other.library}__NAME, and it is found when all four {TWIN} views declare it.", "",
        "## 1. Kit files", "",
        "The table below gives the file read for each view, under PDK_ROOT, and the number of the",
        "library's cells it declares.", "",
        "| kit | view | file | cells |",
        "|-----|------|------|-------|",
    ]
    for name in (HOME, TWIN):
        for view in VIEWS:
            lines.append(f"| {name} | {view} | {_relative(found.files[name][view])} | "
                         f"{len(found.views[name][view])} |")
    counts = f"All four {HOME} views declare {len(complete(found.views[HOME]))} cells, and all four {TWIN} " \
             f"views {len(complete(found.views[TWIN]))}."
    groups = [(name, views, shorts) for name in (HOME, TWIN) for views, shorts in partial(found.views[name]).items()]
    if not groups:
        lines += ["", counts + " Every view of a kit declares the same cells."]
    else:
        lines += [
            "", counts,
            "The table below names the cells that some views of a kit declare and others lack, which",
            "accounts for the differing counts.", "",
            "| kit | cells | missing from |",
            "|-----|-------|--------------|",
        ]
        lines += [f"| {name} | {', '.join(shorts)} | {_listed(views)} |" for name, views, shorts in groups]

    lines += [
        "", "## 2. Twins", "",
        f"The table below gives each cell of the specification with its {TWIN} twin, the {TWIN} views",
        f"that declare the twin, and the {HOME} views that declare the {HOME} cell itself.", "",
        f"| cell | {TWIN} twin | netlist | LEF | GDS | Liberty | {HOME} cell |",
        "|------|-----------|---------|-----|-----|---------|---------|",
    ]
    for row in found.rows:
        marks = " | ".join("no" if view in row.missing else "yes" for view in VIEWS)
        home_mark = f"missing from {_listed(row.home)}" if row.home else "all four views"
        lines.append(f"| {row.short} | {other.cell_name(row.short)} | {marks} | {home_mark} |")

    missing = [row for row in found.rows if row.missing]
    lines += [
        "", "## 3. Missing twins", "",
        f"Where a twin is missing from any {TWIN} view, the nearest {TWIN} cell that all four views",
        "declare is named in its place. The drive rule takes the same function family at the nearest",
        "other drive strength. Where the family has no other drive, the prefix rule takes the cell",
        "whose name shares the longest prefix with the missing one, and the nearer drive breaks a tie.",
        "",
    ]
    if not missing:
        lines.append(f"All {len(found.rows)} twins stand in all four views, so no nearest twin is named.")
    else:
        lines += [
            "The table below names each missing twin, the views that lack it, and its nearest twin.", "",
            "| cell | missing from | nearest twin | rule |",
            "|------|--------------|--------------|------|",
        ]
        for row in missing:
            stand_in = other.cell_name(row.nearest) if row.nearest else "none"
            rule = f"{row.rule}, {RULES[row.rule]}" if row.rule else "no cell shares a family or a prefix"
            lines.append(f"| {row.short} | {_listed(row.missing)} | {stand_in} | {rule} |")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="gapin.twins")
    parser.add_argument("--report", required=True)
    arguments = parser.parse_args(argv)
    try:
        found = survey(SPECIFICATION)
    except (KitError, OSError) as error:
        print(f"FAIL  twins: cannot run: {error}")
        return 1

    for row in found.rows:
        if row.home:
            print(f"FAIL  twins: {HOME} cell {row.short} is missing from {_listed(row.home)}")
        if row.missing:
            stand_in = f"nearest {row.nearest} by the {row.rule} rule" if row.nearest else "no nearest twin"
            print(f"FAIL  twins: {TWIN} twin {row.short} is missing from {_listed(row.missing)}, {stand_in}")
    held = [row for row in found.rows if row.found and not row.home]
    print(f"{'PASS' if len(held) == len(found.rows) else 'FAIL'}  twins: {len(held)} of {len(found.rows)} "
          f"cells stand in all four views of both kits")

    Path(arguments.report).write_text(report(found, f"make twins at commit {bench.commit()}"))
    return 0 if len(held) == len(found.rows) else 1


if __name__ == "__main__":
    sys.exit(main())
