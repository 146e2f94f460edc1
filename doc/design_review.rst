Findings against the plan
=========================

The table below holds every finding raised against the mixer's plan. R1 to R11 are the findings of the plan's review, with its failing cases and estimates. S1 and S2 are two cases raised later against the resistor temperature coefficient, which were run on bare branches in the note "Studies on bare branches". For each finding the table gives the failing case, the severity, the fix or the reason for none, the test or run that covers it, and the step of the work in which that test arrives. The matched arrays of step 1 and the sizer, schematic and benches of step 2 are built, so the coverage of later steps is written as what will cover each finding, and the last column says whether anything has run.

.. list-table:: Steps of the work
   :header-rows: 1
   :widths: 8 92

   * - Step
     - Contents
   * - 1
     - The matched arrays (quad and transconductor pair) through DRC and LVS, with the centroid checker
   * - 2
     - The sizer, the device table, the whole-block schematic and its conversion and quiescent benches
   * - 3
     - The whole block laid out and extracted
   * - 4
     - The 40-sample Monte Carlo, the offset and isolation rows, the halved-width faults and the crossing study
   * - 5
     - LEF, symbol, Verilog-A model and datasheet
   * - 6
     - Noise figure and IIP2

.. list-table:: Findings
   :header-rows: 1
   :widths: 5 22 7 26 24 6 10

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Step
     - State
   * - R1
     - The conversion bench settled for 0.1 us, under one time constant of the IF port network. The start-up term leaks into the IM bins of the unwindowed FFT, so a true IIP3 of +2 dBm reads -8.5 dBm.
     - high
     - The post-processing fits the decay of the IF port network together with the tones, from 2 time constants on, and voids the run when an IM3 bin lies within 20 dB of the floor. The plan's floor, the 2 and 7 MHz bins, holds fifth-order products (G6). The floor is the rms of the bins that no product of RF order 7 or less reaches.
     - tests/post/test_tones.py: known tones with a known decay, a window one step before the rule refused, IM bins 0.1 dB either side of the resolution, unequal IM3 bins in both orders, and the behavioural polynomial mixer of tests/cases/poly_mixer.sp in the short form against its hand IIP3 (within 0.5 dB of +0.28 dBm). The short form at tt lies 0.003 dB of gain and 0.006 dB of IIP3 from the plain transform of a 3.3 us run at 20 ps (note "Conversion and quiescent benches"). The floor lies 60 to 63 dB under the IM3 bins.
     - 2
     - tested; bench run at every corner and 40 samples
   * - R2
     - The gain budget left out the IF coupling loss into the locked load and the RF coupling divider. The sketch's 13.1 dB at tt becomes about 10 dB, and ff, 125 C falls to about 7 dB.
     - high
     - IF coupling capacitors of 5 pF, both dividers in the sizer, and gm/Id raised into the IIP3 margin. The targets are 14.5 dB at tt and 10.5 dB at ff, 125 C, low passives and 1.71 V, the latter raised by S1.
     - The conversion bench prints gain_int_db and coupling_loss_db beside gain_db. The run gives 0.90 dB at tt and 1.02 dB at ff_hot, and the sizer computes 0.90 dB and 1.02 dB from the coupling divider into the locked load. RF coupling of 2 pF and IF coupling of 5 pF.
     - 2
     - run on the schematic: 10.50 dB at ff_hot, 0.50 dB margin; silicon at 1.71 V is expected below 10 dB (S1)
   * - R3
     - The offset budget did not close. Loads of 150 um2 and quad gates of 6 um2 give 17.8 mV at 3 sigma against 15 mV.
     - high
     - Every term adds in power against a 3.5 mV sigma target, with about 500 um2 of body for each load and 12 um2 of gate for each quad device.
     - tests/sizer.rs offset_terms (the sum in power against worked figures) and offset_limits_of_the_loads_and_the_quad. The 40-sample quiescent bench on the schematic: 3 sigma from -11.35 to +10.76 mV, sigma 3.68 mV against the sizer's 2.94 mV.
     - 2, again in 4
     - run on the schematic, met with 3.65 mV to spare
   * - R4
     - A quad threshold offset gives DC and 2 f_LO to first order, so the halved-width fault leaves isolation near 55 dB, far above 35 dB.
     - high
     - The LO-frequency term comes from the A/B current difference, Cgd imbalance and layout coupling, all under the IF pole, and the quad is not sized from isolation. halved_quad_width_isolation stays as a fault entry and is expected to stand as a listed miss with its measured figure. The IF filter is not weakened to catch it.
     - Both halved-width entries in ``signoff run``. The quiescent bench at tt with the patch applied.
     - 4
     - planned, step 4
   * - R5
     - Rejected. The claim was that the 3 sigma offset row ignores a systematic shift, so halved_quad_width_offset could not be caught.
     - none
     - None is needed, because signoff holds both mean - 3 sigma and mean + 3 sigma against the row, and a 20 to 26 mV mean shift puts one of them outside +-15 mV.
     - halved_quad_width_offset in ``signoff run`` must be caught.
     - 4
     - planned, step 4
   * - R6
     - About 176 ngspice runs with proper settling need about 150 core-minutes, which is 76 minutes on a 2-core machine before DRC, LVS and extraction.
     - high
     - A simulation budget of 100 core-minutes, a quiescent bench of 0.15 us, and a 20 ps maximum step held to a 10 ps run within 0.2 dB at tt. The extracted decks are timed on one core first.
     - The 20 ps and 10 ps conversion runs at tt. One conversion and one quiescent run of the extracted block, pinned to one core and timed. The time of the whole ``signoff run``.
     - 2 to 4
     - planned, step 2
   * - R7
     - A model table from tt misses gain by about 2 dB at ff, 125 C. Isolation at the plain corners comes only from layout asymmetry near 100 dB, where the default vntol does not repeat to 1 dB.
     - high
     - A per-corner model table generated from the extracted runs and committed with its generator. The quiescent deck runs with vntol of 1 nV and reltol of 1e-5.
     - The quiescent bench at tt with default and tight tolerances, which must agree within 0.2 dB. The model bench at ff, 125 C.
     - 2 and 5
     - planned, step 2
   * - R8
     - The tail mirror loses current at the planned 0.2 V of drain voltage, 0.89 mA instead of 1.0 mA at L = 0.5 um.
     - medium
     - The replica branch holds the reference drain at the tail's drain level, the tail keeps 0.3 V, and the sizer predicts each tail current.
     - The sizer predicts each tail current at its drain voltage, and checks/prediction.py prints it against the tt operating point (0.7458 mA predicted and simulated). MREF's drain is held by MRC at 0.219 V against the tails' 0.200 V.
     - 2
     - run at tt
   * - R9
     - The gain had no margin at ff, 125 C, low passives and 1.71 V (about 9.5 to 9.8 dB), and the plan put failing crossings into the locked file, which the project cannot edit.
     - medium
     - The sizer holds 10.5 dB there in simulation, raised by S1. A crossing that misses a row becomes a corner in signoff/gilbert_mixer.toml, which adds to the locked corners.
     - The crossing study at ff, 125 C, 1.71 V and low passives.
     - 4
     - planned, step 4
   * - R10
     - The headroom stack used all 1.8 V with no margin, and overstated the relief at ss and -40 C.
     - medium
     - An explicit allocation with 0.05 V of margin and 0.3 V on the tail. Gain is won back through gm/Id.
     - The sizer's headroom table at ss and -40 C (least Vds - Vdsat 0.113 V on the tails, against the 0.05 V margin) and tests/sizer.rs headroom_margin_at_the_cold_slow_corner, which passes just under the least figure and fails just over it. At the tt operating point the stack is 0.87 V of load drop, 0.48 V on the quad, 0.24 V on the pair and 0.20 V on the tail.
     - 2
     - predicted and tested; no operating-point print at ss and -40 C yet
   * - R11
     - ngspice applies no temperature coefficient to the body of res_xhigh_po, so the current at ff, 125 C on silicon is higher than simulated.
     - medium
     - The sizer budgets the current with the card's coefficient. The tt ceiling becomes 1.85 mA by S2, and the datasheet states the limitation.
     - tests/sizer.rs supply_current_at_125_c_by_hand, with and without the card's coefficient. The sizer reports 2.63 mA at ff_hot_1v89 with the coefficient against 2.14 mA simulated there.
     - 2
     - tested; the datasheet's statement is step 5
   * - S1
     - Silicon draws 1.23 times the simulated current at ff, 125 C, low passives and 1.71 V. gm/Id of the fixed-size pair falls and the load drop falls with the diode's rising Vgs, so silicon gain is 0.57 to 0.85 dB below simulation, and the plan's 10.5 dB gives 9.65 to 9.93 dB.
     - high
     - The sizer holds 10 dB plus the loss at its own gm/Id plus 0.5 dB there in simulation, which is 11.1 dB at gm/Id 17 and 11.4 dB at gm/Id 13. The crossing study follows the rule below.
     - The bare-branch runs of gm/Id and load drop. A sizer test of the loss from the device table. The crossing study with the coefficient applied.
     - run, then 2 and 4
     - run on bare branches; not yet held by the sizer, which holds 10.5 dB only at the locked corners at 1.8 V (schematic: 10.50 dB at ff_hot), so the crossing study of step 4 is expected to miss
   * - S2
     - From 1.9 mA at tt, silicon draws about 3.05 mA at ff, 125 C, low passives and 1.89 V, over the 3 mA row. The supply corner was never run.
     - medium
     - The tt ceiling becomes 1.85 mA of simulated current, which the plan's 1.6 mA in the tails and 0.25 mA in the bias branches meet exactly. The crossing study adds ff, 125 C, low passives at 1.89 V, with the rule below.
     - The bare-branch run of the reference at that corner. The corner ff_hot_1v89 (ff, 125 C, low passives, 1.89 V) in the project's sign-off configuration, which holds every row there once the benches exist. The quiescent bench of the crossing study at that corner with the coefficient applied.
     - 1, then 4
     - run on bare branches, corner configured in step 1, block planned, step 4

