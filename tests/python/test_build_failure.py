# A Magic build that meets a Tcl error must fail and name it

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "magic_build"


# Copy what the Makefile's builds read into a fresh folder
def project_copy(folder):
    for name in ("lib", "scripts", "design"):
        shutil.copytree(ROOT / name, folder / name)
    shutil.copy(ROOT / "Makefile", folder / "Makefile")
    return folder


def apply_patch(folder, name):
    with open(CASES / name, "rb") as patch:
        result = subprocess.run(["patch", "-p1", "--quiet"], cwd=folder, stdin=patch,
                                capture_output=True, text=True)
    assert result.returncode == 0, f"{name} does not apply: {result.stdout}{result.stderr}"


def make(folder, *targets):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so Magic cannot be started")
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    return subprocess.run(["make", "--no-print-directory", *targets], cwd=folder,
                          capture_output=True, text=True, timeout=600)


def test_clean_copy_builds(tmp_path):
    folder = project_copy(tmp_path)
    result = make(folder, "cells")
    assert result.returncode == 0, result.stdout + result.stderr
    assert (folder / "build" / "cells.tsv").is_file()


@pytest.mark.parametrize("patch, error", [
    ("nport_removed.patch", "can't read \"nport\": no such variable"),
    ("unclosed_bracket.patch", "missing close-brace"),
])
def test_cells_fail_on_error(tmp_path, patch, error):
    folder = project_copy(tmp_path)
    apply_patch(folder, patch)
    result = make(folder, "cells")
    assert result.returncode != 0
    assert error in result.stdout
    assert not (folder / "build" / "cells.tsv").exists()


def test_chain_fails_on_error(tmp_path):
    folder = project_copy(tmp_path)
    apply_patch(folder, "unclosed_bracket.patch")
    result = make(folder, "chain", "STAGES=2")
    assert result.returncode != 0
    assert "missing close-brace" in result.stdout


def test_missing_script_fails(tmp_path):
    folder = project_copy(tmp_path)
    rc = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "scripts/batch.tcl",
                             "scripts/none.tcl"], cwd=folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "batch: no such script: scripts/none.tcl" in result.stdout
