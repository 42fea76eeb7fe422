# lustretile

lustretile is a Magic Tcl library of hand-drawn leaf cells for a multi-stage, self-biased (DFB), cross-coupled CMOS RF-DC rectifier on the SKY130 thick-oxide devices, for a 900 MHz battery-less tag. The cells are drawn with `box` and `paint` at the least dimensions that the rules allow, never with the kit's device generators. A separate netlist generator writes the schematic of every cell from the same size dict, so LVS compares two independent code paths. The first release is the three-stage rectifier `rect3`. This version holds the leaf cells, the amplitude limiter across the RF pins, the cross-coupled pair, the MiM arrays, one full stage, and `rect3` and its plain cross-coupled baseline `base3` tiled from them, with a check of their guard rings, the link budget, the stage sizing from a loss budget, the schematics of both chains, and the PIN sweep bench that measures PCE and both PIN ranges on the extracted `rect3`.

## Commands

| Command | What it does |
|---|---|
| `make` | sizes the stage into `build/sizing/rect3.tcl` (about 7 minutes), builds every leaf and tiled cell (GDS in `build/gds`) and its schematic (`build/spice`), prints each cell's area, and writes the schematics of `rect3` and `base3` |
| `make cells` | builds the cells alone, `rect3` and `base3` among them, in about 3 seconds, and lists every cell and every part of a tile with its area in `build/cells.tsv` |
| `make chain STAGES=6` | draws a DFB chain of two to six stages from the same size dict into `build/chain6/gds/rect6.gds` |
| `make ringcheck` | runs the ring check on the stage, `rect3` and `base3`, and on `nsw_pocket` and `limiter` as leaf cells (section Ring check) |
| `make design` | copies the generated size dict into `design/rect3.tcl`, the committed copy that the cells and netlists read |
| `make views` | copies the schematics of `rect3` and `base3` into `views/`, where they are committed |
| `make test` | builds, runs the ring check, the Tcl tests in Magic and in `tclsh` and the Python tests, then runs `signoff run signoff/rect3.toml` and prints the open items |
| `tclsh sizing/link_budget.tcl -distance 8` | prints the link budget of a tag at a distance, a path loss or a sensitivity (`doc/sizing.md`) |
| `tclsh sizing/smoke.tcl -amplitude 1.1` | runs the `rect3` schematic once in ngspice and prints VOUT, PIN, PCE and the peak voltages (`doc/sizing.md`) |
| `tclsh sizing/device_fit.tcl` | fits the switch devices of every corner to the model that the sizing uses and rewrites `sizing/devices.tcl` (about 5 minutes) |
| `tclsh sizing/loss_split.tcl -amplitude 1.1` | runs the `rect3` schematic once and prints the power that every device takes, grouped into the terms of the loss budget |
| `tclsh sizing/second_opinion.tcl` | compares the loss budget and the stress estimate with ngspice at tt, term by term |
| `tclsh sizing/width_study.tcl -widths "2/6 3/10 4/14"` | runs the width study at four corners with and without a limiter, outside CI (about an hour) |
| `tclsh sizing/bleed_settle.tcl` | runs the lowest PIN of the sweep for 20 us at four corners and prints how long the bias takes to settle |
| `tclsh sizing/limiter_study.tcl` | runs `rect3` with and without its limiter at all fifteen corners and writes the limiter's corner table, outside CI (about 70 minutes on five cores) |
| `signoff sim signoff/rect3.toml pin_sweep --corner tt_27` | runs the PIN sweep on the extracted `rect3` at one corner and prints its figures (section Benches) |
| `bash .ci/run` | installs the packages that the build and tests use, then runs `make test` |

## Tools

You need Magic 8.3 with the sky130A tech files under `$PDK_ROOT`, netgen, ngspice, KLayout's Python module in `$PYTHON_EXE`, `tclsh` 8.6 with tcltest, and Debian's Python 3 (`/usr/bin/python3`) with pytest and numpy. `.ci/run` installs the Debian packages `make`, `tcl`, `patch`, `python3`, `python3-pytest` and `python3-numpy` with `apt-get`, and the Makefile, the bench's post script and its settle check run `/usr/bin/python3`, so another Python that comes first on PATH does not matter. The EDA tools and the process kit must already be on the machine.

