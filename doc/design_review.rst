Findings against the plan
=========================

The table below holds every finding raised against the mixer's plan. R1 to R11 are the findings of the plan's review, with its failing cases and estimates. S1 and S2 are two cases raised later against the resistor temperature coefficient, which were run on bare branches in the note "Resistor temperature coefficient on bare branches". For each finding the table gives the failing case, the severity, the fix or the reason for none, the test or run that covers it, and the step of the work in which that test arrives. Only the matched arrays of step 1 are built so far, so the coverage is written as what will cover each finding, and the last column says whether anything has run.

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
     - The window opens after at least 8 time constants of the IF port network. The post-processing prints the empty 2 and 7 MHz bins and voids the run when an IM bin lies within 20 dB of that floor.
     - A tones.py test with tones started from rest through the coupling network, which must return the known IIP3 within 1 dB. A tt run with short and long settling, compared.
     - 2
     - planned, step 2
   * - R2
     - The gain budget left out the IF coupling loss into the locked load and the RF coupling divider. The sketch's 13.1 dB at tt becomes about 10 dB, and ff, 125 C falls to about 7 dB.
     - high
     - IF coupling capacitors of 5 pF, both dividers in the sizer, and gm/Id raised into the IIP3 margin. The targets are 14.5 dB at tt and 10.5 dB at ff, 125 C, low passives and 1.71 V, the latter raised by S1.
     - The conversion bench prints the gain at IFP_INT - IFN_INT and at the ports, and their difference must match the computed coupling loss.
     - 2, then 3
     - planned, step 2
   * - R3
     - The offset budget did not close. Loads of 150 um2 and quad gates of 6 um2 give 17.8 mV at 3 sigma against 15 mV.
     - high
     - Every term adds in power against a 3.5 mV sigma target, with about 500 um2 of body for each load and 12 um2 of gate for each quad device.
     - A sizer test that adds the offset terms. The 40-sample quiescent bench on the schematic.
     - 2 and 4
     - planned, step 2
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
     - The tt operating point prints each tail current and load drop, inside the 25 % comparison of prediction and simulation.
     - 2
     - planned, step 2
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
     - The operating point at ss and -40 C prints Vds - Vdsat of every device.
     - 2
     - planned, step 2
   * - R11
     - ngspice applies no temperature coefficient to the body of res_xhigh_po, so the current at ff, 125 C on silicon is higher than simulated.
     - medium
     - The sizer budgets the current with the card's coefficient. The tt ceiling becomes 1.85 mA by S2, and the datasheet states the limitation.
     - The bare-branch runs of S1 and S2, which read the body constant over temperature. A sizer test of the current at 125 C with the coefficient.
     - run, then 2
     - run on bare branches, sizer test planned, step 2
   * - S1
     - Silicon draws 1.23 times the simulated current at ff, 125 C, low passives and 1.71 V. gm/Id of the fixed-size pair falls and the load drop falls with the diode's rising Vgs, so silicon gain is 0.57 to 0.85 dB below simulation, and the plan's 10.5 dB gives 9.65 to 9.93 dB.
     - high
     - The sizer holds 10 dB plus the loss at its own gm/Id plus 0.5 dB there in simulation, which is 11.1 dB at gm/Id 17 and 11.4 dB at gm/Id 13. The crossing study follows the rule below.
     - The bare-branch runs of gm/Id and load drop. A sizer test of the loss from the device table. The crossing study with the coefficient applied.
     - run, then 2 and 4
     - run on bare branches, block planned, step 4
   * - S2
     - From 1.9 mA at tt, silicon draws about 3.05 mA at ff, 125 C, low passives and 1.89 V, over the 3 mA row. The supply corner was never run.
     - medium
     - The tt ceiling becomes 1.85 mA of simulated current, which the plan's 1.6 mA in the tails and 0.25 mA in the bias branches meet exactly. The crossing study adds ff, 125 C, low passives at 1.89 V, with the rule below.
     - The bare-branch run of the reference at that corner. The corner ff_hot_1v89 (ff, 125 C, low passives, 1.89 V) in the project's sign-off configuration, which holds every row there once the benches exist. The quiescent bench of the crossing study at that corner with the coefficient applied.
     - 1, then 4
     - run on bare branches, corner configured in step 1, block planned, step 4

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
     - DRC and LVS in ``signoff run``. No current-density check exists in the project or in signoff.
     - fixed in step 1
   * - A2
     - The buses followed the port order, so the LOP bus ran 4.9 um beside IFN_INT (about 0.4 fF, four times the plan's visible level of 0.1 fF) with no counterpart on IFP_INT.
     - medium
     - Source and drain buses first, then a VSS shield bus, then the gate buses.
     - The cargo test a_ground_shield_separates_gate_buses_from_the_others.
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
