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

`make` writes `build/spice/rect3.spice` and `build/spice/base3.spice` from `design/rect3.tcl`, and `make views` copies them into `views/`, where they are committed. The README lists their ports. Both carry the limiter of section Limiter, so a smoke run of either now includes it. Each capacitor is a set of equal square `cap_mim_m3_1` units, sized by `lustretile::mim_plan` from the kit's 2 fF/um2 over the capm grown by 0.15 um a side.

| Capacitor | Value | Units | Side | Drawn value |
|---|---|---|---|---|
| C1, C2 (coupling) | 0.8 pF | 10 | 6.175 um | 0.800 pF |
| C3, C4 (bias) | 0.3 pF | 4 | 5.975 um | 0.300 pF |
| hold, one a rail | 2.0 pF | 25 | 6.175 um | 2.000 pF |
| CL | 2.0 pF | 25 | 6.175 um | 2.000 pF |

Each bleed is one `res_xhigh_po_0p35` of 203.38 um, drawn as one body bent into 20 columns, and it reads 1.4999 MOhm in ngspice at tt (`tests/python/test_bleed_value.py`). The kit's body resistor is a behavioural element that is slow to simulate. An earlier form of the bleed drawn as twenty-three straight bodies put 138 of them into the extracted `rect3`, and the extracted chain then cost 19 times the CPU of the schematic at tt with KLU, against 2.1 times with one body a bleed (Simulation budget, section Extracted netlist).

## Smoke run

The smoke runs below were made on the earlier sizes, before the stage sizing: two 2 um fingers for every switch and 1 MOhm bleeds, with the same capacitors. Each figure comes from one run of the `rect3` schematic with the kit's models at tt and 27 C, started from rest with two antiphase sine sources at 900 MHz, with `method=gear` at a largest step of 20 ps over 2 us on one thread. PIN and VOUT are averaged over the last 100 cycles, and the peaks are taken over the whole run, start-up included. The amplitude is per pin. The command is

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

Interpolated linearly in dBm between the two rows that bracket +5 dBm, the worst VGD is 5.28 V into 100 kOhm, 5.70 V into 1 MOhm and 5.75 V into an open load, the worst VDS 3.98 V, 4.37 V and 4.42 V, and the largest capacitor voltage 3.51 V, 4.23 V and 4.32 V. So at tt, before extraction and without the amplitude limiter, the worst VGD passes the 5.5 V limit into 1 MOhm and into an open load, while every VDS stays under 5.5 V and every capacitor under 5.0 V. The limiter (section Limiter) brings these under the limit, and the stress bench, which will search for +5 dBm at every corner on the extracted chain, is listed in `signoff/pending`.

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

The search printed these worst PCE peaks (sf 27 C in every case) and gate voltages at +5 dBm into 1 TOhm at ss 125 C, all with C1 = 0.8 pF. Widths are the total of two fingers.

| NMOS \ PMOS | 2 um | 4 um | 6 um | 8 um | 10 um |
|---|---|---|---|---|---|
| 2 um | 38.0%, 5.77 V | 46.0%, 5.70 V | 49.8%, 5.66 V | 52.3%, 5.63 V | 54.0%, 5.60 V |
| 3 um | 33.9%, 5.65 V | 41.6%, 5.56 V | 45.5%, 5.51 V | 48.1%, 5.48 V | 49.9%, 5.46 V |
| 4 um | 30.6%, 5.56 V | 37.9%, 5.48 V | 41.8%, 5.42 V | 44.3%, 5.38 V | 46.1%, 5.34 V |
| 6 um | 25.9%, 5.45 V | 32.6%, 5.37 V | 36.2%, 5.32 V | 38.6%, 5.27 V | 40.3%, 5.23 V |

The native NMOS loses the most. Its threshold is near zero (the fit gives 0.03 to 0.19 V at the five study corners), so it still conducts while its drain climbs back above lo, and that reverse current grows with its width. The PMOS switches showed no reverse loss near the peak in the loss split of the earlier 4 um design (1.1 V a pin at tt), because the DFB bias gates them, so a wider PMOS mainly lowers its conduction loss. A narrower NMOS also needs more amplitude for +5 dBm, which raises the stress, so the 2 um NMOS misses 5.5 V in the model and the 3 um NMOS with a 10 um PMOS is the least loss that passes. At those widths the coupling capacitor gave 51.5%, 50.9%, 50.2%, 49.9% and 49.5% at 0.3, 0.4, 0.6, 0.8 and 1.2 pF, with 6.14, 5.88, 5.58, 5.46 and 5.46 V, so 0.8 pF is kept: a smaller C1 lowers the loss but needs more amplitude. The bleed at 2 MOhm settled in 2.30 us and at 1.5 MOhm in 1.73 us, so 1.5 MOhm is taken. The grid stops at a 10 um PMOS, where the modelled loss still falls by about 2 points a step.

| Size | Hand value | Chosen value | Basis of the hand value |
|---|---|---|---|
| MN1, MN2 | 3 um (two fingers of 1.5 um), L = 0.9 um | 4 um (two fingers of 2 um) | least loss that passes the stress estimate |
| MP1, MP2 | 10 um (two fingers of 5 um), L = 0.5 um | 14 um (two fingers of 7 um) | least loss, at the top of the grid |
| D1, D2 | W = 1 um, L = 0.5 um | the same | as planned |
| C1, C2 | 0.8 pF, 10 units | the same | least loss that passes the stress estimate |
| C3, C4 | 0.3 pF, 4 units | the same | as planned |
| B1, B2 | 1.5 MOhm | the same | largest that settles within 2 us in the model |
| hold, CL | 2.0 pF, 25 units | the same | ripple 0.83% of VOUT at 100 kOhm |

