# Leaf cell areas against KLayout

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TABLE = ROOT / "build" / "cells.tsv"


def test_every_leaf_area_matches_klayout():
    assert TABLE.is_file(), f"no area table {TABLE}: run make first"
    cells = TABLE.read_text().splitlines()[1:]
    assert len(cells) >= 6, f"only {len(cells)} cells in {TABLE}"
    python = os.environ.get("PYTHON_EXE") or sys.executable
    result = subprocess.run(
        [python, str(ROOT / "checks" / "gds_area.py"), "--compare", str(TABLE)],
        capture_output=True, text=True, timeout=300,
    )
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr


def test_rectifier_areas_match_klayout():
    assert TABLE.is_file(), f"no area table {TABLE}: run make first"
    rows = {line.split("\t")[0]: line.split("\t") for line in TABLE.read_text().splitlines()[1:]}
    python = os.environ.get("PYTHON_EXE") or sys.executable
    for name in ("rect3", "base3"):
        assert name in rows, f"{name} is not in {TABLE}"
        reported = float(rows[name][1])
        result = subprocess.run(
            [python, str(ROOT / "checks" / "gds_area.py"), str(TABLE.parent / rows[name][2]), name],
            capture_output=True, text=True, timeout=300,
        )
        print(result.stdout)
        assert result.returncode == 0, result.stdout + result.stderr
        measured = float(result.stdout.split(f"{name} area_um2 = ")[1].split()[0])
        assert abs(measured - reported) <= 0.001, f"{name}: chain reports {reported}, KLayout measures {measured}"
