"""Sign-off figure tables of the primitives: python3 -m dilconveyor.datasheet.primitives --run-dir DIR --run TEXT --out FILE"""

import argparse
import json
import math
import os
import re
import sys
import tempfile
import tomllib
from pathlib import Path

from dilconveyor.ngspice import FigureError, read_figure
from dilconveyor.primitives.cascode_mirror import CascodeMirror
from dilconveyor.primitives.guard_ring import enclosed_cell
from dilconveyor.primitives.pair import Pair
from dilconveyor.sets import PARAMETER_SETS

# Root of the repository
ROOT = Path(__file__).resolve().parents[2]

# Locked limits, whose corners the tables show
LIMITS = ROOT / "signoff" / "primitives.limits.toml"

# Checks whose items give each cell's status, as the tables name them
CHECKS = {"drc": "DRC", "lvs": "LVS", "pex": "PEX"}

# Statuses that signoff gives an item
STATUSES = ("pass", "fail", "error")

# Word shown for a failed item that stands on the open list
OPEN = "open"

# Figures that the pair bench prints for each pair
PAIR_FIGURES = ("c1_ff", "c2_ff", "mismatch_pct")

# Figure that the mirror bench prints for each output
MIRROR_FIGURE = "ratio_error_pct"

# Corner of the drain capacitance columns
TYPICAL_CORNER = "tt_27"

# Bench folders of the run
PAIR_BENCH = "pair_caps"
MIRROR_BENCH = "mirror"


class RunError(Exception):
    """A sign-off run that cannot give every figure of the tables."""


class BenchOutputError(RunError, ValueError):
    """A bench output that cannot be read in full."""


def bench_figure(line, names, owner):
    """Read one line of a bench output as (name, value) or None, or raise BenchOutputError."""
    try:
        return read_figure(line, names, owner)
    except FigureError as error:
        raise BenchOutputError(str(error)) from None


def bench_pairs(text):
    """Map each pair name of the pair bench to the cell that its copy a instantiates."""
    loop = re.search(r"^\s*foreach\s+pair\s+(.+)$", text, re.M)
    if not loop:
        raise BenchOutputError("the bench has no foreach loop over its pairs")
    cells = dict(re.findall(r"^x(\w+)_a\s.*\s(\S+)\s*$", text, re.M))
    pairs = {}
    for pair in loop.group(1).split():
        if pair not in cells:
            raise BenchOutputError(f"the bench loops over {pair} but has no instance x{pair}_a")
        pairs[pair] = cells[pair]
    return pairs


def parse_pair_output(text, pairs):
    """Read c1_ff, c2_ff and mismatch_pct of every pair, or raise BenchOutputError."""
    values = {}
    current = None
    for line in text.splitlines():
        words = line.split()

        # Start a pair at its echo line
        if len(words) == 2 and words[0] == "pair":
            current = words[1]
            if current in values:
                raise BenchOutputError(f"pair {current} is printed twice")
            values[current] = {}
            continue

        # Read a figure as a finite number
        found = bench_figure(line, PAIR_FIGURES, f"pair {current}" if current else None)
        if found is None:
            continue
        figure, value = found
        if current is None:
            raise BenchOutputError(f"{figure} comes before any pair line")
        if figure in values[current]:
            raise BenchOutputError(f"{figure} of pair {current} is printed twice")
        values[current][figure] = value

    # Check that every pair has every figure
    for pair in pairs:
        missing = [figure for figure in PAIR_FIGURES if figure not in values.get(pair, {})]
        if missing:
            raise BenchOutputError(f"pair {pair} has no {', '.join(missing)}")
    return values


def parse_mirror_output(text, outputs):
    """Read ratio_error_pct of every mirror output, given as (cell, port), or raise BenchOutputError."""
    values = {}
    announced = set()
    current = None
    for line in text.splitlines():
        words = line.split()

        # Start an output at its echo line
        if words[:1] == ["mirror"]:
            if len(words) != 3:
                raise BenchOutputError(f"garbled mirror line: {line!r}")
            current = (words[1], words[2])
            if current not in outputs:
                raise BenchOutputError(f"the bench prints {' '.join(current)}, which no mirror cell has")
            if current in announced:
                raise BenchOutputError(f"output {' '.join(current)} is printed twice")
            announced.add(current)
            continue

        # Read the figure as a finite number of at least zero
        label = " ".join(current) if current else None
        found = bench_figure(line, (MIRROR_FIGURE,), label)
        if found is None:
            continue
        _, value = found
        if current is None:
            raise BenchOutputError(f"{MIRROR_FIGURE} comes before any mirror line")
        if current in values:
            raise BenchOutputError(f"{MIRROR_FIGURE} of {label} is printed twice")
        if value < 0:
            raise BenchOutputError(f"{MIRROR_FIGURE} of {label} is negative, which abs() cannot give: {value!r}")
        values[current] = value

    # Check that every output has its figure
    missing = [" ".join(output) for output in outputs if output not in values]
    if missing:
        raise BenchOutputError(f"no {MIRROR_FIGURE} for {', '.join(missing)}")
    return values


