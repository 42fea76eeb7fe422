# lustretile

lustretile is a Magic Tcl library of hand-drawn leaf cells for a multi-stage, self-biased (DFB), cross-coupled CMOS RF-DC rectifier on the SKY130 thick-oxide devices, for a 900 MHz battery-less tag. The cells are drawn with `box` and `paint` at the least dimensions that the rules allow, never with the kit's device generators. A separate netlist generator writes the schematic of every cell from the same size dict, so LVS compares two independent code paths. The first release is the three-stage rectifier `rect3`. This version holds the leaf cells, the amplitude limiter across the RF pins, the link budget, the stage sizing from a loss budget, and the schematics of `rect3` and of its plain cross-coupled baseline `base3`.

## Commands

| Command | What it does |
|---|---|
| `make` | sizes the stage into `build/sizing/rect3.tcl` (about 7 minutes), builds every leaf cell (GDS in `build/gds`) and its schematic (`build/spice`), prints each cell's area, and writes the schematics of `rect3` and `base3` |
| `make design` | copies the generated size dict into `design/rect3.tcl`, the committed copy that the cells and netlists read |
| `make views` | copies the schematics of `rect3` and `base3` into `views/`, where they are committed |
| `make test` | builds, runs the Tcl tests in Magic and in `tclsh` and the Python tests, then runs `signoff run signoff/rect3.toml` and prints the open items |
| `tclsh sizing/link_budget.tcl -distance 8` | prints the link budget of a tag at a distance, a path loss or a sensitivity (`doc/sizing.md`) |
| `tclsh sizing/smoke.tcl -amplitude 1.1` | runs the `rect3` schematic once in ngspice and prints VOUT, PIN, PCE and the peak voltages (`doc/sizing.md`) |
| `tclsh sizing/device_fit.tcl` | fits the switch devices of every corner to the model that the sizing uses and rewrites `sizing/devices.tcl` (about 5 minutes) |
| `tclsh sizing/loss_split.tcl -amplitude 1.1` | runs the `rect3` schematic once and prints the power that every device takes, grouped into the terms of the loss budget |
| `tclsh sizing/second_opinion.tcl` | compares the loss budget and the stress estimate with ngspice at tt, term by term |
| `tclsh sizing/width_study.tcl -widths "2/6 3/10 4/14"` | runs the width study at four corners with and without a limiter, outside CI (about an hour) |
| `tclsh sizing/bleed_settle.tcl` | runs the lowest PIN of the sweep for 20 us at four corners and prints how long the bias takes to settle |
| `tclsh sizing/limiter_study.tcl` | runs `rect3` with and without its limiter at all fifteen corners and writes the limiter's corner table, outside CI (about 70 minutes on five cores) |
| `bash .ci/run` | installs the packages that the build and tests use, then runs `make test` |

## Tools

You need Magic 8.3 with the sky130A tech files under `$PDK_ROOT`, netgen, ngspice, KLayout's Python module in `$PYTHON_EXE`, `tclsh` 8.6 with tcltest, and Python 3 with pytest and numpy. `.ci/run` installs make, Tcl, pytest and numpy. The EDA tools and the process kit must already be on the machine.

Sign-off is the command `signoff`, installed on the machine (`signoff help`). The project configures it in `signoff/rect3.toml`, which includes the locked limits in `signoff/rect3.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of unmet rows and of the parts of the requirements that are not built yet.

## Using the library

The library is a Tcl package that runs inside Magic in batch:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc script.tcl
```

```tcl
lappend auto_path lib
package require lustretile
set record [lustretile::nsw {w 2.0 nf 2}]
dict get $record area_um2
```

Every procedure takes a dict of parameters, checks it before it draws anything, writes the cell to GDS in `$lustretile::outdir` (and a `.mag` in `$lustretile::magdir`), and returns a dict with the cell's `name`, `ports`, `gds`, `bbox` and `area_um2`. The area is the bounding box of the cell as written to GDS, including the implants and wells that Magic grows on output. A bad parameter (a width under the rule, an unknown key or device, zero fingers) raises an error and writes no file.

| Procedure | Cell | Parameters | Ports |
|---|---|---|---|
| `nsw` | nfet_05v0_nvt switch finger | `w` (one finger), `l` (at least 0.9), `nf` | D, G, S |
| `psw` | pfet_g5v0d10v5 switch finger with its n-well | `w`, `l` (at least 0.5), `nf` | D, G, S |
| `dfb` | diode-configured pfet_g5v0d10v5 bias finger | `w`, `l`, `nf` | D, S |
| `mim` | cap_mim_m3_1 unit with its via3 contact to metal4 | `w`, `h` | T, B |
| `bleed` | gate-node bleed, an xhigh_po poly resistor | `r` | P, N |
| `pring` | p+ guard ring around a clear area | `w`, `h` | B |
| `nring` | n+ guard ring with its n-well | `w`, `h` | B |
| `pocket` | deep n-well with its n-well ring, isolated p-well and p+ ring | `w`, `h` | P, N |
| `limiter` | amplitude limiter across the RF pins, its NMOS in one isolated p-well and its PMOS in an n-well on HI | the `limiter` block of the size dict | RFP, RFN, HI |

