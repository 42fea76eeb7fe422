# Shared test fixtures

import os
import subprocess
import sys

import pytest


# The pytest interpreter may lack klayout, so layouts are drawn and
# checked by a subprocess of the interpreter that has it.
@pytest.fixture(scope="session")
def python():
    executable = os.environ.get("PYTHON_EXE") or sys.executable
    try:
        result = subprocess.run([executable, "-c", "import klayout.db"], capture_output=True, text=True)
    except OSError as error:
        pytest.fail(f"cannot run {executable}: {error}")
    if result.returncode != 0:
        pytest.fail(f"{executable} has no klayout module: {result.stderr.strip()}")
    return executable
