# ---------------------------------------------------------------------------
# median.py: pin-capacitance median against the kit
# ---------------------------------------------------------------------------
import argparse
import csv
import json
import math
import statistics
import sys
from datetime import datetime, timezone
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from gapin import datasheet, kits, spice

CORNER   = kits.REFERENCE_CORNER
REQUIRED = ("hd", "hdll")
LIMITS   = {"extracted": 10.0, "plain": 25.0}
BIN_PCT  = 5.0

# datasheet column, kit attribute
FIGURES = (
    ("rise_ff",        "rise_capacitance"),
    ("fall_ff",        "fall_capacitance"),
    ("capacitance_ff", "capacitance"),
)

TO_FF = {"pf": 1e3, "ff": 1.0}


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def _kit_figures(kit_name, cell):
    try:
        kit = kits.kit(kit_name)
        unit_scale, unit = kits.read_header(kit).capacitive_load_unit
        figures = kits.read_kit_capacitance(kit, cell)
    except kits.KitError as error:
        raise ValueError(f"kit {kit_name} gives no capacitance for {cell}: {error}") from error
    if unit.lower() not in TO_FF:
        raise ValueError(f"kit {kit_name} capacitive_load_unit {unit!r} is neither pf nor ff")
    return figures, unit_scale * TO_FF[unit.lower()]


def compare(rows, kit_name):
    comparisons = []
    found = {}
    for row in rows:
        if row["kit"] != kit_name or row["corner"] != CORNER:
            continue
        cell, pin = row["cell"], row["pin"]
        if cell not in found:
            found[cell] = _kit_figures(kit_name, cell)
        figures, scale = found[cell]
        if pin not in figures:
            raise ValueError(f"kit {kit_name} cell {cell} has no capacitance for pin {pin}")

        for column, attribute in FIGURES:
            kit_value = figures[pin].get(attribute)
            # the kit gives a three-state output its capacitance alone, which the driver-off value meets
            if kit_value is None and row.get("holding_kind") == "off" and attribute != "capacitance":
                continue
            if kit_value is None or not math.isfinite(kit_value) or kit_value <= 0:
                raise ValueError(f"kit {kit_name} {cell}/{pin} {attribute} is {kit_value!r}, "
                                 f"no error can be taken against it")
            gapin_ff = float(row[column])
            if not math.isfinite(gapin_ff):
                raise ValueError(f"{kit_name} {cell}/{pin} {column} is {gapin_ff}")
            kit_ff = kit_value * scale
            comparisons.append({
                "cell":      cell,
                "pin":       pin,
                "figure":    attribute,
                "gapin_ff":  gapin_ff,
                "kit_ff":    kit_ff,
                "error_pct": (gapin_ff - kit_ff) / kit_ff * 100,
            })

    if not comparisons:
        raise ValueError(f"no datasheet rows of kit {kit_name} at {CORNER}")
    return comparisons


def median_error(comparisons):
    if not comparisons:
        raise ValueError("no comparisons to take a median of")
    errors = [abs(item["error_pct"]) for item in comparisons]
    bad = [item for item, error in zip(comparisons, errors) if not math.isfinite(error)]
    if bad:
        raise ValueError(f"non-finite error for {bad[0].get('cell')}/{bad[0].get('pin')} "
                         f"{bad[0].get('figure')}")
    return statistics.median(errors)


def judge(comparisons, variant):
    if variant not in LIMITS:
        raise ValueError(f"unknown variant {variant!r}, expected one of {', '.join(LIMITS)}")
    median = median_error(comparisons)
    return median <= LIMITS[variant], median


# ---------------------------------------------------------------------------
# Histograms
# ---------------------------------------------------------------------------

def _bin_edges(errors):
    low = math.floor(min(errors) / BIN_PCT)
    high = math.floor(max(errors) / BIN_PCT) + 1
    return [index * BIN_PCT for index in range(low, high + 1)]


def histogram_text(comparisons, width=40):
    errors = [item["error_pct"] for item in comparisons]
    if not errors:
        raise ValueError("no comparisons to draw")
    edges = _bin_edges(errors)
    counts = [0] * (len(edges) - 1)
    for error in errors:
        counts[int(math.floor(error / BIN_PCT) - edges[0] / BIN_PCT)] += 1

    most = max(counts)
    lines = []
    for low, count in zip(edges, counts):
        bar = "#" * max(1, round(count / most * width)) if count else ""
        lines.append(f"{low:+6.0f} to {low + BIN_PCT:+4.0f} %  {count:3d}  {bar}")
    return "\n".join(lines)


