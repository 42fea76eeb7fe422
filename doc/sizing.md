# Sizing

The rectifier is sized from the link to the reader. The link budget gives the power that reaches the tag at a distance, and the least PIN that the rectifier needs sets the range. The schematic of the chain is generated from the size dict, and a smoke run in ngspice shows that it rectifies with every capacitor near one stage voltage.

## Link budget

`sizing/link_budget.tcl` carries equations (1) to (5) of the review (Recent Development of High-PCE CMOS RF-DC Rectifier With Wide PIN Dynamic Range), Section III. Two of them are read as follows:

- Equation (5) gives the free-space path loss as a power ratio, so in dB it is 20 log10(4 pi f d / c), with c = 299,792,458 m/s.
- Equation (2) is printed without its left-hand side. It is taken as PIN = PSOURCE - LINSERT + 10 log10(1 - |S11|^2).

In the link, equation (2) sits between the antenna and the rectifier. PSOURCE is the received power Pt + Gt - Lp + Gr, LINSERT is the insertion loss of the matching network and S11 is the reflection at the rectifier's input. The link margin of equation (4) is a reserve rather than a loss, so it lowers the sensitivity needed (PSEN) and leaves the PIN that the rectifier gets.

You run it from the command line with named options. Give a distance, a path loss or a sensitivity, and the rest follows. Any two of `-frequency`, `-distance` and `-loss` fix the third, and giving all three is refused.

| Option | Default | Meaning |
|---|---|---|
| `-frequency` | 900e6 | carrier in Hz |
| `-distance` | none | distance to the reader in m |
| `-loss` | none | free-space path loss in dB |
| `-pin` | none | the rectifier's sensitivity in dBm, for which the table adds the range |
| `-pt` | 20 | transmit power in dBm |
| `-gt`, `-gr` | 3, 3 | antenna gains in dBi |
| `-insertion` | 0 | insertion loss of the matching network in dB |
| `-s11` | 0 | magnitude of the input reflection, from 0 to under 1 |
| `-margin` | 0 | link margin in dB |

```
$ tclsh sizing/link_budget.tcl -distance 8
quantity                              value  unit
carrier frequency                   900.000  MHz
distance                              8.000  m
path loss                            49.594  dB
received power                      -23.594  dBm
insertion loss                        0.000  dB
mismatch loss                         0.000  dB
link margin                           0.000  dB
PIN at the rectifier                -23.594  dBm
sensitivity needed                  -23.594  dBm
```

The same procedures are available in Tcl after `source sizing/link_budget.tcl`: `link::path_loss`, `link::carrier`, `link::reach`, `link::sensitivity`, `link::pin`, `link::pce`, `link::dynamic_range`, `link::budget` and `link::distance_for_pin`. A frequency or distance at or under 0, an |S11| of 1, a negative insertion loss or margin, an unknown option and a value that is not a number are all refused with a message.

### Worked cases

The review's Section III.D assumes Pt = 20 dBm and Gt = Gr = 3 dBi. The table holds its two cases and the ranges of the specification's sensitivity rows, each printed by the command in its first column with no insertion loss, mismatch or margin. `tests/tcl/link_budget.test` holds the first four rows.

| Command | Result |
|---|---|
| `-loss 46 -distance 5.3` | PIN -20.000 dBm, carrier 898.121 MHz |
| `-distance 8` | path loss 49.594 dB, PIN -23.594 dBm |
| `-loss 49.6 -distance 8` | PIN -23.600 dBm, carrier 900.577 MHz |
| `-pin -20` | range 5.289 m at 900 MHz |
| `-pin -10` | range 1.673 m, the binding sensitivity |
| `-pin -15` | range 2.974 m, the stretch sensitivity |
| `-pin -10 -insertion 1 -s11 0.3 -margin 3` | range 1.007 m |

Both worked cases imply a carrier near 900 MHz.

## Schematics

`make` writes `build/spice/rect3.spice` and `build/spice/base3.spice` from `design/rect3.tcl`, and `make views` copies them into `views/`, where they are committed. The README lists their ports. Each capacitor is a set of equal square `cap_mim_m3_1` units, sized by `lustretile::mim_plan` from the kit's 2 fF/um2 over the capm grown by 0.15 um a side.

| Capacitor | Value | Units | Side | Drawn value |
|---|---|---|---|---|
| C1, C2 (coupling) | 0.8 pF | 10 | 6.175 um | 0.800 pF |
| C3, C4 (bias) | 0.3 pF | 4 | 5.975 um | 0.300 pF |
| hold, one a rail | 2.0 pF | 25 | 6.175 um | 2.000 pF |
| CL | 2.0 pF | 25 | 6.175 um | 2.000 pF |

