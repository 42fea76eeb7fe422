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
