# ---------------------------------------------------------------------------
# bench.py: timed clean build of the CI sample
# ---------------------------------------------------------------------------
import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from gapin import spice

KITS    = ["hd", "hdll"]
CORNERS = ["tt_025C_1v80", "tt_000C_0v50"]
CELLS   = ["inv_8", "a21oi_1"]


def _flags(name, values):
    return [item for value in values for item in (f"--{name}", value)]


def _git(*arguments, cwd=spice.ROOT):
    found = subprocess.run(["git", *arguments], cwd=cwd, capture_output=True, text=True)
    if found.returncode:
        raise RuntimeError(f"git {' '.join(arguments)} failed: {found.stderr.strip()[:200]}")
    return found.stdout.strip()


def commit():
    # committed reports are what these runs write, so a changed report does not mark the tree
    dirty = _git("status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)reports")
    return _git("rev-parse", "--short", "HEAD") + (" with uncommitted changes" if dirty else "")


# ---------------------------------------------------------------------------
# One timed build
# ---------------------------------------------------------------------------

def build(source, folder, jobs, cells=CELLS, outside=()):
    """Wall time of each step of the sample, built by the tree at source into an empty folder, and
    of the cells outside the sample, built alone after it."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    environment = dict(os.environ, GAPIN_BUILD=str(folder), GAPIN_JOBS=str(jobs), PYTHONPATH=str(source))
    steps = [
        ("extracted", ["build", *_flags("kit", KITS), *_flags("corner", CORNERS), *_flags("cell", cells)]),
        ("plain", ["build", "--variant", "plain", *_flags("kit", KITS), "--corner", "tt_025C_1v80",
                   *_flags("cell", cells)]),
    ]
    if outside:
        steps.append((f"outside the sample: {', '.join(outside)}",
                      ["build", *_flags("kit", KITS), *_flags("corner", CORNERS), *_flags("cell", outside)]))
    timings = {}
    for label, command in steps:
        started = time.monotonic()
        done = subprocess.run([sys.executable, "-m", "gapin.cli", *command], env=environment, cwd=source)
        if done.returncode:
            raise RuntimeError(f"step {label} failed in {source}")
        timings[label] = time.monotonic() - started
    return timings


def decks(folder):
    """Title, cost and transient point count of every deck in a build's cache."""
    found = []
    for entry in sorted((folder / "cache").glob("*.json")):
        record = json.loads(entry.read_text())
        points = sum(1 for values in record["values"].values() if "a_slew" in values)
        found.append((record["title"], record["cost"], points))
    found.sort(key=lambda item: -item[1]["wall_s"])
    return found


def per_point(found, cells=None):
    """Cell-deck wall time over the transient points those decks measured, of the named cells alone
    where they are given."""
    cells = [(cost["wall_s"], points) for title, cost, points in found if title.startswith("gapin cell=")
             and (cells is None or any(f"__{cell} " in title for cell in cells))]
    seconds = sum(wall for wall, _ in cells)
    points = sum(count for _, count in cells)
    if not points:
        raise RuntimeError("no cell deck with transient points in the cache")
    return seconds, points, seconds / points


