# Sizer and whole-block schematic

The mixer is sized from equations by `kunquadsizer size designs/gilbert_mixer.toml`. The sizer reads the locked limits and test conditions from `signoff/gilbert_mixer.limits.toml` and the project's own corner from `signoff/gilbert_mixer.toml`, the design choices and margins from the design file, and the device figures from `tech/sky130/devices.toml`. It writes `build/sizing/gilbert_mixer.json`, which holds every device, bias level and predicted figure and the margin to each row. The netlister turns that file into the schematic `build/spice/gilbert_mixer.spice`, and the layout stage draws the two matched arrays from it.

## Circuit

The core is the Gilbert cell of the RF-IC engineering text, section 13.4.4. Every element is a kit device, and the schematic is one flat subcircuit. The matched devices are single kit instances with their fingers in nf, and every resistor stripe is an instance of its own, because the kit's fixed-width resistors take `mult` only into their mismatch and ngspice then draws one stripe where several were meant.

| Device | Nets | Size (`make size` at the design file of this commit) |
|---|---|---|
| M1 to M4 | quad, gates on LO_GP and LO_GN | 12 units of two 5 um fingers, L 0.3 um |
| M5, M6 | pair, A and B from RF_GP and RF_GN to SA and SB | 24 units of two 5 um fingers, L 0.15 um |
| M7, M8 | tails, SA and SB to VSS, gate VTAIL | 14 units of two 10 um fingers, L 0.5 um |
| RL_P, RL_N | loads, VDD to IFP_INT and IFN_INT | 6 stripes of res_xhigh_po 5.73 x 19.88 um, 1173 ohm |
| R_DEG | degeneration, SA to SB | 1 stripe of res_xhigh_po 200 x 0.36 um, 4.88 ohm |
| C_F | IF filter, IFP_INT to IFN_INT | cap_mim_m3_1 36.7 um square, 2.71 pF, pole at 25 MHz |
| C_IFP, C_IFN | IF coupling | 49.9 um square, 5.0 pF |
| C_RFP, C_RFN, C_LOP, C_LON | RF and LO coupling | 31.5 um square, 2.0 pF |
| R_RFGP, R_RFGN, R_LOGP, R_LOGN | gate bias from VRFB and VLOB | res_xhigh_po 0.69 x 6.34 um, 20 kohm |
| R_REF, MREF, MRC | reference: (VDD - Vgs)/R_REF into MREF, whose drain MRC holds at the tails' drain level | 20.3 kohm, MREF 2 x 10/0.5 um, MRC 3 x 5/0.15 um |
| MCL | clamp of VTAIL to VDD, off in operation | 0.42/0.15 um |
| R_RFB, MRB, R_RFT | RF replica: VRFB one pair Vgs above the tails' drain level | 25.2 kohm, 2 x 5/0.15 um, 8.0 kohm |
| R_LOB, MLB, R_LOA | LO replica: VLOB one quad Vgs above the level of A and B | 17.6 kohm, 2 x 5/0.3 um, 14.4 kohm |

The reference branch has a false operating point in the kit's models. The body of res_xhigh_po is written with a voltage coefficient that turns its resistance negative above several volts, and without MCL ngspice's operating point at ss and -40 C settled with VTAIL at 43 V and 37 mA of supply. MCL conducts only above VDD plus a threshold, so it removes that solution and carries no current in operation.

## Sizing

The design file fixes the choices: 0.75 mA in each tail at tt, gm/Id of 18 in the pair, 0.88 V of load drop, A and B at 0.45 V and the tails' drains at 0.25 V, the quad at L 0.3 um, 14 tail units, and the coupling capacitors. The sizer then computes, in this order:

- the pair's width from gm/Id in the device table, rounded up to an even number of units
- the load from the drop, with the fewest 5.73 um stripes whose body area meets the load's share of the offset budget
- the quad's gate area from its share of the offset budget, with the LO amplitude at the gates from the coupling divider, and at least the design's 12 units
- the reference, cascode and replica branches from the table's Vgs at each device's density
- the capacitors from their targets, square, from the table's area and perimeter capacitance