Each bleed is written as one `res_xhigh_po_0p35` of 204.0 um, the summed length of its twenty-three drawn segments of 8.87 um, which netgen merges in series. In ngspice at tt it reads 1.5046 MOhm against 1.4998 MOhm for the twenty-three segments (`tests/python/test_bleed_value.py`). The kit's model takes 0.0592 um off the length of each device, so the one device keeps 22 of those trims as body, 0.64% more, and lacks the 44 heads of the inner segments, 0.32% less. The kit's body resistor is a behavioural element, and over 0.3 us a twenty-segment form of the earlier 1 MOhm bleed took 60.4 s of analysis against 5.5 s for one device, so the layout's extracted netlist, which keeps every segment, will cost several times as much to simulate unless the bleed is drawn as one bent device.

## Smoke run

Each figure below comes from one run of the `rect3` schematic with the kit's models at tt and 27 C, started from rest with two antiphase sine sources at 900 MHz, with `method=gear` at a largest step of 20 ps over 2 us on one thread. PIN and VOUT are averaged over the last 100 cycles, and the peaks are taken over the whole run, start-up included. The amplitude is per pin. The command is

```
tclsh sizing/smoke.tcl -amplitude 1.1 -rload 100k
```

with the amplitude and load of each row. A run took 40 to 55 s of wall time on this project's machine.

| Amplitude | Load | VOUT | PIN | PCE | Largest capacitor voltage | Largest VGS or VGD | Largest VDS |
|---|---|---|---|---|---|---|---|
| 1.10 V | 100 kOhm | 3.187 V | -5.21 dBm | 33.74% | 1.357 V | 2.499 V | 1.698 V |
| 2.50 V | 100 kOhm | 8.399 V | +4.83 dBm | 23.21% | 3.476 V | 5.213 V | 3.915 V |
| 2.55 V | 100 kOhm | 8.559 V | +5.07 dBm | 22.80% | 3.528 V | 5.314 V | 4.011 V |
| 2.55 V | 1 MOhm | 9.504 V | +4.07 dBm | 3.54% | 4.037 V | 5.317 V | 4.015 V |
| 2.80 V | 1 MOhm | 10.289 V | +5.31 dBm | 3.12% | 4.291 V | 5.822 V | 4.492 V |
| 2.90 V | 1 MOhm | 10.599 V | +5.76 dBm | 2.98% | 4.391 V | 6.023 V | 4.682 V |
| 2.55 V | 1 TOhm | 9.626 V | +3.93 dBm | | 4.102 V | 5.318 V | 4.015 V |
| 2.80 V | 1 TOhm | 10.409 V | +5.18 dBm | | 4.355 V | 5.823 V | 4.492 V |
| 2.90 V | 1 TOhm | 10.718 V | +5.64 dBm | | 4.455 V | 6.023 V | 4.682 V |

At 1.1 V a pin the stage voltage is VOUT / 3 = 1.062 V, and the largest capacitor voltage is 1.28 times that, on stage 2's C3. Stage 2's bias capacitors hold the most, because g1 sits about one PMOS threshold below its rail. VOUT at 1 us agreed with VOUT at 2 us within 0.1 mV in every row. The worst gate voltage is the VGD of stage 1's MP2, between b1 and g2, as the architecture (Load stress) predicts.

Interpolated linearly in dBm between the two rows that bracket +5 dBm, the worst VGD is 5.28 V into 100 kOhm, 5.70 V into 1 MOhm and 5.75 V into an open load, the worst VDS 3.98 V, 4.37 V and 4.42 V, and the largest capacitor voltage 3.51 V, 4.23 V and 4.32 V. So at tt, before extraction and without the amplitude limiter, the worst VGD passes the 5.5 V limit into 1 MOhm and into an open load, while every VDS stays under 5.5 V and every capacitor under 5.0 V. The stress bench, which will search for +5 dBm at every corner, and the limiter are listed in `signoff/pending`.

## Stage sizing

The switches, the coupling capacitor, the bleeds and the hold capacitors are sized from a loss budget. `make sizes` runs `tclsh sizing/size_stage.tcl -out build/sizing/rect3.tcl`, which takes about 7 minutes on one core, and `make design` copies the result into `design/rect3.tcl`, the committed dict that the cells and netlists read. The file says in its first lines that it is generated, and the sign-off run compares the committed copy with the one that `make` has just built.

### Model

