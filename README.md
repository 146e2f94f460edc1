# kunquadsizer

kunquadsizer sizes a double-balanced Gilbert-cell downconversion mixer for a 915 MHz low-IF receiver on sky130 and compiles its matched device arrays into SPICE and GDS with its own netlister and tiler. The mixer runs from 1.8 V and is self-biased. Its switching quad (M1 to M4) and its transconductor pair (M5, M6) with the two tails (M7, M8) are drawn as common-centroid arrays, with a dummy unit at both ends of every row and a p+ substrate ring on VSS around each array.

The tool is one Rust crate with a library and a command-line program. It reads a sizing file that lists every matched device with its unit finger width, length, number of units and nets, and writes one view a stage:

| Command | Output |
|---|---|
| `kunquadsizer netlist SIZING --out build/spice` | a SPICE subcircuit of each array, one instance a gate finger |
| `kunquadsizer layout SIZING --out build/gds` | a GDS of each array, with every port labelled on met1 |

Until the sizer exists, the sizing file is the test input `tests/cases/arrays.json`. The order of the units, the wiring and the ring are described in `doc/arrays.md`.

## Building and checking

On a fresh machine of the project's kind, two commands do all the set-up:

    make          # builds the SPICE and GDS views of every array into build/
    make check    # runs the tests and the centroid checker, then signs off

`.ci/run` installs the Python packages of `requirements.txt` and calls `make check`. The Rust toolchain, ngspice, Magic, Netgen, KLayout and the sky130 kit under `$PDK_ROOT` come with the machine.

## Sign-off

The project needs the `signoff` command, which is installed on the machine. `make check` runs `signoff run signoff/gilbert_mixer.toml`, which runs DRC, LVS and extraction on each array, compares the locked specification, plants the faults of `tests/faults/` in a copy of the project, and judges every row of the specification. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is on the list of open items in `signoff/pending`, which `make check` prints before the run.

Our own checks sit beside it. `checks/centroid.py` reads each array's GDS and SPICE and fails when a device's centroid strays from the array centre, when a row lacks a dummy at one of its ends, or when the substrate ring is open. `make check-layout` runs it on every built array.