The chosen widths come from the width study below, for the chain that will carry the limiter.

At sf 27 C the model puts the PCE peak of the hand sizes at 49.7% near -8.1 dBm, with 32.7% of PIN in conduction, 15.1% in reverse current, 2.5% in the bias diodes and bleeds and almost nothing in the charge term. The model reads PCE high (see the second opinion), so these figures rank the candidates and the width study gives the PCE.

### Second opinion

`tclsh sizing/second_opinion.tcl` runs the `rect3` schematic of `design/rect3.tcl` (the chosen sizes) in ngspice at tt and 27 C (kit models, one thread, gear at 20 ps, 1 us from rest, figures over the last 100 cycles) and the model at the same drive. `sizing/loss_split.tcl` puts a 0 V source on every pin of every kit device, so each device's power is the sum of its pin voltages times its pin currents, and it splits a switch's channel power, v times the drain current, by the side of its rail that the drain is on. The terms and the load add up to PIN within 0.001% in every run. A term passes when the model lies within a factor of 1.5 of ngspice with the same sign, or when both lie under 2% of PIN and within 2% of PIN of each other, so a factor of 2 or a swapped sign fails. The settled peaks of ngspice come from `sizing/smoke.tcl` and must lie within 15%. The run that made the table below took about 6 minutes.

| Term | 1.1 V a pin, model | 1.1 V a pin, ngspice | 2.65 V a pin, model | 2.65 V a pin, ngspice |
|---|---|---|---|---|
| PIN | 335.2 uW | 280.6 uW (-5.52 dBm) | 3857 uW | 3168 uW (+5.01 dBm) |
| load | 161.5 uW | 122.0 uW | 841.7 uW | 757.8 uW |
| conduction | 96.4 uW | 89.3 uW | 836.5 uW | 701.1 uW |
| reverse | 65.8 uW | 59.3 uW | 981.5 uW | 875.8 uW |
| charge | 0.0 uW | 0.5 uW | 0.0 uW | 1.0 uW |
| bias | 11.4 uW | 9.4 uW | 1197.5 uW | 828.6 uW |
| worst gate voltage, settled | 2.578 V | 2.478 V | 5.164 V | 5.169 V |
| worst VDS, settled | 1.753 V | 1.623 V | 4.014 V | 3.887 V |
| largest capacitor, settled | 1.864 V | 1.629 V | 3.951 V | 3.934 V |

Every row passes, some narrowly. The model reads the load 32% high at 1.1 V, so its PCE of 48.2% stands against 43.5% in ngspice. It reads the bias term 45% high at +5 dBm, where the bias diodes' drain junctions clamp the gate crests, and the largest capacitor 14.4% high at 1.1 V, both close to their bands. The charge term is under 0.2% of PIN in both runs, so the gate and junction charge that the design review expected to take about half the power costs almost nothing in the kit's models. The node capacitances are charged through the coupling capacitors, which do not dissipate, and what grows with width is the reverse current, 21% of PIN near the peak and 28% at +5 dBm. In the per-device split of the earlier 4 um design at 1.1 V, all of it was in the native NMOS. The same comparison on the hand sizes (3 um and 10 um switches, 1.1 V and 2.63 V a pin) also passed every row. The from-rest peak of the model read 4.5% to 4.7% under ngspice's whole-run peak in two runs of the earlier 4 um design at tt (5.56 V against 5.82 V at 2.8 V a pin into 1 TOhm, 5.07 V against 5.31 V at 2.55 V into 100 kOhm), so the stress screen of the search is about 0.25 V optimistic.

## Width study

The width study runs the `rect3` schematic in ngspice at the hand sizes and at two other pairs of switch widths, scaled by about two thirds and three halves, at sf 27 C, ss -40 C, ss 125 C and ff -40 C, with and without a schematic limiter. Every other size is the hand value (C1 0.8 pF, C3 0.3 pF, 1.5 MOhm bleeds, 2 pF hold capacitors). The command was

```
tclsh sizing/width_study.tcl -widths "2/6 3/10 4/14" -jobs 5
```

and its 432 runs took 2 hours 15 minutes of wall time. Widths are the total NMOS and PMOS widths in um, each in two fingers. Each amplitude is its own run of 1 us from rest with the source switched on at full amplitude, and the figures are averaged over its last 100 cycles. In that run the PCE peak was a parabola in dBm through the best of six drives (0.6 to 1.9 V a pin) into 100 kOhm and its neighbours, which reads the peak high (section Refined peak). The +5 dBm figures are interpolated in dBm between two runs that bracket +5 dBm, and the 1 MOhm sensitivity is the PIN at which VOUT is 1 V, from runs of 4 us. The limiter is the architecture's tracking shunt (Load stress): two nfet_g5v0d10v5 (W 10, L 0.5) from RFP and RFN to a shared source and p-well X, their gate fed from hi(1) through four diode-connected nfet_g5v0d10v5 (W 1, L 1) and pulled to X by 5 MOhm of xhigh_po, with the p-well to deep n-well and deep n-well to substrate junctions of a 20 um by 12 um pocket on hi(1) modelled by the kit's parasitic diodes.

