# ---------------------------------------------------------------------------
# pending.py: print the pending list and refuse accuracy rows
# ---------------------------------------------------------------------------
import argparse
import json
import re
import sys
from pathlib import Path

from gapin import spice

# An accuracy gate never stands on the list.
ACCURACY = {"reference", "arcs", "holdout", "second", "median", "paths", "ring"}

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
    return [(key, reason) for key, reason in rows if key.split(":")[1] in ACCURACY]


def unlisted(rows, left_out):
    """Cells left out of a written library that have no row naming them."""
    missing = []
    for item in left_out:
        needle = f"sky130_fd_sc_{item['kit']}__{item['cell']}/{item['corner']}"
        if not any(needle in key for key, _ in rows):
            missing.append(item)
    return missing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gapin.pending")
    parser.add_argument("path")
    arguments = parser.parse_args(argv)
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
        print(f"FAIL  {item['kit']} {item['cell']} at {item['corner']} was left out with no pending row: "
              f"{item['reason'][:200]}")
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
