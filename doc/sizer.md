# Sizer and whole-block schematic

The mixer is sized from equations by `kunquadsizer size designs/gilbert_mixer.toml`. The sizer reads the locked limits and test conditions from `signoff/gilbert_mixer.limits.toml` and the project's own corner from `signoff/gilbert_mixer.toml`, the design choices and margins from the design file, and the device figures from `tech/sky130/devices.toml`. It writes `build/sizing/gilbert_mixer.json`, which holds every device, bias level and predicted figure and the margin to each row. The netlister turns that file into the schematic `build/spice/gilbert_mixer.spice`, and the layout stage draws the two matched arrays from it.

## Circuit

The core is the Gilbert cell of the RF-IC engineering text, section 13.4.4. Every element is a kit device, and the schematic is one flat subcircuit. The matched devices are single kit instances with their fingers in nf and the drain and source areas and perimeters of their drawn arrays (ad, as, pd, ps), and every resistor stripe is an instance of its own, because the kit's fixed-width resistors take `mult` only into their mismatch and ngspice then draws one stripe where several were meant.

| Device | Nets | Size (`make size` at the design file of this commit) |
|---|---|---|
| M1 to M4 | quad, gates on LO_GP and LO_GN | 12 units of two 5 um fingers, L 0.3 um |
| M5, M6 | pair, A and B from RF_GP and RF_GN to SA and SB | 18 units of two 5 um fingers, L 0.15 um |
| M7, M8 | tails, SA and SB to VSS, gate VTAIL | 14 units of two 10 um fingers, L 0.5 um |
| RL_P, RL_N | loads, VDD to IFP_INT and IFN_INT | 6 stripes of res_xhigh_po 5.73 x 24.88 um, 1467 ohm |
| R_DEG | degeneration, SA to SB | 2 stripes of res_xhigh_po 200 x 0.36 um, 2.44 ohm |
| C_F | IF filter, IFP_INT to IFN_INT | cap_mim_m3_1 32.8 um square, 2.17 pF, pole at 25 MHz |
| C_IFP, C_IFN | IF coupling | 49.9 um square, 5.0 pF |
| C_RFP, C_RFN | RF coupling | 35.2 um square, 2.5 pF |
| C_LOP, C_LON | LO coupling | 31.5 um square, 2.0 pF |
| R_RFGP, R_RFGN, R_LOGP, R_LOGN | gate bias from VRFB and VLOB | res_xhigh_po 0.69 x 6.34 um, 20 kohm |
| R_REF, MREF, MRC | reference: (VDD - Vgs)/R_REF into MREF, whose drain MRC holds at the tails' drain level | 25.8 kohm, MREF 2 x 10/0.5 um, MRC 3 x 5/0.15 um |
| MCL | clamp of VTAIL to VDD, off in operation | 0.42/0.15 um |
| R_RFB, MRB, R_RFT | RF replica: VRFB one pair Vgs above the tails' drain level | 23.5 kohm, 2 x 5/0.15 um, 7.5 kohm |
| R_LOB, MLB, R_LOA | LO replica: VLOB one quad Vgs above the level of A and B | 22.5 kohm, 2 x 5/0.3 um, 18.0 kohm |

The reference branch has a false operating point in the kit's models. The body of res_xhigh_po is written with a voltage coefficient that turns its resistance negative above several volts, and without MCL ngspice's operating point at ss and -40 C settled with VTAIL at 43 V and 37 mA of supply. MCL conducts only above VDD plus a threshold, so it removes that solution and carries no current in operation.

## Sizing

The design file fixes the choices: 0.6 mA in each tail at tt, gm/Id of 18 in the pair, 0.88 V of load drop, A and B at 0.45 V and the tails' drains at 0.25 V, the quad at L 0.3 um, 14 tail units, two degeneration stripes, and the coupling capacitors (2.5 pF for the RF). The sizer then computes, in this order:

- the pair's width from gm/Id in the device table, rounded up to an even number of units
- the load from the drop, with the fewest 5.73 um stripes whose body area meets the load's share of the offset budget
- the quad's gate area from its share of the offset budget, with the LO amplitude at the gates from the coupling divider, and at least the design's 12 units
- the reference, cascode and replica branches from the table's Vgs at each device's density
- the capacitors from their targets, square, from the table's area and perimeter capacitance

