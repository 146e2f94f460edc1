# kunquadsizer

kunquadsizer sizes a double-balanced Gilbert-cell downconversion mixer for a 915 MHz low-IF receiver on sky130 from equations, writes the whole block as a schematic, and compiles its matched device arrays into SPICE and GDS with its own netlister and tiler. The mixer runs from 1.8 V and is self-biased. Its switching quad (M1 to M4) and its transconductor pair (M5, M6) with the two tails (M7, M8) are drawn as common-centroid arrays, with a dummy unit at both ends of every row and a p+ substrate ring on VSS around each array.

The tool is one Rust crate with a library and a command-line program. The sizer reads the design file `designs/gilbert_mixer.toml` (choices and margins), the locked limits and test conditions in `signoff/gilbert_mixer.limits.toml`, and the device table `tech/sky130/devices.toml`, and writes the sizing file `build/sizing/gilbert_mixer.json` with every device, bias level and predicted figure and the margin to each row. Every later stage reads that file:

| Command | Output |
|---|---|
| `kunquadsizer size designs/gilbert_mixer.toml` | `build/sizing/gilbert_mixer.json`, and a table of the predicted rows |
| `kunquadsizer netlist SIZING --out build/spice` | a SPICE subcircuit of each array, one instance a gate finger, and `gilbert_mixer.spice`, the whole block as one flat subcircuit |
| `kunquadsizer layout SIZING --out build/gds` | a GDS of each array, with every port labelled on met1 |
| `kunquadsizer gates SIZING` | the gate resistance of every device, from the drawn geometry |
| `kunquadsizer parasitics SIZING --json FILE` | each array net's wiring capacitance, and each device's junctions and terminal resistances, from the drawn geometry |

The device table is generated from ngspice runs of the kit's models by `tech/sky130/characterise.py` (`make devices`, about 16 s) and is committed with it. The sizing procedure, the block's circuit and the figures of the last runs are described in `doc/sizer.md`, the benches and their cost in `doc/benches.md`, the arrays in `doc/arrays.md`, and the studies of bare branches and of the quad alone in `doc/studies.md`.

## Building and checking

On a fresh machine of the project's kind, two commands do all the set-up:

    make          # sizes the block and builds its schematic and the GDS of every array into build/
    make check    # runs the tests and the layout checks, signs off, then checks the extracted arrays and the sizer's predictions

`.ci/run` installs the Python packages of `requirements.txt` (KLayout, NumPy, SciPy and pytest) and calls `make check`, which takes about 11 minutes on 8 cores and 25 minutes on 2, most of it the 46 conversion and 46 quiescent runs of the sign-off. The Rust toolchain, ngspice, Magic, Netgen, KLayout and the sky130 kit under `$PDK_ROOT` come with the machine.

## Sign-off

The project needs the `signoff` command, which is installed on the machine. `make check` runs `signoff run signoff/gilbert_mixer.toml`, which runs DRC, LVS and extraction on each array, compares the locked specification, plants the faults of `tests/faults/` in a copy of the project, and judges every row of the specification. Until the block is laid out, each row is measured on the schematic by the benches `benches/conversion.sp` (the coherent two-tone transient of 1.65 us, whose window `benches/post/tones.py` fits together with the decay of the IF ports) and `benches/quiescent.sp` (the LO alone, post-processed by `benches/post/quiescent.py`), at every corner and over 40 mismatch samples. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is on the list of open items in `signoff/pending`, which `make check` prints before the run.

Our own checks sit beside it, and `make check` runs them all:

| Check | Target | Fails when |
|---|---|---|
| `checks/centroid.py` | `make check-layout` | a device's centroid strays from the array centre, a row lacks a dummy at one of its ends, or the substrate ring is open |
| `checks/current_density.py` | `make check-layout` | a met1 or met2 path, via1 or mcon carries more than half of the kit's 90 C figure at the worst DC state of the sizing file |
| `checks/pair_balance.py` | `make check-extracted` | the ground or total capacitance of a matched pair differs by more than 2 %, a mirrored coupling by more than 5 % and 0.05 fF, or the quad's differential LO-to-IF coupling exceeds 10 aF |
| `benches/arrays/tail_drop.py` | `make check-extracted` | a tail finger's source sits more than 2 mV above the VSS port at 0.8 mA a tail |
| `checks/parasitics.py` | `make check-extracted` | the tool's drawn capacitance of a net or net pair over 10 fF lies more than 15 % from Magic's extraction, a terminal resistance over 0.5 ohm more than 25 %, or a junction figure more than 0.1 % |
| `benches/studies/extracted_arrays.py` | `make check-extracted-benches` | the conversion bench at tt and ff_hot_1v89, with the lumped arrays of the sign-off's extraction in place of M1 to M8, misses a row of the specification |
| `checks/prediction.py` | `make check-prediction` | a predicted gm, Cgs or gain of the sizing lies more than 25 % from the operating point or the sign-off's conversion run at any corner of that run, or its gain with the drawn arrays more than 25 % from the extracted runs; a miss of the book's Cgs formula is printed as listed while `kunquadsizer:miss:cgs_formula` is pending, and a listed row with no miss fails |
| `benches/studies/quad_alone.py --widths --check` | `make check-commutation` | the sizer's commutation efficiency of the quad lies more than 3 % from the quad-alone deck at any of the three widths of the sizing |

`checks/pair_balance.py`, `checks/parasitics.py`, `benches/arrays/tail_drop.py` and `benches/studies/extracted_arrays.py` read the netlists with wire resistance that the sign-off run extracts into `build/signoff/gilbert_mixer/netlists/`.
