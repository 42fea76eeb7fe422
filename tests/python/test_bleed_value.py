# Bleed resistance against ngspice

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "spice" / "bleed_unit.spice"
RECTIFIER = ROOT / "build" / "spice" / "rect3.spice"

DECK = """* bleed resistance at tt
.lib {lib} tt
.include {netlist}
{call}
V1 p 0 0.3
.control
op
print -0.3/i(V1)
.endc
.end
"""


def chosen_ohms():
    script = "puts [dict get [source design/rect3.tcl] chosen bleed r_ohm]"
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, cwd=ROOT, timeout=30)
    assert result.returncode == 0, result.stderr
    return float(result.stdout)


def simulate(folder, netlist, call):
    assert netlist.is_file(), f"no schematic {netlist}: run make first"
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"no model library {library}"
    deck = folder / "bleed.sp"
    deck.write_text(DECK.format(lib=library, netlist=netlist, call=call))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=folder, timeout=300)
    print(result.stdout[-2000:])
    assert result.returncode == 0, result.stderr
    match = re.search(r"-0\.3/i\(v1\)\s*=\s*([-+0-9.eE]+)", result.stdout)
    assert match, "ngspice printed no resistance"
    return float(match.group(1))


def test_bleed_simulates_at_its_chosen_value(tmp_path):
    ohms = simulate(tmp_path, NETLIST, "X1 p 0 bleed_unit")
    target = chosen_ohms()
    # A flat 2000 ohm per drawn square would land 30% high, and the bends
    # of the body counted as whole squares 3% high, so 1% separates them
    # from a right sizing.
    assert abs(ohms - target) <= 0.01 * target, f"{ohms:.0f} ohm simulated against {target:.0f} ohm chosen"


def test_rectifier_bleed_is_the_drawn_body(tmp_path):
    (tmp_path / "unit").mkdir()
    (tmp_path / "stage").mkdir()
    unit = simulate(tmp_path / "unit", NETLIST, "X1 p 0 bleed_unit")
    stage = simulate(tmp_path / "stage", RECTIFIER, "X1 p 0 0 rect3_stage_bleed")
    assert abs(stage - unit) <= 1e-6 * unit, f"{stage:.0f} ohm in the stage against {unit:.0f} ohm drawn"
