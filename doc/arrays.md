# Matched arrays

The mixer's matched transistors are drawn as two arrays, each a cell of its own with a p+ substrate ring. The switching quad (M1 to M4) forms quad_array, and the transconductor pair (M5, M6) with its two tails (M7, M8) forms gm_array. Both are nfet_01v8 and share one unit, a two-gate finger with its drain in the middle and a source at each end, so that units with one source net abut and share diffusion.

| Cell | Device | Drain | Gate | Source | Units | Finger W/L (um) |
|---|---|---|---|---|---|---|
| quad_array | M1 | IFP_INT | LOP | A | 8 | 5 / 0.15 |
| quad_array | M2 | IFN_INT | LON | A | 8 | 5 / 0.15 |
| quad_array | M3 | IFN_INT | LOP | B | 8 | 5 / 0.15 |
| quad_array | M4 | IFP_INT | LON | B | 8 | 5 / 0.15 |
| gm_array | M5 | A | RF_GP | SA | 6 | 5 / 0.15 |
| gm_array | M6 | B | RF_GN | SB | 6 | 5 / 0.15 |
| gm_array | M7 | SA | VTAIL | VSS | 6 | 10 / 0.5 |
| gm_array | M8 | SB | VTAIL | VSS | 6 | 10 / 0.5 |

The sizes in this note, and every figure below, are those of the test input tests/cases/arrays.json, from the `make check` of commit be10a12. `make` now draws the arrays from the sizer's output, whose sizes and sign-off figures are in the note "Sizer and whole-block schematic", and the same layout checks hold them. Each quad device has 12 um2 of gate. The tails are 120 um wide, twice the first sizing, so that they run at 6.7 uA per um of width and the VSS drop under them stays below 2 mV (see the figures below). The ports are, in order, IFP_INT IFN_INT LOP LON A B VSS for quad_array and A B RF_GP RF_GN SA SB VTAIL VSS for gm_array. Every bulk is VSS, the substrate.

The sizing file also lists, for each array, the DC states that set the current density: the LO held high, held low and balanced for the quad, and the balanced pair for gm_array. Each gives every device's drain current at the worst corner, 1.284 mA a side (ff, 125 C, low passives, 1.89 V with the resistor coefficient, from the bare-branch ratio of 1.605 over 0.8 mA at tt in the note "Studies on bare branches"). With the LO held, one device of each switching pair carries the whole side current.

## Order of the units

The rows come in mirrored pairs. Each lower row is a dummy, a half-row built from the array's pattern, the same half reversed with every device swapped for its partner, and a dummy. The partners are M1 and M4, M2 and M3, M5 and M6, and M7 and M8. The upper half of the array repeats the lower rows in reverse order and is drawn upside down. The upper half is thus the mirror image of the lower half with the partners exchanged, for any even unit count, and every device has its centroid on the array centre.

| Cell | Rows from bottom to top |
|---|---|
| quad_array | D M1 M2 M2 M1 M2 M1 M1 M2 M3 M4 M4 M3 M4 M3 M3 M4 D |
| | D M4 M3 M3 M4 M3 M4 M4 M3 M2 M1 M1 M2 M1 M2 M2 M1 D (flipped) |
| gm_array | D M5 M6 M6 M5 M5 M6 D |
| | D M7 M8 M8 M7 M7 M8 D (W = 10 um, L = 0.5 um) |
| | D M8 M7 M7 M8 M8 M7 D (flipped, W = 10 um, L = 0.5 um) |
| | D M6 M5 M5 M6 M6 M5 D (flipped) |

D is a dummy unit with its gate, drain and sources on VSS, so LVS drops it. At 8 units each half-row of the quad follows M1 M2 M2 M1 M2 M1 M1 M2, so the two units next to the trench at the ends of an island belong to the two devices of one switching pair. The tails take the inner rows of gm_array, next to the VSS port and the centre tap. A new diffusion island starts wherever the source net changes, 0.42 um from the last one.

## Unit and gate contacts