Every offset term adds in power against a 3.5 mV sigma. The threshold coefficient is taken at the measured geometry nearest the quad's unit (4.35 mV um at W 4, L 0.5 um in the device table, for a unit of W 10, L 0.3 um), not the card's 3.36 mV um, because the kit raises the mismatch of short devices. The transconductor and tail mismatch is counted as zero at DC, because their commutated difference lands at the LO frequency. The isolation budget takes that difference at 4 sigma under the IF pole.

The device table holds every figure at drain voltages of 0.18, 0.2 and 0.3 to 0.8 V in steps of 0.1 V, with the gate swept to 1.95 V, so the pair at 0.2 V and the quad near 0.47 V are read between grid points. A drain above 0.8 V reads the top point, which only the replicas' headroom does (their drains sit at 0.66 to 0.84 V over the corners). The table's Vdsat moves by at most 5 % between 0.7 and 0.8 V, so the replicas' headroom errs by less than that. A request below 0.18 V is refused as outside the table. `make devices` regenerates the table in about 16 s.

Headroom, Vds - Vdsat, is held at 0.05 V on every device at every corner, with and without the card's resistor coefficient. The on-switch of the quad is taken with the whole tail at the LO peak. The least margin is 0.074 V on M1 to M4 at ff_hot_1v89.

A specification that no size meets ends the run with the row's name and the best figure, and no sizing file is written. `size` takes about 0.5 s, most of it in the model of node A at every corner.

## Gain model

The conversion gain at IFP_INT - IFN_INT is that of the ideal switching mixer, (2/pi) gm R_L (the RF-IC engineering text, section 13.4.4), times five factors:

    G_int = (2/pi) gm R_L x steering x degeneration x node x RF divider x IF load

The gain at the ports multiplies G_int by the IF coupling capacitor's divider into the locked load. Each factor is taken from the device table at the corner's operating point, which the sizer solves for the bias network, and the gain is the mean over the two RF tones.

| Factor | Expression | tt | ff_hot with the coefficient |
|---|---|---|---|
| gm of M5 | table gm/Id at the pair's density and bias | 10.72 mS | 11.35 mS |
| R_L | the load's stripes at the corner's sheet resistance | 1467 ohm | 993 ohm |
| steering | fundamental of the RF current's share over the LO cycle, against abrupt switching | 0.977 | 0.956 |
| degeneration | 1 / (1 + gm R_DEG / 2) | 0.987 | 0.990 |
| node | abs(g_s / (g_s + g_ds,pair + j w C_A)), times the node model's factor for the junctions at A | 0.867 | 0.821 |
| RF divider | C_RF / (C_RF + Cgs + Cgd (1 + gm / g_m,quad)) | 0.918 | 0.909 |
| IF load | abs(Z_IF) / R_L, with the IF nodes' junctions | 0.925 | 0.929 |
| IF coupling, ports | abs(Z_L / (Z_L + 1 / (j w C_IF))) | 0.900 | 0.887 |
| gain at the ports | | 16.11 dB | 12.41 dB |

The figures are those of the 914 MHz tone from `kunquadsizer size designs/gilbert_mixer.toml` at this commit.

**Steering.** Each switching pair is solved at 256 phases of the LO. At phase theta the gates sit at c +- A_g sin(theta) / 2, and the common level c is found from the table so that the two currents add to the tail current. The RF current divides as the two devices' gm. A_g is the LO amplitude at the gates, the locked 0.6 V peak differential through the coupling divider C_LO / (C_LO + 2 (Cgs + Cgd)), with the book's Cgs = 2 Cgc/3 + Cov and Cgd = Cov (the RF-IC engineering text, section 9.2.2, table 9.1) for the two quad devices on each gate net. At tt this is 470.5 fF a gate net and 0.486 V at the gates (the figures of this paragraph are of the sizing of commit e451982, whose quad is the same). The quad-alone deck reads 0.504 V there, because the formula's Cgs of the quad reads 15 % high.

**The quad's output conductance.** While both devices of a switching pair conduct, a differential voltage v on their drains moves the tail current between them. Each device is the linear model of the RF-IC engineering text, section 9.2.2.2, a transconductance with its drain-source resistance 1/g_ds in parallel. With the tail current fixed and the common source free, device 1 takes

    i1 = (v / 2) (g_ds1 g_m2 + g_ds2 g_m1 + 2 g_ds1 g_ds2) / (g_m1 + g_m2 + g_ds1 + g_ds2)