def histogram_png(comparisons, path, title):
    errors = [item["error_pct"] for item in comparisons]
    if not errors:
        raise ValueError("no comparisons to draw")
    figure = Figure(figsize=(6.4, 4.0))
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.hist(errors, bins=_bin_edges(errors), edgecolor="black")
    axes.axvline(0.0, color="grey", linewidth=0.8)
    axes.set_xlabel("signed error against the kit (%)")
    axes.set_ylabel("figures")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, format="png")


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def _table(comparisons):
    lines = [f"{'cell':<10} {'pin':<6} {'figure':<17} {'gapin fF':>9} {'kit fF':>9} {'error %':>8}"]
    for item in comparisons:
        lines.append(f"{item['cell']:<10} {item['pin']:<6} {item['figure']:<17} "
                     f"{item['gapin_ff']:9.4f} {item['kit_ff']:9.4f} {item['error_pct']:+8.2f}")
    return "\n".join(lines)


def _run_label(path):
    stamp = datetime.fromtimestamp(path.stat().st_mtime, tz=timezone.utc)
    return f"build of {stamp:%Y-%m-%d %H:%M} UTC"


def _library(kit_name):
    return kits.LAYOUT.get(kit_name, {}).get("library", kit_name)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gapin.median",
                                     description="pin-capacitance median against the kit")
    parser.add_argument("--variant", choices=list(LIMITS), required=True)
    parser.add_argument("--reports", type=Path, default=spice.build_dir() / "reports")
    parser.add_argument("--run", help="run name for the histogram titles, default the CSV time")
    arguments = parser.parse_args(argv)
    variant = arguments.variant
    bound = LIMITS[variant]
    path = arguments.reports / f"pincap_{variant}.csv"

    # Datasheet rows
    # A check that cannot run fails, so a missing or garbled CSV exits 1.
    if not path.is_file():
        print(f"FAIL: {path} is missing, the kit median cannot run")
        return 1
    try:
        rows = datasheet.read_csv(path)
    except (ValueError, OSError, csv.Error) as error:
        print(f"FAIL: {error}")
        return 1
    strays = sorted({row["variant"] for row in rows} - {variant})
    if strays:
        print(f"FAIL: {path} holds rows of variant {', '.join(strays)}")
        return 1
    run = arguments.run or _run_label(path)

    # Each kit
    present = sorted({row["kit"] for row in rows})
    summary = {}
    failed = []
    for kit_name in list(REQUIRED) + [name for name in present if name not in REQUIRED]:
        print(f"\n{_library(kit_name)}, {variant} netlists, {CORNER}")
        if kit_name not in present:
            print(f"FAIL: kit {kit_name} has no rows in {path}")
            summary[kit_name] = {"median_pct": None, "bound_pct": bound, "passed": False, "rows": 0}
            failed.append(kit_name)
            continue
        try:
            comparisons = compare(rows, kit_name)
            passed, median = judge(comparisons, variant)
        except ValueError as error:
            print(f"FAIL: kit {kit_name} cannot be compared: {error}")
            summary[kit_name] = {"median_pct": None, "bound_pct": bound, "passed": False, "rows": 0}
            failed.append(kit_name)
            continue

        print(_table(comparisons))
        print()
        print(histogram_text(comparisons))
        print(f"median |error| {median:.2f} % against a bound of {bound:g} %: {'PASS' if passed else 'FAIL'}")
        png = arguments.reports / f"median_{kit_name}_{variant}.png"
        histogram_png(comparisons, png,
                      f"{_library(kit_name)} pin capacitance against the kit\n{variant} netlists, {run}")
        summary[kit_name] = {"median_pct": median, "bound_pct": bound, "passed": passed,
                             "rows": len(comparisons)}
        if not passed:
            failed.append(kit_name)

    # Summary
    (arguments.reports / f"median_{variant}.json").write_text(json.dumps(summary, indent=1) + "\n")
    if failed:
        print(f"\nkit median FAIL ({variant}): {', '.join(failed)}")
        return 1
    print(f"\nkit median PASS ({variant})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