The gate pitch is the kit's minimum, one licon (0.17 um) and two licon-to-gate spaces (0.055 um) plus L, which is 0.43 um at L = 0.15 um. Every source and drain column carries a full column of licons, li1, mcons and a 0.28 um met1 strap, which stays within the diffusion.

Each unit is contacted at both ends of its fingers. A poly bar 0.075 um from the diffusion joins the two gates at each end and holds 3 x 2 poly licons from 0.2 um outwards, under an li1 pad with 3 x 2 mcons and a met1 pad. The first licon sits 0.2 um from the diffusion, not at the 0.19 um of licon.14, so that npc stays 0.1 um from the gate (npc.4 asks 0.09 um), because neither of signoff's decks checks npc. A 0.58 um met1 strap runs from each pad outwards to the gate net's met2 track on that side and lands on it through two via1.

`kunquadsizer gates SIZING` prints each device's gate resistance from the drawn geometry. A finger contacted at both ends counts Rsh W / 12L of distributed poly, and half of each end's network: the poly from the diffusion edge to the first licon at the finger's length, and twice the unit's share of licons, mcons, via1 and met1 strap. The device's fingers are in parallel, and its met2 gate tracks and the met1 gate bus from the port label are added with each segment weighted by the square of the share of the gate current that it carries. The sheet and contact figures are those of the Magic tech file (poly 48.2 ohm/sq, poly licon 152 ohm, mcon 9.3 ohm, via1 4.5 ohm, met1 and met2 0.125 ohm/sq). The model takes the whole neck at the finger's length, so it overstates the contact share a little. Magic's extraction cannot stand in for it, because the kit models nfet_01v8 with rgatemod = 0, so no simulation sees the poly over the channel, and Magic's own gate terminal sits at the middle of each finger (section "Drawn parasitics").

## Wiring

The source and drain nets of a row run as horizontal met2 tracks over the diffusion, spread evenly over the straps and as wide as 2 um, and every strap lands on its own net's track through as many via1 as the track holds (three on the 0.9 um tracks of a 5 um finger, six on the 2 um tracks of the tails). From the bottom edge of the diffusion up, a lower row holds its source nets at both edges and its drains between them:

| Row | Tracks over the diffusion | Gate tracks, bottom side outwards | Gate tracks, top side outwards |
|---|---|---|---|
| quad | A, IFP_INT, IFN_INT, B | VSS, LOP, LON, VSS | VSS, LON, LOP, VSS |
| pair | SA, A, B, SB | VSS, RF_GP, RF_GN, VSS | VSS, RF_GN, RF_GP, VSS |
| tail | VSS, SA, SB, VSS | VSS, VTAIL, VSS | VSS, VTAIL, VSS |

Every track of a flipped row carries its partner net, so the upper half is the lower half's mirror image net for net. No gate track lies beside a source or drain track, because the first gate track on each side is VSS and the source and drain tracks stay over the diffusion. The tails' source columns land on both VSS tracks.

To the right of the rows, vertical met1 buses join the tracks of each net and carry the port labels and pins. From the rows outwards they are VSS, A, VSS, IFP_INT, IFN_INT, VSS, B, VSS, LOP, LON in quad_array and VSS, SA, VSS, A, B, VSS, SB, VSS, RF_GP, RF_GN, VSS, VTAIL in gm_array. The VSS shields keep the two buses of every pair between like neighbours and VTAIL away from both RF buses. Source, drain, LO and RF buses are 1 um wide with 2 x 3 via1 on a met2 pad at each track, the VSS shields and VTAIL 0.3 um with one via1. The buses of a pair span the same height, and every signal track runs past all buses to the last one, so that the two nets of a pair cross the same buses.

The ring is 0.41 um of tap under psdm with licon and li1 all the way round. A met1 strap lies over the left and the right side of it, 2 um wide on the left, where the VSS port is labelled, and 1 um on the right, and every VSS track ends on both with 2 x 3 via1. A substrate tap along the middle of each array, between the two inner rows, lands on their outer VSS tracks every 2.5 um and keeps every diffusion within the 15 um latch-up distance (LU.2) of a tap, however long the rows. nsdm covers each row's diffusion with a 0.125 um margin. Only li1, met1 and met2 are used, so met3 and above stay free for the block's LO lines and shields.

