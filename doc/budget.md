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

The table gives what one run of `pin_sweep` cost at each corner in `signoff run signoff/rect3.toml --only spec`, as its post script prints it: steps, settle checks, simulated time, ngspice's analysis time, the checks' own CPU time, and `cpu_s`, their sum. The last column is ngspice's elapsed time, which also holds the control block's writes of the waveforms before each check. The fifteen runs took 200 CPU-min and 30.8 minutes of wall time on eight cores. On the nominal two cores they alone would take about 100 minutes.

| Corner | Steps | Checks | Simulated (us) | Analysis (CPU-s) | Checks (CPU-s) | `cpu_s` | Elapsed (s) |
|---|---|---|---|---|---|---|---|
| tt -40 C | 8 | 51 | 17.56 | 846 | 15 | 861 | 886 |
| tt 27 C | 8 | 44 | 16.16 | 768 | 12 | 779 | 800 |
| tt 125 C | 9 | 41 | 16.48 | 781 | 11 | 792 | 809 |
| ss -40 C | 8 | 53 | 17.96 | 876 | 15 | 891 | 915 |
| ss 27 C | 8 | 45 | 16.36 | 785 | 12 | 797 | 815 |
| ss 125 C | 9 | 55 | 19.28 | 895 | 17 | 912 | 941 |
| ff -40 C | 8 | 48 | 16.96 | 801 | 13 | 813 | 836 |
| ff 27 C | 9 | 61 | 20.48 | 976 | 19 | 995 | 1,030 |
| ff 125 C | 9 | 43 | 16.88 | 766 | 13 | 779 | 800 |
| sf -40 C | 7 | 25 | 11.44 | 538 | 5 | 543 | 551 |
| sf 27 C | 7 | 38 | 14.04 | 643 | 10 | 652 | 667 |
| sf 125 C | 8 | 35 | 14.36 | 652 | 9 | 661 | 674 |
| fs -40 C | 9 | 55 | 19.28 | 909 | 18 | 927 | 956 |
| fs 27 C | 9 | 44 | 17.08 | 802 | 14 | 816 | 838 |
| fs 125 C | 10 | 37 | 16.60 | 771 | 11 | 783 | 799 |

A simulated microsecond costs about 47 CPU-s of analysis, against 41.5 for the bare transient of the table above. The settle checks add about 2%, and the writes before them about 2.5% more (the elapsed time less the analysis and check times, on a machine that ran eight such runs at once). The steps from 3.0 V down to 1.3 V a pin settle in their first 1.12 us. The cost lies in the two or three steps around the lower 20% edge, which take 2 to 5 us each, because the rails and gate biases charge slowly at that drive (the open item on the bias settle time).

The run before this one had a copy of the settle rule in the control block, on ngspice's `meas`, which does not interpolate at a window's edges. Where the drifts had shrunk to the solver's noise, those edge errors read as drifts that do not shrink, so the control block kept a step running after the post script's test had passed: it ran the cap of 40 chunks at ss -40 C step 8 and sf 27 C step 7, and at ff 27 C step 8 (0.55 V), both in the project's CI and in a rerun of that corner with `signoff sim`, where the post script finds the step settled from chunk 19. There the cap ended the sweep at 20.1% PCE, above the 20% edge, and PR #1 was left without its figure. That run cost 257 CPU-min at fifteen corners, 673 to 1,491 CPU-s a corner. With the post script's own test deciding, the same corners cost 543 to 995 CPU-s.

The plan's share for all short forms together is about 6 CPU-min a corner, and this bench alone takes 9 to 17. The `bias_open` fault reruns it at every corner, but its run ends at the first check, because the gate biases that the check must read are not in the netlist under the fault. To reach its share, the sweep must start each step near its settled state from the state table of the warm-start issue, so that a step costs one or two checks, and space its windows by the measured slowest time constant.

## Time step

The 20 ps step was held once against 5 ps on the extracted `rect3` at tt 27 C, with the deck's `tran 20p 120u 0 20p uic` changed to `tran 5p 120u 0 5p uic` and run through `signoff sim` at that corner. The peak read 38.374% at -7.428 dBm against 38.327% at -7.421 dBm, PR #1 19.13 dB against 19.05 dB, and the FFT agreement 0.013% against 0.214%. The 5 ps run cost 3,218 CPU-s, 3.1 times the 20 ps run.

## Whole run

Before the PIN sweep, a whole `.ci/run` from a clean clone, pinned to two cores with `taskset -c 0,1` and an empty HOME, took 276 s of wall time and 304 CPU-s, most of it the regeneration of the stage sizes. The sweep adds its 200 CPU-min at fifteen corners, and the `bias_open` fault's rerun adds about one minute a corner, so a whole run on two cores takes about two hours. A whole `.ci/run` with the sweep was not timed on two cores when this page was written; on eight cores, unpinned, a whole `.ci/run` with the earlier, costlier sweep took 52 minutes of wall time.