The Makefile runs every Magic script through `scripts/batch.tcl`, because Magic prints the error of a script given on its command line and exits 0. The batch script sources the script, exits 1 on any Tcl error and prints it with its trace, and the recipe shows the last lines of the log, so `make` stops where the error happened.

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
| `pair` | the four switches and both bias diodes in one deep n-well | `switch_n`, `switch_p` and `diode`, each `{w l nf}` | a, b, g1, g2, lo, hi |
| `mimarray` | MiM units wired as one capacitor on one bottom plate | `c_pf`, `units`, `columns` | T, B |
| `stage` | one rail-referenced stage with C1 to C4, both bleeds and a VSS ring | the parts of the `chosen` block: `switch_n`, `switch_p`, `diode`, `couple`, `bias`, `bleed` | P, N, lo, hi, a, b, VSS |
| `chain` | N stages with their hold capacitors, CL and the limiter | `stages` (2 to 6), `style`, the stage's parts, `hold`, `load` and the `limiter` block | RFP, RFN, VOUT, VSS |

`pair`, `stage` and `chain` take a `style`, `dfb` by default. With `base` they draw the baseline, whose PMOS gates are tied across to b and a, with no diodes, bias capacitors or bleeds, and they take only `switch_n`, `switch_p` and `couple` of the stage's parts.

A finger's sources are its even diffusion columns and its drains the odd ones, with the source bus below the diffusion, the drain bus above it and the gate bar on top. A switch is drawn as two fingers around one drain, which halves the junction on the RF node.

The limiter is one deep-n-well pocket. Its p+ ring holds an isolated p-well on X, in which M1 and M2 share one diffusion of eight fingers with X in every other column, and the mirror device MR sits at the end of it on the last X column. The PMOS chain lies in the n-well band above the pocket, merged with the pocket's n-well ring on HI, whose n+ tap runs on the other three sides. So the n+ drains on RFP and RFN meet only the isolated p-well.

The bleed is a high-resistance poly resistor rather than a long-channel MOS device. It must conduct at the lowest input power, where a stage swings only about 0.3 V, and a thick-oxide device driven by the stage's own swing would be off there. It is one body bent into columns that run the height of its outline, joined at the top and the bottom in turn, with a head only at the two free ends. Magic counts each corner square of a bend as half a square and the drawn body 0.16 um short of the device length, so `lustretile::bleed_plan` sets the height for the device length that extraction and LVS see. The 1.5 MOhm bleed is 20 columns of 10.51 um, a device of 203.38 um, and the extracted `rect3` holds one resistor a bleed.

A pocket's p+ ring keeps the least tap-to-well space (0.13 um) from its n-well, and the n+ tap sits 0.76 um out from the p+ ring, past the middle of the n-well band, because that is the least space between an MV n+ tap and a p+ tap. A gate bar is as high as its contact with the poly's narrow overlap of 0.05 um on both sides, and takes the 0.08 um overlap along its length. The contact insets are drawn at their rules: metal1 overlaps a gate contact's mcon by 0.03 um across and 0.06 um along it, a bleed head's mcon sits 0.03 um inside its metal1, and the mimcc region sits 0.08 um inside the capm, Magic's rule for the region from which it places via3 0.14 um inside the capm.

## Tiles

A tiling procedure places leaf cells as instances and draws the rings, wells and wiring between them. It checks the sizes of every part before it draws anything, and its record lists the records of its parts under `parts`. After each GDS write the library reads the cell and every cell under it back from its `.mag`, because Magic left the implants that it grows on output (URPM of a poly resistor, HVNTM of a native NMOS) out of the third write of a cell held in memory. `checks/implants.py` checks that they are there.

`pair` holds the switches and both bias diodes of a stage in one deep n-well. The native NMOS sit in the isolated p-well on lo inside its p+ ring, MN1 upside down under MN2, so that their source buses face each other. They keep 1.07 um of diffusion between them, because Magic paints the HVNTM bridge between native fingers of two cells in the parent, where it leaves a sliver that fails hvntm.1. Two metal2 lines run over the NMOS: a joins MN1's drain to MN2's gate and b joins MN2's drain to MN1's gate, so the cross-coupling needs no crossing. The PMOS switches flank the p-well 0.76 um from its p+ ring, each with its diode upside down on top, and metal1 joins the two gate contacts of a column. Their n-well is the pocket's own n-well ring, so the pocket and the n-well need no space between them, and one n+ ring on hi runs round both columns. a and b leave at the sides in metal2, g1 and g2 at the top in metal2, and lo at the top in metal1 through a cut in the n+ ring's metal.