| Limiter | Widths (N/P) | Corner | PCE peak | at PIN | PCE at +5 dBm, 100 kOhm | 1 MOhm sensitivity |
|---|---|---|---|---|---|---|
| none | 2/6 um | sf 27 C | 43.7% | -4.8 dBm | 27.6% |  |
| none | 2/6 um | ss -40 C | 47.9% | -8.1 dBm | 28.5% | -21.9 dBm |
| none | 2/6 um | ss 125 C | 46.0% | -5.9 dBm | 26.9% |  |
| none | 2/6 um | ff -40 C | 44.9% | -8.0 dBm | 26.3% |  |
| none | 3/10 um | sf 27 C | 43.2% | -7.0 dBm | 26.1% |  |
| none | 3/10 um | ss -40 C | 48.5% | -8.3 dBm | 26.9% | -20.9 dBm |
| none | 3/10 um | ss 125 C | 46.3% | -6.2 dBm | 25.6% |  |
| none | 3/10 um | ff -40 C | 44.7% | -8.6 dBm | 24.8% |  |
| none | 4/14 um | sf 27 C | 42.2% | -7.6 dBm | 24.4% |  |
| none | 4/14 um | ss -40 C | 47.4% | -8.3 dBm | 25.1% | -20.0 dBm |
| none | 4/14 um | ss 125 C | 45.3% | -7.7 dBm | 24.0% |  |
| none | 4/14 um | ff -40 C | 43.3% | -8.7 dBm | 23.1% |  |
| shunt | 2/6 um | sf 27 C | 43.6% | -3.7 dBm | 27.3% |  |
| shunt | 2/6 um | ss -40 C | 47.4% | -7.8 dBm | 28.5% | -21.1 dBm |
| shunt | 2/6 um | ss 125 C | 43.6% | -6.8 dBm | 26.6% |  |
| shunt | 2/6 um | ff -40 C | 44.6% | -8.8 dBm | 26.2% |  |
| shunt | 3/10 um | sf 27 C | 43.1% | -6.4 dBm | 25.9% |  |
| shunt | 3/10 um | ss -40 C | 48.1% | -8.1 dBm | 26.9% | -20.0 dBm |
| shunt | 3/10 um | ss 125 C | 45.4% | -6.4 dBm | 25.5% |  |
| shunt | 3/10 um | ff -40 C | 44.5% | -8.9 dBm | 24.7% |  |
| shunt | 4/14 um | sf 27 C | 41.5% | -6.6 dBm | 24.2% |  |
| shunt | 4/14 um | ss -40 C | 47.3% | -8.2 dBm | 25.1% | -19.8 dBm |
| shunt | 4/14 um | ss 125 C | 44.9% | -7.8 dBm | 23.9% |  |
| shunt | 4/14 um | ff -40 C | 43.1% | -8.9 dBm | 23.1% |  |

Each gate voltage is the worst |VGS| or |VGD| of any transistor over the whole run from rest and then settled over its last 100 cycles, and every worst case was a stage-1 PMOS switch (MP1, or MP2 at ss 125 C). VDS and the largest MiM voltage are whole-run peaks into the open load. With the shunt the largest VDS rose to 5.2 to 5.55 V, above the 4.1 to 5.0 V of the switches without it, so it falls on the limiter's transistors.

| Limiter | Widths (N/P) | Corner | Gate, 100 kOhm | Gate, 1 MOhm | Gate, open | VDS, open | MiM, open |
|---|---|---|---|---|---|---|---|
| none | 2/6 um | sf 27 C | 5.45 / 5.45 V | 6.02 / 6.02 V | 6.09 / 6.09 V | 4.75 V | 4.82 V |
| none | 2/6 um | ss -40 C | 5.50 / 5.50 V | 6.05 / 6.05 V | 6.13 / 6.13 V | 4.72 V | 4.92 V |
| none | 2/6 um | ss 125 C | 5.57 / 5.39 V | 6.11 / 6.01 V | 6.18 / 6.09 V | 5.04 V | 4.68 V |
| none | 2/6 um | ff -40 C | 5.35 / 5.35 V | 5.84 / 5.84 V | 5.90 / 5.90 V | 4.49 V | 4.75 V |
| none | 3/10 um | sf 27 C | 5.31 / 5.31 V | 5.76 / 5.76 V | 5.82 / 5.82 V | 4.57 V | 4.60 V |
| none | 3/10 um | ss -40 C | 5.36 / 5.36 V | 5.80 / 5.80 V | 5.86 / 5.86 V | 4.47 V | 4.70 V |
| none | 3/10 um | ss 125 C | 5.38 / 5.27 V | 5.84 / 5.75 V | 5.90 / 5.81 V | 4.88 V | 4.46 V |
| none | 3/10 um | ff -40 C | 5.22 / 5.22 V | 5.61 / 5.61 V | 5.66 / 5.66 V | 4.26 V | 4.55 V |
| none | 4/14 um | sf 27 C | 5.19 / 5.19 V | 5.57 / 5.57 V | 5.62 / 5.62 V | 4.49 V | 4.44 V |
| none | 4/14 um | ss -40 C | 5.24 / 5.24 V | 5.61 / 5.61 V | 5.66 / 5.66 V | 4.41 V | 4.54 V |
| none | 4/14 um | ss 125 C | 5.25 / 5.15 V | 5.66 / 5.55 V | 5.71 / 5.60 V | 4.77 V | 4.30 V |
| none | 4/14 um | ff -40 C | 5.12 / 5.12 V | 5.45 / 5.45 V | 5.49 / 5.49 V | 4.13 V | 4.40 V |
| shunt | 2/6 um | sf 27 C | 5.42 / 5.42 V | 5.82 / 5.82 V | 5.86 / 5.86 V | 5.30 V | 4.65 V |
| shunt | 2/6 um | ss -40 C | 5.50 / 5.49 V | 6.05 / 6.05 V | 6.12 / 6.12 V | 5.55 V | 4.92 V |
| shunt | 2/6 um | ss 125 C | 5.58 / 5.38 V | 5.97 / 5.87 V | 6.00 / 5.92 V | 5.49 V | 4.57 V |
| shunt | 2/6 um | ff -40 C | 5.34 / 5.34 V | 5.84 / 5.84 V | 5.90 / 5.90 V | 5.36 V | 4.75 V |
| shunt | 3/10 um | sf 27 C | 5.29 / 5.29 V | 5.63 / 5.63 V | 5.67 / 5.67 V | 5.32 V | 4.50 V |
| shunt | 3/10 um | ss -40 C | 5.36 / 5.36 V | 5.80 / 5.80 V | 5.85 / 5.85 V | 5.52 V | 4.70 V |
| shunt | 3/10 um | ss 125 C | 5.40 / 5.26 V | 5.77 / 5.67 V | 5.80 / 5.71 V | 5.49 V | 4.39 V |
| shunt | 3/10 um | ff -40 C | 5.22 / 5.22 V | 5.61 / 5.61 V | 5.66 / 5.66 V | 5.50 V | 4.55 V |
| shunt | 4/14 um | sf 27 C | 5.17 / 5.17 V | 5.48 / 5.48 V | 5.51 / 5.51 V | 5.35 V | 4.37 V |
| shunt | 4/14 um | ss -40 C | 5.24 / 5.24 V | 5.61 / 5.61 V | 5.66 / 5.66 V | 5.54 V | 4.54 V |
| shunt | 4/14 um | ss 125 C | 5.26 / 5.13 V | 5.62 / 5.50 V | 5.65 / 5.54 V | 5.55 V | 4.25 V |
| shunt | 4/14 um | ff -40 C | 5.11 / 5.11 V | 5.43 / 5.43 V | 5.47 / 5.47 V | 5.23 V | 4.39 V |

