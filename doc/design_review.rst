Design review
=============

The first release is ``rect3``, a three-stage cross-coupled CMOS rectifier with single-sided diode-configured PMOS bias (DFB) for a 900 MHz tag, drawn on the SKY130 thick-oxide devices. Its plan was reviewed twice before design work began. The first review found six serious and two minor faults, and a second review of the fixed plan raised four more cases.

Rows 1 to 8 are the first review's findings, with figures from schematic ngspice runs of the starting sizes (ideal capacitors, no extraction, tt and 27 C unless a corner is named). Rows S1 to S4 are the second review's cases. S1 and S2 have been run on the rail-referenced schematic at tt, and S3 and S4 have not been simulated yet. Rows R1 and R2 come from the review of the rail-referenced change, V2 and V3 from the review of the stress stimulus and the stage-1 levers, V4 and M2 from the reviews of the limiter, M1 from the runs made while planning and R3 from the review of the rail-referenced change,, L1 from a random draw of shrunk dimensions in the leaf drawing code, and B1 to B6 from the measurements of the third review, made on what had landed. They hold what the stage sizing and the limiter study measured on the schematic (Sizing, sections Stage sizing, Width study and Limiter). A row marked not built yet has no test today, and you find the part of the build order that adds it in the last column (1 hand sizing, 2 leaf cells, 3 tiling, 4 netlists, 5 benches, 6 corners and mismatch, 7 layout and sign-off, 8 views). The open-items list is ``signoff/pending``, which CI prints after every sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Only D1's drain junction pulls g1 down, so at low PIN the bias creeps for tens of microseconds and holds the state of an earlier, higher PIN. At 100 kOhm and 0.45 V per pin (about -13 dBm) PCE reads 25.0% at 1 us, 16.5% at 6 us and 12.8% at 16 us, still falling. At 1 MOhm and 0.38 V per pin VOUT is 1.23 V at 2 us and 0.84 V at 12 us. After a 1 us burst at +4.7 dBm and a drop to -13.8 dBm, VOUT is 0.92 V at 15 us and falling.
     - serious
     - Bleeds B1 and B2 give each gate node a DC balance. They are sized so that the bias settles within 2 us at the lowest PIN of the sweep at every corner. The sensitivity search runs from rest and after a +5 dBm burst, and reports the worse result.
     - The 20 us runs at -20 dBm into 100 kOhm from rest at sf 27 C, ss -40 C, ss 125 C and ff -40 C (``sizing/bleed_settle.tcl``, Sizing, section Bleed) settle every bias within the run, but stages 2 and 3 take longer than 2 us, because their biases follow rails that the hold chain charges slowly at that drive. Three recorded attempts (1.5 MOhm, 0.75 MOhm, 1 pF hold capacitors) left it over 2 us, and it stands as a listed miss. The other eleven corners and the run without bleed were not made. The sensitivity bench (part 5) adds the from-rest and after-burst pair.
   * - 2
     - The old settle rule (two adjacent 20-cycle windows within 0.2%) accepts steps that still drift. At 1 MOhm and 0.45 V per pin it passes at 0.89 us on a 1.76 V overshoot, while VOUT is 0.93 V at 12 us. At 100 kOhm it accepts a PCE of 25.0% that settles at 12.8% or less.
     - serious
     - Three 100-cycle windows at least 0.5 us apart are read on VOUT and every gate-node bias, and the change still to come is extrapolated geometrically. It must stay under 0.2% of VOUT and 5 mV, and a drift that does not shrink fails the step. A 100 us reference run at tt must agree with the short form within 0.1 dB.
     - The PIN sweep's post script (``benches/pin_sweep.py``) applies the rule to every step, and ``tests/python/test_pin_sweep.py`` builds both waveforms and requires the script to reject them. The rule as written accepted the overshoot, because its windows straddle the peak and leave a small d2, so the script also refuses a drift that turns back and takes the larger of the series and the slope inside the last window times the ratio's time constant. The deck ends each step on the same script's verdict (``--check``), so the step ends where the post script finds it settled. The 100 us reference run is not made yet.
   * - 3
     - The CI time budget is several times too small. Simulation costs 9 to 14 CPU-s per microsecond at 100 kOhm and up to 33 at low PIN into 1 MOhm, plus 11 s to load the models. Settled 1 MOhm steps need over 12 us, so 15 corners, 10 mismatch samples and the spec faults take over 260 CPU-min, over 2 hours on 2 cores.
     - serious
     - The budget is rebuilt from the measured rates, with a target of 4 CPU-min a corner for all short forms on the extracted netlist. Open load, input impedance and start-up move to the full form, and each spec fault's rerun is counted.
     - The PIN sweep prints its CPU time at every corner (Simulation budget, section PIN sweep). On the extracted ``rect3`` it cost 543 to 995 CPU-s a corner, 200 CPU-min for fifteen corners and 30.8 minutes on eight cores in ``signoff run signoff/rect3.toml --only spec``, 9 to 17 CPU-min a corner against the share of about 6 for all short forms together. The run before, whose control block kept its own copy of the settle rule and ran some steps to the cap of 40 chunks, cost 257 CPU-min. It stands as an open item until the warm starts and the budget issue cut it.
   * - 4
     - ``mim_tenth`` cannot fail the sensitivity row, because PIN is measured at the pins and the MiM divider is lossless. With C1 = C2 = 80 fF into 1 MOhm, 1 V is reached at about -16.5 dBm against about -17.5 dBm intact at the same 8 us, and 1.00 V at -17.0 dBm in a second run. Both are far inside -10 dBm.
     - serious
     - LVS catches the fault. The ``spec:sensitivity`` entry is kept, runs on the final sizes, and the design is not weakened to catch the fault. C1 joins the sizing study.
     - Not built yet. The ``lvs`` entry comes with the tiling (part 3) and the ``spec:sensitivity`` entry with the sensitivity bench (part 5). While uncaught, the entry is listed as a miss with its figures in the open-items list.
   * - 5
     - ``ring_removed`` is caught by LVS as well, or by nothing. Removing the inner p+ ring of stage 2 floats its pocket, so LVS fails. Removing the outer VSS ring leaves every switch inside its own ring and pocket, so the planned ring check passes.
     - serious
     - The ring check also requires a closed p+ VSS ring around every deep-n-well pocket, and the fault is planted on that outer ring.
     - ``checks/ringcheck.tcl`` (README, section Ring check) passes the stage, and ``tests/tcl/ringcheck.test`` holds it to a stage with a gap of one grid step cut in its VSS ring, a garbled file and small layouts that each break one rule. The ``ring_removed`` entry of ``signoff run`` leaves the stage's VSS ring out in a copy and is caught by ``make ringcheck``. In that copy the stage still passed drc and lvs (a run of ``signoff run`` with ``--only lvs,drc`` on the copy), so the ring check is the only check that sees it. The ring check has not yet run on the chain, which is not laid out.
   * - 6
     - Sizing for least on-resistance moves the wrong way. With 8 um switches PCE_PEAK is 27.2% at tt_27, 24.9% at sf_27 and 25.7% at ss_m40 before extraction. About half the absorbed power goes into gate and junction charge, which grows with width (33.1% at 4 um, 27.2% at 8 um, 20.4% at 16 um).
     - serious
     - Widths are chosen for the least total loss at the worst corners, starting at 4 um. The stress rows stay in the loop, because narrower switches need more drive to reach +5 dBm.
     - ``sizing/size_stage.tcl`` chooses the widths for the least modelled loss at sf_27 and ss_m40 with the stress in the loop, and the width study reports PCE_PEAK against width at sf_27, ss_m40, ss_125 and ff_m40 before extraction (Sizing, sections Stage sizing and Width study). The loss split in ngspice puts under 0.2% of PIN in gate and junction charge and 21% to 28% in reverse current, mostly in the native NMOS, so the NMOS is kept narrow and the PMOS made wide. The chosen 4 um NMOS and 14 um PMOS reach 41.76% at sf_27 and 47.44% at ss_m40 with the refined peak fit (Sizing, section Refined peak).
   * - 7
     - At high PIN the crest of g1 forward-biases D1's drain junction, which is the emitter of a vertical PNP that the models do not hold. At 100 kOhm and +5.5 dBm, g1 - VOUT in stage 3 swings from -2.86 V to +0.96 V, and reaches +1.09 V at 1.6 V per pin.
     - minor
     - The stress bench reports the largest gate-node crest above hi (``vfwd_max_v``). Sizing keeps it under 0.5 V at +5 dBm where the other rows allow, and otherwise the datasheet states it.
     - Not built yet. The stress bench (part 5) adds ``vfwd_max_v``.
   * - 8
     - The area budget left out capacitance and put every capacitor over the devices. The sizes add up to 10.6 pF, not 9 pF, which is about 5,300 um2 of capm and cannot sit over about 2,700 um2 of devices.
     - minor
     - Every capacitor is counted. The hold capacitors and CL sit beside the chain, and the bounding box is budgeted at 10,000 to 15,000 um2.
     - ``make test`` compares the area that the procedures report for every leaf and tiled cell with KLayout's measure of its GDS (``checks/gds_area.py``). One stage is 1,439.71 um2, of which its four MiM arrays (2.2 pF) cover 1,285.55 um2 (two of 468.49 um2 and two of 174.29 um2), and the pair and bleeds lie under them. ``rect3`` is 58.44 um by 149.06 um (8,711.07 um2, ``make cells``): three stages in a column and the three hold arrays (2 pF each, 1,342.28 um2) in a column beside them, with the limiter under the lowest hold array. KLayout measures the same area within 0.001 um2, and the ``area`` row of ``signoff run`` passes against its 50,000 um2 limit.
   * - L1
     - The leaf cells were drawn wider than the rules. A pocket's p+ ring could move 0.15 um closer to its n-well and still pass DRC (``nsw_pocket`` from 57.564 to about 53.1 um2), and a gate bar 0.03 um lower. The contact insets (a gate contact's metal1 overlap of its mcon, the licon inset in the gate bar, the mimcc inset and a bleed head's mcon inset) were guarded only by where Magic places its cuts.
     - minor
     - The pocket's p+ ring keeps 0.13 um from its n-well (diff/tap.11), and its n+ tap sits 0.76 um from the p+ ring (diff/tap.20), which puts it past the middle of the band (``nsw_pocket`` 51.154 um2). The gate bar takes the poly's 0.05 um overlap of its contact across the bar and 0.08 um along it (licon.8, licon.8a). Each inset is drawn at its rule: metal1 over a gate contact 0.03 um across and 0.06 um along it (m1.4, m1.5), the licon 0.08 um in from the bar's ends, the mimcc region 0.08 um inside the capm (Magic's capm.4 less via3.4), and a bleed head's mcon 0.03 um inside its metal1.
     - The drc check of ``signoff run`` on every cell. A run outside CI cut each rule by 0.005 um in a copy (the pocket's tap-to-well space, the tap-to-tap space, the bar's narrow overlap and metal1's overlap of mcon) or set an inset to 0, then ran ``make cells`` and ``signoff run signoff/rect3.toml --only drc``. Every cut failed drc, and so did the licon inset and the mimcc inset at 0. The gate contact's metal1 overlap along the contact and the bleed head's mcon inset at 0 still passed drc, because Magic places the cuts inside the drawn region with room to spare, so these two stand on the drawing alone and no check guards them.
   * - L2
     - Magic left out implants that it grows on output from the third GDS write of a cell that it held in memory. The bleed's URPM was missing from ``rect3``, which LVS caught as a generic poly resistor, and the native NMOS finger's HVNTM was missing from ``nsw_pocket``, the pair and the stage, which every check passed.
     - serious
     - ``lustretile::finish`` saves each cell with its file path and reads the cell and every cell under it back from disk after each write, and a cell freshly read keeps its implants.
     - ``checks/implants.py`` requires every poly resistor body inside URPM and every native gate inside HVNTM, through the hierarchy, and a test runs it on every cell that ``make cells`` writes. Its tests draw a marker that reaches exactly to the device, one that stops one grid step short and none, and a missing and a garbled file. Run on the GDS of the last commit before the fix, it fails ``nsw_pocket``, the pair and the stage.
   * - S1
     - In the second review's schematic runs, with every stage fed in parallel from RFP and RFN, stage k's capacitors hold about k - 1/2 stage voltages and CL holds VOUT. At +5 dBm into 100 kOhm stage 3's C3 held 7.45 V at tt and 7.98 V at ss and 125 C, and CL held 8.46 V (about 10 V into an open load), against the 0 to 5.0 V that the SKY130 device documentation (MiM Capacitor, operating voltages) gives. No row checked capacitor voltage.
     - serious
     - The capacitors are rail-referenced. Stage k's capacitors hang from stage k-1's switch nodes and each hold capacitor sits between consecutive rails, so every capacitor holds about one stage voltage. The locked row ``vcap_max`` holds every capacitor to 5.0 V into every load.
     - The generated ``rect3`` and ``base3`` schematics are rail-referenced, and ``tests/tcl/netlist.test`` holds every capacitor's plates to the planned nets for two and six stages. Smoke runs of the ``rect3`` schematic at tt and 27 C (``doc/sizing.md``) gave 1.36 V on the largest capacitor at 1.1 V a pin, 1.28 stage voltages, and 3.51 V, 4.23 V and 4.32 V at +5 dBm into 100 kOhm, 1 MOhm and an open load, each on stage 2's C3. The ``vcap_max`` row at every corner waits for the stress bench and stands in the open-items list.
   * - S2
     - The 5.5 V stress limit bound only at 100 kOhm. In the second review's runs at +5 dBm and tt with parallel feed, the worst VGD was 4.49 V into 100 kOhm, 5.01 V into 1 MOhm and 5.04 V into an open load, because the amplitude sets the stress, about 2.1 times the amplitude a pin on a stage-1 PMOS switch.
     - serious
     - The locked rows ``vgs_max`` and ``vds_max`` run at 100 kOhm, 1 MOhm and 1 TOhm, with the peak over the whole transient from rest. The margin is won at the input with an amplitude limiter across the RF pins, whose loss counts in PCE and PR #1.
     - Smoke runs of the rail-referenced ``rect3`` schematic at tt and 27 C from rest (``doc/sizing.md``), interpolated to +5 dBm, gave a worst VGD of 5.28 V into 100 kOhm, 5.70 V into 1 MOhm and 5.75 V into an open load, each on stage 1's MP2. So the schematic misses the light-load rows at tt without the limiter. With the limiter the worst figure at any corner is 5.38 V (row M2). The stress bench is not built yet and stands in the open-items list.
   * - S3
     - Sign-off extracted capacitance only, although R and C extraction is required. A local interconnect of 50 Ohm on each of the six switch nodes loses about 25 uW, so a reported PCE of 32% could really be 29.5%.
     - serious
     - Every leaf cell that contains a transistor is extracted with resistance and capacitance (``parasitics = "rc"``). The MiM and bleed cells keep capacitance only, because Magic's resistance extraction can fail on a cell without a transistor.
     - Fixed for the leaf cells, the pair, the stage, ``rect3`` and ``base3`` in the sign-off configuration. The extracted ``rect3`` holds 3,110 resistors and 2,715 capacitors (``signoff run``, pex). No bench has run on it yet, so the wiring loss is not yet measured.
   * - S4
     - Nothing fails when the DFB rectifier keeps more reverse charge per cycle than the baseline, although the proof requires less.
     - serious
     - A row of the project's own configuration holds ``qrev_ratio`` under 1 at every corner, and a missing figure fails it.
     - Not built yet. The reverse-charge bench (part 5) adds the row. The case is listed as the reverse-charge proof in the open-items list.
   * - R1
     - The stress margin quoted for the rail-referenced chain was stale, and stage 1 carries the most. At tt with 4 um switches, 2.45 V a pin gave +5 dBm into 100 kOhm with a worst VGD of 4.66 V settled and 5.23 V at start-up, and about 5.1 V into 1 MOhm and an open load.
     - serious
     - The stress is taken over the whole transient from rest and named by stage and instance, and the sizing balances PCE against the amplitude at +5 dBm at every corner. The sizing script screens every candidate from rest and settled at ss 125 C into 1 TOhm.
     - The width study ran each load from rest at sf 27 C, ss -40 C, ss 125 C and ff -40 C. Without a limiter the chosen 4 um NMOS and 14 um PMOS reach a worst gate voltage of 5.19 to 5.25 V into 100 kOhm, 5.57 to 5.66 V into 1 MOhm and 5.62 to 5.71 V into an open load, always on a stage-1 PMOS, worst at ss 125 C. The earlier 3 um switches reached 6.24 V there. Settled and start-up peaks agree within 0.11 V at the chosen sizes. With the limiter the worst gate voltage falls to 5.12 to 5.38 V into an open load over the fifteen corners (row M2). The stress bench is not built yet and stands in the open-items list.
   * - R2
     - A limiter on VOUT has no threshold window and barely lowers the stress. Nine diode-connected PMOS on VOUT lowered the worst VGD by 0.02 to 0.16 V, because the stress follows the amplitude, and their threshold moved about 3 V from -40 to 125 C.
     - serious
     - No VOUT limiter. The margin is won with the stage sizes and an amplitude limiter across the RF pins, whose loss counts in PCE and PR #1.
     - The width study ran the plan's tracking shunt across RFP and RFN in a deep-n-well pocket on hi(1), with its p-well and deep n-well junctions modelled. At the chosen widths it lowered the open-load gate voltage by 0.11 V at sf 27 C and 0.06 V at ss 125 C, not at all at ss -40 C, and its own transistors saw up to 5.55 V between drain and source (the VDS peak rose from at most 4.77 V without it), so it meets neither stress row. The mirrored shunt of rows V4 and M2 replaces it.
   * - V2
     - Into an open load, +5 dBm delivered makes the amplitude a measure of internal loss, so a lever that cuts loss raises the stress. 20% less loss at ss 125 C raises the amplitude from 2.9 V to about 3.24 V.
     - serious
     - PIN stays the delivered power, and every lever is screened at 1 TOhm and ss 125 C first.
     - ``sizing/size_stage.tcl`` scores every candidate at +5 dBm into 1 TOhm at ss 125 C. In the width study the lower-loss sizes took more amplitude there (2.97 V for the chosen sizes and 3.03 V for 2 um and 6 um switches, against 2.92 V for 3 um switches of equal width), yet the wider PMOS divides the gate swing more, so the chosen sizes reached 5.71 V against 6.24 V.
   * - V3
     - A smaller stage-1 C3 cuts drive at every PIN. C3 near 50 fF costs about 0.13 V of near-threshold drive and up to 2 dB of sensitivity and of PR #1's lower edge.
     - serious
     - Sensitivity and PR #1 at ss -40 C and the MiM corners stay in the loop, and an element acting only at high amplitude is preferred.
     - C3 stays at 0.3 pF. The model showed the same trade for C1: at 0.3 pF it lowered the loss but raised the gate voltage from rest at ss 125 C into 1 TOhm from 5.46 V to 6.14 V, so C1 stays at 0.8 pF. The width study's 1 MOhm sensitivity at ss -40 C is -21.9, -20.9 and -20.0 dBm for the 2/6, 3/10 and 4/14 um switches without a limiter. The MiM corners and the crossings run are not made yet.

   * - V4
     - An amplitude limiter's turn-on spread is wider than its window, and a limiter in ``rect3`` alone flatters the reverse-charge proof. The window between the 100 kOhm drive at PR #1's upper edge and the open-load drive at +5 dBm is about 0.6 V, a diode stack moves about 1.8 V over corners, and ``rect3`` would run about 9% lower in drive than ``base3``.
     - serious
     - The limiter's shunts mirror a reference current, so their own threshold cancels, and the reference is set by two long PMOS diodes from hi1. ``base3`` carries the same limiter on its own hi1.
     - The limiter study (Sizing, section Limiter) ran ``rect3`` with and without the limiter at all fifteen corners. The limiter took 0.40 to 0.48 mW at +5 dBm into 100 kOhm at every corner, where exploratory runs of a diode stack spread from 0.010 to 0.67 mW, and it held the open-load drive at +5 dBm to 2.58 to 2.77 V a pin. PCE at +5 dBm into 100 kOhm fell by 1.9 to 2.1 points, to 20.04% at worst (ff 125 C), and the 1 MOhm sensitivity moved by at most 0.004 dB. ``tests/tcl/netlist.test`` checks that ``base3`` carries the same limiter on its own hi1. The reverse-charge bench (part 5) is not built yet.
   * - M2
     - Of the stress levers, only an amplitude limiter meets the row, and one with wells on the RF pins shorts the source. With the n-well diodes of a PMOS stack on RFP and RFN modelled, the pins' swing below VSS shorts the source.
     - serious
     - Every NMOS of the limiter sits in one isolated p-well, the shunts' common source, inside a deep n-well on hi1, and its PMOS sit in an n-well on hi1, so no junction of an RF pin reaches the substrate. Its PCE cost at +5 dBm into 100 kOhm counts in PR #1.
     - ``tests/tcl/netlist.test`` finds no transistor of ``rect3`` or ``base3`` with an n+ diffusion on RFP or RFN over the substrate or an n-well on a pin, and it catches a planted case of each. The leaf cell ``limiter`` (107 um2) is clean in drc, lvs and pex under ``signoff run``. With the limiter the schematic's worst gate voltage at +5 dBm into an open load from rest is 5.38 V (stage 1's MP1 at ss 27 C) and the worst VDS 5.38 V (the limiter's M1 at ss 125 C), so both stress rows hold at every corner before extraction. The extracted chain fails the VDS row at ss 125 C into light loads. The stress bench on the extracted chain is not built yet.
   * - M1
     - The trapezoidal method rings on this circuit and reads PCE high. On the three-stage schematic at tt, 1.094 V a pin, trap at 10 ps over 2 us flips the source current between +63 and -65 mA every step (true value about -0.6 mA), reads VOUT 0.8% high and PCE 35.24% against 34.73% with gear at 5 ps. Trap at 20 ps rang too.
     - serious
     - Every bench uses ``method=gear`` with a largest step of 20 ps.
     - The PIN sweep on the extracted ``rect3`` at tt 27 C with gear at 5 ps gives a peak of 38.374% at -7.428 dBm and PR #1 of 19.13 dB, against 38.327% at -7.421 dBm and 19.05 dB at 20 ps, within 0.05 points of PCE. The FFT row reads 0.214% at 20 ps and 0.013% at 5 ps, as linear interpolation of the solver's points predicts (2 (omega h)^2 / 12 for voltage times current), and 0.2135 to 0.2141% at all fifteen corners against its limit of 2%.
   * - R3
     - The CI budget left out two of the three stress loads. 45 stress runs at two amplitudes of about 3 us add about 70 CPU-min, so the total is about 380 CPU-min, over 3 hours on 2 cores.
     - serious
     - The budget names 2 cores and 120 CPU-min, and the short forms target about 6 CPU-min a corner together. Light-load stress runs use two bracketing amplitudes and interpolation.
     - Measured for the PIN sweep only: 9 to 17 CPU-min a corner on the extracted ``rect3`` (row 3), so the sweep alone passes the whole share, before the stress bench exists. The extracted chain costs 41.5 CPU-s a simulated microsecond at tt, 2.07 times the schematic with one bleed body each and KLU, where bleeds of 23 bodies cost 382. Both stand as open items.
   * - B1
     - Split bleeds make the extracted chain ten times slower to simulate. At tt, 1.1 V a pin, 100 kOhm, the chain costs 24 to 27 CPU-s a simulated microsecond as drawn in the schematic and 258 to 267 with each bleed as 23 bodies, because of the kit resistor's voltage-dependent body.
     - serious
     - Each bleed is one continuous body, bent where the outline needs it (Library).
     - The extracted ``rect3`` holds one poly resistor a bleed and costs 41.5 CPU-s a simulated microsecond with KLU against the schematic's 20.1 (Simulation budget, section Extracted netlist), 2.07 times, against the plan's 1.25. It stands as a listed miss.
   * - B2
     - A short run from rest reads the 1 MOhm sensitivity optimistic: at ss -40 C, -20.27 dBm from 2 us runs against -20.01 dBm settled at 10 and 16 us.
     - serious
     - No short run from rest is accepted at the sensitivity point; steps start warm from a state table and run in chunks until the settle test passes.
     - Not built yet: the sensitivity bench and the state table (part 5).
   * - B3
     - A three-point parabola through drives 0.2 V apart reads the width study's PCE peak high: at sf 27 C the fit gave 42.16%, where drives 0.05 V apart give 41.76% without and 41.73% with the limiter.
     - minor
     - The width study refines the peak: from the best of its six drives it steps 0.05 V at a time to the better neighbour until the best run has a lower run on each side, and fits the parabola through that run and its two neighbours. The fit through six drives is printed beside it.
     - ``tests/tcl/width_study.test`` holds the fit to a hand-calculated vertex with the higher neighbour on either side, a skewed curve on which the wide fit overshoots and the refined one does not, and refused short, garbled and missing runs. The chosen 4/14 rows rerun at sf 27 C, ss -40 C, ss 125 C and ff -40 C (Sizing, section Refined peak) give 41.76% at sf 27 C without and 41.74% with the limiter, against 42.16% and 42.13% for the wide fit, and 47.44%, 45.28% and 43.48% at the other corners without the limiter. The wide fit also read up to 0.37 points low at ff -40 C. The other widths' rows were not rerun. At ss -40 C the best drive and its lower neighbour still drifted 0.35% and 1.0% within their 1 us, so the refined peak there reads high by about that much, and no flag marks a fitted peak as unsettled (a listed miss).
   * - B4
     - A Magic build that stops on a Tcl error exits 0. With the pocket's n+ tap call removed, Magic stopped at ``nsw_pocket`` after one cell and ``make cells`` exited 0; a parse error in the library did the same, and Make stopped only because no cell line was printed.
     - serious
     - Every Magic script that the Makefile runs is sourced by ``scripts/batch.tcl``, which exits 1 on any Tcl error and prints it with its trace, and each recipe shows the log's tail.
     - ``tests/python/test_build_failure.py`` builds copies of the project with two planted errors (the pocket's tap call left out, and an unclosed bracket at the end of a library file) and requires ``make cells`` and ``make chain`` to fail and print the error; a plain copy must build.
   * - B5
     - A deep n-well left out passes DRC and LVS. With it removed from the pocket drawing, ``nsw_pocket`` and ``limiter`` passed both, and only a crash of the resistance extraction stopped the limiter.
     - serious
     - The ring check fails every NMOS that is not over deep n-well, with its instance and position, and ``make ringcheck`` runs it on the stage and both chains and, as leaf cells whose VSS ring the tile draws, on ``nsw_pocket`` and ``limiter``.
     - The ``[[fault]]`` entry ``dnwell_removed`` (the limiter's deep n-well erased in its drawing code) must make ``make ringcheck`` print "not over deep n-well"; ``signoff run`` on a configuration of that entry alone passed it in 7 s. ``tests/tcl/ringcheck.test`` runs the leaf mode on drawn cases (a limiter and a pocket without outer ring pass, an NMOS with no deep n-well and a hole in it fail) and on the built ``nsw_pocket`` and ``limiter``.
   * - B6
     - A port label can shrink to a sliver unseen: with the MiM top plate moved in by 0.005 um at one edge, its ``T`` label became a 0.075 by 5 um strip and every test passed, because the port test compared names only.
     - minor
     - ``checks/portcheck.tcl`` reads each written GDS and requires every pin to lie wholly on the metal it names and to reach that metal's edge on all four sides, with metal3 under a capacitor left out because no via may land there.
     - ``tests/tcl/all.tcl`` runs the check on every cell of the catalog, on unit cases (a pin one grid step short, a pin inside its plate, a pin past its metal, a pin with no label, a port with no pin, a missing or garbled file), and on the MiM cell built from a copy with the shrunk plate, which must fail on ``T``. The pins of ``stage``, ``rect3`` and ``base3`` mark one end of longer wires and fail the rule; they stand as a listed miss.

The first review also found much of the plan sound. The stage connections, body ties and well potentials rectify and stack as intended. The direction of D1 and the phasing of C3 and C4 match the review (Recent Development of High-PCE CMOS RF-DC Rectifier With Wide PIN Dynamic Range), Section VII.C, and the MiM top plates face the switch and gate nodes. The link budget gives 898.1 MHz and 900.6 MHz, and the ripple on CL at 100 kOhm is 0.28%. Stress at +5 dBm into 100 kOhm with 8 um switches peaked at 4.26 V to 4.44 V (the VGD of MP1) at tt and ff -40 C. The dnwell.3 and nwell.7 spacings are sound, and Magic extracts no parasitic well diodes that would disturb LVS.