`mimarray` draws a capacitor of `c_pf` as `units` equal square units in `columns` columns, 0.84 um apart on one metal3 bottom plate, with a landing strip for via2 along its south edge. One metal4 sheet joins the top plates row by row, because straps between the units fail met4.5a (each end lies within 0.4 um of a large plate and the two ends are 0.04 um apart). With `pad 1` the slot after the last unit is left free for a via stack from metal2 to the top plate, and the plate leaves that part of the top row out. Under a part-filled top row the plate fills the gap to the row below, because KLayout's capm.2b flags the bare corner between two diagonal units.

`stage` is 29.74 um by 48.41 um (1,439.71 um2), and its capacitors fill it. The P plate on the left holds C1 (10 units of 6.175 um, 0.8 pF) over C4 (4 units of 5.975 um, 0.3 pF), and the N plate on the right holds C2 over C3. A channel of 3.08 um between the plates holds the via stacks from metal2 to the four top plates, each 1.34 um from every capm. Under the plates lie the pair, upside down, and the two bleeds on the substrate under the bias arrays. A closed p+ ring on VSS runs round the pair's deep n-well, and the bleeds lie outside it. Signals run in metal2 and rails in metal1, which crosses a ring where the ring's metal1 is cut and its tap and li run on. The ports are placed so that stages stack: a and b reach the top edge right above P and N, and hi reaches the top edge right above lo.

| Port | Layer | Place | Net |
|---|---|---|---|
| P | metal2 | bottom edge, x = -6.475 | bottom plate of C1 and C4, RFP in stage 1 and a(k-1) after it |
| N | metal2 | bottom edge, x = 6.475 | bottom plate of C2 and C3, RFN in stage 1 and b(k-1) after it |
| lo | metal1 | bottom edge, x = 0 | low rail, the NMOS sources and isolated p-well |
| a | metal2 | top edge, x = -6.475 | switch node, the top plate of C1 |
| b | metal2 | top edge, x = 6.475 | switch node, the top plate of C2 |
| hi | metal1 | top edge, x = 0 | high rail, the PMOS sources, n-well and deep n-well |
| VSS | metal1 | left edge, from bottom to top, tied to the outer p+ ring | substrate |

The baseline stage (`style base`, `stage_base`) is 29.74 um by 34.78 um (1,034.36 um2). It holds only C1 and C2, with the pair at the bottom. Under the pair g1 runs to b's column on one metal2 track, and g2 drops to metal1 under that track and runs to a's column on the track below it, because the two ties must cross.

`chain` stacks its stages upward from the RF pins, each on the ports of the one under it, 1.2 um apart (Magic's 1.34 um from a capm to unrelated metal3, less the plate's 0.14 um). That gap also keeps their deep n-wells about 35 um apart, far over the 6.3 um rule, which the procedure enforces. The rails run out along the gaps in metal1 to a column of hold arrays on the right: CH1 (hi1 over VSS), CH2 (hi2 over hi1) and CL (VOUT over hi2), each 2 pF of 25 units with a free slot for its top plate's via stack. A metal2 riser over those slots joins each rail to its array's top plate and to the next array's bottom plate, and VOUT runs along the top edge. The limiter lies on the substrate under CH1, upside down so that its RF straps face the bottom edge, in its own p+ ring on VSS, and its n+ ring takes hi1 from the riser. A band 1.14 um high along the bottom edge holds VSS in metal1 and the two RF tracks to the limiter in metal2. The P and N plates of stage 1 reach the bottom edge as the RF pins, so the RF current does not pass a via.

The procedure picks the hold arrays' column count that gives the least bounding box with the limiter still fitting under CH1. For `rect3` that is four columns, which makes the hold column (148.83 um) about as tall as the stages, and for `base3` six. The sizes below are those that `make cells` and `make chain STAGES=6` report, and KLayout measures the same areas within 0.001 um2.

| Cell | Size um | Area um2 |
|---|---|---|
| `rect3` | 58.44 by 149.06 | 8,711.07 |
| `base3` | 72.47 by 108.17 | 7,839.08 |
| `rect6` (`make chain STAGES=6`) | 58.44 by 298.86 | 17,465.38 |