## Limits of the tiler

A finger must be wide enough for its row's tracks over the diffusion. Four tracks of at least 0.6 um with two via1 each need 3.75 um fingers. Narrower fingers fall back to the rule minimums with one via1 a landing, down to 1.69 um, and the layout stage refuses anything narrower, naming the device and the width needed. The fall-back leaves the current density to checks/current_density.py. A drain column carries a unit's whole current, so a 0.28 um strap holds 0.39 mA at half of the kit's 90 C figure, and a device needs more than I / 0.39 mA units at its worst current (four units a device at 1.284 mA). Very wide fingers keep one track group, so a 0.28 um strap carries its column current over most of the finger, about 4 mV at 100 um by a hand estimate.

## Checks and figures

| Check | Command | Holds |
|---|---|---|
| Centroid, dummies, ring | checks/centroid.py, in `make check-layout` | each device centroid within 0.1 unit pitch of the centre of all gates, a dummy at both ends of every row, a closed tap ring on VSS |
| Current density | checks/current_density.py, in `make check-layout` | every met1 and met2 cell, via1 and mcon at its worst DC state at no more than half of the kit's 90 C figure from the technology LEF; li1 and licon have no kit figure and are printed, not judged |
| Pair balance | checks/pair_balance.py, in `make check-extracted` | ground and total capacitance of each pair within 2 %, each mirrored coupling within 5 % or 0.05 fF, and the quad's differential LO-to-IF coupling [C(LOP, IFP_INT) - C(LON, IFP_INT)] - [C(LOP, IFN_INT) - C(LON, IFN_INT)] within 10 aF |
| VSS drop | benches/arrays/tail_drop.py, in `make check-extracted` | every tail finger's source within 2 mV of the VSS port at 0.8 mA a tail and tt, on the extracted netlist with wire resistance |

The current-density check solves the DC network of each net on a grid of the drawn metal, with each finger's current entering at its drain licons and leaving at its source licons, and the port current leaving under the port label. The VSS drop run sets VTAIL on the schematic for 0.8 mA a tail, applies it to the extracted netlist, and splits each finger's drop at the first node that the currents of two fingers share, into the contact and diffusion share that Magic extracts in each column and the wiring.

The figures below come from one `make check` on the sizing tests/cases/arrays.json, on a machine with 8 cores, with signoff extracting wire resistance (parasitics = "rc").

| Cell | Area (um2) | Wiring (fF) | Devices matched by LVS | Centroid drift | Worst current-density ratio |
|---|---|---|---|---|---|
| quad_array | 951.24 | 227.38 | 64 | 0.000 of the unit pitch | 0.775 (via1 at a B bus joint, LO held low) |
| gm_array | 1834.8 | 327.83 | 48 | 0.000 of the unit pitch | 0.776 (via1 at an A bus joint) |

| Device | Fingers | Finger (ohm) | Fingers in parallel (ohm) | Tracks (ohm) | Bus (ohm) | Gate resistance (ohm) |
|---|---|---|---|---|---|---|
| M1, M3 | 16 | 195.5 | 12.22 | 1.22 | 0.25 | 13.69 |
| M2, M4 | 16 | 195.5 | 12.22 | 1.32 | 0.25 | 13.79 |
| M5 | 12 | 195.5 | 16.29 | 1.05 | 1.29 | 18.63 |
| M6 | 12 | 195.5 | 16.29 | 1.14 | 1.29 | 18.73 |
| M7, M8 | 12 | 119.3 | 9.95 | 1.25 | 0.99 | 12.18 |