Findings of the sizer step
--------------------------

These were found while the sizer, the schematic and the benches were built, and are recorded with the same columns.

.. list-table:: Findings of step 2
   :header-rows: 1
   :widths: 5 25 7 27 26 10

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - State
   * - K1
     - The kit's fixed-width res_xhigh_po takes mult= only into its mismatch, so an instance with mult=4 simulates as one stripe. A degeneration drawn that way read 207 ohm instead of 52 ohm and cost 5 dB of gain.
     - high
     - Every stripe is an instance of its own, as for our own subcircuits.
     - tests/block_netlist.rs stripes_are_instances_and_no_multiplier_is_used.
     - tested
   * - K2
     - The body of res_xhigh_po turns its resistance negative above several volts, and the reference branch had a false operating point with VTAIL at 43 V and 37 mA of supply at ss and -40 C.
     - high
     - A clamp nfet MCL from VTAIL to VDD, off in operation.
     - The sign-off's operating points at every corner and sample (supply 1.36 to 2.13 mA) and the prediction check's operating point at each corner.
     - run
   * - K3
     - The sizer's gain is 2.5 dB (34 %) above the tt conversion run, while gm and Cgs agree within 1 %. The quad alone commutes the RF current with 0.863 of the ideal efficiency from ideal current sources, against the sizer's 0.982 (G1).
     - medium
     - The quad's output conductance, the pair's gds and the IF port network are in the gain (G1, G2).
     - ``make check-prediction`` at six corners, every gain within 6.0 % (G3).
     - done
   * - K4
     - The sign-off's simulations take about 230 core-minutes, not the plan's 100. The kit's voltage-dependent resistor bodies dominate each step.
     - medium
     - The short form of the conversion bench at a step held at 50 ps, and one resistor instance for the degeneration (B1).
     - The run times in the note "Sizer and whole-block schematic", section "Time step and run time".
     - see B1
   * - K5
     - The sizer's area estimate is 22404 um2 (22130 um2 before the quad moved to L 0.3 um and the tails to 14 units), over the 20000 um2 row, with 2 pF RF and LO coupling capacitors.
     - medium
     - The layout of the whole block decides, with MIM capacitors over the resistors and the bias generator. The sizer warns.
     - The layout step.
     - open

Rule for the crossing study
---------------------------

ngspice holds the body of res_xhigh_po constant over temperature, so the steps from 4 on must apply the card's coefficient themselves. The crossing study repeats the conversion and quiescent benches at the hot corners (ff, 125 C, low passives, at 1.71 V and 1.8 V) and the cold corner (ss, -40 C, high passives) with the coefficient applied to every res_xhigh_po, and holds the 10 dB gain and the 3 mA supply current there. It adds ff, 125 C, low passives at 1.89 V with the coefficient applied. A miss there becomes a corner of signoff/gilbert_mixer.toml or a listed miss, as for the other crossings.

The coefficient is applied as in the bare-branch note. Each body is drawn at the length 0.0592 + f (l - 0.0592) um, with f = 1 + tc1 (T - 25) + tc2 (T - 25)^2, tc1 = -1.47e-3 - 5e-7 Rs and tc2 = 2.7e-6, where Rs is the sheet resistance of the passive corner. The scaled lengths go into the simulation decks only, and LVS keeps the drawn lengths. The heads need no change, because ngspice already applies their coefficient.

The figures behind the rule come from ``python3 benches/studies/run.py``, on the w40 reference branch and the two transconductor units of that note.

.. list-table:: Figures behind S1 and S2
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Bare branch
     - Second review
   * - Current with the card over simulated, ff, 125 C, low passives, 1.8 V
     - 1.23
     - 1.28
   * - Current at 1.89 V over 1.8 V, ff, 125 C, low passives
     - 1.077
     - 1.07 to 1.08
   * - Total at ff, 125 C, low passives, 1.89 V with the card, from 1.9 mA at tt
     - 3.05 mA
     - about 3.1 mA
   * - tt ceiling for 3 mA there
     - 1.87 mA
     - 1.75 mA
   * - Gain change with the card at ff, 125 C, low passives, 1.71 V, gm/Id 13 at tt
     - -0.85 dB
     - -0.7 dB
   * - Gain change with the card there, gm/Id 17 at tt
     - -0.57 dB
     -
   * - Gain change with the card at ss, -40 C, high passives, gm/Id 13 and 17 at tt
     - +0.56 dB, +0.34 dB
     -

