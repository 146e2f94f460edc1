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

- A and B are fed by ideal current sources of 0.744 mA each with 45 uA peak at the RF frequency, in antiphase, so the differential RF current is 90 uA peak.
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

With `--check`, the driver holds the sizer's efficiency within 3 % of the deck's at every width and ends with a line `commutation PASS` or `commutation FAIL` that names the worst width. It also fails on a sizing without the list or with a field that is not a number, on a width without a run, on a record without the RF tone and on an ngspice error, including one after which ngspice exits with status 0. `--reuse` measures the runs already under FOLDER and runs nothing. The Make target `check-commutation` runs the three nominal cases two at once with the check. Its command took 143 CPU s and 94 s wall on a shared machine, and with the sizing above it fails at 240 um.

## Threshold of a merged device

The schematic and the lumped netlist of the block's benches write each matched device as one instance of its whole width (W 120 um and nf 24 for a quad device), where the extraction holds its fingers one by one. The kit applies its corner shift of the threshold by the instance's width, so the two do not see the same threshold at the extreme corners. The deck `benches/studies/merged_threshold.sp` holds the merged M1 and one 5 um finger of it side by side at a gate of 0.6 V and a drain of 0.1 V, and reads the threshold of each from the operating point. Every figure below comes from

    python3 benches/studies/run.py --study threshold --scratch FOLDER

| Corner | Merged (mV) | Finger (mV) | Merged less finger (mV) |
|---|---|---|---|
| tt | 707.843 | 707.843 | 0.000 |
| ff_hot, ff_hot_1v71, ff_hot_1v89 | 621.049 | 618.504 | +2.545 |
| ss_cold | 779.388 | 781.933 | -2.545 |

The merged device thus conducts a little less than its fingers at ff and a little more at ss. On the block it reads the supply current 0.6 % under the per-finger extraction at the hot corners and leaves tt alone (note "Matched arrays", section "Netlist of the block's benches"). tests/studies/test_merged_threshold.py holds the agreement at tt and the equal and opposite shifts at ff and ss.