Every offset term adds in power against a 3.5 mV sigma. The threshold coefficient is taken at the measured geometry nearest the quad's unit (4.35 mV um at W 4, L 0.5 um in the device table, for a unit of W 10, L 0.3 um), not the card's 3.36 mV um, because the kit raises the mismatch of short devices. The transconductor and tail mismatch is counted as zero at DC, because their commutated difference lands at the LO frequency. The isolation budget takes that difference at 4 sigma under the IF pole.

The device table holds every figure at drain voltages of 0.18, 0.2 and 0.3 to 0.8 V in steps of 0.1 V, with the gate swept to 1.95 V, so the pair at 0.2 V and the quad near 0.47 V are read between grid points. A drain above 0.8 V reads the top point, which only the replicas' headroom does (their drains sit at 0.66 to 0.84 V over the corners). The table's Vdsat moves by at most 5 % between 0.7 and 0.8 V, so the replicas' headroom errs by less than that. A request below 0.18 V is refused as outside the table. `make devices` regenerates the table in about 16 s.

Headroom, Vds - Vdsat, is held at 0.05 V on every device at every corner, with and without the card's resistor coefficient. The on-switch of the quad is taken with the whole tail at the LO peak. The least margin is 0.065 V on M1 to M4 at ff_hot_1v89, and the tails keep 0.071 V at ff_hot with the coefficient.

A specification that no size meets ends the run with the row's name and the best figure, and no sizing file is written. `size` takes about 0.1 s.

## Gain model

The conversion gain at IFP_INT - IFN_INT is that of the ideal switching mixer, (2/pi) gm R_L (the RF-IC engineering text, section 13.4.4), times five factors:

    G_int = (2/pi) gm R_L x steering x degeneration x node x RF divider x IF load

The gain at the ports multiplies G_int by the IF coupling capacitor's divider into the locked load. Each factor is taken from the device table at the corner's operating point, which the sizer solves for the bias network, and the gain is the mean over the two RF tones.

| Factor | Expression | tt | ff_hot with the coefficient |
|---|---|---|---|
| gm of M5 | table gm/Id at the pair's density and bias | 13.59 mS | 14.36 mS |
| R_L | the load's stripes at the corner's sheet resistance | 1173 ohm | 795 ohm |
| steering | fundamental of the RF current's share over the LO cycle, against abrupt switching | 0.974 | 0.950 |
| degeneration | 1 / (1 + gm R_DEG / 2) | 0.968 | 0.974 |
| node | abs(g_s / (g_s + g_ds,pair + j w C_A)) | 0.882 | 0.818 |
| RF divider | C_RF / (C_RF + Cgs + Cgd (1 + gm / g_m,quad)) | 0.870 | 0.855 |
| IF load | abs(Z_IF) / R_L | 0.929 | 0.930 |
| IF coupling, ports | abs(Z_L / (Z_L + 1 / (j w C_IF))) | 0.900 | 0.887 |
| gain at the ports | | 15.74 dB | 11.78 dB |

**Steering.** Each switching pair is solved at 256 phases of the LO. At phase theta the gates sit at c +- A_g sin(theta) / 2, and the common level c is found from the table so that the two currents add to the tail current. The RF current divides as the two devices' gm. A_g is the LO amplitude at the gates, the locked 0.6 V peak differential through the coupling divider C_LO / (C_LO + 2 (Cgs + Cgd)), with the book's Cgs = 2 Cgc/3 + Cov and Cgd = Cov (the RF-IC engineering text, section 9.2.2, table 9.1) for the two quad devices on each gate net. At tt this is 470.5 fF a gate net and 0.486 V at the gates. The quad-alone deck reads 0.504 V there, because the formula's Cgs of the quad reads 15 % high.

**The quad's output conductance.** While both devices of a switching pair conduct, a differential voltage v on their drains moves the tail current between them. Each device is the linear model of the RF-IC engineering text, section 9.2.2.2, a transconductance with its drain-source resistance 1/g_ds in parallel. With the tail current fixed and the common source free, device 1 takes

    i1 = (v / 2) (g_ds1 g_m2 + g_ds2 g_m1 + 2 g_ds1 g_ds2) / (g_m1 + g_m2 + g_ds1 + g_ds2)

