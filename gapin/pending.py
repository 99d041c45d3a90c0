# ---------------------------------------------------------------------------
# pending.py: print the pending list and refuse accuracy rows
# ---------------------------------------------------------------------------
import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

from gapin import spice

# An accuracy gate never stands on the list, whatever the check field of its row
# says, so the words of the item are read too.
ACCURACY = {"reference", "arcs", "holdout", "second", "median", "paths", "ring"}
ACCURACY_WORDS = {"reference", "arcs", "holdout", "median", "medians", "path", "paths", "timed", "loop"}
WORD = re.compile(r"[a-z0-9]+")

ROW = re.compile(r"^(?P<key>[A-Za-z0-9_*.\-]+:[A-Za-z0-9_]+(?::\S+)?)\s+(?P<reason>\S.*)$")


class PendingError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.exists():
        raise PendingError(f"no pending list at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line.strip())
        if not match:
            raise PendingError(f"{path}:{number}: cannot read {line.strip()[:80]!r}")
        rows.append((match.group("key"), match.group("reason")))
    return rows


def listed(key, path):
    """Whether the pending list at path holds a row of this key."""
    return key in {found for found, _ in read(path)}


def accuracy_rows(rows):
    """Rows that stand for an accuracy gate. Rows of a left-out cell or corner, whose check field
    is signoff's liberty, name the part that is out and not a gate."""
    found = []
    for key, reason in rows:
        name, check, *item = key.split(":", 2)
        if check == "liberty":
            continue
        words = set(WORD.findall(item[0].lower())) if item else set()
        if check in ACCURACY or words & ACCURACY_WORDS:
            found.append((key, reason))
    return found


def needle(item):
    """The part of a pending key that names a left-out cell, constraint group or corner."""
    if item["cell"] is None:
        return f"liberty:{item['corner']}/present"
    if "arc" in item:
        return f"sky130_fd_sc_{item['kit']}__{item['cell']}/{item['corner']}/{item['arc']}"
    return f"sky130_fd_sc_{item['kit']}__{item['cell']}/{item['corner']}"


def names(key, item):
    """Whether a row's key names the left-out item; a corner row must be one of the item's kit, and a
    row of a left-out constraint group names no whole cell."""
    if needle(item) not in key:
        return False
    if "arc" not in item and key.split(":")[1] == "constraint":
        return False
    return item["cell"] is not None or key.split(":")[0].split("_")[0] == item["kit"]


def unlisted(rows, left_out):
    """Cells and corners left out of a written library that have no row naming them."""
    return [item for item in left_out if not any(names(key, item) for key, _ in rows)]


# ---------------------------------------------------------------------------
# Configurations with a left-out corner
# ---------------------------------------------------------------------------
# signoff fails a locked corner whose lib file is missing even where a row lists
# it, so a configuration whose every corner is left out is not run at all.

RUN, NOT_RUN, BROKEN = "run", "not run", "broken"


def configuration(path, rows, root="."):
    """Whether a signoff configuration can run, with a line that says why not."""
    path = Path(path)
    try:
        corners = tomllib.loads(path.read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        return BROKEN, f"{path}: {error}"
    if not corners:
        return BROKEN, f"{path}: no [[corner]] names a lib"
    name = path.stem
    absent = [corner["name"] for corner in corners
              if not all((Path(root) / lib).exists() for lib in corner.get("lib", []))]
    if not absent:
        return RUN, ""
    unlisted = [corner for corner in absent if f"{name}:liberty:{corner}/present" not in {key for key, _ in rows}]
    if unlisted:
        return BROKEN, (f"{name}: no written library at {', '.join(unlisted)} and no row "
                        f"{name}:liberty:CORNER/present names it")
    if len(absent) < len(corners):
        return BROKEN, (f"{name}: {', '.join(absent)} left out; drop the corner from the configuration, "
                        f"as signoff fails a corner whose lib file is missing")
    return NOT_RUN, f"not run  {name}: every corner is left out, pending row {name}:liberty:{absent[0]}/present"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gapin.pending")
    parser.add_argument("path")
    parser.add_argument("--configuration", help="say whether this signoff configuration can run: exit 0 to run, "
                                                "3 where every corner is left out and listed, 1 otherwise")
    arguments = parser.parse_args(argv)
    if arguments.configuration:
        try:
            state, line = configuration(arguments.configuration, read(arguments.path), spice.ROOT)
        except PendingError as error:
            state, line = BROKEN, str(error)
        if line:
            print(line if state == NOT_RUN else f"FAIL  {line}")
        return {RUN: 0, NOT_RUN: 3}.get(state, 1)
    try:
        rows = read(arguments.path)
    except PendingError as error:
        print(f"pending: {error}")
        return 1

    print(f"pending list, {len(rows)} rows; no release is cut while it holds a row")
    for key, reason in rows:
        print(f"  {key:48} {reason}")

    status = 0
    for key, reason in accuracy_rows(rows):
        print(f"FAIL  accuracy check on the pending list: {key}")
        status = 1
    left_out = []
    for report in sorted((spice.build_dir() / "reports").glob("left_out_*.json")):
        left_out += json.loads(report.read_text())
    for item in unlisted(rows, left_out):
        part = f"{item['cell']} {item['arc']}" if "arc" in item else item["cell"] or "corner"
        print(f"FAIL  {item['kit']} {part} at {item['corner']} was left out with no pending row: "
              f"{item['reason'][:200]}")
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
