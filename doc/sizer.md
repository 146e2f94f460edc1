# Sizer and whole-block schematic

The mixer is sized from equations by `kunquadsizer size designs/gilbert_mixer.toml`. The sizer reads the locked limits and test conditions from `signoff/gilbert_mixer.limits.toml` and the project's own corner from `signoff/gilbert_mixer.toml`, the design choices and margins from the design file, and the device figures from `tech/sky130/devices.toml`. It writes `build/sizing/gilbert_mixer.json`, which holds every device, bias level and predicted figure and the margin to each row. The netlister turns that file into the schematic `build/spice/gilbert_mixer.spice`, and the layout stage draws the two matched arrays from it.

## Circuit

The core is the Gilbert cell of the RF-IC engineering text, section 13.4.4. Every element is a kit device, and the schematic is one flat subcircuit. The matched devices are single kit instances with their fingers in nf, and every resistor stripe is an instance of its own, because the kit's fixed-width resistors take `mult` only into their mismatch and ngspice then draws one stripe where several were meant.

| Device | Nets | Size (`make size` at the design file of this commit) |
|---|---|---|
| M1 to M4 | quad, gates on LO_GP and LO_GN | 12 units of two 5 um fingers, L 0.15 um |
| M5, M6 | pair, A and B from RF_GP and RF_GN to SA and SB | 24 units of two 5 um fingers, L 0.15 um |
| M7, M8 | tails, SA and SB to VSS, gate VTAIL | 10 units of two 10 um fingers, L 0.5 um |
| RL_P, RL_N | loads, VDD to IFP_INT and IFN_INT | 6 stripes of res_xhigh_po 5.73 x 19.88 um, 1173 ohm |
| R_DEG | degeneration, SA to SB | 1 stripe of res_xhigh_po 200 x 0.36 um, 4.88 ohm |
| C_F | IF filter, IFP_INT to IFN_INT | cap_mim_m3_1 36.7 um square, 2.71 pF, pole at 25 MHz |
| C_IFP, C_IFN | IF coupling | 49.9 um square, 5.0 pF |
| C_RFP, C_RFN, C_LOP, C_LON | RF and LO coupling | 31.5 um square, 2.0 pF |
| R_RFGP, R_RFGN, R_LOGP, R_LOGN | gate bias from VRFB and VLOB | res_xhigh_po 0.69 x 6.34 um, 20 kohm |
| R_REF, MREF, MRC | reference: (VDD - Vgs)/R_REF into MREF, whose drain MRC holds at the tails' drain level | 14.2 kohm, MREF 2 x 10/0.5 um, MRC 5 x 5/0.15 um |
| MCL | clamp of VTAIL to VDD, off in operation | 0.42/0.15 um |
| R_RFB, MRB, R_RFT | RF replica: VRFB one pair Vgs above the tails' drain level | 26.3 kohm, 2 x 5/0.15 um, 7.0 kohm |
| R_LOB, MLB, R_LOA | LO replica: VLOB one quad Vgs above the level of A and B | 18.4 kohm, 2 x 5/0.15 um, 14.4 kohm |

The reference branch has a false operating point in the kit's models. The body of res_xhigh_po is written with a voltage coefficient that turns its resistance negative above several volts, and without MCL ngspice's operating point at ss and -40 C settled with VTAIL at 43 V and 37 mA of supply. MCL conducts only above VDD plus a threshold, so it removes that solution and carries no current in operation.

## Sizing

The design file fixes the choices: 0.75 mA in each tail at tt, gm/Id of 18 in the pair, 0.88 V of load drop, A and B at 0.45 V and the tails' drains at 0.22 V, and the coupling capacitors. The sizer then computes, in this order:

- the pair's width from gm/Id in the device table, rounded up to an even number of units
- the load from the drop, with the fewest 5.73 um stripes whose body area meets the load's share of the offset budget
- the quad's gate area from its share of the offset budget, with the LO amplitude at the gates from the coupling divider, and at least the design's 12 units
- the reference, cascode and replica branches from the table's Vgs at each device's density
- the capacitors from their targets, square, from the table's area and perimeter capacitance

Every offset term adds in power against a 3.5 mV sigma. The threshold coefficient is taken at the measured geometry nearest the quad's unit (4.01 mV um at W 10, L 0.15 um in the device table), not the card's 3.36 mV um, because the kit raises the mismatch of short devices. The transconductor and tail mismatch is counted as zero at DC, because their commutated difference lands at the LO frequency. The isolation budget takes that difference at 4 sigma under the IF pole.