`sizing/stage_model.tcl` finds the periodic state of the whole chain at one source amplitude and load. It marches each stage's switch node a and gate node g through one carrier cycle in 48 backward-Euler steps, and it takes b and g2 as a and g half a cycle earlier, because the two halves of a stage are mirror images. The switch nodes of consecutive stages share their coupling capacitor, so they are solved together at every step. At the end of each cycle the rails are moved until every stage carries the load current, and the DC level of each gate is moved by a Newton step on the charge that it gained over the cycle. A state counts as periodic when nothing moves by more than 50 uV in a cycle, and a run that does not get there within 400 cycles fails.

The switches are EKV channels fitted to the kit's models at every corner by `tclsh sizing/device_fit.tcl`, which writes `sizing/devices.tcl` and says so in its first lines. The fit uses one 2 um finger of each switch at its drawn length, with drain voltages of 0.05, 0.5, 2 and 4 V, and its log error is 0.23 to 0.36 for the NMOS and 0.20 to 0.29 for the PMOS over the fifteen corners (rms, about 25% to 40% in current). The forward drain junctions, the gate capacitance and the junction capacitance at rest come from the same runs. The MiM capacitors, the bleed and the bias diode are taken as drawn.

The absorbed power splits into five terms, and the model and `sizing/loss_split.tcl` define them the same way:

| Term | What it holds |
|---|---|
| conduction | channel power of a switch while its drain is outside its rail (under lo for an NMOS, over hi for a PMOS), which is the charge it delivers |
| reverse | channel power of a switch while its drain is between the rails, which is the charge it returns and the current that flows through both switches at once |
| charge | the rest of what a switch takes: its junctions in forward bias, and the charge that its capacitances move through the kit's body network |
| bias | the bias diodes and the bleeds |
| load | VOUT squared over the load |

The model also gives the peak of every terminal and capacitor voltage, settled and from rest. The from-rest figure marches the chain from zero with the source switched on at full amplitude, lets the rails charge through the series chain of hold capacitors, and keeps the largest value of the first twelve cycles.

### Search

`sizing/stage_plan.tcl` holds the search. The switch widths are searched first at the starting coupling capacitor of 0.8 pF and a 1 MOhm bleed. Each candidate is scored by its worst PCE peak into 100 kOhm over sf 27 C and ss -40 C, the corners that the architecture names for loss, with the peak fitted through the best of four drives (0.6, 0.8, 1.1 and 1.5 V a pin). Its stress is the worse of settled and from rest at +5 dBm into 1 TOhm at ss 125 C, because into an open load the amplitude at +5 dBm grows as the loss falls. The least-loss candidate that keeps every gate voltage under 5.5 V and every capacitor under 5.0 V wins, and when none does, the least loss wins and the dict says so. The coupling capacitor is then searched at the winning widths. The bleed is the largest that lets every gate settle within 2 us of rest at -20 dBm into 100 kOhm, the lowest PIN of the sweep, at sf 27 C, ss -40 C, ss 125 C and ff -40 C. The settle time is the gate's capacitance over the slope of its charge per cycle, times the logarithm of its settled offset over 5 mV. The hold capacitors are the least that keep the full-wave ripple of the series chain under 1% of VOUT at 100 kOhm.

The model gave these worst PCE peaks (sf 27 C in every case) and gate voltages at +5 dBm into 1 TOhm at ss 125 C, all with C1 = 0.8 pF. Widths are the total of two fingers.

| NMOS \ PMOS | 2 um | 4 um | 6 um | 8 um | 10 um |
|---|---|---|---|---|---|
| 2 um | 38.0%, 5.77 V | 46.0%, 5.70 V | 49.8%, 5.66 V | 52.3%, 5.63 V | 54.0%, 5.60 V |
| 3 um | 33.9%, 5.65 V | 41.6%, 5.56 V | 45.5%, 5.51 V | 48.1%, 5.48 V | 49.9%, 5.46 V |
| 4 um | 30.6%, 5.56 V | 37.9%, 5.48 V | 41.8%, 5.42 V | 44.3%, 5.38 V | 46.1%, 5.34 V |
| 6 um | 25.9%, 5.45 V | 32.6%, 5.37 V | 36.2%, 5.32 V | 38.6%, 5.27 V | 40.3%, 5.23 V |