and the pair's own current difference i1 - i2 = 2 i1. The two pairs of the double-balanced quad (section 13.4.4, from the single-balanced pair of section 13.4.3) add on the IF current difference (i1 + i4) - (i2 + i3), so the quad shows Y = 2 (g_ds1 g_m2 + g_ds2 g_m1 + 2 g_ds1 g_ds2) / (g_m1 + g_m2 + g_ds1 + g_ds2) at each phase, and the sizer takes its mean over the LO cycle with gm and gm/gds from the table at each device's gate level. A fully switched device carries the tail whatever its drain does, so Y comes from the commutation alone. It falls with a larger LO amplitude, which shortens the commutation, and with a longer quad, which lowers g_ds. It is 28.2 uS at tt and 55.8 uS at ff_hot with the coefficient, and 122 uS with the earlier quad at L 0.15 um and tails of 0.75 mA.

**The IF load.** On the IF current difference, the loads, C_F across the two outputs, the quad and each side's port network are in parallel:

    1 / Z_IF = 1 / R_L + j w 2 C_F + Y + 1 / Z_port,   Z_port = 1 / (j w C_IF) + (r_if_load || c_if_load)

C_F counts twice, because it sits between the two outputs. Z_port is the coupling capacitor into the locked port load, so the current that the port network draws at the IF loads R_L as well.

**The pair's output conductance and node A.** The RF current of M5 enters the quad at A, whose conductance g_s is the mean over the LO cycle of g_m1 + g_m2 + g_ds1 + g_ds2 of the switching pair (9.50 mS at tt). M5's g_ds (0.99 mS at tt, 2.08 mS at ff_hot with the coefficient) and the capacitance at A, C_A = 2 Cgs of the quad + Cgd of the pair (396 fF at tt), take their share of it, which the node factor gives. Capacitance added to the schematic's own at A costs more than this divider says, because node A moves at twice the LO frequency (section "Gain with the drawn arrays").

**The card's coefficient.** ngspice holds the body of res_xhigh_po constant over temperature. The sizer solves each corner a second time with the card's temperature coefficient applied to every body, which lowers R_L and raises the tail current at 125 C, and gives the gain, the supply current and the headroom with it. The gain row is held, with its margin, on the lower of the two figures at every corner.

The quad-alone deck checks the steering, Y and the node factor of the quad at 60, 120 and 240 um against the sizer (note "Studies on bare branches", section "Quad alone"). The sizer reads the deck's commutation efficiency 0.76 %, 0.98 % and 0.90 % low there, and `make check-commutation` holds the three widths within 3 %. The gmb of the pair and of the quad is left out of the small-signal terms. The table is read at each device's own vsb, so the body effect on the bias is counted.

## Gain with the drawn arrays

The sizer draws both arrays in memory, as the layout stage does, and reads their parasitics from the drawn geometry: each net's wiring capacitance to the substrate and to every other net, from the coefficients of the kit's Magic technology file that the device table's generator copies into its `[wiring]` section, each device's junction areas and perimeters, and the mean drop of each terminal's fingers from its port label, per ampere. `kunquadsizer parasitics SIZING` prints them, and the note "Matched arrays", section "Drawn parasitics", holds them against Magic's extraction. The sizer then gives every corner a second gain, with the arrays' parasitics, and holds the gain row, with the design's margin and the card's coefficient at the hot corners, on that gain.

| Term | The drawn quantity | How it enters | tt | ff_hot with the coefficient |
|---|---|---|---|---|
| degeneration | drop behind the pair's sources, the mean of M5 and M6 (4.68 ohm) | 1 / (1 + gm (R_DEG / 2 + R_s)) | 0.940 | 0.940 |
| RF divider | wiring of an RF gate, with its partner gate counted twice (108.6 fF) | added to the divider's load | 0.883 | 0.870 |
| node A | A's wiring to VSS and every other net (90.8 fF), to SA (41.9 fF) and to B (19.6 fF), and the junctions of M5's drain and the sources of M1 and M2 | the node model's factor | 0.812 | 0.791 |
| IF load | wiring at an IF node (62.0 fF to the rest, 13.6 fF between the two) and the drains' junctions | added to C_F, a capacitance between the nodes twice | 0.925 | 0.929 |
| gain at the ports | | | 14.78 dB | 11.26 dB |