Some figures carry flags. The drive of 0.6 V a pin had not settled within 1 us in most cases, and it is never the peak. Every sensitivity run at ss -40 C still drifted by more than 0.2% over its second half, so those figures are from unsettled runs and read optimistic by the drift, which the sensitivity bench will settle. The full table with every figure and flag is `sizing/results/width_study.tsv`, copied from the run with its generator line.

Every pair meets the 30% PCE peak at every corner before extraction, by 11 points or more, and the 1 MOhm sensitivity has about 10 dB of margin. No pair meets the 5.5 V gate limit into 1 MOhm or an open load at every corner without a limiter. The stress falls as the PMOS widens, because its larger gate capacitance divides the swing that C3 passes, so the 4/14 pair needs 0.21 V of limiting at ss 125 C against 0.40 V for the hand sizes and 0.68 V for 2/6. The 2/6 pair also brings its largest capacitor to 4.92 V at ss -40 C, 0.08 V under the 5.0 V limit. The shunt did not help enough: it lowered the open-load gate voltage of the 4/14 pair by 0.11 V at sf 27 C, 0.06 V at ss 125 C and 0.02 V at ff -40 C, not at all at ss -40 C where its five thresholds are highest, and its own transistors saw up to 5.55 V between drain and source. The settled peaks moved no more than the start-up peaks, so its turn-on sits too high for these amplitudes at every corner.

The chain that will carry the limiter takes the 4/14 pair, a 4 um NMOS and a 14 um PMOS, with the hand capacitors and bleed. It costs 1.0 point of PCE peak at sf 27 C and 0.9 dB of sensitivity against the hand sizes, and in return it leaves the limiter the least to do and every capacitor the most margin. Its PCE at +5 dBm into 100 kOhm is 23.1% to 25.1% without a limiter, so a limiter may take little at +5 dBm before PR #1's upper edge moves below it. `sizing/stage_plan.tcl` records the choice, so `design/rect3.tcl` holds it as the chosen block beside the hand values.

### Refined peak

A parabola through drives 0.2 V apart can read the PCE peak high, because the PCE curve falls much faster below its peak than above it. At sf 27 C the 4/14 pair's best drive was 0.8 V, and the parabola through it, 1.0 V and the steep point at 0.6 V (32.8%) peaked at 42.16%, while runs 0.05 V apart never pass 41.76%. The study therefore refines the peak. From the best of the six drives it runs the drives 0.05 V to either side and moves to the better neighbour until the best run has a lower run on each side, and it then fits the parabola in dBm through that run and its two neighbours. The climb stays inside the range of the six drives, a best drive at either end is flagged `edge`, and a case whose climb has not stopped after eight moves fails. The table keeps the fit through the six drives beside the refined one (`pce_coarse_pct` and `pce_coarse_pin_dbm`), and `pce_peak_amplitude_v` gives the best drive.

Only the rows of the chosen 4/14 pair were rerun with the refined fit. They ran at the study's four corners without a limiter, with the tracking shunt, and with the limiter that `rect3` carries (`limited`, section Limiter), whose netlist matches `views/rect3.spice`. The command was

```
tclsh sizing/width_study.tcl -widths 4/14 -limiter "none limited shunt" -jobs 3 -dir build/study_refit -out build/study_refit/width_study.tsv
```

and its 252 runs took 58 minutes of wall time and 152 CPU-minutes, of which the 108 PCE runs took 46 CPU-minutes. The refinement added 36 of those runs, two to four a case. The table with every figure and flag is `sizing/results/width_study_refit.tsv`, copied from the run with its generator line. The other pairs' rows in the tables above were not rerun, so their PCE peaks are still the fit through the six drives.