A finger's sources are its even diffusion columns and its drains the odd ones, with the source bus below the diffusion, the drain bus above it and the gate bar on top. A switch is drawn as two fingers around one drain, which halves the junction on the RF node.

The limiter is one deep-n-well pocket. Its p+ ring holds an isolated p-well on X, in which M1 and M2 share one diffusion of eight fingers with X in every other column, and the mirror device MR sits at the end of it on the last X column. The PMOS chain lies in the n-well band above the pocket, merged with the pocket's n-well ring on HI, whose n+ tap runs on the other three sides. So the n+ drains on RFP and RFN meet only the isolated p-well.

The bleed is a high-resistance poly resistor rather than a long-channel MOS device. It must conduct at the lowest input power, where a stage swings only about 0.3 V, and a thick-oxide device driven by the stage's own swing would be off there.

## Sizes

`design/rect3.tcl` is the only place where sizes live. It returns a dict with the architecture's starting values (`hand`), the values that the library draws (`chosen`) and the sizes of the limiter (`limiter`), each part a finger width `w`, length `l` and count `nf`, with the length of its PMOS chain in `diodes`. Each capacitor is given by its value and its count of equal square MiM units, and `lustretile::mim_plan` sets the unit side from the kit's 2 fF/um2 over the capm grown by 0.15 um a side.

## Schematics

`lustretile::netlist::rectifier` writes the schematic of a chain of two to six stages from the size dict, with no call into the drawing code. `rect3` is the DFB chain and `base3` the baseline, whose PMOS switches are gated from the opposite switch node and which has no bias diodes, bias capacitors or bleeds. Both carry the same amplitude limiter (`XLIM`) across RFP and RFN, with its well and chain on hi1. Both have the ports below, and both are committed in `views/` and compared with the built ones by sign-off.

| Port | Role |
|---|---|
| RFP, RFN | differential RF input |
| VOUT | rectified output, the top rail |
| VSS | ground and substrate |

Stage k is the subcircuit `rect3_stage` with the nets P, N, lo, hi, a and b. Its coupling and bias capacitors hang from stage k-1's switch nodes a and b (RFP and RFN for stage 1), and the hold capacitor of rail hi(k) sits between hi(k) and lo(k), the last one being CL on VOUT. Every capacitor is a set of `cap_mim_m3_1` units with the top plate first, every transistor a kit device repeated once a finger with its drawn junction areas, and every bleed one `res_xhigh_po_0p35` of the summed length of its drawn segments.

## Sign-off cells

A transistor finger cannot pass the full DRC alone, because its body has no tap, and a ring or pocket alone holds no device for LVS. So the sign-off lists the smallest cells that are clean, each a finger in its own ring:

| Cell | Contents |
|---|---|
| `nsw_ringed` | native NMOS switch in a p+ ring |
| `nsw_pocket` | native NMOS switch in a deep-n-well pocket |
| `psw_ringed` | PMOS switch in an n+ ring |
| `dfb_ringed` | bias diode in an n+ ring |
| `mim_unit` | one MiM unit |
| `bleed_unit` | one bleed |
| `limiter` | the amplitude limiter, whole |

The cells with transistors are extracted with resistance and capacitance. The MiM unit and the bleed are extracted with capacitance only, because Magic's resistance extraction can fail on a cell that holds no transistor.

## Tests

The Tcl tests run in Magic (`tests/tcl/all.tcl`) and in `tclsh` (`tests/tcl/*.test`), and each file ends with a line `N passed, N failed`. The Magic tests check that bad parameters are refused without a file, that the same dict gives the same GDS bytes twice, and that every cell's ports match its schematic, the limiter's among them. The `tclsh` tests hold the link budget to the review's worked cases, check that the generated chains of two and six stages hold only kit devices with every capacitor on its planned nets, that no transistor of `rect3` or `base3` puts a junction to the substrate on RFP or RFN, and run the smoke script against a fixture whose elements set its input power and peak voltages (1 mW and a PCE of 1% at 1 V a pin), then briefly on `rect3`. The sizing tests refuse inputs just past their ranges, pick the least loss with the losses in both orders, check the ripple rule against a hand calculation and the model's power balance, and compare the generated size dict with `design/rect3.tcl` byte for byte. The second-opinion tests hold the comparison bands to cases just inside and just past them, and the width-study, limiter-study and bleed tests check their option refusals, peak fit, search and settle rule with stand-in runs. The limiter study's power probes are held to a fixture whose resistors take 201.125 uW at 1 V a pin. `checks/gds_area.py` measures each GDS with KLayout, and a test compares it with the area that the procedures report. Another test simulates the bleed's schematic in ngspice at tt and holds it within 1% of the value in the size dict. The planted faults are patches under `tests/faults`, which `signoff` applies to a copy of the project.