The junctions take their capacitance from the device table, which holds the drain junction of an off device per um2 of area and per um of perimeter against its reverse bias at every corner (from the change of the AC drain current with ad and pd). A's junctions are read at A's level and the IF drains' at the IF level.

Capacitance at A costs gain beyond its share of the RF current, because node A moves at twice the LO frequency. The current that charges A's own capacitance comes from the switches, which are starved before each crossing and fed after it, and the RF current stored on A's capacitance while a switch is starved reaches the other switch with the wrong sign. Capacitance from A to SA costs about twice as much, because its charging current passes through M5 and moves M5's current at 2 f_LO. The sizer solves node A over the LO cycle with its charging current and the drains' ripple, and then the RF path on that trajectory as a periodically time-varying circuit at the RF and its LO sidebands (src/sizer/node.rs). The factor is the IF voltage with the added capacitance over that without it. The model and its study are in the note "Studies on bare branches", section "Capacitance at the common sources", where the model meets every measured loss at the locked LO within 12 %. Capacitance from A to B carries no charging current, because A and B move together at 2 f_LO, and counts twice for the RF, at which they move in antiphase.

The terms leave out the wiring resistance of the quad's sources, drains and gates, of the RF gates, and of the tails' sources (the VSS drop under the tails, held under 2 mV by `make check-extracted`), and the capacitance of SA. The block's own wiring outside the arrays is not drawn yet.

## Predicted against simulated at every corner

`make check-prediction` holds each figure of every corner to 25 %: gm of M5 and of M1 at balance and the table's Cgs against an operating point of the schematic at the corner, the gains on the schematic against the sign-off's conversion run, and the gains with the drawn arrays at tt and ff_hot_1v89 against the conversion runs of `make check-extracted-benches`, which puts the lumped rc netlists of the sign-off's own extraction in place of M1 to M8 (note "Studies on bare branches", section "Extracted arrays at every corner and over the samples"). The error of a gain is taken on its voltage ratio. The figures below come from the `make check` of the working tree that became this commit (operating points in build/prediction/CORNER, conversion runs in build/signoff/gilbert_mixer/spec and build/studies/extracted_arrays/spec).

| Corner | Schematic, predicted (dB) | With the coefficient (dB) | Simulated (dB) | Error | Drawn arrays, predicted (dB) | With the coefficient (dB) | Extracted, simulated (dB) | Error | gm of M5, error | Cgs of M5, table, error |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 16.11 | 16.11 | 16.21 | -1.1 % | 14.78 | 14.77 | 14.75 | +0.3 % | -0.9 % | -0.1 % |
| ss_cold | 17.68 | 17.79 | 17.89 | -2.4 % | 16.33 | 16.48 | | | -2.0 % | -0.2 % |
| ss_hot | 14.79 | 14.61 | 14.86 | -0.8 % | 13.38 | 13.30 | | | -1.1 % | -0.4 % |
| ff_cold | 15.92 | 16.20 | 16.59 | -7.5 % | 14.63 | 14.86 | | | -0.7 % | +0.4 % |
| ff_hot | 12.84 | 12.41 | 13.08 | -2.7 % | 11.62 | 11.26 | | | -1.0 % | +0.2 % |
| ff_hot_1v89 | 13.36 | 12.91 | 13.50 | -1.5 % | 12.15 | 11.76 | 12.13 | +0.3 % | -1.1 % | +0.2 % |

Every one of the 40 held figures is within 25 %. The gain with the drawn arrays lies within 0.3 % of the extracted runs at both corners, under the 10 % target. The schematic's gain lies within 7.5 %, the worst at ff_cold, where the sizer reads 0.67 dB low. That error is not traced. The node model reads the schematic's own capacitance at ff_cold 0.34 dB above the sizer's factor (note "Studies on bare branches", section "The sizer's own gain error"), but that part is the same with node A solved without its charging current. The gains at the four other corners with the drawn arrays are held against the full study below, which `make check` does not run. gm of M1 at balance is within 1.3 %, and the table's Cgs is within 0.4 %. The simulated Cgs is ngspice's intrinsic Cgs plus the model's overlap cgso times W, the convention of the device table, so the table's Cgs agrees by construction and checks only the lookup and the bias point.