| Limiter | Corner | Refined peak | at PIN | Best drive | Fit through six drives | at PIN | Earlier study |
|---|---|---|---|---|---|---|---|
| none | sf 27 C | 41.76% | -7.74 dBm | 0.90 V | 42.16% | -7.60 dBm | 42.16% at -7.60 dBm |
| none | ss -40 C | 47.44% | -9.33 dBm | 0.75 V | 47.45% | -8.31 dBm | 47.44% at -8.31 dBm |
| none | ss 125 C | 45.28% | -7.60 dBm | 0.95 V | 45.31% | -7.74 dBm | 45.31% at -7.73 dBm |
| none | ff -40 C | 43.48% | -9.42 dBm | 0.75 V | 43.32% | -8.66 dBm | 43.32% at -8.66 dBm |
| limited | sf 27 C | 41.74% | -7.73 dBm | 0.90 V | 42.13% | -7.60 dBm | |
| limited | ss -40 C | 47.44% | -9.32 dBm | 0.75 V | 47.45% | -8.31 dBm | |
| limited | ss 125 C | 45.23% | -7.73 dBm | 0.95 V | 45.25% | -7.84 dBm | |
| limited | ff -40 C | 43.49% | -9.42 dBm | 0.75 V | 43.33% | -8.66 dBm | |
| shunt | sf 27 C | 41.35% | -6.08 dBm | 1.05 V | 41.33% | -6.65 dBm | 41.52% at -6.64 dBm |
| shunt | ss -40 C | 47.14% | -9.08 dBm | 0.80 V | 47.26% | -8.18 dBm | 47.26% at -8.19 dBm |
| shunt | ss 125 C | 44.85% | -6.76 dBm | 1.00 V | 44.88% | -7.81 dBm | 44.88% at -7.81 dBm |
| shunt | ff -40 C | 43.47% | -9.45 dBm | 0.75 V | 43.10% | -8.95 dBm | 43.11% at -8.94 dBm |

At sf 27 C the fit through six drives read 0.40 points high without a limiter and 0.39 points high with the limiter of `rect3`. It read 0.12 points high for the shunt at ss -40 C and 0.16 to 0.37 points low at ff -40 C, and it lay within 0.03 points in the other rows. At sf 27 C the refined peaks agree with the best runs 0.05 V apart (41.755% at 0.9 V without the limiter and 41.733% with it, both at -7.48 dBm) and with the 41.76% and 41.73% that the third design review measured at the same spacing. The top is flat, so the PIN of the peak is less certain than its PCE. At sf 27 C the runs at 0.85 and 0.9 V differ by 0.008 points over 0.6 dB, and without a limiter the refined PIN lies 1.0 dB (ss -40 C) and 0.8 dB (ff -40 C) under the wide fit's at nearly the same PCE. The limiter of `rect3` costs at most 0.05 points of PCE peak (ss 125 C), and nothing measurable at the cold corners.

Note that at ss -40 C, without a limiter and with `limited`, the best drive of 0.75 V and its neighbour at 0.7 V had not settled within 1 us (VOUT drifted by 0.35% and 1.0% over the second half, flagged `unsettled`), so the refined peak there rests on runs that read optimistic by the drift. At ff -40 C the 0.7 V neighbour is flagged in the same way and the best run is settled. The stress and sensitivity figures of the rerun `none` and `shunt` rows agree with the earlier table within 0.01 V, 0.01 points and 0.01 dB. The tracking shunt's fit through six drives at sf 27 C fell from 41.52% to 41.33%, because its run at 1.0 V reads 41.32%, against 41.51% for the netlist that the study's code wrote when the earlier table was made (one run, `tclsh sizing/smoke.tcl -netlist build/study_refit/netlists/rect3_w4_14_shunt_earlier.spice -amplitude 1.0 -rload 1e5 -corner sf -temp 27 -stop 1e-6 -dir build/study_refit/check_earlier_a1.0`). The two netlists differ only in the lengths of the bleed and of the shunt's 5 MOhm resistor, which the bleed plan now gives as 203.38 um and 677.955 um against 204.01 um and 678.99 um before. That shunt was not built, and its PCE curve is not smooth near the peak (40.79% at 0.95 V between 40.72% at 0.8 V and 41.32% at 1.0 V), so its refined peak carries that doubt.

### Earlier attempt

Before the hand sizes were fixed, the same study ran with both switches at 3, 4 and 6 um, C1 0.8 pF and 1 MOhm bleeds. It stopped after 64 runs, when the session that started it ended, so only the 3 um cases without a limiter finished. Their PCE peaks were 32.8% at sf 27 C (at the top drive of that sweep, 1.5 V), 36.8% at ss -40 C, 35.1% at ss 125 C and 34.6% at ff -40 C, and the open-load gate voltage reached 5.97 V at sf 27 C, 5.91 V at ss -40 C and 6.24 V at ss 125 C, with 1 V into 1 MOhm at -20.4 dBm at ss -40 C. Against those figures the loss-budget sizes gained about 10 points of PCE peak at every corner.

## Bleed

`tclsh sizing/bleed_settle.tcl -amplitude 0.3986` runs the `rect3` schematic of `design/rect3.tcl` for 20 us from rest at sf 27 C, ss -40 C, ss 125 C and ff -40 C into 100 kOhm, at the amplitude that gives -20 dBm at tt (0.3986 V a pin, found by seven 4 us runs of the hand sizes). It averages VOUT and every gate bias hi(k) - g(k) over windows of 100 cycles every 0.25 us, and a quantity has settled at the start of the first window after which every window stays within 5 mV (0.2% for VOUT) of the last one. Each corner took about 12.5 minutes. The table gives the settle times of the chosen sizes with the 1.5 MOhm bleed.