and the pair's own current difference i1 - i2 = 2 i1. The two pairs of the double-balanced quad (section 13.4.4, from the single-balanced pair of section 13.4.3) add on the IF current difference (i1 + i4) - (i2 + i3), so the quad shows Y = 2 (g_ds1 g_m2 + g_ds2 g_m1 + 2 g_ds1 g_ds2) / (g_m1 + g_m2 + g_ds1 + g_ds2) at each phase, and the sizer takes its mean over the LO cycle with gm and gm/gds from the table at each device's gate level. A fully switched device carries the tail whatever its drain does, so Y comes from the commutation alone. It falls with a larger LO amplitude, which shortens the commutation, and with a longer quad, which lowers g_ds. It is 36.4 uS at tt and 73.0 uS at ff_hot with the coefficient, and 122 uS with the earlier quad at L 0.15 um.

**The IF load.** On the IF current difference, the loads, C_F across the two outputs, the quad and each side's port network are in parallel:

    1 / Z_IF = 1 / R_L + j w 2 C_F + Y + 1 / Z_port,   Z_port = 1 / (j w C_IF) + (r_if_load || c_if_load)

C_F counts twice, because it sits between the two outputs. Z_port is the coupling capacitor into the locked port load, so the current that the port network draws at the IF loads R_L as well.

**The pair's output conductance and node A.** The RF current of M5 enters the quad at A, whose conductance g_s is the mean over the LO cycle of g_m1 + g_m2 + g_ds1 + g_ds2 of the switching pair (11.1 mS at tt). M5's g_ds (1.26 mS at tt, 2.64 mS at ff_hot with the coefficient) and the capacitance at A, C_A = 2 Cgs of the quad + Cgd of the pair (418 fF at tt), take their share of it, which the node factor gives.

**The card's coefficient.** ngspice holds the body of res_xhigh_po constant over temperature. The sizer solves each corner a second time with the card's temperature coefficient applied to every body, which lowers R_L and raises the tail current at 125 C, and gives the gain, the supply current and the headroom with it. The gain row is held, with its margin, on the lower of the two figures at every corner.

The quad-alone deck checks the steering, Y and the node factor of the quad at 60, 120 and 240 um against the sizer (note "Studies on bare branches", section "Quad alone"). The sizer reads the deck's commutation efficiency 0.76 %, 0.98 % and 0.90 % low there, and `make check-commutation` holds the three widths within 3 %. The gmb of the pair and of the quad is left out of the small-signal terms. The table is read at each device's own vsb, so the body effect on the bias is counted.

## Predicted against simulated at every corner

`make check-prediction` holds each figure of every corner of the sign-off's conversion run to 25 %: gm of M5 and of M1 at balance and the table's Cgs against an operating point of the schematic at the corner, and the gains against the sign-off's conversion run. The error of a gain is taken on its voltage ratio. The figures below come from the `make check` of the working tree that became this commit (operating points in build/prediction/CORNER, conversion runs in build/signoff/gilbert_mixer/spec).

| Corner | Predicted (dB) | With the coefficient (dB) | Simulated (dB) | Error | gm of M5, error | Cgs of M5, table, error |
|---|---|---|---|---|---|---|
| tt | 15.74 | 15.73 | 15.69 | +0.6 % | -0.9 % | -0.1 % |
| ss_cold | 17.48 | 17.65 | 17.51 | -0.4 % | -2.0 % | -0.2 % |
| ss_hot | 14.66 | 14.31 | 14.59 | +0.8 % | -1.2 % | -0.4 % |
| ff_cold | 15.37 | 15.71 | 15.91 | -6.0 % | -0.8 % | +0.4 % |
| ff_hot | 12.30 | 11.78 | 12.39 | -1.0 % | -1.1 % | +0.2 % |
| ff_hot_1v89 | 12.80 | 12.25 | 12.75 | +0.6 % | -1.2 % | +0.2 % |

