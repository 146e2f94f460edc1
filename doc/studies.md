# Studies on bare branches

These studies run parts of the mixer apart from the block: bias branches and transconductor units for the resistor temperature coefficient, and the switching quad alone for its commutation efficiency.

## Resistor temperature coefficient

The mixer's bias current is (VDD - Vgs)/R_ref, and R_ref and the load resistors are both res_xhigh_po. ngspice holds the body of this resistor constant over temperature, because the kit writes the body as a voltage-dependent expression and the card's tc1 and tc2 are then not applied. The heads do take their own coefficient. Two cases were raised against the plan on this ground, the gain at the hot corner (S1) and the supply current at 1.89 V (S2). The block does not exist yet, so both cases were run on bare branches. The figures below belong to a reference branch and to single transconductor units, not to the mixer, and the crossing study on the whole block replaces them in step 4.

### Method

Every figure in this section comes from one command, run from the top of the repository:

    python3 benches/studies/run.py --scratch FOLDER

FOLDER must lie outside the repository. The driver runs `benches/studies/reference_branch.sp` and `benches/studies/gm_over_id_hot.sp` with ngspice 45 in batch mode, one thread a run and two runs at once. The 15 runs take about 3 s. Each run gets its own folder with a `header.spice` that holds the kit's corner section, with the passive corner swapped in as signoff does, and the run's temperature and parameters. The decks print their figures as `name = value` into `ngspice.log`, and the driver prints the tables below from them.

The card gives the body tc1 = -1.47e-3 - 5e-7 Rs per kelvin, where Rs is the sheet resistance of the passive corner (2000, 1700 and 2300 ohm/sq for typical, low and high), with tc2 = 2.7e-6 per kelvin squared and tnom = 25 C. With `tc_on = 1` the deck draws the resistor at the length l = 0.0592 + f (l0 - 0.0592) um, where 0.0592 um is the card's length offset and f is the card's body factor at the run temperature. The element thus stays the kit's resistor, with its heads, voltage coefficient and corner. The factor f is 0.9951 at 27 C, 0.7950 at 125 C with low passives and 1.1817 at -40 C with high passives. The resistance read back from the runs follows f within 0.4 %, the rest being the heads.

Below, "simulated" means the kit's models as ngspice runs them, and "with the card" means the same run with the body coefficient applied, which is what silicon is expected to do.

### S2: supply current at 1.89 V

The branch is a sky130_fd_pr__res_xhigh_po_5p73 from VDD into a diode-connected sky130_fd_pr__nfet_01v8. Two diodes run side by side in the same deck. The w40 diode (W/L 40/0.5, 8 fingers, Vgs 0.77 V at tt) sits near the tail's current density and stands for the plan. The w10 diode (W/L 10/0.5, 2 fingers, Vgs 0.94 V at tt) is strongly inverted. Resistor lengths of 11.6 um and 9.7 um set both branches near 250 uA at tt, 27 C and 1.8 V.

| Corner | Supply (V) | w40 simulated (uA) | w40 with the card (uA) | w10 simulated (uA) | w10 with the card (uA) |
|---|---|---|---|---|---|
| tt, 27 C | 1.80 | 250.7 | 251.9 | 250.5 | 251.6 |
| ff, 125 C, low passives | 1.71 | 280.7 | 344.2 | 267.1 | 318.1 |
| ff, 125 C, low passives | 1.80 | 304.1 | 373.2 | 291.4 | 347.5 |
| ff, 125 C, low passives | 1.89 | 327.6 | 402.3 | 315.9 | 377.2 |
| ss, -40 C, high passives | 1.80 | 211.1 | 180.8 | 217.4 | 188.4 |

The run folders are `reference_branch/CORNER_tc0` (simulated) and `reference_branch/CORNER_tc1` (with the card). The totals below scale the plan's 1.9 mA at tt by each branch's ratio to its simulated tt current, which assumes that every branch of the block follows its reference.

| Figure | w40 | w10 | Second review |
|---|---|---|---|
| ff, 125 C, low passives over tt, simulated | 1.213 | 1.163 | 1.20 |
| 1.89 V over 1.8 V at ff, 125 C, simulated | 1.077 | 1.084 | 1.07 to 1.08 |
| With the card over simulated, ff, 125 C, 1.8 V | 1.227 | 1.193 | 1.28 |
| With the card over simulated, ss, -40 C | 0.857 | 0.866 | |
| ff, 125 C, 1.89 V with the card over tt simulated | 1.605 | 1.506 | about 1.63 |
| Total there from 1.9 mA at tt (mA) | 3.05 | 2.86 | about 3.1 |
| tt ceiling for 3.0 mA there (mA) | 1.87 | 1.99 | 1.75 |

The supply step agrees with the review. The coefficient raises the current by 1.23x, not 1.28x, for two reasons. The low-passive card has tc1 = -2320 ppm/K, because its sheet is 1700 ohm/sq, and tc2 adds back 2.7 % at 125 C, so the body falls to 0.795 of its simulated value rather than 0.758. The diode's Vgs also rises by 23 mV with the higher current and takes part of the rise away. The w40 branch still exceeds 3 mA, by 0.05 mA.

For the design, the tt ceiling becomes 1.85 mA of simulated current, which puts the w40 branch at 2.97 mA at ff, 125 C, low passives and 1.89 V with the card. The plan's 1.6 mA in the tails and 0.25 mA in the bias branches add to exactly 1.85 mA, so the plan's currents stand, with no room above them. The review's 1.75 mA is stricter than the bare branch needs. A tail whose drain voltage follows VDD would make the block's current rise faster with supply than this branch does, so the crossing study's run at that corner decides, and the ceiling only keeps the sizer from starting above it.

### S1: gain at the hot corner

Gain goes as gm R_L = (gm/Id)(Id R_L). When silicon draws k times the simulated current, R_L and R_ref move together, so the load drop Id R_L follows the drop VDD - Vgs across the reference resistor, and gm/Id of the fixed-size pair moves to its value at k Id. The gain change in dB is the sum of the two changes.