| Corner | PIN | VOUT | Stage 1 bias | Stage 2 bias | Stage 3 bias | VOUT settled |
|---|---|---|---|---|---|---|
| sf 27 C | -20.25 dBm | 0.067 V | 3.89 us | 6.39 us | 7.14 us | 8.64 us |
| ss -40 C | -22.80 dBm | 0.047 V | 3.64 us | 5.89 us | 6.39 us | 7.89 us |
| ss 125 C | -19.26 dBm | 0.378 V | 1.14 us | 3.89 us | 5.14 us | 6.14 us |
| ff -40 C | -20.25 dBm | 0.166 V | 1.64 us | 3.89 us | 5.14 us | 6.64 us |

Every bias settles within the run, so the bleed removes the creep of tens of microseconds that the design review found, but none settles within 2 us at sf 27 C and ss -40 C, and stages 2 and 3 take 3.9 to 7.1 us everywhere. At -20 dBm a stage holds 15 to 130 mV, and the biases of stages 2 and 3 follow their rails, which the weakly driven chain charges through the hold capacitors. The sizing script's estimate of 1.73 us took each gate on its own with its rails held, so it misses that. Three attempts on the hand sizes (3 um and 10 um switches) at sf 27 C and ss -40 C gave:

| Attempt | Stage 1 bias | Stages 2 and 3 | VOUT settled |
|---|---|---|---|
| 1.5 MOhm bleed, 2 pF hold capacitors | 1.64 to 2.64 us | 4.39 to 6.39 us | 6.89 to 7.89 us |
| 0.75 MOhm bleed, 2 pF hold capacitors | 2.14 to 2.64 us | 3.39 to 4.14 us | 3.64 to 4.14 us |
| 1.5 MOhm bleed, 1 pF hold capacitors | 1.39 to 2.64 us | 3.39 to 5.64 us | 6.39 to 7.14 us |

The hand sizes at ss 125 C and ff -40 C settled every bias in 0.89 to 5.14 us. A smaller bleed shortens the upper stages but not stage 1, and smaller hold capacitors help little, so 2 us at -20 dBm is out of reach with these levers. The 1.5 MOhm bleed is kept because a 0.75 MOhm bleed doubles the bleed loss at the PCE peak, and the row stands in `signoff/pending` with these figures. The benches may start low-PIN steps from initial conditions on the rails and biases, and their settle test decides each step.

## Limiter

The limiter sits across RFP and RFN and takes power only near the top of the sweep, so that in the schematic the drive that delivers +5 dBm into a light load stays low enough for the stress rows. The extracted `rect3` fails the VDS row at ss 125 C into light loads, on the limiter's own shunt NMOS (open-items list). The limiter is a pair of NMOS shunts whose gate mirrors the current that a chain of PMOS diodes draws from hi1. The sizes are the `limiter` block of `design/rect3.tcl`, and the netlist generator puts the same subcircuit into `rect3` and `base3` (instance `XLIM` on RFP, RFN and hi1), so the reverse-charge comparison runs both at the same drive.

| Instance | Device | Drain | Gate | Source | Body | Size |
|---|---|---|---|---|---|---|
| M1 | nfet_g5v0d10v5 | RFP | G | X | X | 4 fingers of 4 um, L 0.5 um |
| M2 | nfet_g5v0d10v5 | RFN | G | X | X | 4 fingers of 4 um, L 0.5 um |
| MR | nfet_g5v0d10v5 | G | G | X | X | 1 um, L 0.5 um |
| MP1 | pfet_g5v0d10v5 | C1 | C1 | hi1 | hi1 | 1 um, L 4 um |
| MP2 | pfet_g5v0d10v5 | G | G | C1 | hi1 | 1 um, L 4 um |

The three NMOS share one isolated p-well, which is the net X, inside a deep n-well on hi1, and the two PMOS sit in an n-well on hi1. So an RF pin meets only the p-well X, through the n+ drains of M1 and M2, and no junction of RFP or RFN reaches the substrate, although the pins swing about one amplitude below VSS. X charges through those junctions to about the lower pin's trough. When one pin swings up, the other pin's shunt conducts backwards and holds X near the lower pin, and the upper shunt carries 16 times the current of MR, because both have the same gate-source voltage. The shunt's own threshold therefore cancels. MR's current flows from hi1 through MP1 and MP2, and it grows once hi1 - X, about 1.8 times the amplitude, passes two PMOS thresholds and one NMOS threshold. The long PMOS keep that current in strong inversion near the top of the sweep, where their gate-source voltage moves little with temperature.

### Choice of circuit

The stress is set by the drive amplitude, and the limiter cannot tell the loads apart by a rail. In exploratory runs of the chosen chain at ss 125 C and 2.7 V a pin, hi1 sat at 3.15 V into 100 kOhm and 3.36 V into an open load, and VOUT at 8.62 V and 9.34 V, because the chain's own loss dominates at that drive. So the limiter acts on the amplitude, and it must cost some PCE at the top of the sweep into 100 kOhm, where the drive for +5 dBm (2.5 to 2.75 V a pin) is only 5% to 10% under the largest drive that the stress rows allow into an open load.

Without the limiter the worst gate voltage into an open load is about 1.42 V per volt of drive plus 1.57 V near the top. In exploratory runs of the chosen chain without the limiter at all fifteen corners, from rest at 2.6 V and 2.75 V a pin into 1 MOhm and 1 TOhm, it reached 5.40 V at 2.69 V a pin at -40 C, 2.73 V at 27 C and 2.83 V at 125 C. There the chain alone took 2.5 to 3.1 mW, so the limiter must take up to 0.61 mW at 2.69 V a pin at ss -40 C and ss 27 C to hold 5.40 V. A limiter whose current is exponential in a threshold cannot keep that over the corners. The candidates were run alone between ideal sources at every corner, with hi1 held at 1.24 times the amplitude:

