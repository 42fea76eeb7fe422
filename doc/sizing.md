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
