# Generated implant check tests

import random
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "checks" / "implants.py"
TABLE = ROOT / "build" / "cells.tsv"

# A poly resistor body (66/13) and a native gate (125/44), each with its
# marker drawn short of it by the distance given, in a child cell so
# that the check must look through the hierarchy.
DRAW = """
import sys
import klayout.db as db

path, short_res, short_nvt = sys.argv[1], float(sys.argv[2]), float(sys.argv[3])
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("TOP")
child = layout.create_cell("CHILD")
child.shapes(layout.layer(66, 13)).insert(db.DBox(0, 0, 0.35, 10))
child.shapes(layout.layer(125, 44)).insert(db.DBox(2, 0, 4, 2))
if short_res >= 0:
    child.shapes(layout.layer(79, 20)).insert(db.DBox(-0.2, short_res, 0.55, 10.2))
if short_nvt >= 0:
    child.shapes(layout.layer(125, 20)).insert(db.DBox(1.8, -0.2, 4.2 - short_nvt - 0.2, 2.2))
top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(1, 1))))
layout.write(path)
"""


def draw(python, path, short_res, short_nvt):
    result = subprocess.run([python, "-c", DRAW, str(path), str(short_res), str(short_nvt)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return path


def run(python, *arguments):
    result = subprocess.run([python, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    print(output)
    return result.returncode, output


def test_covered_devices_pass(python, tmp_path):
    code, output = run(python, draw(python, tmp_path / "good.gds", 0, 0))
    assert code == 0
    assert "TOP ok" in output


# The marker reaches exactly to the device's edge, or stops one grid
# step short of it, or is left out
@pytest.mark.parametrize("short_res, short_nvt, expected", [
    (0, 0, None),
    (0.005, 0, "poly resistor outside URPM over 0.00"),
    (0, 0.005, "native NMOS outside HVNTM over 0.0100 um2"),
    (-1, 0, "poly resistor outside URPM over 3.5000 um2, first at (1.000, 1.000)"),
    (0, -1, "native NMOS outside HVNTM over 4.0000 um2, first at (3.000, 1.000)"),
])
def test_marker_edges(python, tmp_path, short_res, short_nvt, expected):
    code, output = run(python, draw(python, tmp_path / "edge.gds", short_res, short_nvt))
    if expected is None:
        assert code == 0
    else:
        assert code == 1
        assert expected in output


def test_fails_on_missing_file(python, tmp_path):
    code, output = run(python, tmp_path / "gone.gds")
    assert code == 1
    assert "unreadable GDS" in output


def test_fails_on_garbled_file(python, tmp_path):
    path = tmp_path / "noise.gds"
    path.write_bytes(random.Random(11).randbytes(2048))
    code, output = run(python, path)
    assert code == 1
    assert "unreadable GDS" in output


def test_fails_on_missing_cell(python, tmp_path):
    code, output = run(python, draw(python, tmp_path / "good.gds", 0, 0), "NOPE")
    assert code == 1
    assert "no cell NOPE" in output


def test_every_built_cell_has_its_implants(python):
    assert TABLE.is_file(), f"no area table {TABLE}: run make first"
    code, output = run(python, "--table", TABLE)
    assert code == 0
    assert "rect3 ok" in output and "base3 ok" in output