| Candidate | Power at 2.7 V a pin over the 15 corners |
|---|---|
| four diode-connected nfet_g5v0d10v5 each way, in one p-well | 0.010 to 0.67 mW (at 2.68 V) |
| shunt pair with its gate two PMOS diodes below hi1 and a resistor to X | 0.96 to 3.09 mW |
| shunt pair with its gate mirrored from MR, as built (20 um a side) | 0.65 to 1.05 mW |

The plain shunt keeps the spread of its own threshold, and the diode stack multiplies its thresholds' spread by working in weak inversion. The mirror removes the shunt's threshold and keeps only the spread of the two PMOS. A cascode on each shunt, with its gate on VSS, would halve the shunts' drain-source voltage, but its middle node swings with the pin at every drive and took up to 18 uW at 1.1 V a pin, near the PCE peak, so it is not used. The shunts' drain-source voltage is about twice the amplitude less 0.15 V, and it stays under the switches' worst gate voltage at every drive that the stress rows allow. These exploratory runs came from scratch ngspice decks written before the study script, and the decks are not kept in the repository.

### Corner table

`tclsh sizing/limiter_study.tcl -jobs 5` runs the `rect3` schematic of `design/rect3.tcl` with and without the limiter at all fifteen corners, outside CI. The command took 73 minutes of wall time for 317 runs. Every +5 dBm figure is interpolated in dBm between two 1 us runs from rest that bracket +5 dBm within 0.4 dB, as in the width study. The stress is the worst |VGS| or |VGD|, and the worst |VDS|, of any transistor of the chain and the limiter over the whole run, start-up included. The sensitivity is the PIN at which VOUT reaches 1 V into 1 MOhm, interpolated between two 2 us runs from rest without the limiter that bracket 1 V, and the limiter runs at the same two drives. Its shift is the change of that PIN, and the limiter's current (the peak into RFP) and power (v times i summed over its three pins, from zero-volt sources in its pins) are read at the same point. At every corner one more run without the limiter, at the drive of the limited run just above +5 dBm into 100 kOhm, gives the limiter's power a second way, as the difference of PIN. The table with every figure and flag is `sizing/results/limiter_study.tsv`, copied from the run with its generator line.

The first table gives the 1 MOhm sensitivity without and with the limiter, the limiter's peak current and power at that point, and the PCE at +5 dBm into 100 kOhm without and with it.

| Corner | Sensitivity, without | with | Shift | Limiter peak current | Limiter power | PCE at +5 dBm, without | with | Limiter power at +5 dBm |
|---|---|---|---|---|---|---|---|---|
| tt -40 C | -20.12 dBm | -20.12 dBm | 0.001 dB | 19.1 uA | 0.00526 uW | 24.1% | 22.1% | 0.441 mW |
| tt 27 C | -20.88 dBm | -20.88 dBm | 0.001 dB | 17.3 uA | 0.00436 uW | 23.9% | 22.0% | 0.431 mW |
| tt 125 C | -21.25 dBm | -21.24 dBm | 0.003 dB | 16.1 uA | 0.00657 uW | 23.0% | 21.0% | 0.419 mW |
| ss -40 C | -20.27 dBm | -20.27 dBm | 0.001 dB | 20.4 uA | 0.00598 uW | 25.1% | 23.1% | 0.436 mW |
| ss 27 C | -21.12 dBm | -21.12 dBm | 0.002 dB | 18.4 uA | 0.00493 uW | 24.9% | 22.9% | 0.426 mW |
| ss 125 C | -21.63 dBm | -21.63 dBm | 0.003 dB | 16.5 uA | 0.00567 uW | 24.0% | 22.0% | 0.414 mW |
| ff -40 C | -19.90 dBm | -19.90 dBm | 0.000 dB | 17.9 uA | 0.00462 uW | 23.1% | 21.2% | 0.451 mW |
| ff 27 C | -20.55 dBm | -20.55 dBm | 0.001 dB | 16.3 uA | 0.0039 uW | 22.9% | 21.0% | 0.439 mW |
| ff 125 C | -20.82 dBm | -20.82 dBm | 0.003 dB | 16 uA | 0.00801 uW | 21.9% | 20.0% | 0.425 mW |
| sf -40 C | -17.79 dBm | -17.79 dBm | -0.000 dB | 18.9 uA | 0.00547 uW | 24.5% | 22.6% | 0.405 mW |
| sf 27 C | -18.65 dBm | -18.65 dBm | 0.000 dB | 17.4 uA | 0.00537 uW | 24.4% | 22.5% | 0.402 mW |
| sf 125 C | -19.22 dBm | -19.22 dBm | 0.004 dB | 17.5 uA | 0.0143 uW | 23.5% | 21.6% | 0.398 mW |
| fs -40 C | -22.66 dBm | -22.65 dBm | 0.003 dB | 19.2 uA | 0.00492 uW | 23.7% | 21.6% | 0.477 mW |
| fs 27 C | -23.17 dBm | -23.17 dBm | 0.003 dB | 17.5 uA | 0.00414 uW | 23.5% | 21.4% | 0.460 mW |
| fs 125 C | -23.25 dBm | -23.25 dBm | 0.003 dB | 15.4 uA | 0.00377 uW | 22.4% | 20.4% | 0.439 mW |

The second table gives, with the limiter, the drive that delivers +5 dBm into 1 MOhm and into an open load, the worst gate and drain-source voltages there, the largest MiM voltage into the open load, and the devices that hold the worst figures into the open load.

