# GDS area check tests

import random
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[2] / "checks" / "gds_area.py"
TOLERANCE = 0.001

# The pytest interpreter may lack klayout, so the layouts are drawn by a
# subprocess of the same interpreter that runs the check.
DRAW = """
import sys
import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
tile = layout.create_cell("TILE")
child = layout.create_cell("CHILD")
tile.shapes(layout.layer(1, 0)).insert(db.DBox(1, 1, 4, 3))
tile.shapes(layout.layer(2, 0)).insert(db.DBox(0, 1.5, 2, 2.5))
child.shapes(layout.layer(3, 0)).insert(db.DBox(0, 0, 1, 1))
tile.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(4.5, 2.5))))
tile.shapes(layout.layer(4, 0)).insert(db.DText("OUT", 3, 4))
if len(sys.argv) > 2:
    layout.create_cell(sys.argv[2]).shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 1, 1))
layout.write(sys.argv[1])
"""

# Hand calculation
# The 3 x 2 um box sets the bottom, the second layer the left, the instance
# the right and the text the top, so leaving any one out changes the area.
# The box alone is 6 um2, with the second layer 4 x 2 = 8 um2, with the
# instance 5.5 x 2.5 = 13.75 um2 and with the text 5.5 x 3 = 16.5 um2.
TILE_AREA = 16.5
TILE_BBOX = "0.0000 1.0000 5.5000 4.0000"


def draw(python, path, extra_top=None):
    arguments = [python, "-c", DRAW, str(path)] + ([extra_top] if extra_top else [])
    result = subprocess.run(arguments, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return path


def check(python, *arguments):
    result = subprocess.run([python, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    print(output)
    return result.returncode, output


def table(folder, rows):
    path = folder / "areas.tsv"
    path.write_text("cell\tarea_um2\tgds\n" + "".join("\t".join(map(str, row)) + "\n" for row in rows))
    return path


@pytest.fixture
def tile(python, tmp_path):
    return draw(python, tmp_path / "tile.gds")


def test_measures_top_cell_against_hand_calculation(python, tile):
    code, output = check(python, tile)
    assert code == 0
    assert f"TILE area_um2 = {TILE_AREA:.4f}" in output
    assert f"TILE bbox_um = {TILE_BBOX}" in output


def test_measures_named_cell(python, tile):
    code, output = check(python, tile, "CHILD")
    assert code == 0
    assert "CHILD area_um2 = 1.0000" in output


def test_fails_on_two_top_cells(python, tmp_path):
    path = draw(python, tmp_path / "two.gds", extra_top="OTHER")
    code, output = check(python, path)
    assert code == 1
    assert "2 top cells (OTHER TILE)" in output


def test_compare_passes(python, tile, tmp_path):
    code, output = check(python, "--compare", table(tmp_path, [("TILE", TILE_AREA, "tile.gds"),
                                                               ("CHILD", 1.0, tile)]))
    assert code == 0
    assert "TILE reported_um2 = 16.5000 measured_um2 = 16.5000" in output
    assert "all 2 cells match" in output


@pytest.mark.parametrize("offset, options, expected", [
    (TOLERANCE + 0.0001, [], 1),
    (-(TOLERANCE + 0.0001), [], 1),
    (TOLERANCE - 0.0001, [], 0),
    (-(TOLERANCE - 0.0001), [], 0),
    (0.005, ["--tolerance", "0.01"], 0),
])
def test_compare_tolerance(python, tile, tmp_path, offset, options, expected):
    code, output = check(python, "--compare", table(tmp_path, [("TILE", TILE_AREA + offset, "tile.gds")]), *options)
    assert code == expected
    assert ("FAIL" in output) == bool(expected)


def test_compare_fails_on_missing_gds(python, tile, tmp_path):
    code, output = check(python, "--compare", table(tmp_path, [("TILE", TILE_AREA, "tile.gds"),
                                                               ("GONE", 1.0, "gone.gds")]))
    assert code == 1
    assert "GONE FAIL" in output and "gone.gds: no such file" in output
    assert "1 of 2 cells failed" in output


def test_compare_fails_on_garbled_gds(python, tmp_path):
    (tmp_path / "noise.gds").write_bytes(random.Random(7).randbytes(4096))
    code, output = check(python, "--compare", table(tmp_path, [("TILE", TILE_AREA, "noise.gds")]))
    assert code == 1
    assert "unreadable GDS" in output


def test_compare_fails_on_missing_cell(python, tile, tmp_path):
    code, output = check(python, "--compare", table(tmp_path, [("NOPE", 1.0, "tile.gds")]))
    assert code == 1
    assert "no cell NOPE" in output


def test_compare_fails_on_garbled_line(python, tile, tmp_path):
    path = table(tmp_path, [("TILE", TILE_AREA, "tile.gds"), ("TILE", "big", "tile.gds"), ("TILE", TILE_AREA)])
    code, output = check(python, "--compare", path)
    assert code == 1
    assert "areas.tsv:3: garbled line" in output
    assert "areas.tsv:4: garbled line" in output


def test_compare_fails_on_empty_table(python, tmp_path):
    path = tmp_path / "areas.tsv"
    path.write_text("")
    code, output = check(python, "--compare", path)
    assert code == 1
    assert "empty table" in output


def test_compare_fails_on_header_only(python, tmp_path):
    code, output = check(python, "--compare", table(tmp_path, []))
    assert code == 1
    assert "no cells listed" in output


def test_compare_fails_on_missing_table(python, tmp_path):
    code, output = check(python, "--compare", tmp_path / "absent.tsv")
    assert code == 1
    assert "absent.tsv: no such file" in output