def pair_names(cells):
    """List the names of the pair cells, counting a guard ring around a pair as a pair cell."""
    return [cell.name for cell in cells if isinstance(enclosed_cell(cell), Pair)]


def mirror_outputs(cells):
    """List every output of the mirror cells as (cell, port), counting a ring around a mirror as a mirror cell."""
    return [(cell.name, f"OUT{k}") for cell in cells if isinstance(enclosed_cell(cell), CascodeMirror)
            for k in range(1, len(enclosed_cell(cell).ratios) + 1)]


def read_corners(limits=LIMITS):
    """Read the corner names of the locked limits."""
    try:
        corners = [corner["name"] for corner in tomllib.loads(Path(limits).read_text()).get("corner", [])]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise RunError(f"{limits}: cannot read its corners: {error}") from None
    if not corners or TYPICAL_CORNER not in corners:
        raise RunError(f"{limits}: its corners {corners} do not hold {TYPICAL_CORNER}")
    return corners


def read_text(path):
    """Read a file of the run, or raise RunError."""
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    return path.read_text(encoding="utf-8", errors="replace")


def read_report(run_dir):
    """Read report.json of the run folder."""
    if not run_dir.is_dir():
        raise RunError(f"{run_dir}: no such run folder")
    path = run_dir / "report.json"
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise RunError(f"{path}: not JSON: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict) \
            or not isinstance(report.get("figures"), dict):
        raise RunError(f"{path}: holds no checks and figures")
    for key in ("version", "verdict"):
        if not isinstance(report.get(key), str) or not report[key]:
            raise RunError(f"{path}: gives no signoff {key}")
    return report


def check_items(report, check, names):
    """Map each cell name to its item of one check, with no cell missing or unknown."""
    section = report["checks"].get(check)
    items = section.get("items") if isinstance(section, dict) else None
    if not isinstance(items, list):
        raise RunError(f"the {check} check has no items")

    # Index the items by cell, refusing doubles and strangers
    found = {}
    for item in items:
        name = item.get("name") if isinstance(item, dict) else None
        if not isinstance(name, str):
            raise RunError(f"the {check} check has an item without a name: {item!r}")
        if name in found:
            raise RunError(f"the {check} check lists {name} twice")
        if name not in names:
            raise RunError(f"the {check} check lists {name}, which is no cell of the parameter sets")
        found[name] = item

    # Check that every cell has its item
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"the {check} check has no item for {', '.join(missing)}")
    return found


def shown_status(item, check):
    """Give an item's status as signoff printed it, with open for a failure on the open list."""
    # Refuse a status that signoff does not give
    status = item.get("status")
    if status not in STATUSES:
        raise RunError(f"{check} item {item.get('name')} has the unknown status {status!r}")

    # Show a failure on the open list as open
    if status != "pass" and item.get("pending"):
        return OPEN
    return status