The book's Cgs is held too. For the quad it reads 11.3 to 21.9 % high, within 25 % at every corner. For the pair it reads 21.7 % high at ss_cold and 25.9 to 30.9 % high at the other five corners, the worst at ff_hot (166.9 against 127.5 fF). The formula assumes strong inversion, and the pair runs in moderate inversion at gm/Id 18, where the channel gives the source less than 2/3 of Cgc. A pair at L 0.3 um would meet it at every corner on the sizing of commit e451982 (worst +23.4 % at ss_hot, sizer's table figures), but it doubles the pair's width for the same gm/Id, and with it the wiring of A, SA and the RF gates that the drawn gain counts. The miss stays listed as `kunquadsizer:miss:cgs_formula` with its figure.

## What moved in the design

With the drawn arrays counted, the sizer refuses the design of commit e451982: its gain at ff_hot with the card's coefficient reads 10.37 dB, short of the row plus its 0.5 dB margin, and the full study of that design measured 10.25 dB there (note "Studies on bare branches", section "Extracted arrays at every corner and over the samples"). The drawn loss was cut in three places, each a choice of the design file. The RF coupling capacitors went from 2.0 to 2.5 pF, which leaves the divider less sensitive to the gate wiring. R_DEG went from one to two stripes in parallel (4.88 to 2.44 ohm), so that the drop of 4.5 to 4.9 ohm behind the pair's sources takes the place of half of it. The tails went from 0.75 to 0.6 mA at the same gm/Id and load drop, which keeps gm R_L and narrows the pair from 24 to 18 units, and with it the wiring of A, SA and the RF gates against the fixed C_RF and the quad.

| Design | Gain at tt with the drawn arrays (dB) | At ff_hot (dB) | At ff_hot with the coefficient (dB) | Extracted at ff_hot, simulated (dB) | Area estimate (um2) | Supply, worst with the coefficient (mA) |
|---|---|---|---|---|---|---|
| e451982: 0.75 mA, C_RF 2.0 pF, one stripe | | | 10.37, refused | 10.765 | | 2.619 |
| C_RF 2.5 pF | 14.42 | 11.17 | 10.72 | | 19734 | 2.619 |
| also two stripes | 14.55 | 11.27 | 10.82 | 11.225 | 19734 | 2.619 |
| also 0.65 mA | 14.70 | 11.51 | 11.12 | 11.533 | 19128 | 2.279 |
| now: 0.6 mA | 14.78 | 11.62 | 11.26 | 11.682 | 18776 | 2.109 |
| 0.55 mA | 14.83 | 11.71 | 11.41 | 11.812 | 18660 | 1.937 |

The sizer's figures are `kunquadsizer size` of copies of the design file at this commit. The extracted figures at ff_hot are conversion runs of each sizing's schematic with its own lumped rc arrays, made with a driver outside the repository that calls the functions of benches/studies/lumped_bounds.py, on the tool of commit e451982, whose schematic had no junctions; the row of e451982 is the full study's. Four stripes of R_DEG added 0.06 dB more (11.281 dB) for another 440 um2 of resistor, and gm/Id of 19 lost 0.29 dB (10.938 dB), because the wider pair draws more wiring. A larger LO coupling capacitor (3 pF, at 0.75 mA) is refused, because the larger LO lifts A at the LO peak and leaves M1 to M4 0.047 V of headroom at ff_hot_1v89. We stopped at 0.6 mA, because a smaller tail lowers IIP3 (-3.21 dBm at ss_cold on the schematic at 0.55 mA against -2.98 dBm at 0.6 mA, the same runs) and raises the noise, which is not measured yet, for 0.15 dB more gain.

Before this, the gain model with the quad's output conductance had moved the quad from L 0.15 to 0.3 um, the tails' drains from 0.22 to 0.25 V and the tails from 10 to 14 units (commit 58a8ef9).

## Schematic over the corners

`make check` signs off with SIGNOFF OPEN. Every /schematic item passes, and the rows stay pending only because the block is not laid out. The schematic carries the drawn junctions of M1 to M8. The figures are from that run (build/signoff/gilbert_mixer/spec/values.csv). ff_hot_1v89 is the project's corner at 1.89 V.