| Port | Layer | Place |
|---|---|---|
| RFP | metal3 | bottom edge, stage 1's P plate |
| RFN | metal3 | bottom edge, stage 1's N plate |
| VOUT | metal1 | top edge, from stage N's hi to the hold column |
| VSS | metal1 | bottom band |

Drawing every cell with `make cells` takes 2.9 s, and `make chain STAGES=3` and `make chain STAGES=6` take 0.9 s and 1.6 s, measured with `time` on this machine. The chains of two, four, five and six stages passed DRC and LVS in a `signoff run` outside CI, with schematics from `lustretile::netlist::rectifier`.

Every capacitor is a single `cap_mim_m3_1` array, and none is stacked as m3_1 under m3_2, because none must hold more than 5.0 V. The largest MiM voltage of the limiter study, from rest at +5 dBm into an open load at all fifteen corners in the schematic, is 4.36 V at ss -40 C (Sizing, section Limiter). The stress bench is still to confirm it on the extracted chain (`rect3:spec:vcap_max` in `signoff/pending`).

## Ring check

Extraction and LVS see neither a guard ring nor a deep n-well, so `checks/ringcheck.tcl` checks them on the layout in Magic:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc checks/ringcheck.tcl LAYOUT.gds CELL
```

`make ringcheck` runs it on the stage, `rect3` and `base3`, which hold four pockets each (three stages and the limiter), and on the leaf cells with a deep n-well, `nsw_pocket` and `limiter`, with a third word `leaf`:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc checks/ringcheck.tcl build/gds/limiter.gds limiter leaf
```

A leaf cell is held to every rule but the p+ ring on VSS round its pockets, which the tile that places it draws, and the check says so in a line of its own.

It confirms that every switch lies inside a closed tap ring of its own type in its own well (p+ in the isolated p-well for an NMOS, n+ over the n-well for a PMOS), that every NMOS lies over a deep n-well inside a closed n-well ring, and that every deep n-well lies inside a closed p+ ring in the substrate on the net labelled VSS in the top cell. A ring counts as closed only where its tap diffusion is, so a gap of one 0.005 um step fails. The check prints each failure with the device, its instance and its position in um, and its last line is `ringcheck: PASS` or `ringcheck: FAIL`. It exits 1 on any failure, and also when it cannot read the layout or finds no transistor. A switch is any transistor inside a cell whose name begins with `nsw_`, `psw_` or `dfb_`, so a layout whose fingers were flattened or renamed has no switches to check. Only a label in the top cell names the VSS net. An NMOS outside a deep n-well fails with its device and position, and the `dnwell_removed` fault, which erases the limiter's deep n-well, must make `make ringcheck` print "not over deep n-well", because DRC and LVS both pass without it.

## Port check

