# ---------------------------------------------------------------------------
# ordercheck.py: a cell's library group against the cells built beside it
# ---------------------------------------------------------------------------
import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

from gapin import cells, kits, spice

# each cell alone, then every cell in reverse order
KIT    = "hd"
CORNER = kits.REFERENCE_CORNER


class OrderError(Exception):
    pass


def cell_group(text, full):
    """The text of one cell group of a written library."""
    start = text.find(f'cell ("{full}")')
    if start < 0:
        raise OrderError(f"no cell group {full}")
    depth, index = 0, text.index("{", start)
    for index in range(index, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start:index + 1]
    raise OrderError(f"cell group {full} does not close")


def without_cells(text, names):
    """Liberty text with the named cell groups removed, each with its own lines."""
    for name in names:
        group = cell_group(text, name)
        start = text.index(group)
        end = start + len(group)
        text = text[:text.rfind("\n", 0, start) + 1] + text[end + (text[end:end + 1] == "\n"):]
    return text


def build(shorts, folder):
    """A build in its own folder that shares the main build's cache and netlists."""
    folder.mkdir(parents=True)
    for shared in ("cache", "extracted", "netlists"):
        (folder / shared).symlink_to(spice.build_dir() / shared)
    command = [sys.executable, "-m", "gapin.cli", "build", "--kit", KIT, "--corner", CORNER]
    command += [part for short in shorts for part in ("--cell", short)]
    result = subprocess.run(command, cwd=spice.ROOT, env=dict(os.environ, GAPIN_BUILD=str(folder)),
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise OrderError(f"build of {' '.join(shorts)} failed: {(result.stdout + result.stderr)[-300:]}")
    ran = sorted((folder / "runs").glob("*")) if (folder / "runs").exists() else []
    return (folder / "characterised" / KIT / f"{CORNER}.lib").read_text(), len(ran)


def check(shorts):
    kit = kits.kit(KIT)
    written = spice.build_dir() / "characterised" / KIT / f"{CORNER}.lib"
    if not written.exists():
        raise OrderError(f"no library at {written}")
    reference = written.read_text()
    lines, failed = [], False
    with tempfile.TemporaryDirectory(dir=spice.build_dir()) as scratch:
        builds = [[short] for short in shorts] + [list(reversed(shorts))]
        for index, chosen in enumerate(builds):
            text, ran = build(chosen, Path(scratch) / f"build{index}")
            for short in chosen:
                same = cell_group(text, kit.cell_name(short)) == cell_group(reference, kit.cell_name(short))
                verdict = "pass" if same and ran == 0 else "FAIL"
                failed |= verdict == "FAIL"
                lines.append(f"{verdict}  {short} built with {', '.join(chosen)}: library group "
                             f"{'identical' if same else 'differs'}, {ran} decks run outside the cache")
    return lines, failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gapin.ordercheck")
    parser.add_argument("--cell", action="append")
    arguments = parser.parse_args(argv)
    try:
        lines, failed = check(arguments.cell or list(cells.CELLS))
    except (OrderError, OSError, kits.KitError) as error:
        print(f"FAIL  order: cannot run: {error}")
        return 1
    print("\n".join(lines))
    print(f"{'FAIL' if failed else 'PASS'}  order {KIT} {CORNER}: each cell's group against the cells built beside it")
    return int(failed)


if __name__ == "__main__":
    sys.exit(main())