Every one of the 36 held figures is within 25 %. The gain at the ports and at IFP_INT - IFN_INT lies within 6.0 %, the worst at ff_cold, where the sizer reads 0.54 dB low. That error is not traced. gm of M1 at balance is within 1.4 %, the table's Cgs of M1 within 0.1 %, Cgd within 1.7 %, and every node voltage and branch current within 1.2 %. The simulated Cgs is ngspice's intrinsic Cgs plus the model's overlap cgso times W, the convention of the device table, so the table's Cgs agrees by construction and checks only the lookup and the bias point.

The book's Cgs is held too. For the quad it reads 9.7 to 19.6 % high, within 25 % at every corner. For the pair it reads 22.1 % high at ss_cold and 26.4 to 31.5 % high at the other five corners, the worst at ff_hot (222.6 against 169.3 fF). The formula assumes strong inversion, and the pair runs in moderate inversion at gm/Id 18, where the channel gives the source less than 2/3 of Cgc. At L 0.15 um the pair would meet 25 % at ff_hot only above 11 uA per um (gm/Id 10.4 there, read in the table at vsb 0 and Vds 0.5 V), 3.6 times the design's density. A pair at L 0.3 um meets it at every corner (worst +23.4 % at ss_hot, sizer's table figures), and we simulated that sizing on the schematic (`signoff sim signoff/gilbert_mixer.toml conversion --corner CORNER --schematic --samples 0` on a copy with the pair's length at 0.3 um): 14.93 dB at tt, 13.67 dB at ss_hot, 12.69 dB at ff_hot and 13.09 dB at ff_hot_1v89, with IIP3 0.6 to 1.1 dB higher. It widens gm_array from 50.1 to 72.3 um and its drawn area from 3095 to 4468 um2, on a block whose area estimate is already over the row, and it lengthens the buses of A, B and the RF gates, whose wiring capacitance costs gain at node A and in the RF divider. We keep the pair at L 0.15 um until the sizer counts the arrays' parasitics, and the miss stays listed as `kunquadsizer:miss:cgs_formula` with its figure.

## What moved in the design

The gain model with the quad's output conductance put the earlier design's binding gain at 10.57 dB at ff_hot with the card's coefficient, 0.07 dB above the row plus its margin, and its tails at 0.021 V of headroom there, under the design's 0.05 V. Each row below is `kunquadsizer size` of a copy of the design file with the headroom margin set to zero, so that the figures print.

| Design | Gain at ff_hot, with the coefficient (dB) | Y at ff_hot (uS) | Least headroom (V) | Supply, worst with the coefficient (mA) |
|---|---|---|---|---|
| earlier: quad L 0.15 um, tails' drains 0.22 V, 10 tail units | 10.57 | 282 | 0.021, M7-M8 at ff_hot with the coefficient | 2.615 |
| quad L 0.3 um alone | 11.76 | 56.6 | 0.021, the same | 2.613 |
| now: also tails' drains 0.25 V, 14 tail units | 11.78 | 58.8 | 0.065, M1-M4 at ff_hot_1v89 | 2.619 |

The quad at L 0.3 um cuts its output conductance to about a quarter and lifts the binding gain by 1.19 dB. The tails' drains at 0.25 V and 14 tail units at the same current give the tails their headroom back at the hot corners. The quad's gate area doubles, which lowers its offset term from 2.02 to 1.67 mV.

## Schematic over the corners

`make check` signs off with SIGNOFF OPEN. Every /schematic item passes, and the rows stay pending only because the block is not laid out. The figures are from that run (build/signoff/gilbert_mixer/spec/values.csv). ff_hot_1v89 is the project's corner at 1.89 V.

| Corner | Gain (dB) | IIP3 (dBm) | Supply (mA) | Isolation (dB) |
|---|---|---|---|---|
| tt | 15.69 | -0.62 | 1.621 | 264.0 |
| ss_cold | 17.51 | -2.22 | 1.363 | 266.1 |
| ss_hot | 14.59 | -1.21 | 1.461 | 263.2 |
| ff_cold | 15.91 | -0.09 | 1.850 | 281.5 |
| ff_hot | 12.39 | +0.43 | 1.976 | 281.7 |
| ff_hot_1v89 | 12.75 | -0.60 | 2.127 | 267.5 |
| Limit | at least 10 | at least -5 | at most 3 | at least 35 |
| Least margin | 2.39 at ff_hot | 2.78 at ss_cold | 0.87 at ff_hot_1v89 | 228 at ss_hot |