A LEF pin written from the labels (Magic's `lef write -pinonly`) is the label's rectangle, so a label that Magic shrank to a sliver gives a pin that a router can hardly reach. `checks/portcheck.tcl` reads a cell's GDS, flattens it, and requires every pin to lie wholly on the metal it names and to reach that metal's edge on all four sides: a pin that can grow by one grid step and stay on its metal has been shrunk. Metal3 under a MiM capacitor is left out of the metal, because the rules keep via2 and via3 clear of it. A port with no pin, a pin with no port label, and a file that cannot be read fail. The Magic tests run it on every cell of the catalog. The pins of `stage`, `rect3` and `base3` mark one end of longer wires and fail it, and they stand as a listed miss (`lustretile:miss:port_cover`); their tests print each fault and fail only once the cell passes, so that the list is brought up to date.

## Sizes

`design/rect3.tcl` is the only place where sizes live. It returns a dict with the architecture's starting values (`hand`), the values that the library draws (`chosen`) and the sizes of the limiter (`limiter`), each part a finger width `w`, length `l` and count `nf`, with the length of its PMOS chain in `diodes`. Each capacitor is given by its value and its count of equal square MiM units, and `lustretile::mim_plan` sets the unit side from the kit's 2 fF/um2 over the capm grown by 0.15 um a side.

## Schematics

`lustretile::netlist::rectifier` writes the schematic of a chain of two to six stages from the size dict, with no call into the drawing code. `rect3` is the DFB chain and `base3` the baseline, whose PMOS switches are gated from the opposite switch node and which has no bias diodes, bias capacitors or bleeds. Both carry the same amplitude limiter (`XLIM`) across RFP and RFN, with its well and chain on hi1. Both have the ports below, and both are committed in `views/` and compared with the built ones by sign-off.

| Port | Role |
|---|---|
| RFP, RFN | differential RF input |
| VOUT | rectified output, the top rail |
| VSS | ground and substrate |

Stage k is the subcircuit `rect3_stage` with the nets P, N, lo, hi, a and b. Its coupling and bias capacitors hang from stage k-1's switch nodes a and b (RFP and RFN for stage 1), and the hold capacitor of rail hi(k) sits between hi(k) and lo(k), the last one being CL on VOUT. Every capacitor is a set of `cap_mim_m3_1` units with the top plate first, every transistor a kit device repeated once a finger with its drawn junction areas, and every bleed one `res_xhigh_po_0p35` of its drawn length.

## Benches

Every bench is an ngspice deck under `benches/` with a control block, run by `signoff` on the extracted `rect3` at all fifteen corners. Its Python post script turns the waveforms into figures. You run one bench at one corner with

```
signoff sim signoff/rect3.toml pin_sweep --corner tt_27
```

which extracts the layouts and leaves the deck, its log and its waveforms in `build/signoff/rect3.sim.pin_sweep`. Add `--schematic` to run the schematic instead.

Every deck drives RFP and RFN with ideal sine sources in antiphase against VSS at 900 MHz, uses `method=gear` with a largest step of 20 ps, KLU and one thread, and starts from rest with `uic`. PIN is the time average of v times i summed over both pins, taken on the solver's own time points over a whole number of cycles, and PCE is VOUT squared over the load resistor, over PIN.

### PIN sweep

`pin_sweep` loads VOUT with 100 kOhm and steps the amplitude down a ladder of 3.0, 2.4, 1.8, 1.3, 1.0, 0.8, 0.65, 0.55, 0.48, 0.42 and 0.37 V a pin in one transient. Each step adds one more source in series on each pin, started on a whole cycle, so the sine stays in phase from step to step. The sweep goes down because a step from rest at a low amplitude takes many microseconds for the gate biases to charge. It ends with the first step under 20% PCE that follows one over 20%, so that both edges of PR #1 lie inside it.

A step runs in chunks until its settle test passes. The first check comes 1.12 us after the step starts, and each chunk adds 0.2 us, up to 40 chunks. After every chunk the control block writes the waveforms so far and runs `benches/pin_sweep.py --check START END`, which applies the post script's own settle test and PCE to the step and writes its verdict as a one-point ngspice raw file that the control block loads. So the deck and the post script cannot disagree on where a step settles. An earlier deck carried its own copy of the rule on ngspice's `meas`, which does not interpolate at a window's edges, and at ff 27 C it ran the step at 0.55 V to the cap of 40 chunks, where the post script finds the step settled from chunk 19. The cap ended the sweep at 20.1%, above 20%, so PR #1's lower edge was not crossed and the row failed for want of its figure. A check that writes no verdict ends the sweep with an `error` line in `pin_sweep.steps`, which the post script refuses. Each check's CPU time goes to `pin_sweep.checks`, and `cpu_s` counts it with ngspice's analysis time.

Where the top step's PCE is within a point of 20%, the sweep takes one step at 3.75 V a pin next and then goes on down the ladder, so that the upper edge of PR #1 is crossed inside the sweep. In the `signoff run --only spec` of the table below the top step read 14.99 to 17.67% at the fifteen corners, so the extra step guards against a corner or a change that lifts the top step's PCE, and costs nothing where it is not taken. The test reads three windows of 100 cycles whose starts lie 0.5 us apart, at the end of the step, on VOUT and on the six gate biases hi(k) - g1(k) and hi(k) - g2(k). From the window means it takes the drifts d1 and d2 and their ratio, and sums the rest of the geometric series. A step is settled when that change still to come is under 0.2% of VOUT and under 5 mV on every bias. The post script judges every step again at the end of the run and fails the run on any step that has not settled.

The post script is stricter than the geometric rule alone in three ways. A drift that grows or turns back fails the step. A change still to come is also estimated from the slope inside the last window times the time constant that the ratio gives, and the larger estimate counts. Drifts under a hundredth of the tolerance count as solver noise. The rule alone accepted an overshoot whose windows straddle its peak, the second case of the design review's finding 2, and the slope check refuses it.

| Figure | Meaning |
|---|---|
| `pce_peak_pct` | the largest PCE of the settled steps, in percent |
| `pin_peak_dbm` | PIN of that step |
| `pr1_db` | PIN range with PCE over 20%, both edges interpolated linearly in PCE against PIN in dBm; 0 when no step is over 20% |
| `pr2_db` | the same over 0.8 times `pce_peak_pct` |
| `pce_fft_diff_pct` | the difference between PCE from the averaged v times i and from an FFT of the same voltage and current, in percent of PCE, at the peak step |
| `steps`, `checks`, `simulated_us`, `cpu_s` | the cost of the run: steps, settle checks, simulated time, and ngspice's analysis time with the checks' CPU time |

Where an edge is not crossed inside the sweep, `pr1_db` is not printed. The script prints `pr1_db_lower_bound` with a note instead, and the row fails for want of its figure. The peak is the best sampled step and never a fit. A parabola through it and its neighbours is printed as a note only, because the design review found that a fit across steps 0.2 V apart reads the peak high.

At all fifteen corners on the extracted `rect3` (`signoff run signoff/rect3.toml --only spec`), every step settled and every binding row of the sweep is met:

| Figure | Worst | Corner | Range over the corners | Limit |
|---|---|---|---|---|
| `pce_peak_pct` | 34.77% | sf 125 C | 34.77 to 41.76% | at least 30% |
| `pr1_db` | 16.47 dB | sf -40 C | 16.47 to 21.02 dB | at least 10 dB |
| `pr2_db` | 10.70 dB | sf -40 C | 10.70 to 12.82 dB | at least 6 dB (stretch) |
| `pce_fft_diff_pct` | 0.2141% | fs 27 C | 0.2135 to 0.2141% | at most 2% |

At tt and 27 C the peak is 38.26% at -7.41 dBm, and PCE stays over 20% from -14.30 to +4.72 dBm. The schematic gives 44.87% and 22.68 dB there (`signoff sim signoff/rect3.toml pin_sweep --corner tt_27 --schematic`), so extraction costs about 6.6 points of peak PCE. The stretch row of a 50% peak is not met at any corner. The run's cost at each corner is in the Simulation budget page.

The FFT check resamples the last window of the peak step at 128 points a cycle with linear interpolation and sums the cross-spectrum of voltage and current over the carrier's harmonics. Linear interpolation of 20 ps points lowers each waveform's fundamental by about (omega h)^2 / 12, so the FFT reads PIN about 0.21% low at 900 MHz, against the limit of 2%.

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
| `pair` | the cross-coupled pair with both bias diodes |
| `stage` | one full stage with its capacitors, bleeds and VSS ring |
| `rect3` | the three-stage DFB rectifier with its hold capacitors, CL and limiter |
| `base3` | the three-stage baseline with the same hold capacitors, CL and limiter |

The cells with transistors, the pair, the stage, `rect3` and `base3` among them, are extracted with resistance and capacitance. The MiM unit and the bleed are extracted with capacitance only, because Magic's resistance extraction can fail on a cell that holds no transistor.

## Tests

The Tcl tests run in Magic (`tests/tcl/all.tcl`) and in `tclsh` (`tests/tcl/*.test`), and each file ends with a line `N passed, N failed`. The Magic tests check that bad parameters are refused without a file (a tile's part sizes among them, each just past its rule), that two builds in fresh Magic processes give the same GDS bytes for every cell, and that every cell's ports match its schematic, the limiter's, the pair's and the stage's among them. A second build in the same process is not compared, because it reuses what the first left in memory. `tests/tcl/ringcheck.test` runs the ring check on the stage, on a copy of it with a gap of one grid step cut across its VSS ring, on a stage file cut off halfway, and on small layouts drawn by `tests/cases/ringcheck/layouts.tcl` that each break one rule (a gap in a p+, n+ or n-well ring, a hole in the deep n-well, no deep n-well, a VSS ring on another net or unlabelled, rings that touch only at a corner). The `tclsh` tests hold the link budget to the review's worked cases, check that the generated chains of two and six stages hold only kit devices with every capacitor on its planned nets, that no transistor of `rect3` or `base3` puts a junction to the substrate on RFP or RFN, and run the smoke script against a fixture whose elements set its input power and peak voltages (1 mW and a PCE of 1% at 1 V a pin), then briefly on `rect3`. The sizing tests refuse inputs just past their ranges, pick the least loss with the losses in both orders, check the ripple rule against a hand calculation and the model's power balance, and compare the generated size dict with `design/rect3.tcl` byte for byte. The second-opinion tests hold the comparison bands to cases just inside and just past them, and the width-study, limiter-study and bleed tests check their option refusals, peak fit, search and settle rule with stand-in runs. The limiter study's power probes are held to a fixture whose resistors take 201.125 uW at 1 V a pin. `checks/gds_area.py` measures each GDS with KLayout, and a test compares it with the area that the procedures report for every cell in `build/cells.tsv`, the tiles and their parts among them. Another test simulates the bleed's schematic in ngspice at tt and holds it within 1% of the value in the size dict. The Magic tests also refuse a chain of 0, 1, 2.5, 7 or `three` stages, a chain with no stage count, a baseline given bias parts, a hold capacitor of no units, a limiter chain one diode too long and a missing load capacitor, and draw a two-stage chain. `checks/implants.py` requires every poly resistor body inside URPM and every native gate inside HVNTM through the hierarchy, and a test runs it on every cell in `build/cells.tsv`, because Magic has written GDS without them (review row L2). Another test measures `rect3` and `base3` with KLayout and compares them with the area that `chain` reports. The planted faults are patches under `tests/faults`, which `signoff` applies to a copy of the project. `poly_spacing` must fail DRC, and `ring_removed`, which leaves the stages' VSS ring out, must fail `make ringcheck`, because DRC and LVS both pass without the ring. `vout_short` (VOUT's riser joined to hi2's), `mim_tenth` (stage 2's coupling arrays drawn with one unit of ten) and `bias_open` (MP1's gate cut from its bias diode) must each fail the LVS of `rect3`. The `spec:pr1` entry of `bias_open` reruns the PIN sweep on the patched layout, and the `spec:sensitivity` entry of `mim_tenth` comes with the sensitivity bench. `dnwell_removed` (the limiter's deep n-well erased) must fail `make ringcheck`.

`tests/python/test_build_failure.py` copies the library, the scripts and the Makefile into a temporary folder, applies a planted error from `tests/cases/magic_build` (the pocket's n+ tap call left out, so that the build stops on an unset variable after the first cells, or an unclosed bracket at the end of a library file), and requires `make cells` and `make chain` to exit non-zero and print the error; a plain copy must build. `tests/tcl/ringcheck.test` also runs the leaf mode on drawn cases and on the built `nsw_pocket` and `limiter`. The Magic tests run the port check on every cell, on small drawn and written cases just inside and just past its rule, on missing and garbled files, and on the MiM cell built in a Magic process of its own from a copy patched by `tests/cases/ports/shrunk_label.patch`, which must fail on `T`. The PIN sweep tests run the settle check (`--check`) on a synthetic staircase step by step and require its verdict and PCE to equal the post script's, have ngspice load a verdict that the check wrote, and require a check on a missing or garbled waveform, a step that does not start where the last one ended, a step too short for its windows or one past the run to fail and leave no verdict.

`tests/python/test_pin_sweep.py` holds the PIN sweep's post script to cases written in the test. The settle rule is tried just inside and just past 0.2% of VOUT and 5 mV, on drifts that grow, turn back or lie at noise level, and on the two waveforms of the design review's finding 2, which `tests/cases/pin_sweep/make_cases.py` writes: a PCE that reads 25.0% at 1 us and settles near 12.4%, and an overshoot to 1.76 V that decays to 0.93 V over 12 us. Both must fail. The crossings are tried just above and just below 20% and 0.8 times the peak at each edge, against a hand reading (10% at -15 dBm and 30% at -12 dBm cross 20% at -13.5 dBm), with unequal peaks in both orders, a sweep that never leaves the range (a bound and a note, never a figure) and one that never enters it (0 dB). PIN is held within 0.1% to the hand value A^2/R of an analytic RC pair on both pins, and within 0.5% to an ngspice run of the same pair driven like the bench. A missing or garbled file of each kind, a NaN, time that stalls and an unsettled step must each fail.