def probe_time(found):
    """Wall time and count of the corner, edge and probe decks of a build."""
    probes = [cost["wall_s"] for title, cost, _ in found if title.split()[0] in ("corner", "edge", "probe")]
    return sum(probes), len(probes)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="gapin.bench")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--report", required=True)
    parser.add_argument("--folder", default=str(spice.ROOT / "build" / "bench"))
    parser.add_argument("--baseline", help="a commit built the same way beside the working tree")
    parser.add_argument("--cell", action="append", help="the sample's cells, inv_8 and a21oi_1 unless given")
    parser.add_argument("--outside", action="append", default=[],
                        help="a cell built alone after the sample, whose decks the report lists")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.folder)
    cells = arguments.cell or CELLS
    cores = len(os.sched_getaffinity(0))
    runs = [("current", f"commit {commit()}", spice.ROOT, folder / "current")]
    if arguments.baseline:
        source = folder / "baseline_source"
        shutil.rmtree(source, ignore_errors=True)
        _git("worktree", "prune")
        _git("worktree", "add", "--detach", str(source), arguments.baseline)
        runs.insert(0, ("baseline", f"commit {_git('rev-parse', '--short', arguments.baseline)}",
                        source, folder / "baseline"))

    results = {}
    try:
        for label, name, source, build_folder in runs:
            print(f"bench: building {', '.join(cells)} with the {label} tree, {name}")
            timings = build(source, build_folder, arguments.jobs, cells,
                            arguments.outside if label == "current" else ())
            found = decks(build_folder)
            results[label] = (name, timings, found, per_point(found, cells))
    except RuntimeError as error:
        print(f"bench: {error}")
        return 1
    finally:
        if arguments.baseline:
            _git("worktree", "remove", "--force", str(folder / "baseline_source"))

    labels = [label for label, *_ in runs]
    lines = ["# Build benchmark", "",
             f"Generated by gapin.bench from the run 'make bench' with GAPIN_JOBS={arguments.jobs} and "
             f"{cores} cores available,",
             ("one after the other on the same machine for " if len(labels) > 1 else "on this machine for ")
             + " and ".join(f"the {label} tree ({results[label][0]})" for label in labels) + ".",
             f"Each build folder was empty at the start, so every deck ran. The sample is {', '.join(cells)}",
             f"in both kits at {' and '.join(CORNERS)}, and on plain netlists at tt_025C_1v80."
             + (f" {', '.join(arguments.outside)} is built alone after it, outside the sample, at the same corners,"
                f" and its steps and decks are listed apart from the sample's totals." if arguments.outside else ""), "",
             "## 1. Steps", "",
             "The table below gives the wall time of each step of the sample.", "",
             "| step | " + " | ".join(f"{label} (s)" for label in labels) + " |",
             "|------|" + "|".join("-" * (len(label) + 6) for label in labels) + "|"]
    steps = list(results["current"][1])
    sample = [step for step in steps if not step.startswith("outside")]

    def cell(label, step):
        found = results[label][1].get(step)
        return "none" if found is None else f"{found:.0f}"
    for step in sample:
        lines.append(f"| {step} | " + " | ".join(cell(label, step) for label in labels) + " |")
    lines.append("| total | " + " | ".join(f"{sum(results[label][1][step] for step in sample):.0f}" for label in labels)
                 + " |")
    for step in steps[len(sample):]:
        lines.append(f"| {step} | " + " | ".join(cell(label, step) for label in labels) + " |")
    lines += ["", "## 2. Time a point", "",
              "The table below divides the wall time of the cell decks by the transient points they measured,",
              "model loads included. A point is one state, slew and load with both pin edges.", "",
              "| tree | cell-deck wall time (s) | points | seconds a point |",
              "|------|-------------------------|--------|-----------------|"]
    for label in labels:
        seconds, points, each = results[label][3]
        lines.append(f"| {label} | {seconds:.0f} | {points} | {each:.3f} |")
    if arguments.baseline:
        ratio = results["baseline"][3][2] / results["current"][3][2]
        lines += ["", f"The current tree takes {1 / ratio:.2f} of the baseline's time a point ({ratio:.1f} times faster)."]

    lines += ["", "## 3. Probe decks", "",
              "The table below gives the wall time of the decks that set the index ranges and the input edge.",
              "The current tree runs one corner deck a kit and corner, one edge deck a kit and corner below",
              "threshold and one probe deck a cell"
              + (", and the baseline tree one probe deck a kit and corner with every cell in it." if arguments.baseline
                 else "."), "",
              "| tree | decks | wall time (s) |", "|------|-------|---------------|"]
    for label in labels:
        seconds, count = probe_time(results[label][2])
        lines.append(f"| {label} | {count} | {seconds:.0f} |")

    _, _, found, _ = results["current"]
    lines += ["", "## 4. Decks of the current tree", "",
              "The table below gives each deck's wall time, transient count and peak memory of its ngspice process.",
              "", "| deck | wall time (s) | transients | points | peak memory (MB) |",
              "|------|---------------|------------|--------|------------------|"]
    for title, cost, points in found:
        # a corner deck runs its transients in a counted loop, so no count is known beforehand
        count = cost["transients"] or "loop"
        lines.append(f"| {title.replace('gapin ', '')} | {cost['wall_s']:.1f} | {count} | {points} "
                     f"| {cost['peak_mb']:.0f} |")
    lines.append("")
    Path(arguments.report).write_text("\n".join(lines))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
