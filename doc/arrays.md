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
| gm_array | M7 | SA | VTAIL | VSS | 6 | 5 / 0.5 |
| gm_array | M8 | SB | VTAIL | VSS | 6 | 5 / 0.5 |

The sizes are those of the test input tests/cases/arrays.json, which the sizer will replace. Each quad device has 12 um2 of gate. The ports are, in order, IFP_INT IFN_INT LOP LON A B VSS for quad_array and A B RF_GP RF_GN SA SB VTAIL VSS for gm_array. Every bulk is VSS, the substrate.

## Order of the units

The rows come in mirrored pairs. The upper half of an array repeats the lower half in reverse order and is drawn upside down, so every device has its centroid on the array centre for any even unit count, and each row holds half of every device's units.

| Cell | Rows from bottom to top |
|---|---|
| quad_array | D M1 M2 M2 M1 M2 M1 M1 M2 M3 M4 M4 M3 M4 M3 M3 M4 D |
| | D M4 M3 M3 M4 M3 M4 M4 M3 M2 M1 M1 M2 M1 M2 M2 M1 D (flipped) |
| gm_array | D M7 M8 M8 M7 M7 M8 D (L = 0.5 um) |
| | D M5 M6 M6 M5 M5 M6 D |
| | D M6 M5 M5 M6 M6 M5 D (flipped) |
| | D M8 M7 M7 M8 M8 M7 D (flipped, L = 0.5 um) |

D is a dummy unit with its gate, drain and sources on VSS, so LVS drops it. Each half-row of the quad follows M1 M2 M2 M1 M2 M1 M1 M2, so the two units next to the trench at the ends of an island belong to the two devices of one switching pair, and a threshold shift from the trench falls on both alike. In gm_array the tails take the outer rows and the pair the inner rows, which puts both common-centroid pairs on one centre. A new diffusion island starts wherever the source net changes, 0.42 um from the last one. The quad thus has four islands a row (dummy, the A half, the B half, dummy), while the tail rows with their dummies share a single island on VSS.

## Wiring

The two gates of a unit are joined by a poly bar below the diffusion, with one poly contact under the drain. Every source and drain column carries a full column of licon and mcon and a met1 strap. The straps run away from the diffusion to horizontal met2 tracks 0.45 um wide, with the gate tracks on the bar's side and the source and drain tracks on the other side. Each strap ends on a via1 at its own net's track. VSS tracks separate the groups of tracks, from the diffusion outwards:

| Side | Tracks |
|---|---|
| gate | VSS, the gate nets, VSS |
| source and drain | VSS, the drain nets, VSS, the source nets other than VSS |

No gate track thus lies beside a source or drain track, in a row or between rows. The rows that face each other across the middle of the quad meet with their B tracks, and the tail and pair rows of gm_array meet with VSS tracks.

To the right of the rows, vertical met1 buses join the tracks of each net in every row and carry the port labels and pins. The source and drain buses come first, 1 um wide with 2 x 3 via1 on a met2 pad at each track, because they carry the DC current. A VSS shield bus follows, then the gate buses (LOP and LON, or RF_GP, RF_GN and VTAIL), 0.3 um wide with one via1 at each track, so that no LO or RF bus runs beside an IF, A, B or tail net. The VSS tracks end on a 1 um met1 strap over the right side of the ring, which is contacted down to the ring's li1 and tap and carries the VSS label.

The ring is 0.41 um of tap under psdm, 0.7 um clear of the wiring, with licon and li1 all the way round. nsdm covers the diffusion of every row with a 0.125 um margin. Only li1, met1 and met2 are used, so met3 and above stay free for the block's LO lines and shields.

## Checks and figures

`make check-layout` runs checks/centroid.py on both arrays. It extracts the gates from the GDS, names each one by its gate and diffusion nets against the SPICE subcircuit, and fails when a device's centroid lies more than 0.1 unit pitch from the centre of all gates, when a row does not start and end with a dummy, or when no closed tap ring on VSS surrounds the gates.

The figures below come from `signoff run signoff/gilbert_mixer.toml -v`, started by `make check` on the sizing tests/cases/arrays.json, on a machine with 8 cores.

| Cell | Area (um2) | Wiring (fF) | Devices matched by LVS | Centroid drift |
|---|---|---|---|---|
| quad_array | 874.89 | 160.31 | 64 | 0.000 of the unit pitch (0.94 um) |
| gm_array | 1275.6 | 155.49 | 48 | 0.000 of the unit pitch (1.64 um) |

DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction pass on both arrays, and both faults of tests/faults are caught. The whole `signoff run signoff/gilbert_mixer.toml` took 10 s of wall time (22 s of CPU time), and `make check` from a built tree took 12 s. The two arrays take 2150 um2 against the plan's estimate of 1200 um2, because of the VSS separator tracks, the 1 um buses and the ring margin. The plan's block estimate of 15900 um2 thus becomes about 16850 um2, still under the 20000 um2 row.
