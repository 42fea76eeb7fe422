# Simulation budget

CI must end within 60 minutes on the nominal machine of two cores, so all that `.ci/run` simulates must fit in about 120 CPU-min. This page records what the benches cost on the extracted `rect3`, with the command behind every figure. Every figure is CPU time of one thread, which does not depend on how many runs share the machine.

## Extracted netlist

The cost of a simulated microsecond depends on what the extraction leaves in the netlist and on the solver. The table gives the CPU time of a 1 us transient of `rect3` at tt and 27 C, 1.1 V a pin, 100 kOhm, gear with a largest step of 20 ps, from rest, saving VOUT, RFP and the current of one source.

| Netlist | Solver | CPU-s for 1 us |
|---|---|---|
| schematic (`views/rect3.spice`) | SPARSE 1.3 | 19.4 |
| schematic | KLU | 20.1 |
| extracted with R and C, bleeds of 23 straight bodies (138 resistors) | KLU | 382 |
| extracted with R and C, bleeds of 23 straight bodies | SPARSE 1.3 | about 1,470 (147 s for 0.1 us) |
| extracted with R and C, bleeds of one bent body (6 resistors) | SPARSE 1.3 | 75.8 |
| extracted with R and C, bleeds of one bent body | KLU | 41.5 |

The kit's xhigh_po resistor is a behavioural element with a voltage-dependent body, and with 138 of them the extracted chain cost 19 times the schematic with KLU. Drawn as one bent body a bleed, the extracted chain holds 1,327 wire resistors and 6 poly resistors, and costs 2.1 times the schematic. KLU halves that again against SPARSE, so every bench deck sets `.options klu`. The architecture's target of 1.25 times the schematic is not met, and the warm-start issue owns it.

The extracted netlist came from `signoff sim signoff/rect3.toml pin_sweep --corner tt_27` (file `cells.spice` in the run folder), and each row from `ngspice -b` on a deck of the header that signoff wrote (`run.sp`) with the stimulus above and `tran 20p 1u 0 20p`, pinned to one free core with `taskset`.

## PIN sweep

The table gives what one run of `pin_sweep` cost at each corner in `signoff run signoff/rect3.toml --only spec`, as its post script prints it (`cpu_s`, ngspice's analysis time, and `simulated_us`). The fifteen runs took 257 CPU-min and 37.8 minutes of wall time on eight cores. On the nominal two cores they alone would take more than two hours.

| Corner | Steps | Simulated (us) | CPU (s) |
|---|---|---|---|
| tt -40 C | 8 | 18.16 | 1,172 |
| tt 27 C | 8 | 16.56 | 1,031 |
| tt 125 C | 9 | 16.88 | 1,041 |
| ss -40 C | 8 | 23.36 | 1,491 |
| ss 27 C | 8 | 17.56 | 1,110 |
| ss 125 C | 9 | 19.48 | 1,206 |
| ff -40 C | 8 | 17.36 | 1,057 |
| ff 27 C | 9 | 20.48 | 1,285 |
| ff 125 C | 9 | 16.68 | 868 |
| sf -40 C | 7 | 11.64 | 673 |
| sf 27 C | 7 | 17.44 | 905 |
| sf 125 C | 8 | 14.76 | 765 |
| fs -40 C | 9 | 21.88 | 1,069 |
| fs 27 C | 9 | 17.48 | 868 |
| fs 125 C | 10 | 17.80 | 856 |

A step costs about 60 CPU-s a simulated microsecond, against 41.5 for the bare transient, because the control block measures five windows of seven quantities after every chunk on vectors that grow with the run. The steps from 3.0 V down to 1.3 V a pin settle in their first 1.12 us. The cost lies in the two or three steps around the lower 20% edge, which take 2 to 9 us each, because the rails and gate biases charge slowly at that drive (the open item on the bias settle time).

The plan's share for all short forms together is about 6 CPU-min a corner, and this bench alone takes 11 to 25. The `bias_open` fault reruns it at every corner, but its run ends at the first step, because ngspice cannot find the gate biases under the fault. To reach its share, the sweep must start each step near its settled state from the state table of the warm-start issue, so that a step costs one or two checks, space its windows by the measured slowest time constant, and move the settle test out of the control block's inner loop or make it agree with the post script (the control block ran 40 chunks at two steps that the post script took as settled from chunk 22).

## Time step

The 20 ps step was held once against 5 ps on the extracted `rect3` at tt 27 C, with the deck's `tran 20p 120u 0 20p uic` changed to `tran 5p 120u 0 5p uic` and run through `signoff sim` at that corner. The peak read 38.374% at -7.428 dBm against 38.327% at -7.421 dBm, PR #1 19.13 dB against 19.05 dB, and the FFT agreement 0.013% against 0.214%. The 5 ps run cost 3,218 CPU-s, 3.1 times the 20 ps run.

## Whole run

Before the PIN sweep, a whole `.ci/run` from a clean clone, pinned to two cores with `taskset -c 0,1` and an empty HOME, took 276 s of wall time and 304 CPU-s, most of it the regeneration of the stage sizes. The sweep adds its 257 CPU-min at fifteen corners, and the `bias_open` fault's rerun adds about one minute a corner, so a whole run on two cores takes well over two hours. A whole `.ci/run` with the sweep was not timed on two cores when this page was written.