| Corner | Gain (dB) | IIP3 (dBm) | Supply (mA) | Isolation (dB) |
|---|---|---|---|---|
| tt | 16.21 | -1.48 | 1.300 | 181.4 |
| ss_cold | 17.89 | -3.21 | 1.091 | 180.0 |
| ss_hot | 14.86 | -2.01 | 1.172 | 181.6 |
| ff_cold | 16.59 | -1.02 | 1.483 | 182.6 |
| ff_hot | 13.08 | -0.03 | 1.587 | 183.6 |
| ff_hot_1v89 | 13.50 | -1.00 | 1.707 | 184.8 |
| Limit | at least 10 | at least -5 | at most 3 | at least 35 |
| Least margin | 3.08 at ff_hot | 1.79 at ss_cold | 1.29 at ff_hot_1v89 | 145 at ss_cold |

The gain that the rows are held on is the one with the drawn arrays, 11.26 dB at ff_hot with the coefficient, 0.76 dB above the row plus the design's margin. The block's own wiring outside the arrays is not drawn yet, and it will take more. The isolation at the corners is the numerical floor of a perfectly matched schematic. At the corners, IM2 is unresolved, as a balanced schematic gives none.

## Monte Carlo of the quiescent bench

The same run holds the tt corner over 40 mismatch samples with fixed seeds. The conversion bench runs them too.

| Figure | Mean | Sigma | Least or worst | Limit |
|---|---|---|---|---|
| offset_mv | -0.71 mV | 3.09 mV | -9.99 and +8.57 mV at 3 sigma | within 15 mV at 3 sigma |
| lo_if_isolation_db | 68.9 dB | 13.8 dB | 51.3 dB | at least 35 dB |
| supply_ma | 1.303 mA | 0.023 mA | 1.348 mA | at most 3 mA |
| gain_db | 16.22 dB | 0.11 dB | 15.98 dB | at least 10 dB |
| iip3_dbm | -1.54 dBm | 0.17 dB | -1.99 dBm | at least -5 dBm |

The offset sigma is 3.09 mV against the sizer's 2.57 mV (loads 1.95 mV, quad 1.67 mV). The transconductor term that the budget counts as zero, or a larger quad coefficient than the table's nearest geometry, may make up the rest, and a 40-sample sigma is itself known to about 11 %. IIP2 is resolved in 37 of the 40 samples, from +47.8 to +67.8 dBm with a median of +55.5 dBm. In the other 3 the IM2 bin lies within 20 dB of its resolution, the post-processing prints no figure, and signoff reports the stretch row as not measured.

## Time step and run time

The conversion bench runs 1.65 us at a step held at 50 ps and fits the decay of the IF ports, and the quiescent bench runs 0.15 us. The choice of the step, the fit and the cost of one run are in the note "Conversion and quiescent benches". The quad alone reads the same commutation efficiency at a 20 ps and a 10 ps step (note "Studies on bare branches").

The sign-off and the checks after it (`make signoff check-extracted check-extracted-benches check-prediction check-commutation` in a copy of the working tree that became this commit, 6 cores) took 8 min 47 s of wall time and 2662 s of user CPU time. `make check-extracted-benches` adds two conversion runs of the extracted block, 67 CPU s, and the sizer takes about 0.5 s a sizing.

| Run | Wall time | CPU time |
|---|---|---|
| `CI=true HOME=$(mktemp -d) taskset -c 6,7 bash .ci/run` in a clean clone of commit dee9de3 (2 cores) | 1561 s (26 min 1 s), spec 1126 s | 2862 s user, 58 s system |
| `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a clean clone of commit a1c7824 (2 cores) | 1454 s (24 min 14 s), spec 1111 s | 2688 s user, 54 s system |

The two-core run of dee9de3 fetched and built the tool's crates from an empty HOME, and ran every stage of `make check` with a full study of the extracted block on six other cores of the machine. It ended with exit 2 in its last stage, `make check-commutation`, whose deck still drove the tails' earlier 0.744 mA. The next commit makes the deck take the sizing's tail current, which changes only that stage's inputs. The two-core time is 43 % of the 60-minute budget.

## Area

The sizer's estimate is 18776 um2, under the 20000 um2 row. The two drawn arrays take 3976 um2. The MIM capacitors take 11044 um2 and are placed over the resistors and the bias generator (3626 um2), because cap_mim_m3_1 is drawn on met3 and its top plate while those stay on poly to met2, so the two groups share the larger footprint. Routing, shields and rings add 25 %. The estimate is still over the plan's 17000 um2 target, mostly because the coupling capacitors are 2 to 5 pF, not the plan's 1 pF. The layout of the whole block decides.