The units are nfet_01v8 at L = 0.15 um and Vds = 0.4 V, with the source at 0.3 V (the tail's drain) and the body at 0 V. The w60 unit (W = 60 um, 12 fingers) gives gm/Id 12.9 at tt and 0.8 mA, the density of the first sketch. The w180 unit (W = 180 um, 36 fingers) gives 17.1, inside the plan's range of 15 to 18. gm is the derivative of the terminal drain current over a 1 mV sweep of Vgs, so the source and drain series resistance counts. The simulated current per side is 0.8 mA times the simulated ratio of the w40 branch to tt, and the current with the card uses its ratio with the card. The load drop change is that of VDD - Vgs in the w40 branch. The rows marked "review" take 0.8 mA and 1.28 x 0.8 mA at ff, 125 C with the load drop held, as the second review did.

| Corner | Unit | Id simulated (mA) | Id with the card (mA) | gm/Id simulated | gm/Id with the card | gm/Id change (dB) | Load drop change (dB) | Gain change (dB) |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | w60 | 0.800 | 0.804 | 12.95 | 12.93 | -0.01 | 0.00 | -0.02 |
| tt, 27 C, 1.8 V | w180 | 0.800 | 0.804 | 17.11 | 17.10 | -0.01 | 0.00 | -0.01 |
| ff, 125 C, review | w60 | 0.800 | 1.024 | 10.07 | 9.24 | -0.75 | held | -0.75 |
| ff, 125 C, review | w180 | 0.800 | 1.024 | 13.22 | 12.59 | -0.42 | held | -0.42 |
| ff, 125 C, low passives, 1.71 V | w60 | 0.896 | 1.098 | 9.70 | 9.00 | -0.65 | -0.20 | -0.85 |
| ff, 125 C, low passives, 1.71 V | w180 | 0.896 | 1.098 | 12.93 | 12.40 | -0.37 | -0.20 | -0.57 |
| ff, 125 C, low passives, 1.8 V | w60 | 0.970 | 1.191 | 9.42 | 8.71 | -0.69 | -0.19 | -0.88 |
| ff, 125 C, low passives, 1.8 V | w180 | 0.970 | 1.191 | 12.73 | 12.18 | -0.38 | -0.19 | -0.58 |
| ss, -40 C, high passives, 1.8 V | w60 | 0.674 | 0.577 | 15.45 | 16.30 | +0.46 | +0.09 | +0.56 |
| ss, -40 C, high passives, 1.8 V | w180 | 0.674 | 0.577 | 20.75 | 21.36 | +0.25 | +0.09 | +0.34 |

The run folders are `gm_over_id_hot/tt_tracked`, `ff_hot_review`, `ff_hot_1v71_tracked`, `ff_hot_tracked` and `ss_cold_tracked`, in the order of the table.

At the review's currents gm/Id falls by 0.75 dB at the sketch's density, close to the review's moderate-inversion figure of about 0.7 dB, and the square-law 1.1 dB does not apply. At the plan's density of gm/Id 17 it falls by only 0.42 dB. The load drop is not held, however. The reference diode's Vgs rises with the higher current and takes a larger share of VDD, so the drop falls by 0.2 dB at ff, 125 C. At the gain corner the two add to a loss of 0.57 dB to 0.85 dB. The cold corner moves the other way and gains 0.3 dB to 0.6 dB, so it is no gain risk. There the card lowers the current to 0.72 of tt (1.37 mA from 1.9 mA), which costs noise and bandwidth only.

For the design, the plan's 10.5 dB in simulation at ff, 125 C, low passives and 1.71 V gives 9.65 dB to 9.93 dB on silicon, so it does not hold 10 dB. The sizer must hold, in simulation at that corner, 10 dB plus the loss computed at its own gm/Id from the device table, with the plan's 0.5 dB margin on top. This is 11.1 dB when the pair runs at gm/Id 17 at tt and 11.4 dB at gm/Id 13. The crossing study then runs the conversion bench there with the card's coefficient applied to every res_xhigh_po and must show at least 10 dB.

The coefficient also lowers R_L by 20 % at ff, 125 C. The IF pole rises by 25 % and attenuates the LO at 910 MHz by about 2 dB less, which the quiescent bench of the crossing study shows in the isolation row.

## Quad alone

This study holds the block's switching quad alone, to separate its commutation loss from the losses of the pair and of nodes A and B. Every figure above the widths below comes from one command, run from the top of the repository:

    python3 benches/studies/quad_alone.py --scratch FOLDER

The deck `benches/studies/quad_alone.sp` holds M1 to M4 as the schematic draws them (nfet_01v8, W 120 um, L 0.15 um, nf 24), the block's LO network and its load network. The driver reads every size from the schematic `build/spice/gilbert_mixer.spice` and VLOB (1.2235 V, bias.volts.VLOB) from the sizing, and it stops if the schematic's connections, models or stripe count no longer match the deck. The LO and RF frequencies and the LO amplitude are the locked conditions at tt. The driver runs ngspice 45 with the .spiceinit of signoff's runs, one thread a run and two runs at once, and each run gets its own folder `quad_alone/CASE` under FOLDER with its `header.spice`, log, record `quad_alone.dat` and `figures.txt`.

- A and B are fed by ideal current sources of the sizing's tail current each (0.744 mA in the tables of this section down to "At the sizer's widths", from the sizing of that time) with 45 uA peak at the RF frequency, in antiphase, so the differential RF current is 90 uA peak.
- LOP and LON carry a 910 MHz sine, 0.6 V peak differential, into the 2 pF coupling capacitors, and the gates are biased from an ideal VLOB through the 20 kohm gate resistors.
- The load network is 6 stripes of res_xhigh_po_5p73 (l 19.88 um) from VDD 1.8 V to each IF node, with C_F (36.68 um square) across them.
- In the held cases the drains are tied through 1 mohm to ideal sources at the nominal run's mean drain level (0.9277 V). ngspice ends with a fatal error at `.if` once the kit's models are included, so a parameter switches this resistor between 1 mohm and 1 Tohm instead.

A zero-volt source in each drain lead carries that device's current. The IF current is (i1 + i4) - (i2 + i3), which is exactly the current that the load network takes at IFP_INT and IFN_INT, so it is measured directly and the network's own transfer is not in the figure. The efficiency is its fundamental at the IF divided by 2/pi times the differential RF current, the IF current of an ideal commutator. The pair shares take i1 - i2 against the current into A and i3 - i4 against the current into B, on the same scale. The maximum step is held at 20 ps, the record runs from 0.5 us to 1.5 us, and the 1 us window is sampled on the simulator's own steps. Every tone is a whole number of cycles in each half of the window, and the column "halves" is the efficiency of the second half less that of the first, which shows that the LO network and the drains have settled.

| Case | LO (V peak diff.) | RF (MHz) | Drains | Efficiency | Share A | Share B | Halves | IF voltage (mV peak) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| nominal | 0.6 | 914 | load network | 0.863 | 0.863 | 0.863 | +9e-10 | 57.2 | 47.5 |
| lo_1v2 | 1.2 | 914 | load network | 0.929 | 0.929 | 0.929 | +7e-10 | 61.6 | 51.0 |
| held_50mhz | 0.6 | 960 | held | 0.978 | 0.978 | 0.978 | -6e-11 | 0 | 44.0 |
| held_4mhz | 0.6 | 914 | held | 0.978 | 0.978 | 0.978 | +6e-12 | 0 | 42.1 |
| held_1v2 | 1.2 | 914 | held | 0.991 | 0.991 | 0.991 | -4e-12 | 0 | 43.7 |

With the drains held, the share is 0.978 with the IF at 50 MHz and at 4 MHz alike, close to the sizer's switching efficiency of 0.982. The load network takes it to 0.863. Two more runs hold the drains at the free run's IF voltage (4 MHz, the same LO) with no RF current, which gives the quad's own differential IF conductance Y over the LO cycle. The held share divided by |1 + Y Z|, with Z the load network's impedance from the free run (1158 ohm at -9.1 degrees), is the efficiency that this conductance alone would leave.

| Case | LO (V peak diff.) | Y (uS) | Phase of Y | Held share | Share over abs(1 + Y Z) | Efficiency, load network | CPU (s) |
|---|---|---|---|---|---|---|---|
| driven_if | 0.6 | 125.6 | +1.2 degrees | 0.978 | 0.854 | 0.863 | 40.3 |
| driven_if_1v2 | 1.2 | 64.8 | +3.0 degrees | 0.991 | 0.922 | 0.929 | 43.8 |

The quad's IF conductance thus accounts for the loss to within 1 %. Both devices of a pair conduct near the LO's zero crossings, and there a difference in their drain voltages moves the tail current between them, which the sizer's model of the switching pair, solved at fixed drains, leaves out. The 1.2 V LO shortens that time and halves Y.

The run folders are `quad_alone/nominal`, `lo_1v2`, `held_50mhz`, `held_4mhz`, `held_1v2`, `driven_if` and `driven_if_1v2`. The seven runs took 313 CPU s, 3 min on two cores with other work on the machine. The same command with `--max-step 10e-12` gave every efficiency within 5e-5 and Y within 0.1 % of these figures, at 75 to 83 CPU s a run.

The figures quoted in the review were 0.866 with the load network, 0.982 for the share with the drains held and 0.931 at a 1.2 V LO, 0.2 to 0.4 % above these. The definitions above follow the review's wording. Sampled on a grid that starts at the window's start, 5.6 ps off the simulator's steps, linear interpolation reads the 914 MHz current 0.13 % low and raises each efficiency by the same 0.13 %. The rest of the difference is not traced, because the review's decks are not in the repository.

### At the sizer's widths

The sizer models the same commutation at tt with the locked LO. It writes the model for the sized quad, half of it and twice it as `predictions.commutation` in the sizing, with the steering, the quad's IF conductance Y, the load network's impedance Z in the deck's conventions, the node factor and the efficiency. The mode `--widths` runs the nominal case at each of these widths, and `--driven-if` adds the driven_if case. Every width keeps the schematic's finger width (5 um) and L, so 60, 120 and 240 um are 12, 24 and 48 fingers. VLOB stays the sized one, so node A follows the width. The rest of the deck is unchanged. The runs go to `quad_alone/nominal_wWIDTH` and `quad_alone/driven_if_wWIDTH` under FOLDER:

    python3 benches/studies/quad_alone.py --widths --driven-if --sizing SIZING --schematic SCHEMATIC --scratch FOLDER

Node A is the mean of A and B over the window with the LO running, and the LO column is the fundamental of LO_GP - LO_GN. The sizer's node_a_v at the sized width equals its DC level of A (bias.volts.A), so the two columns are not the same quantity.

With the sizing of the tables above (quad L 0.15 um, VLOB 1.2235 V), whose sizer did not yet write the widths, the three widths were written into a copy of the sizing. Only the deck's figures are given here. At 120 um they repeat the nominal and driven_if runs above.

| Width (um) | Fingers | Efficiency | Y (uS) | Phase of Y | Node A (V) | LO at the gates (V peak diff.) | CPU, nominal and driven (s) |
|---|---|---|---|---|---|---|---|
| 60 | 12 | 0.869 | 114.0 | +0.6 degrees | 0.535 | 0.566 | 44.6, 44.1 |
| 120 | 24 | 0.863 | 125.6 | +1.2 degrees | 0.566 | 0.537 | 42.7, 46.0 |
| 240 | 48 | 0.836 | 148.9 | +2.0 degrees | 0.586 | 0.487 | 45.0, 44.8 |

The sizing that `kunquadsizer size designs/gilbert_mixer.toml` writes now has the quad at L 0.3 um and VLOB at 1.2483 V, and it carries the widths. The schematic is the one that `kunquadsizer netlist` writes from that sizing. The sizer's efficiency is its steering times the node factor, the share of the RF current that reaches the switches past the capacitance of A (two quad Cgs, as the deck has no pair), divided by abs(1 + Y Z). The column "deck steering" is the deck's efficiency times abs(1 + Y Z), with the phases of its own Y and Z, so it holds the deck's node loss as well.

| Width (um) | Fingers | Steering, sizer | Node, sizer | Deck steering | Y, sizer (uS) | Y, deck (uS) | Efficiency, sizer | Efficiency, deck | Error | CPU, nominal and driven (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| 60 | 12 | 0.967 | 0.992 | 0.967 | 35.3 | 35.6 | 0.9223 | 0.9294 | -0.76 % | 34.1, 38.4 |
| 120 | 24 | 0.974 | 0.984 | 0.968 | 36.4 | 37.0 | 0.9195 | 0.9286 | -0.98 % | 35.4, 37.9 |
| 240 | 48 | 0.972 | 0.961 | 0.946 | 42.5 | 45.3 | 0.8908 | 0.8989 | -0.90 % | 33.6, 35.5 |

These figures come from `python3 benches/studies/quad_alone.py --widths --driven-if --check --jobs 3` on the sizing and schematic of the `make check` recorded in the note "Sizer and whole-block schematic", six runs and 215 CPU s. The sizer reads every width within 1 % below the deck, inside the 3 % that `make check-commutation` holds at the three widths with the nominal case alone. Its Y is 1 to 6 % below the deck's, and at 240 um the deck's steering with its node loss is 0.946 against the sizer's 0.934.

With `--check`, the driver holds the sizer's efficiency within 3 % of the deck's at every width and ends with a line `commutation PASS` or `commutation FAIL` that names the worst width. It also fails on a sizing without the list or with a field that is not a number, on a width without a run, on a record without the RF tone and on an ngspice error, including one after which ngspice exits with status 0. `--reuse` measures the runs already under FOLDER and runs nothing. The Make target `check-commutation` runs the three nominal cases two at once with the check. On the sizing of this commit (tails of 0.6 mA) the sizer reads the deck's efficiency 0.73 %, 0.86 % and 0.54 % low at 60, 120 and 240 um (0.9269, 0.9184 and 0.8808 against 0.9337, 0.9264 and 0.8855). The deck took its tail current from a fixed 0.744 mA until this commit, and with the tails at 0.6 mA that put the check 8.1 % off at 240 um. Its command took 143 CPU s and 94 s wall on a shared machine, and with the sizing above it fails at 240 um.

## Threshold of a merged device

The schematic and the lumped netlist of the block's benches write each matched device as one instance of its whole width (W 120 um and nf 24 for a quad device), where the extraction holds its fingers one by one. The kit applies its corner shift of the threshold by the instance's width, so the two do not see the same threshold at the extreme corners. The deck `benches/studies/merged_threshold.sp` holds the merged M1 and one 5 um finger of it side by side at a gate of 0.6 V and a drain of 0.1 V, and reads the threshold of each from the operating point. Every figure below comes from

    python3 benches/studies/run.py --study threshold --scratch FOLDER

| Corner | Merged (mV) | Finger (mV) | Merged less finger (mV) |
|---|---|---|---|
| tt | 707.843 | 707.843 | 0.000 |
| ff_hot, ff_hot_1v71, ff_hot_1v89 | 621.049 | 618.504 | +2.545 |
| ss_cold | 779.388 | 781.933 | -2.545 |

The merged device thus conducts a little less than its fingers at ff and a little more at ss. On the block it reads the supply current 0.6 % under the per-finger extraction at the hot corners and leaves tt alone (note "Matched arrays", section "Netlist of the block's benches"). tests/studies/test_merged_threshold.py holds the agreement at tt and the equal and opposite shifts at ff and ss.

## Capacitance at the common sources

The switching quad's common sources A and B move at twice the LO frequency, because each pair's source follows the higher of its two gates and dips at every LO crossing. At the locked 0.6 V LO, A swings 161 mV peak to peak at tt with a 2 f_LO slope of 0.90 V/ns. The own capacitance of A (the quad's Cgs and M5's Cgd, 418 fF in the sizer's node factor at tt) is charged and discharged by that motion, and the current comes from the switches, because M5 holds the tail. The switch current of one pair therefore runs from 0.43 mA just before each crossing to 1.08 mA just after it, against a tail of 0.75 mA. Any capacitance added at A or B (wiring, or an extracted array) works on this waveform. This section measures the gain that it costs on the schematic of commit e451982 (tails of 0.75 mA, the quad at L 0.3 um) and gives the model that the sizer codes in src/sizer/node.rs.

The figures come from the commands listed under Runs, run from the top of the repository under `taskset -c 2,3` on the sizing and schematic of commit e451982. The plain command makes the runs and writes FOLDER/runs.json, and `--model` reads such files and runs nothing.

### Method

The driver runs `signoff sim signoff/gilbert_mixer.toml conversion --schematic --samples 0 --corner tt,ff_hot` once for its templates. Each case is a copy of the corner's run folder, in FOLDER/runs/CORNER/CASE, whose cells.spice has ideal capacitors added inside the block (`C_STUDY_A A VSS`, `C_STUDY_B B VSS`, or `C_STUDY_SA A SA`, `C_STUDY_SB B SB`). The block's own netlist is not changed. signoff refuses `--at lo_vpk_diff=1.2` on this deck, because the deck uses the parameter only inside an expression, so the driver sets `lo_vpk_diff` in its copy of run.sp instead. The copy also saves every node with the drain current, gm, gds and gmbs of M1 to M6 and writes A, B, SA, SB, the LO and RF gates and those probes to nodes.dat beside the bench's own record. The saves do not change the solution, and the gains of the template runs are repeated to the last printed digit.

The gain is the bench's own post-processing (tones.py) on each run, and a loss is the gain of the same corner and LO without the added capacitors less the case's gain. The waveform figures are the means over the 910 LO cycles of the post-processing's window (0.65 to 1.65 us), at 256 LO phases. The 2 f_LO slope is 4 pi f_LO times the amplitude of A's second LO harmonic. ngspice runs with one thread, two runs at once, and the seeds are signoff's.

### Measured losses

| Corner | LO (V peak diff.) | Added capacitance | Loss (dB) | A, swing (mV p-p) | 2 f_LO slope (V/ns) | A - SA, min (V) | Switch current, min to max (mA) |
|---|---|---|---|---|---|---|---|
| tt | 0.6 | none | | 161 | 0.90 | 0.230 | 0.43 to 1.08 |
| tt | 0.6 | 50 fF to VSS | 0.061 | 157 | 0.88 | 0.233 | 0.39 to 1.12 |
| tt | 0.6 | 100 fF to VSS | 0.133 | 153 | 0.86 | 0.236 | 0.36 to 1.15 |
| tt | 0.6 | 200 fF to VSS | 0.306 | 145 | 0.81 | 0.241 | 0.30 to 1.21 |
| tt | 0.6 | 50 fF to SA | 0.179 | 162 | 0.91 | 0.231 | 0.42 to 1.09 |
| tt | 0.6 | 100 fF to SA | 0.380 | 163 | 0.91 | 0.232 | 0.42 to 1.11 |
| tt | 0.9 | none | | 249 | 1.39 | 0.247 | 0.30 to 1.23 |
| tt | 0.9 | 100 fF to VSS | 0.279 | 233 | 1.30 | 0.258 | 0.21 to 1.33 |
| tt | 1.2 | none | | 310 | 1.72 | 0.268 | 0.22 to 1.34 |
| tt | 1.2 | 100 fF to VSS | 0.598 | 283 | 1.58 | 0.286 | 0.13 to 1.47 |
| tt | 1.2 | 200 fF to VSS | 1.455 | 256 | 1.44 | 0.304 | 0.07 to 1.58 |
| tt | 1.2 | 100 fF to SA | 0.826 | 311 | 1.73 | 0.271 | 0.20 to 1.43 |
| ff_hot | 0.6 | none | | 145 | 0.82 | 0.243 | 0.61 to 1.22 |
| ff_hot | 0.6 | 50 fF to VSS | 0.059 | 142 | 0.80 | 0.245 | 0.57 to 1.25 |
| ff_hot | 0.6 | 100 fF to VSS | 0.128 | 138 | 0.78 | 0.247 | 0.54 to 1.28 |
| ff_hot | 0.6 | 200 fF to VSS | 0.296 | 131 | 0.74 | 0.251 | 0.48 to 1.34 |
| ff_hot | 0.6 | 50 fF to SA | 0.129 | 146 | 0.82 | 0.244 | 0.60 to 1.23 |
| ff_hot | 0.6 | 100 fF to SA | 0.273 | 146 | 0.83 | 0.245 | 0.60 to 1.24 |
| ff_hot | 0.9 | none | | 222 | 1.24 | 0.257 | 0.46 to 1.37 |
| ff_hot | 0.9 | 100 fF to VSS | 0.310 | 208 | 1.16 | 0.265 | 0.37 to 1.48 |
| ff_hot | 1.2 | none | | 269 | 1.49 | 0.273 | 0.37 to 1.50 |
| ff_hot | 1.2 | 100 fF to VSS | 0.455 | 247 | 1.37 | 0.285 | 0.27 to 1.62 |
| ff_hot | 1.2 | 200 fF to VSS | 1.063 | 227 | 1.26 | 0.297 | 0.20 to 1.73 |
| ff_hot | 1.2 | 100 fF to SA | 0.559 | 269 | 1.49 | 0.276 | 0.35 to 1.57 |

The loss at IFP_INT - IFN_INT equals the loss at the ports within 0.001 dB in every case. At the locked LO, 100 fF to VSS costs 0.13 dB at both corners, and the same capacitance from A to SA costs 2.9 times as much at tt and 2.1 times at ff_hot. A larger LO raises the loss steeply: 100 fF costs 0.28 dB at 0.9 V and 0.60 dB at 1.2 V at tt.

The LO alone also costs gain on this schematic. Without added capacitance the gain at tt is 15.69 dB at 0.6 V, 15.71 dB at 0.9 V and 14.73 dB at 1.2 V (ff_hot 12.39, 12.09 and 10.99 dB), where the sizer's steering would rise with the amplitude. At 1.2 V, A rises to 0.81 V at the LO peak while the drains dip to 0.88 V with their own 2 f_LO ripple, so the on switch sits at Vds 0.076 V in triode, with gds 7.6 mS against gm + gmb 7.9 mS.

M5's drain-source voltage does not approach its Vdsat in any case. A - SA stays above 0.230 V at tt and 0.243 V at ff_hot, against a Vdsat of 0.069 and 0.095 V, and added capacitance raises its minimum, because it smooths A's dip.

### Model

The model takes the sizer's quantities at the corner: the device table's curves of the quad (L 0.3 um) and of the pair (L 0.15 um), VLOB, the drains' level (bias IFP_INT), the DC levels of A and SA, the tail current, the widths of M1 and M5, the LO amplitude at the gates (lo_gate_vpk, scaled with the LO at the ports), R_L, C_F, the IF coupling capacitor and the port load. The capacitances added from A to VSS (C_V) and from A to SA (C_S) are its inputs. It solves node A over the LO cycle in large signal and then the RF path on that trajectory as a linear periodically time-varying circuit.

**Large signal.** The gates sit at V_g1,2 = VLOB +- (A_g / 2) sin(w_LO t). Each switch carries I_k = W J(V_gk - V_A), with the table's density J read at vsb = V_A and vds = V_D - V_A. M5 holds the tail, and the current through C_S returns through M5 to SA, so it does not reach the switches. Node A then follows

    (Cgd5 + C_V + Cgs1 + Cgs2) dV_A/dt = I_1 + I_2 - I_T + Cgs1 dV_g1/dt + Cgs2 dV_g2/dt

with Cgs and Cgd from the table at each device's density. The equation is integrated with fourth-order Runge-Kutta at 1024 steps a cycle over four cycles. Each drain carries the switch current of one pair (M1 and M4 at IFP_INT carry I_1 + I_2 of side A by symmetry), so the drains ripple at the even LO harmonics h by

    V_D(t) = V_D0 - sum_h Z_cm(h w_LO) [I_1 + I_2]_h,   1 / Z_cm = 1 / R_L + Y_port + j w 2 Cgd_quad

and the trajectory is solved again with that ripple, five passes in all. M5 carries I_5 = I_T - C_S dV_A/dt, and its gm and gds are read at I_5 / W_5, vsb = V_SA and vds = V_A - V_SA.

**Small signal.** With g_k = gm_k + gmb_k + gds_k of each switch, the node voltage a and the differential half d of the drains obey

    d/dt(C(t) a) + (g_1 + g_2 + gds_5) a - (gds_1 - gds_2) d = -gm_5 v_g
    -(g_1 - g_2) a + (gds_1 + gds_2) d + Y_d * d = 0

with C(t) = Cgs1 + Cgs2 + Cgd5 + C_V + C_S, since SA is a virtual ground for the differential RF (R_DEG is 4.9 ohm), and Y_d = 1 / R_L + j w 2 C_F + Y_port + j w 2 Cgd_quad. Every coefficient is periodic in the LO, so a and d are sums over the sidebands w_RF + k w_LO, and with X_n the Fourier coefficients of a coefficient X over the cycle, the harmonic balance reads

    sum_m [G_(k-m) + j w_k C_(k-m)] a_m - sum_m B_(k-m) d_m = -S_k
    -sum_m D_(k-m) a_m + sum_m L_(k-m) d_m + Y_d(w_k) d_k = 0

with G = g_1 + g_2 + gds_5, D = g_1 - g_2, B = gds_1 - gds_2, L = gds_1 + gds_2, S = gm_5 and w_k = w_RF + k w_LO, for |k| up to 15. The IF voltage is d at k = -1. The loss is 20 log10 of its magnitude without the added capacitors over that with them, the mean over the 914 and 915 MHz tones. The drain equation holds the quad's IF conductance Y of the sizer, together with the feedback from a drain in triode to node A, which the sizer's model of a fixed drain leaves out.

**Below the table.** The table stops at vds 0.18 V, and at 1.2 V the on switch reaches 0.067 V. Below 0.18 V the current is scaled by tanh(vds / v_k) / tanh(0.18 V / v_k) with v_k = 0.75 Vdsat from the table, and gm and gds are its derivatives. The factor 0.75 was fitted to the on switch's operating points of the 1.2 V runs at tt (vds 0.067 to 0.19 V), where it meets the simulated current within 3 %, and gds within 8 % below vds 0.11 V but at half the run's at 0.16 V. The table's gmb is not stored, so it is the current's fall with vsb at a fixed vgs. Within the table the model's currents, gm + gmb and gds of M1 and M5, read at the run's own node voltages, lie within 2 % of the run's over the cycle except near the LO crossings, where a switch carries little current and the run's devices carry more than the quasi-static current (0.20 against 0.09 mA at 1.2 V).

### Measured against modelled

| Corner | LO (V) | Added capacitance | Measured (dB) | Model (dB) | Error | Sizer's node factor (dB) |
|---|---|---|---|---|---|---|
| tt | 0.6 | 50 fF to VSS | 0.061 | 0.068 | +12 % | 0.040 |
| tt | 0.6 | 100 fF to VSS | 0.133 | 0.148 | +11 % | 0.084 |
| tt | 0.6 | 200 fF to VSS | 0.306 | 0.335 | +9 % | 0.183 |
| tt | 0.6 | 50 fF to SA | 0.179 | 0.175 | -3 % | 0.040 |
| tt | 0.6 | 100 fF to SA | 0.380 | 0.370 | -3 % | 0.084 |
| tt | 0.9 | 100 fF to VSS | 0.279 | 0.306 | +9 % | 0.084 |
| tt | 1.2 | 100 fF to VSS | 0.598 | 0.764 | +28 % | 0.084 |
| tt | 1.2 | 200 fF to VSS | 1.455 | 1.761 | +21 % | 0.183 |
| tt | 1.2 | 100 fF to SA | 0.826 | 0.991 | +20 % | 0.084 |
| ff_hot | 0.6 | 50 fF to VSS | 0.059 | 0.057 | -4 % | 0.035 |
| ff_hot | 0.6 | 100 fF to VSS | 0.128 | 0.123 | -4 % | 0.073 |
| ff_hot | 0.6 | 200 fF to VSS | 0.296 | 0.283 | -4 % | 0.159 |
| ff_hot | 0.6 | 50 fF to SA | 0.129 | 0.125 | -3 % | 0.035 |
| ff_hot | 0.6 | 100 fF to SA | 0.273 | 0.265 | -3 % | 0.073 |
| ff_hot | 0.9 | 100 fF to VSS | 0.310 | 0.335 | +8 % | 0.073 |
| ff_hot | 1.2 | 100 fF to VSS | 0.455 | 0.571 | +26 % | 0.073 |
| ff_hot | 1.2 | 200 fF to VSS | 1.063 | 1.296 | +22 % | 0.159 |
| ff_hot | 1.2 | 100 fF to SA | 0.559 | 0.631 | +13 % | 0.073 |

The error is taken on the losses in dB. At the locked LO and at 0.9 V every case lies within 12 %, and the factor for C(A, SA) is met within 3 %. At 1.2 V the model reads 13 to 28 % high, and two cases (100 fF to VSS, +28 % at tt and +26 % at ff_hot) lie outside 25 %. There the model's switches are starved further than the run's (0.16 against 0.22 mA at tt without added capacitance), and the run's devices carry more current at the crossings than the quasi-static table gives, which points to their channel charge. The last column is the loss that the sizer's node factor abs(g_s / (g_s + g_ds + j w C_A)) gives for the same capacitance. It holds about 60 % of the loss at the locked LO and does not depend on the LO.

Node A's waveform in the model follows the run's: the mean level within 13 mV, the swing within 6 %, the 2 f_LO slope 3 to 8 % low, the minimum of A - SA within 18 mV and the switch current's peak within 8 %. The LO amplitude at the gates is the sizer's, which reads 3 % below the run's.

### What costs the gain

The model was run with one mechanism removed at a time (`--variants`). The losses in dB at tt are:

| Case | Model | Added C only in small signal | Added C only in large signal | Drains held | M5 held at its mean | No drain ripple | A quasi-static, drains held |
|---|---|---|---|---|---|---|---|
| 100 fF to VSS, 0.6 V | 0.148 | 0.128 | 0.008 | 0.131 | 0.147 | 0.144 | 0.061 |
| 100 fF to SA, 0.6 V | 0.370 | 0.128 | 0.212 | 0.336 | 0.136 | 0.373 | 0.203 |
| 100 fF to VSS, 0.9 V | 0.306 | 0.178 | 0.099 | 0.196 | 0.303 | 0.241 | 0.062 |
| 100 fF to VSS, 1.2 V | 0.764 | 0.361 | 0.292 | 0.143 | 0.741 | 0.397 | 0.063 |
| 100 fF to SA, 1.2 V | 0.991 | 0.361 | 0.572 | 0.754 | 0.377 | 0.947 | 0.340 |

- **Capacitance to VSS at the locked LO.** Almost all of the loss remains when the added capacitance is left out of the large-signal solution, so it is not the extra charging current that costs gain. It is the RF current of M5 dividing between the switches' source conductance and C over the LO cycle. Where the pair is starved before each crossing its conductance is low, C stores RF charge there and hands it to the other switch after the crossing, which returns it with the wrong sign. On a quasi-static trajectory, symmetric about each crossing, 100 fF costs 0.061 dB with the drains held instead of 0.131 dB, so the asymmetry that the own capacitance's charging current gives the switches doubles the loss.
- **Capacitance from A to SA.** In small signal C(A, SA) acts as C to VSS, because SA is a virtual ground for the differential RF. In large signal its charging current passes through M5, whose current and gm then move at 2 f_LO. A's motion lags the LO crossings, because A is charged through the switches, so part of that modulation falls in phase with the LO's fundamental and mixes the RF current down with the wrong sign. Holding M5's gm and gds at their means removes this part and leaves the loss of C to VSS.
- **Larger LO.** A moves faster, so the own capacitance starves the switches further, and the on switch enters triode at the LO peaks, where the drain's IF voltage reaches node A through its gds. Both the large-signal part and the drain feedback then grow, and they do not add: with the drains held the model gives 0.143 dB instead of 0.764 dB at 1.2 V. Without the drains' 2 f_LO ripple the switch stays out of triode longer and the loss falls to 0.397 dB. With A quasi-static and the drains held, 100 fF costs 0.061, 0.062 and 0.063 dB at 0.6, 0.9 and 1.2 V, so the whole dependence on the LO comes from the charging of A and from the drains.
- **M5's Vds.** A - SA never falls below 0.23 V, and at the locked LO holding M5's gm and gds at their means changes the loss of C to VSS by 0.001 to 0.016 dB, so the pair's headroom plays no part in this design.

### The sizer's own gain error

The own capacitance of A takes part in the same mechanism. The model's efficiency (the IF voltage over 2/pi gm_5 v_g times the drains' impedance without Y) is given below against the same model with A solved quasi-statically, as the sizer solves it, and against the sizer's own steering x node x Y factor in the same terms (`--own`).

| Corner | Sizer (dB) | Simulated (dB) | Sizer's error (dB) | Sizer's factor | Model, A quasi-static | Model | Charging term (dB) | Model against sizer (dB) | Error with the model (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 15.74 | 15.69 | +0.05 | 0.8256 | 0.8316 | 0.8297 | -0.02 | +0.04 | +0.09 |
| ss_cold | 17.48 | 17.51 | -0.03 | 0.8631 | 0.8698 | 0.8626 | -0.07 | -0.00 | -0.04 |
| ss_hot | 14.66 | 14.59 | +0.07 | 0.8245 | 0.8306 | 0.8251 | -0.06 | +0.01 | +0.07 |
| ff_cold | 15.37 | 15.91 | -0.54 | 0.7783 | 0.8116 | 0.8097 | -0.02 | +0.34 | -0.20 |
| ff_hot | 12.30 | 12.39 | -0.09 | 0.7423 | 0.7496 | 0.7475 | -0.02 | +0.06 | -0.03 |
| ff_hot_1v89 | 12.80 | 12.75 | +0.05 | 0.7390 | 0.7393 | 0.7370 | -0.03 | -0.02 | +0.02 |

The charging of A's own capacitance costs 0.02 to 0.07 dB at the locked LO, so it explains none of the sizer's -0.54 dB at ff_cold and only a part of its +0.05 to +0.07 dB at tt and ss_hot. At ff_cold the model as a whole reads 0.34 dB above the sizer's factor, which would leave the error at -0.20 dB, but the same 0.36 dB appears with A quasi-static. It comes from the time-varying treatment of node A and the drains in place of the sizer's mean g_s and Y, which matters most at ff_cold, where M5's g_ds is largest (2.8 mS). It is not traced further here. The simulated gains come from the base runs of this study at each corner.

### Runs

| Runs | Command | CPU (s) |
|---|---|---|
| 12 cases at tt and ff_hot | `common_source.py --out FOLDER` | 832.5 (ngspice) |
| base at ss_cold, ss_hot, ff_cold, ff_hot_1v89 | `common_source.py --out FOLDER2 --corners ss_cold,ss_hot,ff_cold,ff_hot_1v89 --cases base` | 127.6 (ngspice) |
| model with variants, tt, and the own capacitance at six corners | `common_source.py --model --variants --own --corners tt --measured FOLDER/runs.json --measured FOLDER2/runs.json` | 243.1 (model) |
| model with variants, ff_hot | `common_source.py --model --variants --corners ff_hot --measured ...` | 219.0 (model) |

The 28 conversion runs took 30 to 43 CPU s each, 11 min 10 s wall with the templates and the post-processing, two at a time on two shared cores. The model takes about 4 CPU s a case.

### Limits

- The 1.2 V cases lie 13 to 28 % high, which the quasi-static table cannot fix. A table with vds below 0.18 V would replace the fitted factor 0.75, and the devices' charge at the crossings would need a non-quasi-static term.
- The small-signal model leaves out M5's Cgd feedback to its gate and the RF divider, which the runs show to change by less than 0.1 dB with 200 fF at 1.2 V.
- SA is held at its DC level in the large-signal solution, while the runs show it moving 6 to 18 mV at 2 f_LO at tt and ff_hot.
- The model reads the sizing and the schematic of one sizing, with the quad at L 0.3 um and the pair at L 0.15 um. The earlier quad at L 0.15 um was not run.

### In the sizer

src/sizer/node.rs holds the same model in Rust, and the sizer calls it at every corner and stage. Its resolution is 128 LO phases with one fourth-order Runge-Kutta step a phase, two cycles and five passes of the drain ripple, against the study's 256 phases, four steps, four cycles and five passes. Curves are fetched once at each point of the table's vsb and vds grid and blended between them. One solve takes 1.7 to 3.3 ms in a release build. On the sizing of this commit (tails of 0.6 mA), the script's `--model` and the Rust code give these losses at the locked LO:

| Corner | Added capacitance | Study (dB) | Sizer's resolution (dB) |
|---|---|---|---|
| tt | 100 fF to VSS | 0.2134 | 0.2133 |
| tt | 100 fF to SA | 0.5217 | 0.5217 |
| ff_hot | 100 fF to VSS | 0.1693 | 0.1693 |
| ff_hot | 100 fF to SA | 0.3705 | 0.3705 |

The study's figures come from `python3 benches/studies/common_source.py --model --corners tt,ff_hot --cases vss_100,sa_100`, which without measured runs runs the model alone, and tests/node.rs holds the Rust code to them within 3 % of the loss. At twice the locked LO the sizer's resolution lies within 1 % of the study's. Capacitance from A to B carries no charging current, because A and B move together at 2 f_LO, and it counts twice in the small-signal solution, because the two nodes move in antiphase at the RF.

## Extracted arrays at every corner and over the samples

The block's benches are run on the schematic with the lumped rc netlists of quad_array and gm_array in place of M1 to M8, at the six corners and over the 40 mismatch samples that signoff draws at tt. Every binding row of the limits file is held against these runs. The block is built as in the note "Matched arrays", section "Bounds": substitute_arrays.py places Magic's rc arrays of the last `signoff run signoff/gilbert_mixer.toml --only pex` into the block, and lump_wiring.py reduces them. The run folders are those of `signoff sim signoff/gilbert_mixer.toml conversion quiescent --schematic`, once at the six corners with `--samples 0` and once at tt with `--samples 40`, so the corners, seeds and parameters are signoff's own. ngspice runs one thread in a copy of each folder with the block replaced, and each record is post-processed by the bench's own script.

    python3 benches/studies/extracted_arrays.py --coefficient --jobs 2

The figures of the design of this commit come from this command with `--templates build/signoff/gilbert_mixer/spec` and `--jobs 4`, in the run folders of the sign-off of the `make check` that became this commit, which hold the corners and the 40 samples. Those of the design of commit e451982 come from the same command with the two signoff runs made beforehand and passed with `--templates`. It writes the limits rows in the form of signoff's values.csv, with netlist `extracted` or `extracted_card`, and every figure of every run in figures.csv, both under build/studies/extracted_arrays/spec. The run folders are laid out as signoff's, so conversion/CORNER/post.log sits beside values.csv.

### Mismatch of a sample

A sample run sets MC_MM_SWITCH = 1 and `.option seed=N`, and the kit's models draw each instance's deviation from that seed. ngspice takes the draws in the order in which it expands the instances, and each transistor, resistor and MIM capacitor of the kit takes its own. lump_wiring.py writes the instances in the order of their names, and substitute_arrays.py places the arrays after the rest of the block. A sample of the lumped block therefore carried other draws than the same sample of the schematic. On the design of commit e451982, with seed 2 the lumped M3 took the threshold shift that the schematic gives M2 (+0.153 mV against its own -1.320 mV), and sample 1 read an offset of +0.20 mV where the schematic reads -3.35 mV.

The study writes the lumped block with its kit instances in the schematic's order and under the schematic's names, and the wiring after them. Before each sample run, an operating point of the template's schematic and one of the extracted block print the delvto of every transistor, both heads of every resistor and the value of every MIM capacitor (64 quantities), and the run is refused unless every one agrees. All 80 sample runs agreed. Sample by sample, the extracted block then reads the gain 1.720 dB lower with a sigma of 0.006 dB, and the offset 0.660 mV higher with a sigma of 0.070 mV, so each sample keeps its own mismatch. The bounds study runs no samples and is not affected.

### Resistor coefficient at 125 C

With `--coefficient`, each bench runs again at ss_hot, ff_hot and ff_hot_1v89 with every res_xhigh_po body drawn at l = 0.0592 + f (l0 - 0.0592) um, as in section "Resistor temperature coefficient". The factor f is taken at the corner's temperature from the sheet in the kit's parameter file that the run includes. It is 0.7650 at ss_hot (2300 ohm/sq) and 0.7950 at ff_hot and ff_hot_1v89 (1700 ohm/sq), and 22 bodies are redrawn.

### Corners, design of this commit

| Corner | Netlist | Gain (dB) | Gain at IFP_INT-IFN_INT (dB) | IIP3 (dBm) | Supply (mA) | Offset (mV) | Isolation (dB) | CPU s, conversion | CPU s, quiescent |
|---|---|---|---|---|---|---|---|---|---|
| tt | schematic | 16.209 | 17.111 | -1.483 | 1.3000 | -0.011 | 181.4 | | |
| tt | extracted | 14.748 | 15.650 | -0.636 | 1.2790 | 0.525 | 74.93 | 35.4 | 15.8 |
| ss_cold | schematic | 17.892 | 18.695 | -3.206 | 1.0912 | -0.016 | 180.0 | | |
| ss_cold | extracted | 16.415 | 17.219 | -2.391 | 1.0736 | 0.424 | 76.86 | 35.4 | 14.5 |
| ss_hot | schematic | 14.862 | 15.666 | -2.010 | 1.1724 | -0.015 | 181.6 | | |
| ss_hot | extracted | 13.407 | 14.211 | -1.098 | 1.1578 | 0.449 | 78.67 | 30.9 | 15.3 |
| ss_hot | extracted, card's coefficient | 13.316 | 14.119 | -0.026 | 1.4813 | 0.528 | 75.14 | 32.1 | 13.9 |
| ff_cold | schematic | 16.591 | 17.611 | -1.024 | 1.4832 | -0.007 | 182.6 | | |
| ff_cold | extracted | 15.033 | 16.053 | -0.194 | 1.4526 | 0.719 | 70.83 | 33.1 | 14.5 |
| ff_hot | schematic | 13.084 | 14.103 | -0.029 | 1.5872 | -0.007 | 183.6 | | |
| ff_hot | extracted | 11.682 | 12.702 | 1.546 | 1.5616 | 0.713 | 72.87 | 33.7 | 19.7 |
| ff_hot | extracted, card's coefficient | 11.249 | 12.268 | 2.599 | 1.9242 | 0.849 | 69.80 | 34.5 | 15.2 |
| ff_hot_1v89 | schematic | 13.497 | 14.517 | -1.000 | 1.7072 | -0.007 | 184.8 | | |
| ff_hot_1v89 | extracted | 12.127 | 13.146 | 0.938 | 1.6784 | 0.801 | 71.85 | 31.8 | 14.2 |
| ff_hot_1v89 | extracted, card's coefficient | 11.671 | 12.691 | 2.146 | 2.0704 | 0.960 | 68.76 | 32.4 | 16.6 |

Every binding row is met on the extracted block at every corner, and the study prints `extracted PASS`. The least margin is the gain at ff_hot with the card's coefficient, 11.249 dB against the row's 10 dB, where the sizer predicts 11.26 dB with the drawn arrays. The drawn arrays take 1.37 to 1.56 dB of gain against the schematic, which now carries their junctions, and raise IIP3 by 0.8 to 1.9 dB. The lumped netlist reads IIP3 0.34 dB above Magic's rc netlist at ff_hot_1v89 (listed as kunquadsizer:miss:lumped_iip3), which the margin of 2.6 dB at ss_cold covers. The largest supply current is 2.070 mA, at ff_hot_1v89 with the coefficient.

### Samples, design of this commit

| Figure | Netlist | Mean | Sigma | Worst | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|---|---|
| Gain (dB) | schematic | 16.217 | 0.109 | 15.980 (sample 6) | | |
| Gain (dB) | extracted | 14.756 | 0.109 | 14.520 (sample 6) | | |
| IIP3 (dBm) | schematic | -1.535 | 0.165 | -1.989 (sample 28) | | |
| IIP3 (dBm) | extracted | -0.668 | 0.105 | -0.952 (sample 28) | | |
| Supply (mA) | schematic | 1.3026 | 0.0229 | 1.3484 (sample 39) | | |
| Supply (mA) | extracted | 1.2815 | 0.0222 | 1.3258 (sample 39) | | |
| Offset (mV) | schematic | -0.709 | 3.093 | | -9.988 | 8.571 |
| Offset (mV) | extracted | -0.162 | 3.163 | | -9.652 | 9.328 |
| Isolation (dB) | schematic | 68.95 | 13.82 | 51.31 (sample 39) | | |
| Isolation (dB) | extracted | 67.35 | 8.76 | 52.86 (sample 39) | | |

Every kit instance of the extracted block carried the draw of signoff's own sample in all 80 sample runs. The whole study took 2434 CPU s, 2326 s of it in the 98 ngspice runs of the extracted block, with four runs at once on six cores.

### Corners, design of commit e451982

| Corner | Netlist | Gain (dB) | Gain at IFP_INT-IFN_INT (dB) | IIP3 (dBm) | Supply (mA) | Offset (mV) | Isolation (dB) | CPU s, conversion | CPU s, quiescent |
|---|---|---|---|---|---|---|---|---|---|
| tt | schematic | 15.690 | 16.592 | -0.616 | 1.6213 | 0.000 | 264.0 | | |
| tt | extracted | 13.968 | 14.870 | 0.274 | 1.5882 | 0.666 | 73.12 | 34.0 | 14.2 |
| ss_cold | schematic | 17.512 | 18.315 | -2.220 | 1.3625 | 0.000 | 266.1 | | |
| ss_cold | extracted | 15.725 | 16.528 | -1.571 | 1.3346 | 0.533 | 75.14 | 32.5 | 12.8 |
| ss_hot | schematic | 14.590 | 15.394 | -1.213 | 1.4610 | 0.000 | 263.2 | | |
| ss_hot | extracted | 12.757 | 13.560 | -0.419 | 1.4379 | 0.556 | 76.93 | 32.8 | 13.0 |
| ss_hot | extracted, card's coefficient | 12.596 | 13.399 | 0.724 | 1.8368 | 0.666 | 73.34 | 32.3 | 14.8 |
| ff_cold | schematic | 15.915 | 16.935 | -0.087 | 1.8503 | 0.000 | 281.5 | | |
| ff_cold | extracted | 14.112 | 15.132 | 0.905 | 1.8023 | 0.911 | 68.97 | 34.0 | 14.8 |
| ff_hot | schematic | 12.392 | 13.412 | 0.427 | 1.9762 | 0.000 | 281.7 | | |
| ff_hot | extracted | 10.765 | 11.785 | 2.323 | 1.9359 | 0.896 | 71.00 | 31.3 | 15.0 |
| ff_hot | extracted, card's coefficient | 10.247 | 11.267 | 3.450 | 2.3812 | 1.066 | 67.94 | 37.5 | 14.8 |
| ff_hot_1v89 | schematic | 12.752 | 13.772 | -0.604 | 2.1267 | 0.000 | 267.5 | | |
| ff_hot_1v89 | extracted | 11.170 | 12.190 | 1.628 | 2.0816 | 1.007 | 69.97 | 41.0 | 14.2 |
| ff_hot_1v89 | extracted, card's coefficient | 10.631 | 11.650 | 2.914 | 2.5634 | 1.203 | 66.91 | 37.6 | 15.2 |

On that design the drawn arrays take 1.58 to 1.83 dB of gain and 1.6 to 2.6 % of supply current, and raise IIP3 by 0.65 to 2.23 dB. The card's coefficient raises the supply current by 1.23 times at ff_hot and ff_hot_1v89 and 1.28 times at ss_hot, and takes a further 0.16 to 0.54 dB of gain. The least margin of any row is the gain at ff_hot with the card's coefficient, 10.247 dB against the row's 10 dB. The largest supply current is 2.563 mA, at ff_hot_1v89 with the coefficient. The offset of 0.5 to 1.2 mV at the corners and the isolation of 67 to 77 dB follow the resistive imbalance of the two sides, as in the bounds study.

### Samples, design of commit e451982

| Figure | Netlist | Mean | Sigma | Worst | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|---|---|
| Gain (dB) | schematic | 15.709 | 0.103 | 15.525 (sample 1) | | |
| Gain (dB) | extracted | 13.989 | 0.109 | 13.796 (sample 1) | | |
| IIP3 (dBm) | schematic | -0.739 | 0.272 | -1.581 (sample 7) | | |
| IIP3 (dBm) | extracted | 0.208 | 0.141 | -0.241 (sample 7) | | |
| Supply (mA) | schematic | 1.6286 | 0.0315 | 1.6953 (sample 7) | | |
| Supply (mA) | extracted | 1.5952 | 0.0303 | 1.6594 (sample 7) | | |
| Offset (mV) | schematic | 0.256 | 3.538 | | -10.358 | 10.870 |
| Offset (mV) | extracted | 0.916 | 3.561 | | -9.768 | 11.600 |
| Isolation (dB) | schematic | 69.27 | 11.73 | 52.64 (sample 39) | | |
| Isolation (dB) | extracted | 68.57 | 8.91 | 54.71 (sample 39) | | |

Sigma is the sample standard deviation, as signoff takes it. Every row is met on the extracted block, and the study prints `extracted PASS`. The offset's 3 sigma range lies 3.4 mV inside the row. The isolation of a sample is the sum of its mismatch and the wiring's imbalance, so it moves by 10.6 dB (sigma) between the two netlists while the offset moves by 0.07 mV. IIP2, a stretch row, is resolved in 38 of the 40 samples, from +47.7 to +70.6 dBm with a median of +60.8 dBm (the schematic's is +55.9 dBm). The lumped netlist reads IIP2 1.4 to 2.9 dB below the rc netlist at the corners of the bounds study, so this median waits for rc runs.

### Cost

The CPU seconds are user and system time from wait4 of each ngspice process, with two runs at once on two cores of a shared machine. A conversion run takes 27.8 to 41.0 s (34.0 s at tt) and a quiescent run 12.5 to 18.0 s (14.2 s at tt), close to the schematic's. The whole study takes 2477 CPU s and 20.8 minutes, and signoff's two runs of the schematic that it starts from take 2517 CPU s and 24.0 minutes more.

`python3 benches/studies/extracted_arrays.py --corners tt,ff_hot_1v89 --benches conversion --samples 0 --templates build/signoff/gilbert_mixer/spec` runs the conversion bench at the two corners in the run folders of the sign-off just made, and judges gain_db and iip3_dbm there. In the run folders of the study's own corner run it took 81.5 CPU s and 42 s with two jobs. Without `--templates` it starts `signoff sim` itself, which adds the two schematic runs.

tests/studies/test_extracted_arrays.py holds the sample sigma and the 3 sigma range against a hand figure, the worst of unequal values in both orders, the card's factor at three corners and the drawn length for a known factor, every row just met and just missed, a card run held to the rows, rows left out named, a missing run, template or figure and a garbled figure refused, and the instance order. On the kit itself, two transistors swapped in a block of six instances carry other draws at seed 2, which the check refuses, and the schematic's order restores them.