The sizer's figure with the coefficient, 11.78 dB at ff_hot, holds the gain row plus the design's 0.5 dB margin by 1.28 dB. The drawn arrays take more than the schematic shows. With the earlier design, Magic's rc netlists of both arrays took 1.64 dB at ff_hot (note "Matched arrays", section "Netlist of the block's benches"), and the sizer does not count the arrays' parasitics yet.

The isolation at the corners is the numerical floor of a perfectly matched schematic. At the corners, IM2 is unresolved, as a balanced schematic gives none.

## Monte Carlo of the quiescent bench

The same run holds the tt corner over 40 mismatch samples with fixed seeds. The conversion bench runs them too.

| Figure | Mean | Sigma | Least or worst | Limit |
|---|---|---|---|---|
| offset_mv | +0.26 mV | 3.54 mV | -10.36 and +10.87 mV at 3 sigma | within 15 mV at 3 sigma |
| lo_if_isolation_db | 69.3 dB | 11.7 dB | 52.6 dB | at least 35 dB |
| supply_ma | 1.629 mA | 0.032 mA | 1.695 mA | at most 3 mA |
| gain_db | 15.71 dB | 0.10 dB | 15.52 dB | at least 10 dB |
| iip3_dbm | -0.74 dBm | 0.27 dB | -1.58 dBm | at least -5 dBm |

The offset sigma is 3.54 mV against the sizer's 2.74 mV (loads 2.18 mV, quad 1.67 mV). The transconductor term that the budget counts as zero, or a larger quad coefficient than the table's nearest geometry, may make up the rest, and a 40-sample sigma is itself known to about 11 %. IIP2 is resolved in 38 of the 40 samples, from +43.8 to +72.7 dBm with a median of +55.9 dBm. In the other 2 the IM2 bin lies within 20 dB of its resolution, the post-processing prints no figure, and signoff reports the stretch row as not measured.

## Time step and run time

The conversion bench runs 1.65 us at a step held at 50 ps and fits the decay of the IF ports, and the quiescent bench runs 0.15 us. The choice of the step, the fit and the cost of one run are in the note "Conversion and quiescent benches". The quad alone reads the same commutation efficiency at a 20 ps and a 10 ps step (note "Studies on bare branches").

The `make check` of the working tree that became this commit took 11 min 15 s of wall time on 8 cores, with a mutation run on 3 of them, and 49 min 50 s of user CPU time, a build of the tool in a fresh copy included. Its sign-off spent 411 s of wall time on the 92 bench runs, and `make check-commutation` ran three quad-alone runs in 116 CPU s.

| Run | Wall time | CPU time |
|---|---|---|
| `make check` in a copy of the working tree, 8 cores shared | 675 s, spec 411 s | 2990 s user, 55 s system |
| `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a clean clone (2 cores) | 1454 s (24 min 14 s), spec 1111 s | 2688 s user, 54 s system |

The two-core run (commit a1c7824) fetched and built the tool's crates from an empty HOME and ended with exit 0 and SIGNOFF OPEN. Two short test builds ran on the machine beside it, not pinned away from its cores. The two-core time is two fifths of the 60-minute budget, before the block's extracted netlists enter the benches. Its three quad-alone runs of `make check-commutation` took 120 CPU s.

## Area

The sizer's estimate is 22404 um2: 17923 um2 of device footprints, of which the two drawn arrays take 4465 um2, and 25 % for routing, shields and rings. This is over the 20000 um2 row and over the plan's 17000 um2 target, mostly because the RF and LO coupling capacitors are 2 pF each, not the plan's 1 pF. The layout of the whole block decides, and MIM capacitors can be placed over the resistors and the bias generator.