Review of the array arrangement
-------------------------------

The arrays of step 1 depart from the plan's tiler in four ways, described in the note "Matched arrays". The tails take the outer rows of gm_array and the pair the inner rows, the upper half of each array mirrors the lower half and is drawn upside down, dummies in the quad sit on islands of their own, and the wiring uses li1, met1 and met2 only. A reviewer with no part in the work read the plan, the note and the tiler and drawing code, measured wire lengths in the GDS, and hunted for failing cases. The estimates below are the reviewer's, from the kit's current limits at 90 C and Magic's sidewall capacitance. No extracted netlist was simulated.

.. list-table:: Findings against the array arrangement
   :header-rows: 1
   :widths: 5 30 7 30 20 8

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - State
   * - A1
     - Every track joined its bus through one via1 and every track was 0.3 um wide. A tail row sent 0.8 mA through one via into the VSS strap, 2.8 times the via1 limit, and the 0.3 um VSS strap carried 1.6 mA.
     - high
     - Source and drain buses and the VSS strap are 1 um wide with 2 x 3 via1 on a met2 pad at each track, tracks are 0.45 um wide.
     - DRC and LVS in ``signoff run``. checks/current_density.py since L3.
     - fixed in step 1, then redrawn for L2 and L3
   * - A2
     - The buses followed the port order, so the LOP bus ran 4.9 um beside IFN_INT (about 0.4 fF, four times the plan's visible level of 0.1 fF) with no counterpart on IFP_INT.
     - medium
     - Source and drain buses first, then a VSS shield bus, then the gate buses. Since L4 a VSS shield also stands between the groups of the source and drain buses.
     - The cargo test a_ground_shield_separates_gate_buses_from_the_others. checks/pair_balance.py since L4.
     - fixed in step 1
   * - A3
     - The sizing reader refuses an M1 unlike M2 to M4, and a row draws every unit at its first device's width, so the halved-width faults would stop the build or fail LVS instead of the offset row.
     - medium
     - The tiler must draw each unit at its own device's width, with a new island where the width changes, and the fault patch relaxes the partner check.
     - halved_quad_width_offset in ``signoff run``.
     - planned, step 4
   * - A4
     - With dummies on islands of their own, every island end of the quad held M1 or M3, so each switching pair carried about 5 mV of built-in offset from the trench, cancelled only by the double balance.
     - low
     - Half-rows follow M1 M2 M2 M1 M2 M1 M1 M2, so the two ends of an island go to the two devices of one pair.
     - The cargo test quad_island_ends_go_to_both_devices_of_a_pair.
     - fixed in step 1
   * - A5
     - The pair rows of gm_array split into six islands, so 8 of 12 gates of each device sit at a trench edge, about +21 mV on both.
     - low
     - None in this step. The shift is the same on M5 and M6, and an order with fewer breaks puts more trench edges on one device. The device table of step 2 must characterise such an edge unit.
     - The gm/Id comparison of step 2.
     - open, step 2
   * - A6
     - LON ran beside a VSS track that LOP lacked, and IFN_INT beside A with no B beside IFP_INT.
     - low
     - VSS tracks on both sides of the gate tracks and between the drain and source tracks.
     - The cargo test gate_tracks_never_neighbour_source_or_drain_tracks.
     - fixed in step 1
   * - A7
     - In gm_array RF_GN ran 20 um beside SA against 4.9 um of RF_GP beside B.
     - low
     - The VSS shield bus now separates the RF buses from SA, SB, A and B.
     - The cargo test of A2.
     - fixed in step 1
   * - A8
     - met2 holds the tracks, so no grounded met2 floor can lie under LO lines over the arrays.
     - low
     - The block's met3 LO pair lands at the LO bus ends outside the rows.
     - The layout of step 3.
     - planned, step 3
   * - A9
     - The centroid checker takes one centre and the largest unit pitch for all four devices of gm_array, and cannot see an xy gradient that the two pair rows cancel only together.
     - low
     - None in this step. Both centroids lie on the centre by construction, and the residual from a saddle-shaped gradient is about 0.04 mV against a Pelgrom sigma of 0.6 mV.
     - checks/centroid.py in ``make check-layout``.
     - accepted
   * - A10
     - The two faults of step 1 after these changes.
     - none
     - Both are still caught.
     - ``signoff run``, faults.
     - run

Review of the arrays after extraction
-------------------------------------

A reviewer with no part in the arrays extracted both cells with Magic (coupling capacitance, then wire resistance) and ran the extracted netlists at tt in ngspice, and the product code went through a random draw of 30 mutations (seed 9137), of which 23 were caught and 2 were equivalent. The fixes changed the arrangement of the arrays, which the next table reviews. The figures in the last column come from the ``make check`` recorded in the note "Matched arrays".

.. list-table:: Findings against the arrays after extraction
   :header-rows: 1
   :widths: 5 28 7 28 22 10

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - State
   * - L1
     - Each RF-pair device had 79 ohm of gate resistance (5 um fingers contacted at one end through one poly licon a unit), 1.58 times a 50 ohm source. The kit models nfet_01v8 with rgatemod = 0, so no simulation shows it.
     - high
     - Every unit is contacted at both ends through 3 x 2 poly licons a bar, and the RF gate buses are 1 um wide. A function gives each device's gate resistance from the drawn geometry, and ``kunquadsizer gates`` prints it.
     - The cargo test gate_resistance_against_a_hand_calculation (the formula at W = 5 um, L = 0.15 um against a hand calculation, M5 at 20 ohm or less, the quad under 60 ohm). ``make check-layout`` prints the table.
     - fixed: M5 18.63 ohm, M6 18.73 ohm, quad 13.69 to 13.79 ohm
   * - L2
     - The tail sources sat 4.9 to 9.7 mV above the VSS port in the extraction with wire resistance, so the tail current fell by 7.7 % at a fixed VTAIL. signoff extracted no wire resistance.
     - high
     - parasitics = "rc" on both arrays. The tails take the inner rows, their source columns land on two VSS tracks over the diffusion with three to six via1, each VSS track ends on ground straps over both ring sides, and the port sits on the 2 um left strap. The drain and diffusion share that Magic extracts in each column (about 2 mV at 13 uA per um of width) is set by the current density, so the tails are 120 um wide in the test sizing.
     - benches/arrays/tail_drop.py on the extracted netlist in ``make check-extracted``, with its tests (a drop that is a hand calculation, limits either side, broken runs).
     - fixed: 1.72 mV at worst, 0.60 mV of it wiring on average; 2.91 mV with 60 um tails
   * - L3
     - One 0.45 um VSS track carried 2.65 mA/um at 1.19 mA (ff, 125 C, with the resistor coefficient), 95 % of the kit's 90 C figure on a corner 35 C hotter.
     - medium
     - Source and drain tracks over the diffusion up to 2 um wide with a via1 landing that fills the track, 1 um buses, ground straps of 2 um and 1 um. The sizing file lists each array's worst DC states at 1.284 mA a side (ff, 125 C, low passives, 1.89 V, with the coefficient).
     - checks/current_density.py on every built array in ``make check-layout``, with its tests (a wire and a via array against hand calculations, cases either side of the limit, the worse of two places and two states in both orders, broken inputs).
     - fixed: worst via1 at 0.776 of the half figure
   * - L4
     - A had 10.39 fF to ground against 6.93 fF on B, IFN_INT 51.6 fF against 48.4 fF on IFP_INT, LON 14.03 fF against 12.83 fF on LOP, RF_GN to VTAIL 1.71 fF against 0.012 fF, and the LON bus was 1.5 um longer than LOP's.
     - medium
     - Every track of a flipped row carries its partner net, the buses of a pair span the same height, every signal track runs past all buses, and VSS shields keep each pair's buses between like neighbours and VTAIL away from both RF buses.
     - checks/pair_balance.py on the extracted netlists in ``make check-extracted``, with its tests (cases either side of each tolerance and the floor, the worse pair in both orders, broken inputs, and the total capacitance of one net against an ngspice AC run). The cargo tests upper_half_mirrors_the_lower_net_for_net and matched_buses_are_equally_long.
     - fixed: worst pair 0.77 %, worst mirrored coupling 1.93 %
   * - L5
     - An LO line on met3 over the quad's IF, A or B tracks adds coupling directly, and the 35 dB row tolerates only about 8 fF of differential LO-to-IF coupling.
     - low
     - A met3 keep-out or VSS shield over the IF, A and B tracks in the whole-block layout, with the LO arriving at the bus ends. The differential LO-to-IF coupling of the quad itself is held within 10 aF.
     - The whole-block layout step. checks/pair_balance.py holds the quad's differential coupling.
     - planned, step 3; the quad itself at -0.09 aF
   * - M12
     - The licon-to-gate term of the column width doubled (gate pitch 0.47 to 0.62 um at the time, quad area up 20 %), and no test failed.
     - medium
     - The gate pitch is the kit's minimum, one licon and two licon.11 spaces of 0.055 um plus L (was 0.075 um a space).
     - The cargo test gate_pitch_is_the_kits_minimum, which fails on the mutant.
     - fixed
   * - M17
     - The duplicate-instance check of checks/centroid.py read the second word of the line, and no test failed.
     - medium
     - None in the product, which was right.
     - The pytest test_instance_declared_twice_fails, which fails on the mutant.
     - fixed
   * - M18
     - The ring's side contact row 25 nm off the tap's centre line passed every test.
     - low
     - None in the product.
     - The cargo test ring_contact_rows_are_centred_on_the_tap, which fails on the mutant.
     - fixed
   * - M22
     - ``<=`` to ``<`` on the largest allowed length passed every test.
     - low
     - None in the product.
     - The cargo tests longest_length_is_read and length_past_the_longest_is_refused, which fail on the mutant.
     - fixed
   * - M30
     - ``>`` to ``>=`` on the centroid limit passed every test.
     - low
     - None in the product.
     - The pytest test_drift_of_exactly_the_limit_passes, at a drift that equals the limit exactly in floating point, which fails on the mutant.
     - fixed

Review of the array architecture
--------------------------------

The fixes of L1 to L4 changed the architecture of the arrays: gates contacted at both ends, source and drain tracks over the diffusion, the tails in the inner rows and the mirrored nets. The proposal was given to a fresh reviewer with no part in it, who hunted failing cases by reading and hand calculation and ran Magic extractions, ngspice, KLayout with its front-end rules switched on and Magic's full DRC on copies of the work as it was being written. Every finding was applied, or answered below, before the change was committed.

.. list-table:: Findings against the array architecture
   :header-rows: 1
   :widths: 5 30 7 30 20 8

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - State
   * - P1
     - Every strap had two via1 whatever its current. At 2 units a device a drain column carries 0.642 mA at 1.284 mA a side, 0.32 mA a cut and 2.29 mA/um in the 0.28 um strap.
     - high
     - A landing holds as many via1 as its track (three on 5 um fingers). A device needs more than I / 0.39 mA units at its worst current, which the note "Matched arrays" states for the sizer.
     - checks/current_density.py on every sizing in ``make check-layout``. The cargo test diffusion_tracks_fill_the_finger.
     - fixed
   * - P2
     - With the pair in the outer rows, a 0.3 um RF gate bus adds about 4 ohm from its centre label, so M5 came to about 21 ohm. Magic's extraction lumps half of each finger into the gate node and cannot judge L1.
     - medium
     - RF and LO gate buses 1 um wide, and the gate resistance counts the tracks and the bus. L1 is computed from the geometry.
     - The cargo test gate_resistance_against_a_hand_calculation.
     - fixed
   * - P3
     - With the tails inner, Magic's full rules found LU.2 (N-diff more than 15 um from a P-tap) in gm_array at 8 and 10 units a device.
     - medium
     - A substrate tap along the middle of each array, between the inner rows, landing on their outer VSS tracks.
     - DRC in ``signoff run``. Magic's full rules on gm_array at 10 units and quad_array at 12 units found no error.
     - fixed
   * - P4
     - With each track ending at its own bus, the B, SB and IFN_INT tracks ran up to 4.2 um further than their partners: A against B to ground 7.5 %, SA against SB 6.6 %.
     - medium
     - Every signal track runs past all buses.
     - checks/pair_balance.py in ``make check-extracted``.
     - fixed
   * - P5
     - The proposal named neither a VSS drop nor the current it was taken at, and a hand calculation gave 3.3 to 3.9 mV at 1.284 mA.
     - medium
     - The target is held at 0.8 mA a tail and tt, the current of the finding. The port moved to a 2 um left strap, the tail VSS tracks widened to 2 um and the tails to 120 um.
     - benches/arrays/tail_drop.py in ``make check-extracted``.
     - fixed at 0.8 mA; 1.6 times higher at 1.284 mA
   * - P6
     - Dummy straps run out to the VSS shield would short VTAIL to VSS in a tail row below L = 0.325 um.
     - medium
     - Dummies land on the VSS tracks over the diffusion wherever the row has them, and run out to their gate pads only in quad and pair rows, where they have islands of their own.
     - LVS in ``signoff run``. The reviewer's runs at tail L = 0.15 and 0.3 um.
     - fixed
   * - P7
     - A minimum finger width near 3 um would stop the planned halved-width fault (M1 at 2.5 um), and the message did not name the width.
     - medium
     - Narrow fingers fall back to the rule minimums with one via1 a landing, down to 1.69 um, and the message names the width needed.
     - The cargo test narrow_fingers_are_refused_with_the_device_named, just below and at the limit.
     - fixed; drawing M1 at its own width stays open as A3
   * - P8
     - At W = 100 um a 0.28 um strap carries its column current over up to 87.5 um, about 4.2 mV.
     - low
     - None in this step. RF fingers stay near 5 um, and a repeated track group every 5 to 10 um of finger is the fix if the sizer needs such fingers.
     - None.
     - open
   * - P9
     - Gate tracks on both sides put LOP beside LON and RF_GP beside RF_GN twice a row: C(LOP, LON) rose from 9.95 to about 25 fF, and RF_GP's total from 24.7 to about 52 fF, worth 0.15 to 0.5 dB of RF gain and LO swing against the 1 pF coupling capacitors.
     - low to medium
     - None in this step. The sizer of step 2 counts the wiring capacitance in the LO-port load and the RF divider. A VSS track between the two gate tracks of each side is the fix if it costs too much.
     - The sizer's gain and switching-efficiency figures, step 2.
     - open, step 2
   * - P10
     - npc sat exactly 0.09 um from the gate (npc.4), and neither of signoff's decks checks npc.
     - low
     - The first poly licon sits 0.2 um from the diffusion, so npc keeps 0.1 um from the gate.
     - The cargo test npc_keeps_its_distances_to_gates_and_poly_contacts, which holds both rules on the drawn arrays.
     - fixed
   * - P11
     - A bar spanning only the two fingers is 0.58 um wide and leaves 0.035 um of poly around a 2 x 2 licon array.
     - low
     - The bar reaches 0.05 um past the licons (0.61 um wide), 0.25 um from the next bar.
     - DRC in ``signoff run``.
     - fixed
   * - P12
     - The exact mirror held at HEAD only for some unit counts (quad 2, 8 and 16 units).
     - low
     - Each lower row is a half-row and the same half reversed with every device swapped for its partner.
     - The cargo test upper_half_mirrors_the_lower_net_for_net; quad_centroids_at_the_centre and transconductor_centroids_at_the_centre over several unit counts.
     - fixed
   * - P13
     - The single-ended difference C(LOP, IFP_INT) - C(LON, IFP_INT) is a common-mode term (0.05 fF), not the LO-to-IF feedthrough.
     - low
     - checks/pair_balance.py holds the differential sum within 10 aF.
     - Its tests test_feedthrough_at_the_limit, test_feedthrough_of_either_sign_fails and test_common_coupling_is_no_feedthrough.
     - fixed: -0.09 aF
   * - P14
     - 2.568 mA reaches the VSS label, 1.71 mA/um on a 1.5 um strap fed from one end.
     - low
     - The strap under the port is 2 um wide.
     - checks/current_density.py, with the current leaving under the port label.
     - fixed
   * - P15
     - The quad meets its 60 ohm target with gates contacted at one end through 2 x 2 licons (40.6 ohm), which would keep its earlier track plan.
     - low
     - None. One unit for every array keeps the near and far gate straps of each net balanced in every row, and lowers the LO gate resistance. The area it costs is stated in the note "Matched arrays".
     - None.
     - accepted

Review of the sizer, its benches and the schematic
--------------------------------------------------

After the sizer landed, a reviewer with no part in it read the sizer, the benches and the post-processing and confirmed faults by runs, beside a quad-alone study, a study of the benches' cost with ngspice's rusage, six design requests simulated at tt and a random draw of 30 mutations (seed 52183, 18 caught). The bench findings (B1, B3, G6, G7) are answered below with their runs, and the gain-model findings (G1 to G5, B2 and the mutants) with the runs of the `make check` recorded in the note "Sizer and whole-block schematic".

.. list-table:: Findings of the sizer review
   :header-rows: 1
   :widths: 5 25 7 27 26 10

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - State
   * - B1
     - The sign-off took 148 CPU minutes on the schematic, over 60 minutes on 2 cores. One conversion run took 167 CPU s, 87 % of it in the kit's res_xhigh_po bodies.
     - high
     - The conversion bench runs 1.65 us at a step held at 50 ps and fits the decay of the IF ports from 0.65 us. KLU is selected for every run through the configuration's [spice] options. The degeneration is one stripe of 200 x 0.36 um instead of four of 50 x 0.36 um, at the same body area, so the schematic holds 22 resistor instances instead of 25.
     - One conversion run at tt takes 29.9 CPU s and one quiescent run 13.5 s; KLU against Sparse gives the same gain and IIP3 at tt, ss_cold, ff_hot and two samples. ``benches/studies/conversion_forms.py`` and the note "Conversion and quiescent benches". The whole sign-off and the two-core CI run are timed in the note "Sizer and whole-block schematic", section "Time step and run time".
     - done: 24 min 14 s for a clean-clone ``.ci/run`` on 2 cores (commit a1c7824, 19 min 57 s before the prediction at six corners and the commutation check)
   * - B1 (extracted block)
     - With Magic's rc netlists of both arrays in place of M1 to M8, one run of the short conversion bench took 481 CPU s against 34.5 s on the schematic, and one quiescent run 216 s against 13.0 s, so the sign-off's 46 conversion and 46 quiescent runs would take 534 CPU minutes. Magic's capacitance-only netlists with the fingers merged run in the schematic's time, but against the rc netlists they read the gain 0.65 dB high, IIP3 0.72 dB low, the supply current 2.2 % high and the LO-to-IF isolation 52.8 dB high, because they lack the wiring resistance beside the degeneration and under the tails, and the imbalance of the two sides.
     - high
     - The block's benches simulate the arrays lumped by benches/netlists/lump_wiring.py from Magic's rc netlists, with the fingers of each device merged into one instance and each net's wiring resistance reduced to the resistance matrix of the mean finger drops at each device terminal. The lumped arrays hold 8 devices, 44 resistors and all 890.51 fF of Magic's wiring capacitance, and at tt they are within 0.012 dB of gain, 0.028 dB of IIP3, 0.001 % of supply current and 0.18 dB of isolation of the rc netlists. A conversion run takes 32.1 CPU s and a quiescent run 12.6 s, about 34 CPU minutes for the 46 and 46 runs.
     - benches/studies/lumped_bounds.py at tt, ff_hot and ff_hot_1v89, in the note "Matched arrays", section "Netlist of the block's benches". The capacitance-only netlists were measured once at tt when the netlist was chosen. signoff's pex with the lumped netlists as the arrays' own extraction, which matches them to the schematic. tests/netlists for the netlist writers.
     - measured at tt, ff_hot and ff_hot_1v89 (E2 below); the block's benches run on its own extraction once it is laid out, in step 3
   * - B2
     - The device table starts at a drain voltage of 0.2 V and stops at 0.4 V, so a gm/Id 20 request is refused at 0.199 V and the quad at 0.47 V is read off the grid.
     - low
     - The table holds drain voltages of 0.18, 0.2 and 0.3 to 0.8 V and a gate sweep to 1.95 V, regenerated by tech/sky130/characterise.py. Only the replicas' headroom reads above 0.8 V, where the table holds its top point and Vdsat moves less than 5 % from 0.7 V. The sizer now refuses a design only for a row of the specification or a design margin.
     - tests/sizer.rs a_pair_at_gm_over_id_20_sizes and lookup_between_table_points (0.45 V between grid points, 0.9 V read as 0.8 V, 0.17 V refused); tests/tech/test_devices.py test_drain_grid_spans_the_tail_and_the_quad and test_gm_over_gds_between_drain_points_matches_a_fresh_sweep.
     - done
   * - B3
     - The quad-alone figures of the sizer note (0.833, 0.95, 0.81 at a 1.2 V LO) came from no committed deck and did not repeat (0.866, 0.982, 0.931).
     - medium
     - benches/studies/quad_alone.sp with its driver benches/studies/quad_alone.py, and the sizer note's figures taken from it: 0.863 with the locked LO, 0.978 with the drains held, 0.929 at a 1.2 V LO, and the quad's IF conductance of 126 uS, which accounts for the loss within 1 %.
     - ``python3 benches/studies/quad_alone.py --scratch FOLDER`` (note "Studies on bare branches", section "Quad alone"); tests/studies/test_quad_alone.py against a synthetic record and a square-wave commutator.
     - done
   * - G1
     - The gain model lacks the quad's output conductance. While both devices of a switching pair conduct, a differential drain voltage moves the split of the tail current, 123 uS on the quad at L 0.15 um, which loads R_L (efficiency 0.866 against the sizer's 0.98).
     - high
     - The sizer solves each switching pair over the LO cycle and takes the mean conductance 2 (g_ds1 g_m2 + g_ds2 g_m1 + 2 g_ds1 g_ds2) / (g_m1 + g_m2 + g_ds1 + g_ds2) from the table's gm and gm/gds, which loads R_L in the gain and in the IF pole (derivation in the note "Sizer and whole-block schematic", section "Gain model"). The quad moved to L 0.3 um, which cuts the conductance to 36 uS at tt.
     - tests/sizer.rs quad_output_conductance_by_hand and if_load_on_stated_figures. ``make check-commutation``: the sizer's efficiency 0.76 %, 0.98 % and 0.90 % below the quad-alone deck at 60, 120 and 240 um (limit 3 %), with the deck's Y of 35.6, 37.0 and 45.3 uS against the sizer's 35.3, 36.4 and 42.5 uS (note "Studies on bare branches", section "Quad alone").
     - done
   * - G2
     - The gain model lacks the pair's gds. M5's 1.2 mS against about 15 mS of quad source conductance diverts about 7 % of the RF current.
     - medium
     - The node factor abs(g_s / (g_s + g_ds + j w C_A)), with g_s the switching pair's mean conductance at its common source over the LO cycle and g_ds from the table at the pair's bias (1.26 mS against 11.1 mS at tt).
     - The prediction check at six corners: every gain within 6.0 % of the conversion run on the schematic.
     - done
   * - G3
     - The gain is compared at tt only, where the error is smallest (+34 % at tt, +61 % at ff_hot). The 0.5 dB design margin at ff_hot was found by simulating.
     - high
     - checks/prediction.py holds gm, the table's Cgs and the gains at every corner of the sign-off's conversion run, each against an operating point of the schematic at that corner's own process, temperature, supply and passives, and prints the worst with its corner. The sizer gives every corner's gain with the card's resistor coefficient too, and holds the gain row plus the design's margin on the lower figure. The design moved (quad L 0.3 um, tails' drains 0.25 V, 14 tail units) to hold 11.78 dB at ff_hot with the coefficient, 1.28 dB over the row plus margin.
     - ``make check-prediction``: 36 figures within 25 %, the worst gain at ff_cold (-6.0 %); the binding corner ff_hot -1.0 %. tests/checks/test_prediction.py for the check, tests/sizer.rs a_gain_no_size_meets_is_refused, whose best figure named is the least gain of every corner with and without the coefficient.
     - done
   * - G4
     - The held Cgs compares ngspice with itself (174.19 against 174.20 fF). The book's 2Cgc/3 + Cov reads 28 to 31 % high and is only printed, and Cgd = Cov is never used.
     - medium
     - The LO-port loading uses the book's Cgs and Cgd (table 9.1 of the RF-IC engineering text), and the prediction check holds the formula's Cgs to 25 % as its own group. The quad's reads 9.7 to 19.6 % high. The pair's reads up to 31.5 % high in moderate inversion. A pair at L 0.3 um would meet 25 % but widens gm_array by 22 um, so the miss is listed as kunquadsizer:miss:cgs_formula with its figure (note "Sizer and whole-block schematic", section "Predicted against simulated at every corner").
     - ``make check-prediction``: listed miss, 5 of 12 formula figures outside 25 %, worst M5 at ff_hot +31.5 %. tests/checks/test_prediction.py test_whole_check_on_a_listed_formula_miss and test_each_row_verdict; tests/sizer_figures.rs lo_port_load_is_the_coupling_capacitor_in_series_with_the_gate_load.
     - listed miss
   * - G5
     - Headroom is held at ss and -40 C only. The least margin is 0.055 V on M7 and M8 at ff_hot, and with 8 tail units it is 0.040 V, under the design's 0.05 V, while the sizer still writes a sizing.
     - medium
     - Headroom is held at every corner, with and without the card's coefficient, and the least margin names its corner and device. The design's tails have 14 units and their drains sit at 0.25 V, so the least margin is 0.065 V on M1 to M4 at ff_hot_1v89 and the tails keep 0.071 V at ff_hot with the coefficient.
     - tests/sizer.rs tail_headroom_at_the_hot_fast_corner (8 tail units refused at ff_hot with the coefficient) and headroom_margin_at_the_least_corner (a margin just under the least passes, just over it is refused).
     - done
   * - G6
     - The floor bins at 2 and 7 MHz read fifth-order products (3 x 914 - 2 x 915 - 910 = 2 MHz), so IIP2 was left unprinted wherever IM2 lay within 20 dB of IM5.
     - medium
     - The floor is the rms of the bins up to 100 MHz that no product of RF order 7 or less reaches (36 to 100 MHz), and each IM bin is also held above half of what solving the decay's time constant moved it.
     - tests/post/test_tones.py test_im2_over_the_true_floor_resolves_with_im5_present, with fifth-order products 30 dB above the floor and IM2 0.1 dB either side of 20 dB over it. The sign-off resolves IIP2 in 33 of 40 samples (median +59.7 dBm), against 13 before.
     - done
   * - G7
     - The settling rule took the typical coupling capacitor. At ss, C_IF is 5.60 pF and 8 time constants end at 2.50 us, after the window opened at 2.3 us.
     - low
     - The time constant comes from the corner's own coupling capacitor and load resistor, from the sizing file's corner, and the fit needs 2 of them (0.625 us at ss, the window opens at 0.65 us).
     - tests/post/test_tones.py test_the_corner_sets_the_time_constant. The 3.3 us plain form at ss_cold is refused by the same rule in ``benches/studies/conversion_forms.py``.
     - done
   * - M05 to M28
     - Mutants that no test caught: the LO-port load's sign (M05), the cascode's VTAIL - ND (M06), the tail loop's break (M07), a zero headroom margin refused (M09), a renamed tt corner panicking (M10), the area's coupling capacitors counted three times (M14), the LO replica, tail and RF replica currents scaled or negated (M16, M17, M18), a corner without vdd (M23), the port piece (M25) and a doubled label (M28).
     - medium to low
     - A test for each, all in tests/sizer_figures.rs unless named otherwise. M05 lo_port_load_is_the_coupling_capacitor_in_series_with_the_gate_load. M06 cascode_headroom_is_taken_at_its_own_drain_voltage and cascode_vdsat_is_the_table_value_at_its_own_bias, and the same mutation in the bias solver's cascode lookup by cascode_sets_the_tails_drain_level_from_its_own_bias. M07 bias_solver_stops_once_settled. M09 zero_headroom_margin_is_accepted. M10 limits_without_a_tt_corner_are_refused_with_a_message. M14 area_counts_each_block_device_once. M16 to M18 bias_currents_follow_the_reported_voltages_and_resistors and sized_bias_currents_come_from_the_design_densities. M23 tests/checks/test_prediction.py test_missing_or_garbled_condition_names_itself and test_missing_or_garbled_sizing_fails. M28 tests/checks/test_current_density.py test_two_labels_of_one_port_on_one_piece_fail. M25 is equivalent now, because checks/current_density.py refuses a label whose sink touches more than one piece (test_label_where_two_pieces_touch_at_a_corner_fails), so the first and last piece are the same. The per-corner copies of the bias currents in the sizing file, which a probe showed no test read, were removed.
     - Each mutant was applied to a copy of the tree, in both forms where the review gave two (scaled and negated currents, the headroom entry and the lookup), and the named test failed there and passes on the tree.
     - done
   * - X1
     - Found while the block's bench netlist was measured. In the rc-extracted arrays, the sources of M3, M4 and M6 on B and SB see 0.39 ohm more mean wiring drop than their partners on A and SA, and the tail's drains on SB 0.18 ohm more than on SA. With the arrays in the schematic this gives about 0.54 mV of IF offset and sets the LO-to-IF isolation at 73 dB at tt. checks/pair_balance.py holds capacitance only and does not see it.
     - medium
     - Open for the whole-block layout, which will redraw the array wiring; a resistance balance of the matched pairs belongs with the pair balance check there.
     - The rc and lumped runs in the note "Matched arrays", section "Netlist of the block's benches".
     - open

Review of the bench budget and the block's bench netlist
--------------------------------------------------------

After the short conversion form, the held step, KLU and the lumped netlist of the extracted arrays landed, a reviewer with no part in them read the change and confirmed faults by runs, beside a study of what extraction costs the gain, a peer's sky130 mixer run through the project's benches, and a random draw of 30 mutations (seed 61703, 18 of 29 non-equivalent caught). E1, the gain that the drawn arrays take, is closed by the sizer's gain with the drawn arrays and the design resized for it, with the runs below.

.. list-table:: Findings of the bench-budget review
   :header-rows: 1
   :widths: 5 25 7 27 26 10

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - State
   * - E1
     - With Magic's rc netlists of both arrays in place of M1 to M8, the gain is 8.85 dB at ff_hot (10.49 on the schematic) and 9.17 dB at ff_hot_1v89 (10.79), and 13.09 dB at tt (14.84). At tt the review split the loss into wiring capacitance 1.07 dB (A and B 0.57, the RF gates 0.50, the tail nets 0.30, VSS 0.23, each removed alone), wiring resistance 0.66 dB (the tail nets 0.49) and junction areas 0.13 dB. The design meets the gain row on the schematic only.
     - high
     - The tool states each net's wiring capacitance, each device's junctions and each terminal's resistance from its own drawn geometry and the coefficients of the kit's Magic technology file (within 0.5 % of Magic's extraction). The sizer counts them in a second gain at every corner: the sources' drop in the degeneration, the RF gates' wiring in the divider, the IF nodes' wiring in the IF load, and the junctions and wiring at A and B through a model of node A over the LO cycle, whose study (note "Studies on bare branches", section "Capacitance at the common sources") found that A's motion at 2 f_LO, not a divider, costs the gain. The gain row and its margin are held on that gain, which refused the design of commit e451982 (10.37 dB at ff_hot with the coefficient). The design moved to C_RF of 2.5 pF, two stripes of R_DEG and tails of 0.6 mA (note "Sizer and whole-block schematic", section "What moved in the design").
     - ``make check-extracted`` (checks/parasitics.py: 95 figures, worst -0.48 %). ``make check-prediction``: the gain with the drawn arrays within 0.3 % of the extracted runs of ``make check-extracted-benches`` at tt and ff_hot_1v89. ``python3 benches/studies/extracted_arrays.py --coefficient`` at six corners and 40 samples on the lumped arrays: every binding row met, the least gain 11.249 dB at ff_hot with the card's coefficient (sizer 11.26 dB), supply at most 2.070 mA, offset -9.65 to +9.33 mV at 3 sigma, isolation at least 52.9 dB in every sample (note "Studies on bare branches", section "Extracted arrays at every corner and over the samples"); 10.247 dB there on the design of commit e451982.
     - done; the block's own wiring comes with its layout
   * - E2
     - The block's schematic is flat, so ``extracted =`` on the arrays never reaches its benches, and lump_wiring.py stopped on a whole block's extraction: an inner net such as SA was "no port of the cell", and a kit resistor line could not be read.
     - high
     - lump_wiring.py lumps every net to the node of its own name, port or inner, passes the kit's resistors and MIM capacitors through with their terminals lumped as a transistor's are, and gives each device's body a node of its own. It refuses a ground tie under 1e12 ohm, a realised network that moves any path resistance by more than 0.1 %, and capacitance moved across more than 20 ps of wiring. A net with many terminals behind one path is realised with a resistor for every pair, which the lumping does not limit yet. benches/netlists/substitute_arrays.py writes the block flat with the extracted arrays in place of the transistors that their fingers add up to, and benches/studies/lumped_bounds.py runs the bounds from it.
     - tests/netlists/test_lump_wiring.py: an inner net, a net without a node of its own name, a kit resistor and a MIM capacitor on lumped nets, terminals on the net's own node, an element outside the subcircuit, parallel devices that differ in one terminal, each threshold just under and just over (ground tie, zero path, coupling share), a reduction that opens a path, moved capacitance 0.5 % either side of its limit, the most moved net named in both orders, broken passives, and the cases that a probe of the reducer found (a resistor from a piece to itself, pieces that differ only in case, a floating net's tie, fingers weighted by nf against a hand value of 2.375 ohm, wiring on the ground node). tests/netlists/test_substitute_arrays.py: a flat block with an inner net reduced to its hand values, seven broken inputs, a stale extraction, ground in an extraction and a stray node, and a multiplier. The bounds at tt, ff_hot and ff_hot_1v89 (gain within 0.012 dB, IIP3 0.031 dB, supply 0.64 %, isolation 0.24 dB of the rc netlist). signoff's pex accepts the lumped arrays as their own extraction.
     - done; the block's own extraction takes the same path once it is laid out
   * - E3
     - The sizer note said that the gain at ff_hot is held with 0.49 dB to spare. On the drawn arrays it is 8.85 dB.
     - medium
     - The sizer note gives the gain with the drawn arrays beside the schematic's at every corner, and the rows are held on it. E1 records the review's figures.
     - The note "Sizer and whole-block schematic", sections "Gain with the drawn arrays", "Predicted against simulated at every corner" and "Schematic over the corners".
     - done
   * - E4
     - A record without a decay was accepted or refused by numerical noise: a DC-coupled peer mixer was refused in 17 of 18 runs (6.4 nV of DC against half a floor of 3.6 nV), and the one accepted printed a time constant of 260.9 ns that the circuit lacks. A sizing without a coupling capacitor could not be written.
     - medium
     - tones.py keeps the decay only where its level exceeds the larger of the floor and 5 of its standard errors, and otherwise prints no time constant, adds the decay's resolution to the bins read, and refuses a steady DC above that resolution on coupled ports. ``if_coupling_pf = 0`` marks DC-coupled ports, which are fitted without a decay and print their DC as if_dc_mv.
     - tests/post/test_tones.py: records without a decay at 50 and 10 ps, a steady DC on coupled ports (refused) and on DC-coupled ports (printed, within 1e-5 of the value put in, in both signs and at 10 ps), a decay and a DC 0.1 dB either side of their resolution, the standard error against the scatter of 40 draws, and every earlier record with its earlier figures. 22 tt records of the schematic give the earlier figures to the printed digit.
     - done
   * - E5
     - The "CPU s" of the forms table was ngspice's total analysis time, which counts elapsed time: 43.2 s against 22.1 s of CPU on a shared machine.
     - low
     - benches/studies/conversion_forms.py takes each run's user and system time from wait4 of its ``signoff sim`` process and keeps the analysis time as a column of wall time. benches/studies/lumped_bounds.py times each ngspice run the same way.
     - tests/studies/test_conversion_forms.py and test_lumped_bounds.py count a grandchild that burns CPU. The forms table in the note "Conversion and quiescent benches", whose other 108 figures repeat to the printed digit.
     - done
   * - E6
     - The lumped netlist reads IIP2 2.85 dB below the rc netlist at tt and 1.49 dB at ff_hot, and its merged devices get the kit's corner threshold shift of their whole width (-20.6 mV at ff against -23.2 mV for a 5 um finger), so the supply current reads 0.6 % low at the hot corners. No bound covers either.
     - low
     - Both are stated beside the bounds. IIP2 is bounded once it is reported from extracted runs. The schematic carries the same merged shift.
     - The bounds run: IIP2 2.90 dB low at tt, 1.43 dB at ff_hot and 1.46 dB at ff_hot_1v89; supply 0.001 %, 0.64 % and 0.61 % low. ``python3 benches/studies/run.py --study threshold``: the merged device 2.545 mV above its finger at ff and below it at ss, equal at tt (note "Studies on bare branches", section "Threshold of a merged device"), held by tests/studies/test_merged_threshold.py.
     - stated
   * - N01
     - checks/prediction.py: the quad's Cgs and Cgd swapped, so a passing check turns to +467 %.
     - high
     - A test.
     - tests/checks/test_prediction.py test_gate_capacitances_land_in_their_rows
     - done
   * - N05
     - checks/centroid.py: fingers of one device on different nets accepted.
     - high
     - A test.
     - tests/checks/test_centroid.py test_fingers_on_different_nets_fail, which also fails with the branch's condition made false.
     - done
   * - N06
     - checks/prediction.py: the predicted and simulated columns swapped in the printed table.
     - medium
     - A test.
     - tests/checks/test_prediction.py test_table_prints_predicted_before_simulated
     - done
   * - N10
     - benches/netlists/lump_wiring.py: an element outside a subcircuit lumped silently.
     - high
     - A test.
     - tests/netlists/test_lump_wiring.py test_an_element_outside_the_subcircuit_fails
     - done
   * - N12
     - checks/current_density.py: the first device skipped, so a gate-count mismatch passes at half the current.
     - high
     - A test.
     - tests/checks/test_current_density.py test_gate_count_mismatch_fails
     - done
   * - N13
     - checks/current_density.py: a tech LEF without layers gives another message.
     - low
     - A test.
     - tests/checks/test_current_density.py test_tech_lef_without_layers_fails
     - done
   * - N14
     - checks/current_density.py: the first layer's grid (li1) never checked.
     - high
     - A test. The kit gives li1 no figure, so li1 is printed and not judged, and the test holds the printed figure against a hand value (0.15 mA over a 0.34 um strap, 0.441 mA/um).
     - tests/checks/test_current_density.py test_li1_strap_carries_current_over_width
     - done
   * - N15
     - checks/centroid.py: lower-case labels no longer matched.
     - medium
     - A test.
     - tests/checks/test_centroid.py test_lower_case_labels_pass
     - done
   * - N24
     - checks/current_density.py: the limits line not printed.
     - low
     - A test.
     - tests/checks/test_current_density.py test_limits_line_names_the_fraction
     - done
   * - N25
     - benches/post/tones.py: the wrong message for a zero coupling. A zero coupling now marks DC-coupled ports (E4), so the message is that of a negative or garbled one.
     - low
     - A test.
     - tests/post/test_tones.py test_the_refused_corner_network_names_key_corner_and_range, eight refused couplings and loads with their whole messages
     - done
   * - N27
     - benches/post/records.py: the wrong data row named in the error.
     - low
     - A test.
     - tests/post/test_quiescent.py test_first_non_finite_data_row_is_named
     - done

Each of the eleven tests was run on a copy of the tree with its mutation applied and failed there, and passes on the tree.

Found while closing E1
----------------------

.. list-table:: Findings of the work on the drawn parasitics
   :header-rows: 1
   :widths: 5 25 7 27 26 10

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - State
   * - F1
     - A Monte Carlo sample of the block with substituted arrays carried other mismatch draws than the same sample of the schematic, because ngspice hands out the draws in the order of the instances and the lumped block wrote them in another order. With seed 2 the lumped M3 took M2's threshold shift, and sample 1 read +0.20 mV of offset against -3.35 mV on the schematic.
     - high
     - benches/studies/extracted_arrays.py writes the lumped block's kit instances in the schematic's order and under its names, and refuses a sample run unless an operating point of the schematic and of the extracted block print the same delvto of every transistor and value of every resistor head and MIM capacitor. benches/studies/lumped_bounds.py runs no samples.
     - tests/studies/test_extracted_arrays.py, including two swapped transistors of the kit that draw other values at seed 2. Every sample run of the full study passed the comparison.
     - done
   * - F2
     - The lumped netlist reads IIP3 0.337 dB above Magic's rc netlist at ff_hot_1v89 on the present sizing, past its bound of 0.3 dB (0.323 dB on the sizing of commit e451982).
     - low
     - Listed as kunquadsizer:miss:lumped_iip3 with its figure. The extracted IIP3 is 1.8 dB or more above its row at every corner, and the lumped netlist reads it high.
     - ``python3 benches/studies/lumped_bounds.py --corners ff_hot_1v89``: gain -0.015 dB, supply -0.70 %, isolation -0.02 dB, IIP3 +0.337 dB against the rc netlist.
     - listed miss
   * - F3
     - The note "Matched arrays" said that Magic's extraction stops at the gate edge. Magic places the gate terminal at the middle of the finger and counts the poly from there to each bar, about 60 % of M5's 13.1 ohm on the sizing of commit e451982.
     - low
     - The drawn gate figure follows Magic, and the note "Matched arrays" says that it is not the gate resistance of ``kunquadsizer gates``. The sizer's gain does not use the gate figures.
     - checks/parasitics.py holds every gate figure, the worst -0.10 %.
     - done