| Pair | Ground (fF) | Ground imbalance | Total (fF) | Total imbalance |
|---|---|---|---|---|
| IFP_INT / IFN_INT | 4.543 / 4.522 | 0.46 % | 57.064 / 57.011 | 0.09 % |
| LOP / LON | 29.315 / 29.090 | 0.77 % | 69.364 / 68.957 | 0.59 % |
| A / B (quad) | 9.902 / 9.876 | 0.26 % | 57.569 / 57.545 | 0.04 % |
| A / B (gm) | 11.705 / 11.696 | 0.07 % | 44.472 / 44.464 | 0.02 % |
| RF_GP / RF_GN | 27.718 / 27.762 | 0.16 % | 52.285 / 52.327 | 0.08 % |
| SA / SB | 44.554 / 44.484 | 0.16 % | 88.993 / 88.926 | 0.08 % |

The worst mirrored coupling is C(B, LOP) against C(A, LON) in quad_array, 2.439 against 2.392 fF (1.93 %), and C(SA, VSS) against C(SB, VSS) in gm_array, 44.554 against 44.484 fF (0.16 %). The quad's differential LO-to-IF coupling is -0.09 aF. LOP couples about 0.05 fF more than LON to every source and drain net alike, which reaches no IF difference.

Under the tails, VTAIL is 0.7759 V for 0.8 mA a tail on the schematic, and the extracted tails then carry 0.7827 mA (2.16 % less). Their sources sit 0.97 to 1.72 mV above the VSS port (1.58 mV on average), of which 0.98 mV on average is the contact and diffusion share of the column and 0.60 mV the wiring. The column share goes with the current per um of width. The same run of benches/arrays/tail_drop.py on a copy of the sizing with the first 60 um tails (5 um fingers) gave 2.64 mV on average and 2.91 mV at worst, 1.96 mV of it in the columns, and 2.64 % less tail current. The hot corner's 1.284 mA raises every drop by 1.6 times. A bias reference drawn as the same unit at the same current density carries the same column share.

DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction pass on both arrays, and both faults of tests/faults are caught. The whole `make check` took 82 s of wall time, a rebuild of the tool included. The two arrays take 2786 um2 against the plan's estimate of 1200 um2, because of the gate tracks on both sides of every row, the 10 um tails, the shielded bus order and the wide ground strap. The plan's block estimate of 15900 um2 thus becomes about 17490 um2, under the 20000 um2 row but over the 17000 um2 floorplan target. Gate contacts at one end for the tails and the quad (about 40 ohm for a quad device) would save about 470 um2 by a hand estimate, at the cost of the near and far strap balance of the gate nets.

## Drawn parasitics

The tool states the parasitics of what it draws, so that the sizer can count them before any extraction. `kunquadsizer parasitics SIZING --json FILE` draws both arrays and prints, for each net, its wiring capacitance to the substrate and to every other net, and for each device its drain and source areas and perimeters (ad, as, pd, ps, summed over its fingers as LVS merges them) and the mean drop of each terminal's fingers from the net's port label, per ampere, with every finger drawing an equal share. The last is the diagonal of the resistance matrix that benches/netlists/lump_wiring.py keeps for a lumped terminal.

- The capacitance (src/layout/capacitance.rs) follows the extraction model of the kit's Magic technology file: area to the substrate, perimeter fringe, overlap between layers, sidewall coupling to the nearest shape of the same layer with its distance term, and fringe onto the planes below, each shielded by what lies between. The coefficients are those of the file's first extraction style, ngspice(), which the device table's generator parses into the table's `[wiring]` section (tech/sky130/characterise.py). Connectivity is built from the shapes (src/layout/connect.rs). Diffusion is split into sources and drains by the gates, nets are named from the port labels, and an unlabelled piece of metal is an error.
- The junctions and the terminal resistances (src/layout/terminals.rs) come from the tiler's plan. Every column, licon, li1 strip, mcon, strap, via1, track and bus is a resistor of a nodal network per net, grounded under the port label, with the sheet and contact figures of the same file. As in Magic, a column's area and perimeter are shared evenly between the gates beside it, a column with gates on both sides is entered at the middle of the gate edge, and the gate terminal sits at the middle of the finger, so that the poly from there to each bar is counted.