The native NMOS loses the most. Its threshold is near zero (the fit gives 0.03 to 0.19 V at the five study corners), so it still conducts while its drain climbs back above lo, and that reverse current grows with its width. The PMOS switches showed no reverse loss near the peak in the loss split of the earlier 4 um design (1.1 V a pin at tt), because the DFB bias gates them, so a wider PMOS mainly lowers its conduction loss. A narrower NMOS also needs more amplitude for +5 dBm, which raises the stress, so the 2 um NMOS misses 5.5 V in the model and the 3 um NMOS with a 10 um PMOS is the least loss that passes. At those widths the coupling capacitor gave 51.5%, 50.9%, 50.2%, 49.9% and 49.5% at 0.3, 0.4, 0.6, 0.8 and 1.2 pF, with 6.14, 5.88, 5.58, 5.46 and 5.46 V, so 0.8 pF is kept: a smaller C1 lowers the loss but needs more amplitude. The bleed at 2 MOhm settled in 2.30 us and at 1.5 MOhm in 1.73 us, so 1.5 MOhm is taken. The grid stops at a 10 um PMOS, where the modelled loss still falls by about 2 points a step.

| Size | Hand value | Basis |
|---|---|---|
| MN1, MN2 | 3 um (two fingers of 1.5 um), L = 0.9 um | least loss that passes the stress estimate |
| MP1, MP2 | 10 um (two fingers of 5 um), L = 0.5 um | least loss; the top of the grid |
| D1, D2 | W = 1 um, L = 0.5 um | as planned |
| C1, C2 | 0.8 pF, 10 units | least loss that passes the stress estimate |
| C3, C4 | 0.3 pF, 4 units | as planned |
| B1, B2 | 1.5 MOhm | largest that settles within 2 us |
| hold, CL | 2.0 pF, 25 units | ripple 0.83% of VOUT at 100 kOhm |

At sf 27 C the model puts the PCE peak of the hand sizes at 49.7% near -8.1 dBm, with 32.7% of PIN in conduction, 15.1% in reverse current, 2.5% in the bias diodes and bleeds and almost nothing in the charge term. The model reads PCE high (see the second opinion), so these figures rank the candidates and the width study gives the PCE.

### Second opinion

`tclsh sizing/second_opinion.tcl` runs the `rect3` schematic of `design/rect3.tcl` in ngspice at tt and 27 C (kit models, one thread, gear at 20 ps, 1 us from rest, figures over the last 100 cycles) and the model at the same drive. `sizing/loss_split.tcl` puts a 0 V source on every pin of every kit device, so each device's power is the sum of its pin voltages times its pin currents, and it splits a switch's channel power, v times the drain current, by the side of its rail that the drain is on. The terms and the load add up to PIN within 0.001% in every run. A term passes when the model lies within a factor of 1.5 of ngspice with the same sign, or when both lie under 2% of PIN and within 2% of PIN of each other, so a factor of 2 or a swapped sign fails. The settled peaks of ngspice come from `sizing/smoke.tcl` and must lie within 15%. The run that made the table below took about 6 minutes.

| Term | 1.1 V a pin, model | 1.1 V a pin, ngspice | 2.63 V a pin, model | 2.63 V a pin, ngspice |
|---|---|---|---|---|
| PIN | 319.6 uW | 272.0 uW (-5.66 dBm) | 3780 uW | 3160 uW (+5.00 dBm) |
| load | 159.8 uW | 122.7 uW | 872.6 uW | 809.7 uW |
| conduction | 97.2 uW | 91.9 uW | 781.2 uW | 674.9 uW |
| reverse | 50.7 uW | 46.7 uW | 780.4 uW | 717.8 uW |
| charge | 0.0 uW | 0.4 uW | 0.2 uW | 1.4 uW |
| bias | 11.9 uW | 10.0 uW | 1345.7 uW | 953.2 uW |
| worst gate voltage, settled | 2.610 V | 2.515 V | 5.238 V | 5.282 V |
| worst VDS, settled | 1.757 V | 1.631 V | 4.087 V | 3.994 V |
| largest capacitor, settled | 1.856 V | 1.636 V | 3.944 V | 3.965 V |

Every row passes. The model reads the load 30% high at 1.1 V, so its PCE of 50.0% stands against 45.1% in ngspice, and it reads the bias term 41% high at +5 dBm, where the bias diodes' drain junctions clamp the gate crests. The charge term is under 0.2% of PIN in both runs, so the gate and junction charge that the design review expected to take about half the power costs almost nothing in the kit's models. The node capacitances are charged through the coupling capacitors, which do not dissipate, and what grows with width is the reverse current of the NMOS. The from-rest peak of the model read 4.5% to 4.7% under ngspice's whole-run peak in two runs of the earlier 4 um design at tt (5.56 V against 5.82 V at 2.8 V a pin into 1 TOhm, 5.07 V against 5.31 V at 2.55 V into 100 kOhm), so the stress screen of the search is about 0.25 V optimistic.
