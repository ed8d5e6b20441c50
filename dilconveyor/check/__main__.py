"""Layout check command: python3 -m dilconveyor.check FOLDER_OR_FILES..."""

import argparse
import sys
from pathlib import Path

from dilconveyor.check.layout import CheckError, check_cell


def gather(paths):
    """List the GDS files of the arguments, and errors for missing paths and empty folders."""
    files, errors = [], []
    for path in map(Path, paths):
        if not path.exists():
            errors.append(f"error: {path}: no such GDS file or folder")
        elif path.is_dir():
            found = sorted(path.glob("*.gds"))
            if not found:
                errors.append(f"error: {path}: the folder holds no GDS file")
            files += found
        else:
            files.append(path)
    return files, errors


def summary(report):
    """Describe a checked cell in one line."""
    rows, dummies = len(report.rows), report.dummies
    if report.units:
        parts = [f"{len(report.units)} units in {rows} {'row' if rows == 1 else 'rows'}",
                 f"{dummies} {'dummy' if dummies == 1 else 'dummies'}"]
    else:
        parts = ["no units"]
    for pair in report.centroids:
        judged = "" if pair.judged else " (not judged)"
        parts.append(f"{pair.first} to {pair.second} {pair.distance_nm / 1000:.4f} um{judged}")
    if not report.centroids:
        parts.append("no halves to compare")

    # Count the tap rings
    closed, open_taps = report.closed_rings, report.open_taps
    parts.append(f"{closed} closed tap {'ring' if closed == 1 else 'rings'}")
    if open_taps:
        parts.append(f"{open_taps} open tap {'shape' if open_taps == 1 else 'shapes'}")
    return ", ".join(parts)


def main(argv=None):
    """Check every GDS given and return 0 only when no cell has a finding or error."""
    parser = argparse.ArgumentParser(prog="python3 -m dilconveyor.check", description=__doc__)
    parser.add_argument("paths", nargs="+", metavar="FOLDER_OR_FILE",
                        help="a GDS file, or a folder whose *.gds files to check")
    arguments = parser.parse_args(argv)
    files, errors = gather(arguments.paths)

    # Check the cells one by one
    findings = []
    for index, path in enumerate(files, 1):
        try:
            report = check_cell(path)
        except CheckError as error:
            print(f"check: [{index}/{len(files)}] {path.name}: error", flush=True)
            errors.append(f"error: {error}")
            continue
        print(f"check: [{index}/{len(files)}] {report.cell}: {summary(report)}", flush=True)
        findings += report.findings

    # Print the findings and errors
    print(f"check: {len(files)} files, {len(findings)} findings, {len(errors)} errors")
    for line in errors + findings:
        print(line)
    if errors or findings or not files:
        print("check: FAIL")
        return 1
    print("check: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