The gain is (2/pi) gm R_L times the switching efficiency, the degeneration factor, the loss at nodes A and B, the RF coupling divider, and the IF pole and coupling divider into the locked load. Cgs = 2 Cgc/3 + Cov and Cgd = Cov (RF-IC engineering text, table 9.1) are reported beside the table's operating-point values, which the dividers use. The switching efficiency solves each switching pair at every LO phase from the table's Vgs and gm/Id and takes the fundamental of the RF current's share. The supply current at ff and 125 C is given with the card's temperature coefficient of the resistor body as well as without it, because ngspice does not apply it.

A specification that no size meets ends the run with the row's name and the best figure, and no sizing file is written. `size` takes about 0.05 s.

## Predicted against simulated at tt

The figures below come from `make check-prediction` after the `make check` of the working tree that became this commit (tt operating point in build/prediction, conversion run of the sign-off). The error of a gain is taken on its voltage ratio.

| Figure | Predicted | Simulated | Error | Held to 25 % |
|---|---|---|---|---|
| gm of M5 | 13.53 mS | 13.60 mS | -0.5 % | yes |
| gm of M1 at the balanced point | 6.827 mS | 6.861 mS | -0.5 % | yes |
| Cgs of M5, table | 174.2 fF | 174.2 fF | 0.0 % | yes |
| Cgs of M5, table 9.1 formula | 222.6 fF | 174.2 fF | +27.8 % | printed |
| Cgs of M1, table | 85.6 fF | 84.83 fF | +0.9 % | yes |
| Cgs of M1, table 9.1 formula | 111.3 fF | 84.83 fF | +31.2 % | printed |
| gain at the ports | 17.37 dB | 14.84 dB | +33.8 % | yes, missed |
| gain at IFP_INT - IFN_INT | 18.28 dB | 15.74 dB | +33.8 % | yes, missed |
| V(A), V(SA), V(IFP_INT) | 0.450, 0.212, 0.925 V | 0.445, 0.200, 0.926 V | | printed |
| tail, reference, supply | 0.746, 0.075, 1.629 mA | 0.746, 0.075, 1.631 mA | | printed |

The simulated Cgs is ngspice's intrinsic Cgs plus the model's overlap cgso times W, the convention of the device table, so the table's figure agrees by construction and the comparison checks the lookup and the bias point. The formula of table 9.1 assumes strong inversion, and the pair and the quad run in moderate inversion, where the channel gives less than 2/3 of Cgc to the source.

gm, Cgs, the node voltages and the branch currents agree within a few percent. The gain does not. The sizer's switching efficiency is 0.98, and the bench loses more than that. The quad-alone study (`python3 benches/studies/quad_alone.py --scratch FOLDER`, note "Studies on bare branches", section "Quad alone") holds M1 to M4 as the schematic draws them, with the block's LO and load networks, and feeds A and B from ideal current sources with 45 uA peak at 914 MHz on 0.744 mA. Its commutation efficiency, the IF current that the load network takes over 2/pi times the differential RF current, is 0.863 with the locked LO and 0.929 with the LO at 1.2 V peak differential. With the drains held at their operating level and the RF current 50 MHz from the LO, the share of the RF current between the two devices of a pair has a fundamental of 0.978, close to the sizer's 0.982. The sizer's model of the switching pair thus holds at fixed drains. The loss lies in the quad's own differential conductance at the IF, 126 uS over the LO cycle as measured with the drains driven at the IF voltage, which shunts the load network's 1158 ohm and alone would leave 0.854 of the held 0.978. The sizer does not count this conductance, and the quad alone loses 1.12 dB against the sizer's figure (0.863 against 0.982) of the 2.54 dB by which the gain at IFP_INT - IFN_INT is missed. The remaining 1.42 dB is not found yet, and the row `kunquadsizer:sizer:prediction` stays open with this figure.

## Schematic over the corners

`make check` signs off with SIGNOFF OPEN. Every /schematic item passes, and the rows stay pending only because the block is not laid out. The figures are from that run (build/signoff/gilbert_mixer/spec/values.csv); ff_hot_1v89 is the project's corner at 1.89 V.

| Corner | Gain (dB) | IIP3 (dBm) | Supply (mA) | Isolation (dB) |
|---|---|---|---|---|
| tt | 14.84 | +0.29 | 1.637 | 274.7 |
| ss_cold | 17.07 | -1.87 | 1.380 | 263.2 |
| ss_hot | 14.27 | +0.23 | 1.470 | 260.0 |
| ff_cold | 14.53 | +0.33 | 1.878 | 279.1 |
| ff_hot | 10.49 | +3.71 | 1.983 | 282.1 |
| ff_hot_1v89 | 10.79 | +3.55 | 2.139 | 265.5 |
| Limit | at least 10 | at least -5 | at most 3 | at least 35 |
| Least margin | 0.49 at ff_hot | 3.13 at ss_cold | 0.86 at ff_hot_1v89 | 225 at ss_hot |

