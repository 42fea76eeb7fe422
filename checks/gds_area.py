# GDS cell area

import argparse
import math
import os
import sys

import klayout.db as db


class CheckError(Exception):
    pass


def measure(path, name=None):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")

    # Read the layout
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({error})")

    # Find the cell
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise CheckError(f"{path}: no cell {name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = " ".join(sorted(top.name for top in tops)) or "none"
            raise CheckError(f"{path}: {len(tops)} top cells ({names}), name one")
        cell = tops[0]

    # Measure every layer, text and instance
    box = cell.dbbox()
    if box.empty():
        raise CheckError(f"{path}: cell {cell.name} is empty")
    return cell.name, box


def read_table(path):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    with open(path, encoding="utf-8") as table:
        lines = table.read().splitlines()
    if not any(line.strip() for line in lines):
        raise CheckError(f"{path}: empty table")
    if lines[0].split("\t") != ["cell", "area_um2", "gds"]:
        raise CheckError(f"{path}:1: header must be cell, area_um2, gds separated by tabs")

    # Parse the rows
    rows = []
    problems = []
    folder = os.path.dirname(os.path.abspath(path))
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split("\t")
        try:
            if len(fields) != 3 or not all(field.strip() for field in fields):
                raise ValueError
            area = float(fields[1])
            if not math.isfinite(area) or area < 0:
                raise ValueError
        except ValueError:
            problems.append(f"{path}:{number}: garbled line {line!r}")
            continue
        rows.append((fields[0].strip(), area, os.path.join(folder, fields[2].strip())))
    if problems:
        raise CheckError("\n".join(problems))
    if not rows:
        raise CheckError(f"{path}: no cells listed")
    return rows


def compare(table, tolerance):
    rows = read_table(table)
    print(f"gds_area: comparing {len(rows)} cells from {table}, tolerance {tolerance} um2")

    # Measure each cell
    failed = 0
    for name, reported, path in rows:
        try:
            _, box = measure(path, name)
        except CheckError as error:
            failed += 1
            print(f"{name} FAIL {error}")
            continue
        measured = box.area()
        difference = reported - measured
        verdict = "ok" if abs(difference) <= tolerance else "FAIL"
        if verdict == "FAIL":
            failed += 1
        print(f"{name} reported_um2 = {reported:.4f} measured_um2 = {measured:.4f} "
              f"difference_um2 = {difference:+.4f} {verdict}")

    # Summarise
    if failed:
        print(f"gds_area: {failed} of {len(rows)} cells failed")
        return 1
    print(f"gds_area: all {len(rows)} cells match")
    return 0


def main():
    parser = argparse.ArgumentParser(description="Measure GDS cell bounding-box areas with KLayout.")
    parser.add_argument("gds", nargs="?", help="GDS file to measure")
    parser.add_argument("cell", nargs="?", help="cell to measure, the top cell if omitted")
    parser.add_argument("--compare", metavar="TSV",
                        help="table of cell, area_um2 and gds path; relative paths start at the table's folder")
    parser.add_argument("--tolerance", type=float, default=0.001, help="largest area difference in um2")
    options = parser.parse_args()
    if options.tolerance < 0 or not math.isfinite(options.tolerance):
        parser.error("--tolerance must be a finite number of at least 0")
    if bool(options.compare) == bool(options.gds):
        parser.error("give either GDS [CELL] or --compare TSV")

    try:
        if options.compare:
            return compare(options.compare, options.tolerance)
        name, box = measure(options.gds, options.cell)
    except CheckError as error:
        print(f"gds_area: FAIL {error}", file=sys.stderr)
        return 1
    print(f"{name} area_um2 = {box.area():.4f}")
    print(f"{name} bbox_um = {box.left:.4f} {box.bottom:.4f} {box.right:.4f} {box.top:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