| Corner | Drive, 1 MOhm | Gate | VDS | Drive, open | Gate | VDS | MiM | Worst gate device, open | Worst VDS device, open |
|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 2.612 V | 5.26 V | 5.11 V | 2.628 V | 5.29 V | 5.14 V | 4.29 V | stage 1 MP1, VGD | limiter M1 |
| tt 27 C | 2.655 V | 5.26 V | 5.17 V | 2.672 V | 5.30 V | 5.20 V | 4.22 V | stage 1 MP1, VGD | limiter M2 |
| tt 125 C | 2.698 V | 5.18 V | 5.23 V | 2.716 V | 5.21 V | 5.26 V | 4.03 V | stage 1 MP1, VGD | limiter M1 |
| ss -40 C | 2.660 V | 5.34 V | 5.20 V | 2.677 V | 5.37 V | 5.23 V | 4.36 V | stage 1 MP1, VGD | limiter M2 |
| ss 27 C | 2.707 V | 5.35 V | 5.27 V | 2.725 V | 5.38 V | 5.31 V | 4.29 V | stage 1 MP1, VGD | limiter M1 |
| ss 125 C | 2.755 V | 5.29 V | 5.34 V | 2.774 V | 5.33 V | 5.38 V | 4.11 V | stage 1 MP2, VGD | limiter M1 |
| ff -40 C | 2.562 V | 5.18 V | 5.00 V | 2.577 V | 5.21 V | 5.03 V | 4.22 V | stage 1 MP1, VGD | limiter M2 |
| ff 27 C | 2.601 V | 5.18 V | 5.06 V | 2.617 V | 5.21 V | 5.09 V | 4.15 V | stage 1 MP1, VGD | limiter M1 |
| ff 125 C | 2.641 V | 5.08 V | 5.11 V | 2.657 V | 5.12 V | 5.14 V | 3.95 V | stage 1 MP1, VGD | limiter M1 |
| sf -40 C | 2.645 V | 5.31 V | 5.17 V | 2.661 V | 5.34 V | 5.20 V | 4.33 V | stage 1 MP1, VGD | limiter M1 |
| sf 27 C | 2.687 V | 5.31 V | 5.23 V | 2.704 V | 5.35 V | 5.26 V | 4.26 V | stage 1 MP1, VGD | limiter M1 |
| sf 125 C | 2.730 V | 5.23 V | 5.26 V | 2.748 V | 5.27 V | 5.30 V | 4.07 V | stage 1 MP1, VGD | limiter M1 |
| fs -40 C | 2.577 V | 5.21 V | 5.03 V | 2.593 V | 5.24 V | 5.06 V | 4.25 V | stage 1 MP1, VGD | limiter M1 |
| fs 27 C | 2.621 V | 5.21 V | 5.10 V | 2.638 V | 5.25 V | 5.13 V | 4.18 V | stage 1 MP1, VGD | limiter M1 |
| fs 125 C | 2.665 V | 5.12 V | 5.16 V | 2.682 V | 5.16 V | 5.19 V | 3.98 V | stage 1 MP1, VGD | limiter M1 |

At every corner the worst gate voltage with the limiter, from rest into an open load, is 5.12 to 5.38 V, and the worst VDS is 5.03 to 5.38 V, so both stress rows hold in the schematic at all fifteen corners with at least 0.11 V to spare. The worst gate voltage is 5.38 V on stage 1's MP1 at ss 27 C, and the worst VDS 5.38 V on the limiter's M1 at ss 125 C. Into 1 MOhm every figure is 0.03 to 0.04 V lower, and the largest MiM voltage is 4.36 V. The settled peaks are at most equal to the whole-run ones, and the gate voltage settles within 0.03 V of its start-up peak (ss 125 C). The limiter holds the open-load drive at 2.58 to 2.77 V a pin, against 2.75 to 2.95 V without it at the width study's four corners.

The sensitivity moves by at most 0.004 dB (sf 125 C). At that drive the limiter takes 4 to 14 nW, and its peak current of 15 to 20 uA is the charging current of its drain junctions, almost all of it reactive. Every sensitivity run was still drifting by more than 0.2% over its second half at 2 us, so the sensitivity figures themselves read optimistic by that drift, but the limiter's runs are the same length at the same drives, so the shift stands.

The limiter takes 0.40 to 0.48 mW at +5 dBm into 100 kOhm, and PCE there falls by 1.9 to 2.1 points at every corner, to 20.0% to 23.1%. The lowest is 20.04% at ff 125 C, just over PR #1's threshold of 20%, so there PR #1's upper edge sits near +5 dBm. Its power read from the sense sources agrees with the difference of PIN between the runs with and without it at the same drive within 0.5 uW at every corner (the check columns of the table), so the probes were compared with a second simulation at fifteen points. Near the PCE peak the limiter costs little. Single 1 us runs at 1.1 V a pin into 100 kOhm (`tclsh sizing/smoke.tcl -netlist build/limiter/netlists/rect3_limited.spice -amplitude 1.1 -rload 1e5 -corner ff -temp 125 -stop 1e-6`, and the same with `rect3_none.spice` and at sf 27 C) gave 41.68% against 41.86% at ff 125 C and 41.11% against 41.13% at sf 27 C.

The figures are from the schematic. The limiter's layout is signed off as a leaf cell, but the chain is not laid out yet, so the extracted figures wait for `rect3`'s layout and the stress bench. Mismatch of MR against the shunts, which sets the mirror ratio, was not simulated, and the fixed-seed Monte Carlo stands in the open-items list.