The gain falls by 4.3 dB from tt to ff and 125 C, where the sizer predicts 2.7 dB. gm/Id of the pair falls from 16.8 to 13.6 there, which is 1.9 dB with the slightly larger load drop, and the rest is lost in the quad. The design raised the load drop to 0.88 V and lowered A and B to 0.45 V and the tails' drains to 0.22 V, with 200 um tails, after the first sizing (0.80 V, 0.55 V, 0.28 V, 120 um tails) gave 9.49 dB at ff_hot. On the schematic the gain there is held with 0.49 dB to spare, about the design's margin of 0.5 dB and no more. The drawn arrays take more than that: with Magic's rc netlists of both arrays in the block, the gain is 8.85 dB at ff_hot and 9.17 dB at ff_hot_1v89, 1.15 and 0.83 dB under the row (note "Matched arrays", section "Netlist of the block's benches"). The sizer does not count the arrays' parasitics yet, so the design meets the gain row on the schematic only. The resistor coefficient that ngspice leaves out and the supply of 1.71 V take about 0.6 to 0.9 dB more at that corner (note "Studies on bare branches"), so the crossing study of step 4 is expected to miss 10 dB there with this design.

The isolation at the corners is the numerical floor of a perfectly matched schematic. At the corners, IM2 is unresolved, as a balanced schematic gives none.

## Monte Carlo of the quiescent bench

The same run holds the tt corner over 40 mismatch samples with fixed seeds. The conversion bench runs them too.

| Figure | Mean | Sigma | Least or worst | Limit |
|---|---|---|---|---|
| offset_mv | +0.18 mV | 4.09 mV | -12.10 and +12.46 mV at 3 sigma | within 15 mV at 3 sigma |
| lo_if_isolation_db | 68.8 dB | 10.6 dB | 52.6 dB | at least 35 dB |
| supply_ma | 1.644 mA | 0.030 mA | 1.701 mA | at most 3 mA |
| gain_db | 14.86 dB | 0.09 dB | 14.71 dB | at least 10 dB |
| iip3_dbm | +0.25 dBm | 0.05 dB | +0.08 dBm | at least -5 dBm |

The offset sigma is 4.09 mV against the sizer's 2.94 mV (loads 2.18 mV, quad 1.97 mV). The samples are not those of the previous sizing, because the degeneration is now one resistor instance instead of four and the kit's mismatch draws fall differently on the same seeds (3.68 mV there). The transconductor term that the budget counts as zero, or a larger quad coefficient than the table's nearest geometry, may make up the rest; a 40-sample sigma is itself known to about 11 %. IIP2 is resolved in 33 of the 40 samples, from +47.8 to +67.7 dBm with a median of +59.7 dBm, where the earlier floor resolved 13 (note "Conversion and quiescent benches"). In the other 7 the IM2 bin lies within 20 dB of its resolution, the post-processing prints no figure, and signoff reports the stretch row as not measured.

## Time step and run time

The conversion bench runs 1.65 us at a step held at 50 ps and fits the decay of the IF ports, and the quiescent bench runs 0.15 us. The choice of the step, the fit and the cost of one run are in the note "Conversion and quiescent benches". The quad alone reads the same commutation efficiency at a 20 ps and a 10 ps step (note "Studies on bare branches").

The `make check` of the working tree that became this commit took 9 min 40 s of wall time on 8 cores, with other runs sharing the machine, and 42 min of user CPU time, a rebuild of the tool included; its sign-off spent 440 s of wall time on the 92 bench runs.

| Run (commit 388dd08) | Wall time | CPU time |
|---|---|---|
| `signoff run signoff/gilbert_mixer.toml`, working tree, `taskset -c 2-7` (6 cores) | 358 s, spec 340 s | 2030 s user, 26 s system |
| `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a clean clone (2 cores) | 1197 s (19 min 57 s), spec 978 s | |

The two-core run fetched and built the tool's crates from an empty HOME and ended with exit 0 and SIGNOFF OPEN. The six-core sign-off ran beside it on the other cores for its first 6 minutes. The two-core time is a third of the 60-minute budget, before the block's extracted netlists enter the benches.

## Area

The sizer's estimate is 22130 um2: 17710 um2 of device footprints and 25 % for routing, shields and rings. This is over the 20000 um2 row and over the plan's 17000 um2 target, mostly because the RF and LO coupling capacitors are 2 pF each, not the plan's 1 pF. The 1 pF capacitors cost about 0.6 dB of gain at ff and 125 C, where the gain has 0.5 dB of margin on the schematic and none with the drawn arrays. The layout of the whole block decides, and MIM capacitors can be placed over the resistors and the bias generator.