def report_figure(report, key):
    """Read one figure of the report as a finite number."""
    value = report["figures"].get(key)
    if value is None:
        raise RunError(f"no figure {key}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RunError(f"figure {key} is not a finite number: {value!r}")
    return float(value)


def check_rows(report, cells):
    """Give each cell's check statuses, area and wiring."""
    names = [cell.name for cell in cells]
    items = {check: check_items(report, check, names) for check in CHECKS}
    rows = []
    for name in names:
        statuses = [shown_status(items[check][name], check) for check in CHECKS]
        area = report_figure(report, f"{name}.area_um2")
        wiring = report_figure(report, f"{name}.wiring_fF")
        rows.append([f"``{name}``", *statuses, f"{area:.2f}", f"{wiring:.2f}"])
    return rows


def read_bench(run_dir, bench, corner):
    """Read the log of one bench at one corner, and its deck."""
    folder = run_dir / "spec" / bench / corner
    if not folder.is_dir():
        raise RunError(f"{folder}: no such corner folder of the {bench} bench")
    return read_text(folder / "run.log"), folder / "run.sp"


def pair_figures(run_dir, corner, names):
    """Read the pair figures of one corner by cell name."""
    log, deck = read_bench(run_dir, PAIR_BENCH, corner)

    # Map the bench's pair names to cells
    try:
        pairs = bench_pairs(read_text(deck))
    except BenchOutputError as error:
        raise RunError(f"{deck}: {error}") from None
    if len(set(pairs.values())) != len(pairs):
        raise RunError(f"{deck}: two pairs instantiate the same cell")

    # Check that the bench measures every pair cell and no other
    unknown = [cell for cell in pairs.values() if cell not in names]
    if unknown:
        raise RunError(f"{deck}: the bench measures {', '.join(unknown)}, which is no pair cell of the parameter sets")
    missing = [name for name in names if name not in pairs.values()]
    if missing:
        raise RunError(f"{deck}: the bench does not measure {', '.join(missing)}")

    # Read the log
    try:
        values = parse_pair_output(log, pairs)
    except BenchOutputError as error:
        raise RunError(f"{deck.with_name('run.log')}: {error}") from None
    return {cell: values[pair] for pair, cell in pairs.items()}


def pair_rows(run_dir, corners, cells):
    """Give each pair cell's drain capacitances at the typical corner and its mismatch at every corner."""
    names = pair_names(cells)
    figures = {corner: pair_figures(run_dir, corner, names) for corner in corners}
    rows = []
    for name in names:
        typical = figures[TYPICAL_CORNER][name]
        mismatches = [f"{figures[corner][name]['mismatch_pct']:.3f}" for corner in corners]
        rows.append([f"``{name}``", f"{typical['c1_ff']:.3f}", f"{typical['c2_ff']:.3f}", *mismatches])
    return rows


def mirror_rows(run_dir, corners, cells):
    """Give each mirror output's ratio error at every corner."""
    outputs = mirror_outputs(cells)
    figures = {}
    for corner in corners:
        log, deck = read_bench(run_dir, MIRROR_BENCH, corner)
        try:
            figures[corner] = parse_mirror_output(log, outputs)
        except BenchOutputError as error:
            raise RunError(f"{deck.with_name('run.log')}: {error}") from None
    return [[f"``{name}``", port, *(f"{figures[corner][(name, port)]:.2e}" for corner in corners)]
            for name, port in outputs]


def list_table(caption, header, rows):
    """Write one list-table with a header row."""
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def figure_tables(run_dir, run, cells, corners):
    """Write the three tables of a finished run as reStructuredText."""
    run_dir = Path(run_dir)
    if not run.strip() or "\n" in run or "\r" in run:
        raise RunError("--run must name the run in one line of text")
    report = read_report(run_dir)

    # Gather every row before writing any
    try:
        checks = check_rows(report, cells)
    except RunError as error:
        raise RunError(f"{run_dir / 'report.json'}: {error}") from None
    pairs = pair_rows(run_dir, corners, cells)
    mirrors = mirror_rows(run_dir, corners, cells)

    # Write the comment line and the tables
    lines = [f".. Generated by dilconveyor.datasheet.primitives from {run.strip()}."
             " Do not edit this file by hand.", "",
             f"These figures come from {run.strip()}, whose verdict was {report['verdict']}.", ""]
    lines += list_table("Checks, area and wiring of each cell",
                        ["Cell", *CHECKS.values(), "Area (um²)", "Wiring (fF)"], checks)
    lines += list_table("Drain capacitance of each pair",
                        ["Cell", f"C(D1) at {TYPICAL_CORNER} (fF)", f"C(D2) at {TYPICAL_CORNER} (fF)",
                         *(f"Mismatch at {corner} (%)" for corner in corners)], pairs)
    lines += list_table("Ratio error of each mirror output",
                        ["Cell", "Output", *(f"Error at {corner} (%)" for corner in corners)], mirrors)

    # Count the rows for the summary line
    counts = [f"{len(rows)} {noun if len(rows) == 1 else nouns}" for rows, noun, nouns in
              ((checks, "cell", "cells"), (pairs, "pair", "pairs"), (mirrors, "mirror output", "mirror outputs"))]
    summary = (f"{counts[0]}, {counts[1]} and {counts[2]} of a signoff {report['version']} run "
               f"with the verdict {report['verdict']}")
    return "\n".join(lines[:-1]) + "\n", summary


def write_whole(path, text):
    """Write a file through a temporary file beside it, so that a reader never sees part of it."""
    path = Path(path)
    if not path.parent.is_dir():
        raise RunError(f"{path.parent}: no such output folder")
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        # Give the file the usual mode, since mkstemp makes it readable by its owner alone
        umask = os.umask(0)
        os.umask(umask)
        os.fchmod(handle, 0o666 & ~umask)

        # Write the text and put the file in place
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def main(argv=None, cells=PARAMETER_SETS):
    """Write the figure tables of a finished run and return 0, or print one error line and return 1."""
    parser = argparse.ArgumentParser(prog="python3 -m dilconveyor.datasheet.primitives", description=__doc__)
    parser.add_argument("--run-dir", required=True, type=Path,
                        help="folder of a finished run, such as build/signoff/primitives")
    parser.add_argument("--run", required=True, help="text that names the run in the file's first line")
    parser.add_argument("--out", required=True, type=Path, help="reStructuredText file to write")
    arguments = parser.parse_args(argv)

    # Gather the tables, then write them whole
    try:
        text, summary = figure_tables(arguments.run_dir, arguments.run, cells, read_corners())
        write_whole(arguments.out, text)
    except (RunError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"figures: wrote {arguments.out} with {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