`make check-extracted` holds these figures against Magic's rc extraction of the same arrays from the sign-off run with checks/parasitics.py: every net's total capacitance and every net pair over 10 fF within 15 %, every terminal resistance over 0.5 ohm within 25 %, and every junction figure within 0.1 %. The figures below are from the `make check` of the working tree that became this commit, on the design's own sizing.

| Array | Net | Ours (fF) | Magic's (fF) | Largest pairs (fF) |
|---|---|---|---|---|
| quad_array | IFP_INT | 75.567 | 75.567 | A 23.73, B 23.73, IFN_INT 13.60 |
| quad_array | LOP | 102.185 | 102.184 | VSS 44.64, LON 38.45 |
| quad_array | A | 74.362 | 74.362 | IFP_INT 23.73, IFN_INT 23.71, VSS 11.30 |
| gm_array | A | 77.977 | 77.977 | SA 41.92, B 13.07, VSS 11.53 |
| gm_array | RF_GP | 82.514 | 82.514 | VSS 42.95, RF_GN 26.08 |
| gm_array | SA | 165.726 | 165.726 | VSS 70.16, A 41.92, SB 27.46, VTAIL 13.80 |
| gm_array | VTAIL | 121.087 | 121.086 | VSS 90.79 |

| Device | Drain (ohm) | Gate (ohm) | Source (ohm) | Magic's, worst error | ad, as (um2) | pd, ps (um) |
|---|---|---|---|---|---|---|
| M1 | 3.538 | 12.194 | 3.332 | -0.06 % | 16.8, 19.6 | 126.72, 147.84 |
| M2 | 3.564 | 12.295 | 2.926 | -0.06 % | 16.8, 16.8 | 126.72, 126.72 |
| M5 | 3.708 | 16.288 | 4.486 | -0.04 % | 25.2, 39.2 | 190.08, 295.68 |
| M6 | 3.805 | 16.385 | 4.875 | -0.04 % | 25.2, 39.2 | 190.08, 295.68 |
| M7, M8 | 1.863, 2.038 | 13.658 | 0.875 | -0.48 % | 39.2, 39.2 | 287.84, 287.84 |

