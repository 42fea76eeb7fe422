# Generated implants in written GDS

import argparse
import sys

import klayout.db as db

from gds_area import CheckError, read_table

# Each marker that a device needs, and the layer that shows the device.
# Magic grows these markers on output, and it has written GDS without
# them.
RULES = [
    ("poly resistor", (66, 13), "URPM", (79, 20)),
    ("native NMOS", (125, 44), "HVNTM", (125, 20)),
]


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def check(path, name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({error})")
    cell = layout.cell(name) if name else None
    if cell is None:
        tops = layout.top_cells()
        if name or len(tops) != 1:
            raise CheckError(f"{path}: no cell {name}" if name else f"{path}: {len(tops)} top cells")
        cell = tops[0]

    # Every device shape must lie inside its marker
    problems = []
    for device, shown, marker, needed in RULES:
        bare = region(layout, cell, shown) - region(layout, cell, needed)
        if not bare.is_empty():
            box = bare.bbox().to_dtype(layout.dbu)
            problems.append(f"{device} outside {marker} over {bare.area() * layout.dbu ** 2:.4f} um2, "
                            f"first at ({box.left:.3f}, {box.bottom:.3f})")
    return cell.name, problems


def main():
    parser = argparse.ArgumentParser(description="Check that every device in a GDS has its generated implants.")
    parser.add_argument("gds", nargs="?", help="GDS file to check")
    parser.add_argument("cell", nargs="?", help="cell to check, the top cell if omitted")
    parser.add_argument("--table", metavar="TSV", help="table of cell, area_um2 and gds path, as make cells writes")
    options = parser.parse_args()
    if bool(options.table) == bool(options.gds):
        parser.error("give either GDS [CELL] or --table TSV")

    try:
        if options.table:
            targets = [(path, name) for name, _, path in read_table(options.table)]
        else:
            targets = [(options.gds, options.cell)]
    except CheckError as error:
        print(f"implants: FAIL {error}")
        return 1

    # Check each cell
    failed = 0
    for path, name in targets:
        try:
            cell, problems = check(path, name)
        except CheckError as error:
            failed += 1
            print(f"{name or path} FAIL {error}")
            continue
        for problem in problems:
            print(f"{cell} FAIL {problem}")
        if problems:
            failed += 1
        else:
            print(f"{cell} ok")
    if failed:
        print(f"implants: {failed} of {len(targets)} cells failed")
        return 1
    print(f"implants: all {len(targets)} cells have their implants")
    return 0


if __name__ == "__main__":
    sys.exit(main())