All 95 judged figures pass, the worst being the tails' source at -0.48 %. Every capacitance lies within 0.01 % of Magic's and every junction figure is equal. The partner nets (M3, M4, B, SB, RF_GN, IFN_INT, LON) read like the ones above within their pair balance. The gate figure here is Magic's, from the middle of the finger, and is not the gate resistance of `kunquadsizer gates`, which also counts the distributed poly as W/12L. On the reference arrays of the sizing before this commit and on 13 further sizings (fingers of 1.69 to 40 um, L 0.15 to 4 um, 2 to 30 units), run through Magic with signoff's extraction commands outside the sign-off, every junction was equal and the worst resistance lay within 2.1 % (the tails' source with two units). Those runs are not in the repository.

tests/capacitance.rs holds one net of a small array against a hand calculation written in its comments, a parallel-plate overlap, sidewall coupling at two spacings, the nearest shape shielding in both orders, two geometries pinned to Magic's figures, and an unlabelled shape and a label off its layer, which fail. tests/terminals.rs holds the junctions and M5's gate (124.05 ohm) of a small array against a hand count, nearer fingers reading less in both orders, and a plan that leaves a terminal unreached, which fails. tests/checks/test_parasitics.py holds the check's limits either side, its floors, the worst of unequal errors in both orders, and missing or garbled inputs.

## Netlist of the block's benches

The block's benches simulate each array as a lumped netlist, written by benches/netlists/lump_wiring.py from Magic's full rc extraction. The parallel fingers of each device become one instance with W, nf, ad, as, pd and ps summed, as LVS merges them, and each finger's diffusion area and perimeter are counted on the net that they sit on. Transistors with all four terminals on one net (the dummies) are dropped, as LVS drops them. The wiring resistance of each net is reduced to a few resistors between the node that bears the net's name and one node for each device terminal. They hold the resistance matrix that these terminals see when each finger of a terminal draws an equal share of its current (a line with nf fingers counts nf times), so the mean drop over a device's fingers and the drop that one device causes on another through a shared path are those of Magic's network. A device's body is lumped like its other terminals, and terminals fed through the same pieces in the same shares share one node. The wiring capacitance of each pair of nets is placed on the nets' own nodes. benches/netlists/merge_fingers.py does the merge alone and leaves every other line as it is.

The reducer reads a whole block's flat extraction as well. Every net is lumped to the node of its own name, which signoff gives to every net that it extracts, whether the net is a port or an inner net such as SA. The kit's resistors and MIM capacitors pass through as written, with each terminal lumped as a transistor's is and a resistor's third terminal taken as its body. A terminal that sits on the net's own node stays there. The reduction refuses a netlist that it cannot represent:

| Rule | Value | Beyond it |
|---|---|---|
| A resistor to ground | at least 1e12 ohm | signoff's tie of floating metal, kept in parallel at the net's own node; a lower one fails |
| A terminal within | 1e-9 ohm of its net's own node | sits on that node |
| A coupling between terminals | at least 1e-12 of the net's largest conductance | realised; a weaker one is left out |
| Each entry R_ij of the realised network's resistance matrix | within 0.1 % of the square root of R_ii R_jj from the extraction's | fails |
| Capacitance moved onto a net's own node, times the resistance it crosses, summed over the net | at most 20 ps (0.11 rad at 915 MHz) | fails |

A resistor from a piece to itself is dropped, and pieces whose names differ only in case are one node, as in ngspice. The realised resistors can be negative where two terminals share most of their path (three on the VSS net of gm_array, down to -423 ohm); the network as a whole stays passive, and ngspice takes it. A net with many terminals behind a common path is realised with a resistor between every pair, so a whole block's VSS or VDD net may come out with far more resistors than went in (80,200 from 401 for 400 terminals in one probe), which the lumping does not limit yet. The arrays' nets move their capacitance across at most 9.8 ps, on VTAIL, whose gate poly lies behind it, and 2.1 ps on LOP and LON. signoff's pex accepts the lumped arrays as their own extraction (`extracted =` in a copy of the configuration, `signoff run --only pex`), which matches them to the schematic, with 21 resistors in quad_array and 23 in gm_array.

`signoff sim` simulates a block without a layout on its cells' schematics, even where a cell has `extracted =`, so the block's schematic carries the arrays only through benches/netlists/substitute_arrays.py. It finds the block's transistors that each array's per-finger schematic adds up to (M1 to M4 for quad_array, M5 to M8 for gm_array), refuses fingers whose width, count, length or model differ from them, refuses an extraction whose devices, merged as LVS merges them, differ from the schematic's, refuses any multiplier, maps each array port to the block net that those transistors reach, and writes the block flat with the extracted array in their place, each piece renamed into the block's nets. Ground stays ground, and a node that is neither a port nor a piece of one is refused. lump_wiring.py then reduces that flat block like any whole-block extraction. Once the block is laid out, its own flat extraction takes the same path.

### Bounds

`python3 benches/studies/lumped_bounds.py --jobs 4 --corners tt,ff_hot,ff_hot_1v89` runs both benches on the block's schematic, on the flat block with Magic's rc arrays and on the same reduced by lump_wiring.py, at each corner, and prints the lumped netlist's differences from the rc netlist against the bounds of 0.1 dB of gain, 0.3 dB of IIP3, 1 % of supply current and 1 dB of isolation. It takes the arrays from the last `signoff run signoff/gilbert_mixer.toml --only pex` (parasitics "rc"), writes the run folders with `signoff sim ... --schematic --samples 0`, runs ngspice in copies of them with the block replaced, as one thread with signoff's .spiceinit, and post-processes each record with the bench's own script. The CPU seconds are user and system time from wait4 of each ngspice process, with four runs at once on the machine's 8 cores beside other work at a load of up to 10. The figures below are from that command on the present sizing. The rc runs are those of its first passes, and a last pass with `--reuse`, which simulates again only the runs whose netlist has changed, made the lumped runs with the reducer as committed.

| Corner | Netlist | Gain (dB) | IIP3 (dBm) | IIP2 (dBm) | Supply (mA) | Isolation (dB) | CPU s, conversion | CPU s, quiescent |
|---|---|---|---|---|---|---|---|---|
| tt | schematic | 14.843 | 0.287 | | 1.6374 | 274.7 | 32.3 | 13.5 |
| tt | Magic rc (reference) | 13.086 | 0.599 | 70.76 | 1.6023 | 73.12 | 710.7 | 284.2 |
| tt | lumped | 13.074 | 0.628 | 67.85 | 1.6023 | 73.29 | 32.1 | 12.6 |
| ff_hot | schematic | 10.495 | 3.705 | | 1.9826 | 282.1 | 32.1 | 15.9 |
| ff_hot | Magic rc (reference) | 8.850 | 4.350 | 69.15 | 1.9519 | 70.96 | 627.5 | 296.2 |
| ff_hot | lumped | 8.841 | 4.362 | 67.73 | 1.9394 | 71.19 | 30.0 | 15.3 |
| ff_hot_1v89 | schematic | 10.789 | 3.551 | | 2.1391 | 265.5 | 31.9 | 13.7 |
| ff_hot_1v89 | Magic rc (reference) | 9.170 | 4.393 | 68.52 | 2.1041 | 69.85 | 692.3 | 309.7 |
| ff_hot_1v89 | lumped | 9.168 | 4.424 | 67.05 | 2.0913 | 70.08 | 30.4 | 12.9 |

| Corner | Gain | IIP3 | Supply | Isolation | IIP2 (no bound) |
|---|---|---|---|---|---|
| tt | -0.012 dB | +0.028 dB | -0.001 % | +0.18 dB | -2.90 dB |
| ff_hot | -0.009 dB | +0.012 dB | -0.64 % | +0.24 dB | -1.43 dB |
| ff_hot_1v89 | -0.002 dB | +0.031 dB | -0.61 % | +0.23 dB | -1.46 dB |
| Bound | 0.1 dB | 0.3 dB | 1 % | 1 dB | |

When this netlist was chosen, at tt on the schematic of commit 47cb3d8, Magic's capacitance-only netlists of the arrays failed all four bounds, with or without their fingers merged (gain 0.65 dB high, IIP3 0.72 dB low, supply 2.2 % high and isolation 52.8 dB high), because they leave out the resistance in series with the degeneration and under the tails.

The lumped netlist meets every bound at the three corners and runs in the schematic's time, 19 to 24 times faster than Magic's rc netlist. Two of its differences have known causes and no bound covers them:

- IIP2 reads 1.4 to 2.9 dB below the rc netlist. IIP2 follows the imbalance of the two sides, which lies in the wiring, and the lumped netlist keeps only each terminal's mean drop. The stretch row is judged on the Monte Carlo median, so its bound waits for IIP2 from extracted runs.
- The supply current reads 0.6 % low at the hot corners and agrees at tt. The kit applies its corner shift of the threshold by the instance's width, so a merged device of W = 120 um and nf = 24 sits 2.545 mV above one of its 5 um fingers at ff and 2.545 mV below it at ss, and the two agree at tt (`python3 benches/studies/run.py --study threshold`, note "Studies on bare branches"). The schematic's merged devices carry the same shift.

The rc and lumped netlists both show about 0.55 mV of offset between IFP_INT and IFN_INT at tt and 0.7 mV at the hot corners, and the schematic none, so the isolation of 70 to 73 dB follows the resistive imbalance of the two sides (finding X1 of the review table). Against the schematic, the drawn arrays take 1.76 dB of gain at tt, 1.64 dB at ff_hot and 1.62 dB at ff_hot_1v89, and leave the gain at ff_hot and at ff_hot_1v89 under the row's 10 dB. The sizer does not count them yet.

An earlier lumping pooled every body of a net into one node. On the flat block that joins the bodies of both arrays, and it read the gain 0.017 dB and the supply current 0.029 % low at tt, so each device's body now has a node of its own.
