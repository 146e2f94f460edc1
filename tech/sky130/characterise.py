#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
DECKS = HERE / "decks"
GENERATOR = "tech/sky130/characterise.py"
KIT = "sky130A"
LIBRARY = Path("sky130A/libs.tech/combined/sky130.lib.spice")
EPSILON_0_FF_PER_UM = 8.854e-3
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# NFET TABLES
NFET = "sky130_fd_pr__nfet_01v8"
WIDTH_UM = 10.0
FINGERS = 2
LENGTHS_UM = (0.15, 0.3, 0.5)
VSB_V = (0.0, 0.3, 0.7)
DRAIN_STEP_V = 5e-3

# Every table must reach the top of the density grid within the gate sweep, which ends at 1.95 V,
# the top of the kit's valid Vgs for the device. The lowest drain voltage is set by that. At L 0.5,
# vsb 0.7 V and ss at 125 C the device is in triode and reaches about 51.8 uA/um at vds 0.18 V but
# only 49.2 uA/um at 0.17 V. The 0.2 V point is kept, so lookups from 0.2 V up read the same tables.
VDS_V = (0.18, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8)
DENSITY_UA_PER_UM = np.geomspace(0.1, 50.0, 30)

# corner: process, temperature in C
CORNERS = {
    "tt": ("tt", 27),
    "ss_cold": ("ss", -40),
    "ss_hot": ("ss", 125),
    "ff_cold": ("ff", -40),
    "ff_hot": ("ff", 125),
}
TYPICAL_CORNER = "tt"

# CAPACITANCE BENCHES
CAP_WIDTH_UM = 40.0
CAP_FINGERS = 8
TRIODE_V = (1.8, 0.0)  # vgs, vds
SATURATION_V = (0.9, 0.4)
SATURATION_MARGIN_V = 0.05
LARGE_UM = (10.0, 10.0)
LARGE_FINGERS = 2

# JUNCTIONS
# At 125 C and no bias the drain's own diode conducts and adds a charge that is no junction, so the grid
# starts at 0.2 V, below every node of the mixer that carries a junction.
JUNCTION_REVERSE_V = (0.2, 0.35, 0.5, 0.75, 1.0, 1.4, 1.9)
JUNCTION_AREA_UM2 = 100.0
JUNCTION_PERIMETER_UM = 100.0

# MONTE CARLO
MC_PAIRS = 200
MC_SEED = 1
PAIR_GEOMETRIES_UM = ((1.0, 0.15), (10.0, 0.15), (4.0, 0.5), (10.0, 1.0), (20.0, 2.0))
PAIR_DENSITY_UA_PER_UM = 10.0
FINGER_MAX_UM = 5.0
RES_PAIR_UM = (5.73, 10.0)
RES_PAIR_CURRENT_A = 1e-6
CAP_PAIR_UM = (10.0, 10.0)

# PASSIVES
RES_MODEL = "sky130_fd_pr__res_xhigh_po_5p73"
RES_GENERIC = "sky130_fd_pr__res_xhigh_po"
RES_WIDTH_UM = 5.73
RES_LENGTHS_UM = (5.0, 10.0, 20.0, 40.0)
RES_TEMPERATURES_C = {27: "op_27.raw", -40: "op_m40.raw", 125: "op_125.raw"}
CAP_MODEL = "sky130_fd_pr__cap_mim_m3_1"
CAP_SIZES_UM = ((5.0, 5.0), (10.0, 10.0), (20.0, 20.0), (40.0, 10.0), (30.0, 30.0))
PASSIVE_CORNERS = {"typical": "typ", "low": "low", "high": "high"}
PASSIVE_FILES = {"typical": "nom", "low": "low", "high": "high"}

# WIRING
MAGIC_TECH = Path("sky130A/libs.tech/magic/sky130A.tech")
# Type lists of the extract section onto the layers that the arrays draw. Wells and the metals above
# met3 have no counterpart, so their lines are passed over.
TYPE_LAYERS = {
    "allactivenonfet": ("diff",),
    "allactive": ("diff", "gate"),
    "*poly": ("poly",),
    "allpolynonfet": ("poly",),
    "allpolynonres": ("poly", "gate"),
    "allli": ("li1",),
    "allm1": ("met1",),
    "allm2": ("met2",),
    "allm3": ("met3",),
}
PLANE_LAYERS = {
    "active": ("diff", "gate", "poly"),
    "locali": ("li1",),
    "metal1": ("met1",),
    "metal2": ("met2",),
    "metal3": ("met3",),
}
WIRING_LAYERS = ("poly", "li1", "met1", "met2", "met3")


class CharacteriseError(Exception):
    pass


class TableError(ValueError):
    pass


# KIT
def kit_models():
    if "PDK_ROOT" not in os.environ:
        raise CharacteriseError("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"], LIBRARY)
    if not library.is_file():
        raise CharacteriseError(f"no model library at {library}")
    return library.parent


def models(process, passives):
    """The kit's section for the process, with the passive corner swapped in as signoff does."""
    root = kit_models()
    text = (root / LIBRARY.name).read_text()
    found = re.search(rf"^\.lib {re.escape(process)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if found is None:
        raise CharacteriseError(f"no section '{process}' in {root / LIBRARY.name}")
    lines = []
    for line in found[1].splitlines():
        if line.startswith(".include"):
            path = line.split()[1].strip("\"'")
            if passives != "typ":
                path = path.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
                path = path.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
            if not (root / path).is_file():
                raise CharacteriseError(f"section '{process}' with {passives} passives includes missing {path}")
            lines.append(f".include {root / path}")
        elif line.startswith("."):
            lines.append(line)
    return lines


def section(text, start, end, what):
    match = re.search(rf"^{start}(.*?)^{end}", text, re.S | re.M)
    if match is None:
        raise CharacteriseError(f"no {what} in the kit's models")
    return match[1]


def card_number(text, pattern, what):
    match = re.search(pattern, text, re.M)
    if match is None:
        raise CharacteriseError(f"no {what} on the kit's card")
    return float(match[1])


def card_oxide():
    text = (kit_models() / "continuous/models_fet.spice").read_text()
    body = section(text, rf"\.subckt\s+{NFET}\s", rf"\.ends {NFET}\s*$", f"subcircuit {NFET}")
    values = {}
    for name in ("toxe", "epsrox"):
        found = {float(value) for value in re.findall(rf"\b{name}\s*=\s*({NUMBER})", body)}
        if len(found) != 1:
            raise CharacteriseError(f"{NFET}: expected one value of {name} over its bins, found {sorted(found)}")
        values[name] = found.pop()
    return values["toxe"], values["epsrox"]


def card_mismatch():
    text = (kit_models() / "continuous/models_global.spice").read_text()
    names = {
        "nfet": f"sw_mm_vth0_{NFET}",
        "res": f"sw_mm_{RES_GENERIC}",
        "cap": "sw_mm_cmim",
    }
    return {kind: card_number(text, rf"^\+\s*{name}\s*=\s*({NUMBER})", name) for kind, name in names.items()}


def card_resistor():
    text = (kit_models() / "continuous/models_resistors.spice").read_text()
    body = section(text, rf"\.subckt\s+{RES_GENERIC}\s", rf"\.ends {RES_GENERIC}\s*$", f"subcircuit {RES_GENERIC}")
    length_offset = card_number(body, r"leff\s*=\s*\{l-([0-9.]+)\}", "length offset")
    width_offset = card_number(body, r"weff\s*=\s*\{w-([0-9.]+)", "width offset")
    model = re.search(rf"^\.model resbody r tc1 = \{{({NUMBER})([-+]{NUMBER})\*(\w+)\}} "
                      rf"tc2 = ({NUMBER}) tnom = ({NUMBER})\s*$", body, re.M)
    if model is None:
        raise CharacteriseError(f"no body temperature coefficients in {RES_GENERIC}")
    return {
        "length_offset_um": length_offset,
        "width_offset_um": width_offset,
        "tc1_expression": f"{model[1]}{model[2]}*{model[3]}",
        "tc1": (float(model[1]), float(model[2]), model[3]),
        "tc2": float(model[4]),
        "tnom": float(model[5]),
    }


def card_sheet(passives):
    """The card's body sheet resistance of the passive corner, with the sections' corner_factor of 1."""
    path = kit_models() / f"continuous/parameters_res_{PASSIVE_FILES[passives]}.spice"
    match = re.search(rf"^\.param sw_{RES_GENERIC}_rs = \{{({NUMBER})\+corner_factor\*({NUMBER})\}}",
                      path.read_text(), re.M)
    if match is None:
        raise CharacteriseError(f"no sheet resistance of {RES_GENERIC} in {path}")
    return float(match[1]) + float(match[2])


def simulator_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise CharacteriseError(f"ngspice -v failed: {error}")
    match = re.search(r"ngspice-(\d+)", result.stdout)
    if match is None:
        raise CharacteriseError("ngspice -v printed no version")
    return f"ngspice-{match[1]}"


# RUNS
def run(folder, deck, header, points, seed=None):
    folder.mkdir(parents=True, exist_ok=True)

    # rndseed in .spiceinit does not reach the AGAUSS calls of the netlist, but the seed option does
    if seed is not None:
        header = header + [f".options seed={seed}"]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    (folder / "points.spice").write_text("\n".join(points) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    shutil.copy(deck, folder / deck.name)
    for raw in folder.glob("*.raw"):
        raw.unlink()

    environment = os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)}
    log = folder / "ngspice.log"
    with open(log, "w") as output:
        try:
            code = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                  stdout=output, stderr=subprocess.STDOUT).returncode
        except OSError as error:
            raise CharacteriseError(f"cannot start ngspice: {error}")
    if code != 0:
        raise CharacteriseError(f"ngspice exited with {code}, see {log}")

    # ngspice finishes a batch run with code 0 after some netlist errors
    for line in log.read_text(errors="replace").splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.I):
            raise CharacteriseError(f"{log}: {line.strip()}")
    return folder


def read_raw(path):
    if not path.is_file():
        raise CharacteriseError(f"no raw file {path}")
    lines = path.read_text().splitlines()
    fields = {}
    for number, line in enumerate(lines):
        if line in ("Variables:", "Values:"):
            fields[line] = number
        elif ":" in line and "Variables:" not in fields:
            key, _, value = line.partition(":")
            fields[key] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        complex_values = "complex" in fields["Flags"]
        names = [lines[fields["Variables:"] + 1 + k].split("\t")[2] for k in range(count)]
        start = fields["Values:"] + 1
    except (KeyError, IndexError, ValueError):
        raise CharacteriseError(f"{path}: not an ASCII raw file")

    values = []
    for line in lines[start:]:
        words = line.split()
        if not words:
            continue
        try:
            if complex_values:
                real, imaginary = words[-1].split(",")
                values.append(complex(float(real), float(imaginary)))
            else:
                values.append(float(words[-1]))
        except ValueError:
            raise CharacteriseError(f"{path}: cannot read '{line.strip()}'")
    if len(values) != count * points:
        raise CharacteriseError(f"{path}: {len(values)} values for {count} vectors of {points} points")
    table = np.array(values).reshape(points, count).T
    vectors = {}
    for name, column in zip(names, table):
        unwrapped = re.fullmatch(r"v\((@.*)\)", name)
        vectors[unwrapped[1] if unwrapped else name] = column
    return vectors


def vector(vectors, name, path="raw file"):
    if name not in vectors:
        raise CharacteriseError(f"{path}: no vector {name}")
    values = vectors[name]
    if not np.all(np.isfinite(values)):
        raise CharacteriseError(f"{path}: {name} is not finite")
    return values


def label(number):
    return f"{number:g}".replace(".", "p").replace("-", "m")


def fingers_for(width):
    return max(1, math.ceil(width / FINGER_MAX_UM - 1e-9))


# NFET SWEEP
def bench_name(length, vsb, vds):
    return f"xb_l{label(length)}_vsb{label(vsb)}_vds{label(vds)}"


def device(bench, quantity):
    return f"@m.{bench}.xdevice.m{NFET}[{quantity}]"


def sweep_points():
    lines = []
    saves = ["v(gate)"]
    for length in LENGTHS_UM:
        for vsb in VSB_V:
            for vds in VDS_V:
                bench = bench_name(length, vsb, vds)
                lines.append(f"{bench} gate bench length={length:g} vsb={vsb:g} vds={vds:g} "
                             f"step={DRAIN_STEP_V:g} width={WIDTH_UM:g} fingers={FINGERS}")
                saves += [f"i(v.{bench}.{source})" for source in ("vdrain", "vlow", "vhigh")]
                saves += [device(bench, quantity) for quantity in ("vdsat", "cgs", "cgd", "cgso", "cgdo")]
    lines += [f".save {name}" for name in saves]
    return lines


def grid_span(current, lowest, highest):
    """Indices of the rising stretch of the sweep that brackets the grid."""
    below = np.nonzero(current < lowest)[0]
    if below.size == 0:
        raise CharacteriseError(f"the sweep starts above {lowest:g}")
    start = below[-1]
    above = np.nonzero(current[start:] > highest)[0]
    if above.size == 0:
        raise CharacteriseError(f"the sweep reaches only {current[start:].max():.4g}, not {highest:g}")
    stop = start + above[0] + 1
    if np.any(np.diff(current[start:stop]) <= 0):
        raise CharacteriseError("the current does not rise steadily over the grid")
    return start, stop


def on_grid(gate, current, grid):
    """Gate voltage at each grid current, and the interpolation at those voltages."""
    start, stop = grid_span(current, grid[0], grid[-1])
    gate_at = np.interp(np.log(grid), np.log(current[start:stop]), gate[start:stop])

    # central differences at the bracketing points too
    wide = slice(max(start - 1, 0), min(stop + 1, len(gate)))
    if np.any(current[wide] <= 0):
        raise CharacteriseError("the current is not positive next to the grid")
    gm_over_id = np.gradient(np.log(current[wide]), gate[wide])

    def at(values):
        return np.interp(gate_at, gate[wide], values[wide])

    return gate_at, np.interp(gate_at, gate[wide], gm_over_id), at


def sweep_table(vectors, bench, path="sweep"):
    gate = vector(vectors, "v(gate)", path)
    current = -vector(vectors, f"i(v.{bench}.vdrain)", path)
    low = vector(vectors, f"i(v.{bench}.vlow)", path)
    high = vector(vectors, f"i(v.{bench}.vhigh)", path)
    gds = (low - high) / (2 * DRAIN_STEP_V)
    if np.any(np.diff(gate) <= 0):
        raise CharacteriseError(f"{path}: the gate sweep does not rise")

    grid = DENSITY_UA_PER_UM * 1e-6 * WIDTH_UM
    try:
        gate_at, gm_over_id, at = on_grid(gate, current, grid)
    except CharacteriseError as error:
        raise CharacteriseError(f"{path}, {bench}: {error}")
    gds_at = at(gds)
    if np.any(gds_at <= 0):
        raise CharacteriseError(f"{path}, {bench}: gds is not positive on the grid")

    capacitance = {}
    for terminal in ("cgs", "cgd"):
        intrinsic = np.abs(vector(vectors, device(bench, terminal), path))
        overlap = vector(vectors, device(bench, terminal + "o"), path)
        capacitance[terminal] = at(intrinsic + overlap) * 1e15 / WIDTH_UM
    return {
        "density_ua_per_um": DENSITY_UA_PER_UM.copy(),
        "gm_over_id": gm_over_id,
        "gm_over_gds": gm_over_id * grid / gds_at,
        "vgs_v": gate_at,
        "vdsat_v": at(vector(vectors, device(bench, "vdsat"), path)),
        "cgs_ff_per_um": capacitance["cgs"],
        "cgd_ff_per_um": capacitance["cgd"],
    }


def corner_tables(folder):
    path = folder / "sweep.raw"
    vectors = read_raw(path)
    return {(length, vsb, vds): sweep_table(vectors, bench_name(length, vsb, vds), path)
            for length in LENGTHS_UM for vsb in VSB_V for vds in VDS_V}


# NFET CAPACITANCE
def capacitance_points():
    lines = []
    saves = ["all"]
    for length in LENGTHS_UM:
        common = f"length={length:g} width={CAP_WIDTH_UM:g} fingers={CAP_FINGERS}"
        lines.append(f"xg_l{label(length)} gate_bench {common} vgs={TRIODE_V[0]:g} vds={TRIODE_V[1]:g}")
        lines.append(f"xd_l{label(length)} drain_bench {common} vgs={SATURATION_V[0]:g} vds={SATURATION_V[1]:g}")
        saves.append(f"@m.xd_l{label(length)}.xdevice.m{NFET}[vdsat]")
    lines.append(f"xg_large gate_bench length={LARGE_UM[1]:g} width={LARGE_UM[0]:g} fingers={LARGE_FINGERS} "
                 f"vgs={TRIODE_V[0]:g} vds={TRIODE_V[1]:g}")
    lines.append(".save " + " ".join(saves))
    return lines


def check_saturation(vdsat, vds, margin=SATURATION_MARGIN_V):
    if vds - vdsat < margin:
        raise CharacteriseError(f"the Cgd bench is not saturated: vds {vds:g} V, vdsat {vdsat:.3f} V")


def capacitance_figures(folder):
    operating = read_raw(folder / "op.raw")
    ac = read_raw(folder / "ac.raw")
    omega = 2 * math.pi * vector(ac, "frequency", "ac.raw").real[0]

    def gate_current(bench):
        return vector(ac, f"i(v.{bench}.vgate)", "ac.raw")[0].imag / omega * 1e15

    lengths = {}
    for length in LENGTHS_UM:
        check_saturation(vector(operating, f"@m.xd_l{label(length)}.xdevice.m{NFET}[vdsat]", "op.raw")[0],
                         SATURATION_V[1])
        cgd = gate_current(f"xd_l{label(length)}")
        cgg = -gate_current(f"xg_l{label(length)}")
        if cgd <= 0 or cgg <= 0:
            raise CharacteriseError(f"L {length:g}: gate capacitance of the wrong sign")
        cov = cgd / CAP_WIDTH_UM
        lengths[length] = {"cov_ff_per_um": cov,
                           "cgc_ff_per_um2": (cgg - 2 * cov * CAP_WIDTH_UM) / (CAP_WIDTH_UM * length)}
    large = -gate_current("xg_large")
    if large <= 0:
        raise CharacteriseError("large device: gate capacitance of the wrong sign")
    return lengths, large / (LARGE_UM[0] * LARGE_UM[1])


# JUNCTIONS
# At 125 C and no bias the drain's own diode conducts and adds a charge that is no junction, so the grid
# starts at 0.2 V, below every node of the mixer that carries a junction.
def junction_points():
    lines = []
    for index, reverse in enumerate(JUNCTION_REVERSE_V):
        for bench, area, perimeter in (("base", 0, 0), ("area", JUNCTION_AREA_UM2, 0),
                                       ("perimeter", 0, JUNCTION_PERIMETER_UM)):
            lines.append(f"xj_{bench}_{index} junction_bench reverse={reverse:g} area={area:g} perimeter={perimeter:g}")
    return lines


def junction_figures(folder):
    ac = read_raw(folder / "ac.raw")
    omega = 2 * math.pi * vector(ac, "frequency", "ac.raw").real[0]

    def drain(bench, index):
        return -vector(ac, f"i(v.xj_{bench}_{index}.vdrain)", "ac.raw")[0].imag / omega * 1e15

    area, perimeter = [], []
    for index, reverse in enumerate(JUNCTION_REVERSE_V):
        base = drain("base", index)
        area.append((drain("area", index) - base) / JUNCTION_AREA_UM2)
        perimeter.append((drain("perimeter", index) - base) / JUNCTION_PERIMETER_UM)
    if min(area) <= 0 or min(perimeter) <= 0:
        raise CharacteriseError(f"{folder}: a junction capacitance of the wrong sign")
    if any(later > earlier for earlier, later in zip(area, area[1:])):
        raise CharacteriseError(f"{folder}: the area capacitance rises with the reverse bias")
    return {"area_ff_per_um2": area, "perimeter_ff_per_um": perimeter}


# PASSIVES
def passive_points():
    lines = [f"xr_l{label(length)} res_bench length={length:g}" for length in RES_LENGTHS_UM]
    lines += [f"xc_w{label(width)}_l{label(length)} cap_bench width={width:g} length={length:g}"
              for width, length in CAP_SIZES_UM]
    return lines


def line_fit(lengths, resistances, offset):
    """Slope and intercept of R against the body length L - offset."""
    if len(set(lengths)) < 2:
        raise CharacteriseError("a resistor fit needs two or more lengths")
    slope, intercept = np.polyfit(np.asarray(lengths) - offset, resistances, 1)
    return slope, intercept


def cap_fit(sizes, capacitances):
    """Area, perimeter and corner terms of C = Ca W L + Cp 2 (W + L) + C0."""
    matrix = np.array([[width * length, 2 * (width + length), 1.0] for width, length in sizes])
    if np.linalg.matrix_rank(matrix) < 3:
        raise CharacteriseError("a capacitor fit needs three or more sizes of unlike shape")
    solution = np.linalg.lstsq(matrix, np.asarray(capacitances), rcond=None)[0]
    return tuple(solution)


def passive_figures(folder, length_offset):
    resistors = {}
    for temperature, raw in RES_TEMPERATURES_C.items():
        operating = read_raw(folder / raw)
        resistance = []
        for length in RES_LENGTHS_UM:
            bench = f"xr_l{label(length)}"
            volts = vector(operating, f"v({bench}.top)", raw)[0]
            amps = -vector(operating, f"i(v.{bench}.vdrive)", raw)[0]
            if volts <= 0 or amps <= 0:
                raise CharacteriseError(f"{raw}: {bench} reads no resistance")
            resistance.append(volts / amps)
        slope, intercept = line_fit(RES_LENGTHS_UM, resistance, length_offset)
        resistors[temperature] = {"sheet": slope * RES_WIDTH_UM, "head": intercept, "drive_v": volts}

    ac = read_raw(folder / "ac.raw")
    frequency = vector(ac, "frequency", "ac.raw").real[0]
    capacitance = []
    for width, length in CAP_SIZES_UM:
        current = vector(ac, f"i(v.xc_w{label(width)}_l{label(length)}.vdrive)", "ac.raw")[0]
        capacitance.append(-current.imag / (2 * math.pi * frequency) * 1e15)
    area, perimeter, corner = cap_fit(CAP_SIZES_UM, capacitance)
    return {"resistors": resistors, "area": area, "perimeter": perimeter, "corner": corner, "frequency": frequency}


# MONTE CARLO
def pair_points():
    lines = []
    for index, (width, length) in enumerate(PAIR_GEOMETRIES_UM):
        current = PAIR_DENSITY_UA_PER_UM * 1e-6 * width
        for pair in range(MC_PAIRS):
            for side in "ab":
                node = f"gate_g{index}_p{pair}_{side}"
                lines.append(f"i{node} 0 {node} {current:g}")
                lines.append(f"x{node} {node} {node} 0 0 {NFET} w={width:g} l={length:g} nf={fingers_for(width)}")
    for pair in range(MC_PAIRS):
        for side in "ab":
            node = f"res_p{pair}_{side}"
            lines.append(f"i{node} 0 {node} {RES_PAIR_CURRENT_A:g}")
            lines.append(f"x{node} {node} 0 0 {RES_MODEL} l={RES_PAIR_UM[1]:g}")
            node = f"cap_p{pair}_{side}"
            lines.append(f"v{node} {node} 0 dc 0 ac 1")
            lines.append(f"x{node} {node} 0 {CAP_MODEL} w={CAP_PAIR_UM[0]:g} l={CAP_PAIR_UM[1]:g}")
    return lines


def reference_geometry(geometries):
    """The largest gate area, where the kit's geometric multipliers of the shift are nearest one."""
    return max(range(len(geometries)), key=lambda index: geometries[index][0] * geometries[index][1])


def convention(ratio):
    """Which sigma the card gives, from the pair sigma times sqrt(W L) over the card's coefficient."""
    return "pair_difference" if ratio < 2 ** 0.25 else "single_device"


def coefficient(sigma, width, length, kind):
    return sigma * math.sqrt(width * length) / (math.sqrt(2) if kind == "single_device" else 1.0)


def pair_sigma(first, second, relative=False):
    first, second = np.asarray(first), np.asarray(second)
    if first.shape != second.shape or first.size < 2:
        raise CharacteriseError("pairs of unequal or too small a count")
    difference = first - second
    if relative:
        difference = 200 * difference / (first + second)
    return float(np.std(difference, ddof=1))


def pair_figures(folder, card):
    operating = read_raw(folder / "op.raw")
    ac = read_raw(folder / "ac.raw")
    omega = 2 * math.pi * vector(ac, "frequency", "ac.raw").real[0]

    def sides(name, read):
        return [[read(name.format(pair=pair, side=side)) for pair in range(MC_PAIRS)] for side in "ab"]

    sigma_mv = []
    for index in range(len(PAIR_GEOMETRIES_UM)):
        gates = sides(f"v(gate_g{index}_p{{pair}}_{{side}})", lambda name: vector(operating, name, "op.raw")[0])
        sigma_mv.append(1e3 * pair_sigma(*gates))
    reference = reference_geometry(PAIR_GEOMETRIES_UM)
    width, length = PAIR_GEOMETRIES_UM[reference]
    nfet_ratio = sigma_mv[reference] * math.sqrt(width * length) / (1e3 * card["nfet"])

    resistance = sides("v(res_p{pair}_{side})", lambda name: vector(operating, name, "op.raw")[0] / RES_PAIR_CURRENT_A)
    res_sigma_pct = pair_sigma(*resistance, relative=True)
    res_ratio = res_sigma_pct * math.sqrt(RES_PAIR_UM[0] * RES_PAIR_UM[1]) / (100 * card["res"])

    capacitance = sides("i(vcap_p{pair}_{side})", lambda name: -vector(ac, name, "ac.raw")[0].imag / omega)
    cap_sigma_pct = pair_sigma(*capacitance, relative=True)
    cap_ratio = cap_sigma_pct * math.sqrt(CAP_PAIR_UM[0] * CAP_PAIR_UM[1]) / (100 * card["cap"])

    kinds = {convention(ratio) for ratio in (nfet_ratio, res_ratio, cap_ratio)}
    if len(kinds) != 1:
        raise CharacteriseError(f"the pair ratios {nfet_ratio:.3f}, {res_ratio:.3f}, {cap_ratio:.3f} "
                                f"do not share one convention")
    kind = kinds.pop()
    return {
        "convention": kind,
        "nfet_sigma_mv": sigma_mv,
        "nfet_reference": reference,
        "avt_mv_um": coefficient(sigma_mv[reference], width, length, kind),
        "nfet_ratio": nfet_ratio,
        "res_pct_um": coefficient(res_sigma_pct, *RES_PAIR_UM, kind),
        "res_ratio": res_ratio,
        "cap_pct_um": coefficient(cap_sigma_pct, *CAP_PAIR_UM, kind),
        "cap_ratio": cap_ratio,
    }


# WIRING COEFFICIENTS
def magic_tech():
    if "PDK_ROOT" not in os.environ:
        raise CharacteriseError("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"], MAGIC_TECH)
    if not path.is_file():
        raise CharacteriseError(f"no Magic technology file at {path}")
    return path


def extract_style(path):
    """The first style of the extract section in its first variant, which Magic takes when the
    extraction names none, and the numbered lines that apply to it."""
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacteriseError(f"{path}: {error}")
    lines = [line.split("#", 1)[0].rstrip() for line in text.splitlines()]
    start = next((number for number, line in enumerate(lines) if line == "extract"), None)
    if start is None:
        raise CharacteriseError(f"{path}: no extract section")
    end = next((number for number in range(start + 1, len(lines)) if lines[number] == "end"), None)
    if end is None:
        raise CharacteriseError(f"{path}: the extract section has no end")

    style = variant = None
    applying = True
    selected = []
    for number in range(start + 1, end):
        words = lines[number].split()
        if not words:
            continue
        if words[0] == "style":
            if style is not None:
                break
            if len(words) == 2:
                variant = ""
            elif len(words) == 4 and words[2] == "variants":
                variant = words[3].split(",")[0]
            else:
                raise CharacteriseError(f"{path}:{number + 1}: cannot read the style line")
            style = words[1] + variant
        elif style is None:
            raise CharacteriseError(f"{path}:{number + 1}: {words[0]} before the first style")
        elif words[0] == "variants":
            if len(words) != 2:
                raise CharacteriseError(f"{path}:{number + 1}: cannot read the variants line")
            names = words[1].split(",")
            applying = variant in names or "*" in names
        elif applying:
            selected.append((number + 1, words))
    if style is None:
        raise CharacteriseError(f"{path}: the extract section has no style")
    return style, selected


def wiring_coefficients(path, name):
    """Magic's capacitance coefficients for the drawn layers, in um, aF/um2 and aF/um."""
    style, lines = extract_style(path)

    def value(number, word):
        try:
            result = float(word)
        except ValueError:
            result = math.nan
        if not math.isfinite(result) or result < 0:
            raise CharacteriseError(f"{path}:{number}: cannot read the coefficient '{word}'")
        return result

    def arguments(number, words, counts):
        if len(words) - 1 not in counts:
            raise CharacteriseError(f"{path}:{number}: {words[0]} with {len(words) - 1} arguments")
        return words[1:]

    def layers(number, types, plane):
        if plane not in PLANE_LAYERS:
            return ()
        found = TYPE_LAYERS.get(types)
        if found is None or not set(found) <= set(PLANE_LAYERS[plane]):
            raise CharacteriseError(f"{path}:{number}: unknown types {types} on plane {plane}")
        return found

    def wiring(number, found):
        if not set(found) <= set(WIRING_LAYERS):
            raise CharacteriseError(f"{path}:{number}: the arrays' model has no coefficient for {', '.join(found)}")
        return found

    units = halo = None
    planes, area, perimeter, sidewall, overlaps, fringes = {}, {}, {}, {}, {}, []
    for number, words in lines:
        keyword = words[0]
        if keyword == "units":
            units = arguments(number, words, (1,))[0]
        elif keyword == "sidehalo":
            halo = value(number, arguments(number, words, (1,))[0])
        elif keyword == "planeorder":
            plane, order = arguments(number, words, (2,))
            if not order.isdigit():
                raise CharacteriseError(f"{path}:{number}: cannot read the plane order '{order}'")
            planes.update({layer: int(order) for layer in PLANE_LAYERS.get(plane, ())})
        elif keyword in ("defaultareacap", "defaultperimeter"):
            words = arguments(number, words, (3, 5))
            coefficient = value(number, words[-1])
            target = area if keyword == "defaultareacap" else perimeter
            target.update({layer: coefficient for layer in wiring(number, layers(number, words[0], words[1]))})
        elif keyword == "defaultsidewall":
            words = arguments(number, words, (3, 4))
            coefficient = value(number, words[2])
            offset = value(number, words[3]) if len(words) == 4 else 0.0
            sidewall.update({layer: (coefficient, offset) for layer in wiring(number, layers(number, words[0], words[1]))})
        elif keyword in ("defaultoverlap", "defaultsideoverlap"):
            words = arguments(number, words, (5,))
            coefficient = value(number, words[4])
            upper = wiring(number, layers(number, words[0], words[1]))
            lower = layers(number, words[2], words[3])
            for first in upper:
                for second in lower:
                    # Magic keeps the first overlap of a pair of types and adds every fringe
                    if keyword == "defaultoverlap":
                        overlaps.setdefault((first, second), coefficient)
                    else:
                        fringes.append((first, second, coefficient))
        elif keyword in ("areacap", "perimc", "overlap", "sidewall", "sideoverlap"):
            raise CharacteriseError(f"{path}:{number}: {keyword} is not read, only its default form")

    if units != "microns":
        raise CharacteriseError(f"{path}: style {style} does not give its coefficients in microns")
    if halo is None or halo <= 0:
        raise CharacteriseError(f"{path}: style {style} has no side halo")
    known = [layer for plane in PLANE_LAYERS.values() for layer in plane]
    for layer in known:
        if layer not in planes:
            raise CharacteriseError(f"{path}: style {style} has no plane order for {layer}")
    for layer in WIRING_LAYERS:
        for what, found in (("area", area), ("perimeter", perimeter), ("sidewall", sidewall)):
            if layer not in found:
                raise CharacteriseError(f"{path}: style {style} has no {what} coefficient for {layer}")
    return {
        "source": f"{name}, extract style {style}",
        "halo_um": halo,
        "planes": {layer: planes[layer] for layer in known},
        "layers": {layer: {"area_af_per_um2": area[layer], "perimeter_af_per_um": perimeter[layer],
                           "sidewall_af_per_um": sidewall[layer][0], "sidewall_offset_um": sidewall[layer][1]}
                   for layer in WIRING_LAYERS},
        "overlaps": [{"top": top, "bottom": bottom, "af_per_um2": coefficient}
                     for (top, bottom), coefficient in overlaps.items()],
        "fringes": [{"edge": edge, "onto": onto, "af_per_um": coefficient} for edge, onto, coefficient in fringes],
    }


# TABLE WRITER
def number(value):
    text = f"{float(value):.6g}"
    if not math.isfinite(float(value)):
        raise CharacteriseError(f"cannot write {value} to the table")
    return text if any(mark in text for mark in ".e") else text + ".0"


def numbers(values):
    return "[" + ", ".join(number(value) for value in values) + "]"


def corners_value(values):
    return "{ " + ", ".join(f"{corner} = {number(values[corner])}" for corner in PASSIVE_CORNERS) + " }"


def geometries(values):
    return "[" + ", ".join(numbers(pair) for pair in values) + "]"


def write_table(path, figures):
    card = figures["card"]
    mc = figures["mc"]
    resistor = figures["resistor_card"]
    passives = figures["passives"]
    reference = PAIR_GEOMETRIES_UM[mc["nfet_reference"]]
    toxe, epsrox = figures["oxide"]
    lines = [
        f"# Generated by {GENERATOR} from ngspice runs of the {KIT} models. Rerun the script; never edit by hand.",
        f'generator = "{GENERATOR}"',
        f'simulator = "{figures["simulator"]}"',
        f'kit = "{KIT}"',
        "",
        "[nfet_01v8]",
        f'model = "{NFET}"',
        f"# cox is epsrox eps0 / toxe with epsrox {epsrox:g} and toxe {toxe * 1e9:g} nm, the same in every bin of the",
        f"# card. The measured value is the AC gate capacitance over W L of a W {LARGE_UM[0]:g} L {LARGE_UM[1]:g} um",
        f"# device at Vgs {TRIODE_V[0]:g} V and Vds 0, tt 27 C, overlap included.",
        f"cox_ff_per_um2 = {number(figures['cox'])}",
        f"cox_measured_ff_per_um2 = {number(figures['cox_measured'])}",
        f"# avt_mv_um_card is sw_mm_vth0_{NFET} of libs.tech/combined/continuous/models_global.spice.",
        "# The Monte Carlo runs current-fed diode pairs with the kit's mismatch section tt_mm. The pair sigma",
        f"# times sqrt(W L) at the largest geometry is {mc['nfet_ratio']:.3f} times the card's value, so the card",
        f"# gives the sigma of a {mc['convention'].replace('_', ' ')}. avt_mv_um_mc is taken at "
        f"W {reference[0]:g} L {reference[1]:g} um,",
        "# where the kit's geometric multipliers of the threshold shift are nearest one. The kit raises the",
        "# shift of short and narrow devices, and the coefficient of each geometry in mV um reads",
        "# " + ", ".join(f"W {width:g} L {length:g} {coefficient(sigma, width, length, mc['convention']):.2f}"
                         for (width, length), sigma in zip(PAIR_GEOMETRIES_UM, mc["nfet_sigma_mv"])) + ".",
        f"avt_mv_um_card = {number(card['nfet'] * 1e3)}",
        f"avt_mv_um_mc = {number(mc['avt_mv_um'])}",
        f'pelgrom_convention = "{mc["convention"]}"',
        f"mc_pairs = {MC_PAIRS}",
        f"mc_seed = {MC_SEED}",
        f"mc_geometries = {geometries(PAIR_GEOMETRIES_UM)}",
        f"# sigma of Vgs1 - Vgs2 at {PAIR_DENSITY_UA_PER_UM:g} uA/um, one entry a geometry",
        f"mc_sigma_mv = {numbers(mc['nfet_sigma_mv'])}",
    ]

    for length in LENGTHS_UM:
        capacitance = figures["capacitance"][length]
        lines += ["", "[[nfet_01v8.lengths]]"]
        if length == LENGTHS_UM[0]:
            lines += [
                f"# Cov is the AC Cgd over W at Vgs {SATURATION_V[0]:g} V and Vds {SATURATION_V[1]:g} V, and cgc takes",
                f"# 2 Cov W from the AC Cgg at Vgs {TRIODE_V[0]:g} V and Vds 0. Both are at tt 27 C on a W {CAP_WIDTH_UM:g} um,",
                f"# nf {CAP_FINGERS} device.",
            ]
        lines += [
            f"length_um = {number(length)}",
            f"cov_ff_per_um = {number(capacitance['cov_ff_per_um'])}",
            f"cgc_ff_per_um2 = {number(capacitance['cgc_ff_per_um2'])}",
        ]
        for corner, (process, temperature) in CORNERS.items():
            for vsb in VSB_V:
                for vds in VDS_V:
                    table = figures["tables"][corner][length, vsb, vds]
                    lines += ["", "[[nfet_01v8.lengths.tables]]"]
                    if (length, corner, vsb, vds) == (LENGTHS_UM[0], TYPICAL_CORNER, VSB_V[0], VDS_V[0]):
                        lines += [
                            f"# W {WIDTH_UM:g} um, nf {FINGERS}. gm is the terminal dId/dVgs of the gate sweep, and",
                            f"# gds the terminal dId/dVds from drains {DRAIN_STEP_V * 1e3:g} mV either side. cgs and cgd",
                            "# are the model's operating-point values with its overlap and fringe (cgso, cgdo)",
                            "# added, because ngspice's cgs and cgd of BSIM4 are the intrinsic part alone.",
                        ]
                    lines += [
                        f'corner = "{corner}"',
                        f'process = "{process}"',
                        f"temp_c = {temperature}",
                        f"vsb_v = {number(vsb)}",
                        f"vds_v = {number(vds)}",
                    ]
                    lines += [f"{key} = {numbers(table[key])}" for key in TABLE_ARRAYS]

    for corner, (process, temperature) in CORNERS.items():
        junction = figures["junctions"][corner]
        lines += ["", "[[nfet_01v8.junctions]]"]
        if corner == TYPICAL_CORNER:
            lines += [
                "# Drain junction capacitance of an off device against its reverse bias, from the AC drain current",
                f"# at 1 MHz: the change with ad of {JUNCTION_AREA_UM2:g} um2 and with pd of {JUNCTION_PERIMETER_UM:g} um "
                "on a W 10 L 0.5 um, nf 2 device.",
            ]
        lines += [
            f'corner = "{corner}"',
            f'process = "{process}"',
            f"temp_c = {temperature}",
            f"reverse_v = {numbers(JUNCTION_REVERSE_V)}",
            f"area_ff_per_um2 = {numbers(junction['area_ff_per_um2'])}",
            f"perimeter_ff_per_um = {numbers(junction['perimeter_ff_per_um'])}",
        ]

    typical = passives["typical"]
    hot, cold = typical["resistors"][125], typical["resistors"][-40]
    fitted = ", ".join(f"{length:g}" for length in RES_LENGTHS_UM)
    lines += [
        "",
        "[res_xhigh_po]",
        f"# {RES_MODEL} is the kit's fixed-width form of the generic {RES_GENERIC} at w {RES_WIDTH_UM:g}.",
        f'model = "{RES_MODEL}"',
        f"width_um = {number(RES_WIDTH_UM)}",
        f"# R = sheet (L - length_offset) / width + head, fitted over L = {fitted} um at 27 C with",
        f"# {typical['resistors'][27]['drive_v'] * 1e3:g} mV across. The sheet is per drawn square, and the card's "
        f"body width is w - {resistor['width_offset_um']:g} um.",
        "# ngspice holds the body constant over temperature, because the kit writes it as a voltage-dependent",
        f"# expression. The typical sheet reads {cold['sheet']:.1f} ohm/sq at -40 C and {hot['sheet']:.1f} ohm/sq "
        "at 125 C.",
        f"sheet_ohm_per_sq = {corners_value({c: passives[c]['resistors'][27]['sheet'] for c in PASSIVE_CORNERS})}",
        f"head_ohm = {corners_value({c: passives[c]['resistors'][27]['head'] for c in PASSIVE_CORNERS})}",
        "# length_offset_um is from the card (leff = l - offset)",
        f"length_offset_um = {number(resistor['length_offset_um'])}",
        f"# mismatch_pct_um_card is sw_mm_{RES_GENERIC}, the body term. The heads also vary, by",
        "# sw_mm_sky130_fd_pr__res_generic_po_head over sqrt(w), and the Monte Carlo includes them.",
        f"mismatch_pct_um_card = {number(card['res'] * 100)}",
        f"mismatch_pct_um_mc = {number(mc['res_pct_um'])}",
        f"mc_pairs = {MC_PAIRS}",
        f"mc_geometries = {geometries([RES_PAIR_UM])}",
        f"# tc1 = {resistor['tc1_expression']} from the card's resbody model, with the card's",
        "# sheet of each passive corner. ngspice does not apply it to the body.",
        f"tc1_per_k = {corners_value(figures['tc1'])}",
        f"tc2_per_k2 = {number(resistor['tc2'])}",
        f"tnom_c = {number(resistor['tnom'])}",
        "",
        "[cap_mim_m3_1]",
        f'model = "{CAP_MODEL}"',
        f"# C = Ca W L + Cp 2 (W + L) + C0 fitted over {len(CAP_SIZES_UM)} sizes from the AC current at "
        f"{typical['frequency'] / 1e6:g} MHz and 27 C.",
        f"# The corner term C0 is {typical['corner']:.3f} fF at typical, from the card's (w + dw)(l + dw) form.",
        f"area_ff_per_um2 = {corners_value({c: passives[c]['area'] for c in PASSIVE_CORNERS})}",
        f"perimeter_ff_per_um = {corners_value({c: passives[c]['perimeter'] for c in PASSIVE_CORNERS})}",
        "# mismatch_pct_um_card is sw_mm_cmim",
        f"mismatch_pct_um_card = {number(card['cap'] * 100)}",
        f"mismatch_pct_um_mc = {number(mc['cap_pct_um'])}",
        f"mc_pairs = {MC_PAIRS}",
        f"mc_geometries = {geometries([CAP_PAIR_UM])}",
    ]
    lines += wiring_lines(figures["wiring"])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def wiring_lines(wiring):
    lines = [
        "",
        "[wiring]",
        "# Magic's coefficients for the layers that the arrays draw, in the extraction style that Magic takes",
        "# when none is named. Area terms are in aF/um2, and perimeter, sidewall and fringe terms in aF/um.",
        "# Two facing edges of one layer at spacing s couple by sidewall L / (s + offset), and the fringe of",
        "# an edge reaches the other layers and the substrate up to halo_um, or to the next edge of its layer.",
        "# Diffusion takes the taps, and gate is the channel under poly, which couples as poly from above.",
        f'source = "{wiring["source"]}"',
        f"halo_um = {number(wiring['halo_um'])}",
        "",
        "[wiring.planes]",
        "# Magic's plane order, from the substrate up",
    ]
    lines += [f"{layer} = {order}" for layer, order in wiring["planes"].items()]
    for layer, entry in wiring["layers"].items():
        lines += ["", f"[wiring.layers.{layer}]"]
        lines += [f"{key} = {number(value)}" for key, value in entry.items()]
    for entry in wiring["overlaps"]:
        lines += ["", "[[wiring.overlaps]]", f'top = "{entry["top"]}"', f'bottom = "{entry["bottom"]}"',
                  f"af_per_um2 = {number(entry['af_per_um2'])}"]
    for entry in wiring["fringes"]:
        lines += ["", "[[wiring.fringes]]", f'edge = "{entry["edge"]}"', f'onto = "{entry["onto"]}"',
                  f"af_per_um = {number(entry['af_per_um'])}"]
    return lines


# TABLE READER
TABLE_ARRAYS = ("density_ua_per_um", "gm_over_id", "gm_over_gds", "vgs_v", "vdsat_v", "cgs_ff_per_um", "cgd_ff_per_um")
CORNER_SET = "corner_set"
GEOMETRY = "geometry"
FLOATS = "floats"

SCHEMA = {
    "generator": str,
    "simulator": str,
    "kit": str,
    "nfet_01v8": {
        "model": str,
        "cox_ff_per_um2": float,
        "cox_measured_ff_per_um2": float,
        "avt_mv_um_card": float,
        "avt_mv_um_mc": float,
        "pelgrom_convention": str,
        "mc_pairs": int,
        "mc_seed": int,
        "mc_geometries": GEOMETRY,
        "mc_sigma_mv": FLOATS,
        "lengths": [{
            "length_um": float,
            "cov_ff_per_um": float,
            "cgc_ff_per_um2": float,
            "tables": [{
                "corner": str,
                "process": str,
                "temp_c": int,
                "vsb_v": float,
                "vds_v": float,
                **{key: FLOATS for key in TABLE_ARRAYS},
            }],
        }],
        "junctions": [{
            "corner": str,
            "process": str,
            "temp_c": int,
            "reverse_v": FLOATS,
            "area_ff_per_um2": FLOATS,
            "perimeter_ff_per_um": FLOATS,
        }],
    },
    "res_xhigh_po": {
        "model": str,
        "width_um": float,
        "sheet_ohm_per_sq": CORNER_SET,
        "head_ohm": CORNER_SET,
        "length_offset_um": float,
        "mismatch_pct_um_card": float,
        "mismatch_pct_um_mc": float,
        "mc_pairs": int,
        "mc_geometries": GEOMETRY,
        "tc1_per_k": CORNER_SET,
        "tc2_per_k2": float,
        "tnom_c": float,
    },
    "cap_mim_m3_1": {
        "model": str,
        "area_ff_per_um2": CORNER_SET,
        "perimeter_ff_per_um": CORNER_SET,
        "mismatch_pct_um_card": float,
        "mismatch_pct_um_mc": float,
        "mc_pairs": int,
        "mc_geometries": GEOMETRY,
    },
    "wiring": {
        "source": str,
        "halo_um": float,
        "planes": {layer: int for plane in PLANE_LAYERS.values() for layer in plane},
        "layers": {layer: {"area_af_per_um2": float, "perimeter_af_per_um": float, "sidewall_af_per_um": float,
                           "sidewall_offset_um": float} for layer in WIRING_LAYERS},
        "overlaps": [{"top": str, "bottom": str, "af_per_um2": float}],
        "fringes": [{"edge": str, "onto": str, "af_per_um": float}],
    },
}


def is_number(value):
    return isinstance(value, float) and math.isfinite(value)


def check_schema(value, schema, where):
    if isinstance(schema, dict):
        if not isinstance(value, dict):
            raise TableError(f"{where}: not a table")
        missing = sorted(set(schema) - set(value))
        unknown = sorted(set(value) - set(schema))
        if missing or unknown:
            raise TableError(f"{where}: missing {missing}, unknown {unknown}")
        for key, inner in schema.items():
            check_schema(value[key], inner, f"{where}.{key}" if where else key)
    elif isinstance(schema, list):
        if not isinstance(value, list) or not value:
            raise TableError(f"{where}: not a list of tables")
        for index, item in enumerate(value):
            check_schema(item, schema[0], f"{where}[{index}]")
    elif schema is float:
        if not is_number(value):
            raise TableError(f"{where}: not a finite float")
    elif schema is int:
        if not isinstance(value, int) or isinstance(value, bool):
            raise TableError(f"{where}: not an integer")
    elif schema is str:
        if not isinstance(value, str):
            raise TableError(f"{where}: not a string")
    elif schema == FLOATS:
        if not isinstance(value, list) or not value or not all(is_number(item) for item in value):
            raise TableError(f"{where}: not a list of finite floats")
    elif schema == GEOMETRY:
        if (not isinstance(value, list) or not value
                or not all(isinstance(pair, list) and len(pair) == 2 and all(is_number(v) and v > 0 for v in pair)
                           for pair in value)):
            raise TableError(f"{where}: not a list of [W, L] pairs")
    elif schema == CORNER_SET:
        check_schema(value, {corner: float for corner in PASSIVE_CORNERS}, where)


def read_table(path):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise TableError(f"{path}: {error}")
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}")
    check_schema(table, SCHEMA, "")

    nfet = table["nfet_01v8"]
    if nfet["pelgrom_convention"] not in ("pair_difference", "single_device"):
        raise TableError(f"{path}: unknown pelgrom_convention {nfet['pelgrom_convention']}")
    if len(nfet["mc_sigma_mv"]) != len(nfet["mc_geometries"]):
        raise TableError(f"{path}: mc_sigma_mv and mc_geometries differ in length")
    lengths = [entry["length_um"] for entry in nfet["lengths"]]
    if lengths != list(LENGTHS_UM):
        raise TableError(f"{path}: lengths {lengths}, expected {list(LENGTHS_UM)}")

    density = nfet["lengths"][0]["tables"][0]["density_ua_per_um"]
    if any(later <= earlier for earlier, later in zip(density, density[1:])):
        raise TableError(f"{path}: the density grid does not rise")
    expected = {(corner, vsb, vds) for corner in CORNERS for vsb in VSB_V for vds in VDS_V}
    for entry in nfet["lengths"]:
        found = []
        for table_entry in entry["tables"]:
            key = (table_entry["corner"], table_entry["vsb_v"], table_entry["vds_v"])
            where = f"{path}: L {entry['length_um']:g}, {key}"
            if table_entry["corner"] in CORNERS:
                process, temperature = CORNERS[table_entry["corner"]]
                if (table_entry["process"], table_entry["temp_c"]) != (process, temperature):
                    raise TableError(f"{where}: process or temperature is not the corner's")
            if table_entry["density_ua_per_um"] != density:
                raise TableError(f"{where}: a density grid unlike the first")
            if any(len(table_entry[array]) != len(density) for array in TABLE_ARRAYS):
                raise TableError(f"{where}: arrays of unequal length")
            found.append(key)
        if len(found) != len(set(found)) or set(found) != expected:
            raise TableError(f"{path}: L {entry['length_um']:g} does not hold each corner, vsb and vds once")
    junctions = [entry["corner"] for entry in nfet["junctions"]]
    if sorted(junctions) != sorted(CORNERS):
        raise TableError(f"{path}: the junctions do not hold each corner once")
    for entry in nfet["junctions"]:
        if not (len(entry["reverse_v"]) == len(entry["area_ff_per_um2"]) == len(entry["perimeter_ff_per_um"])):
            raise TableError(f"{path}: the junctions at {entry['corner']} have arrays of unequal length")
    check_wiring(table["wiring"], path)
    return table


def check_wiring(wiring, path):
    planes = wiring["planes"]
    if wiring["halo_um"] <= 0:
        raise TableError(f"{path}: wiring.halo_um is not positive")
    for layer, entry in wiring["layers"].items():
        if any(value < 0 for value in entry.values()) or entry["area_af_per_um2"] == 0:
            raise TableError(f"{path}: wiring.layers.{layer} has a coefficient below zero or no area term")
    overlaps = {(entry["top"], entry["bottom"]) for entry in wiring["overlaps"]}
    fringes = {(entry["edge"], entry["onto"]) for entry in wiring["fringes"]}
    for pairs, what in ((overlaps, "overlap"), (fringes, "fringe")):
        for first, second in pairs:
            if first not in WIRING_LAYERS or second not in planes or planes[first] == planes[second]:
                raise TableError(f"{path}: wiring has a {what} of {first} and {second}")
    for layer in WIRING_LAYERS:
        for other in planes:
            if planes[other] < planes[layer] and (layer, other) not in overlaps:
                raise TableError(f"{path}: wiring has no overlap of {layer} over {other}")
            if planes[other] != planes[layer] and (layer, other) not in fringes:
                raise TableError(f"{path}: wiring has no fringe of {layer} onto {other}")


# SUMMARY
def at_density(table, key, density):
    return float(np.interp(math.log(density), np.log(table["density_ua_per_um"]), table[key]))


def summary(figures, elapsed):
    print(f"NFET_01V8 AT TT, VSB 0, VDS {VDS_V[-1]:g} V")
    print(f"{'L um':>6} {'gm/Id@1':>8} {'gm/Id@10':>9} {'gm/Id@50':>9} {'Cov fF/um':>10} {'Cgc fF/um2':>11}")
    for length in LENGTHS_UM:
        table = figures["tables"][TYPICAL_CORNER][length, VSB_V[0], VDS_V[-1]]
        capacitance = figures["capacitance"][length]
        gm = [at_density(table, "gm_over_id", density) for density in (1.0, 10.0, 50.0)]
        print(f"{length:6.2f} {gm[0]:8.2f} {gm[1]:9.2f} {gm[2]:9.2f} {capacitance['cov_ff_per_um']:10.4f} "
              f"{capacitance['cgc_ff_per_um2']:11.3f}")
    print(f"Cox from toxe {figures['cox']:.3f} fF/um2, measured Cgg/(W L) {figures['cox_measured']:.3f} fF/um2")

    mc = figures["mc"]
    card = figures["card"]
    print(f"\nMONTE CARLO, {MC_PAIRS} PAIRS, SEED {MC_SEED}, CARD VALUE IS THE SIGMA OF A "
          f"{mc['convention'].replace('_', ' ').upper()}")
    for (width, length), sigma in zip(PAIR_GEOMETRIES_UM, mc["nfet_sigma_mv"]):
        print(f"nfet W {width:g} L {length:g}: pair sigma {sigma:.3f} mV, "
              f"{coefficient(sigma, width, length, mc['convention']):.3f} mV um")
    print(f"nfet Avt {mc['avt_mv_um']:.3f} mV um against the card's {card['nfet'] * 1e3:.3f}")
    print(f"res_xhigh_po {mc['res_pct_um']:.3f} % um against the card's {card['res'] * 100:.3f}")
    print(f"cap_mim_m3_1 {mc['cap_pct_um']:.3f} % um against the card's {card['cap'] * 100:.3f}")

    print("\nDRAIN JUNCTIONS, REVERSE BIAS " + ", ".join(f"{reverse:g}" for reverse in JUNCTION_REVERSE_V) + " V")
    for corner in CORNERS:
        junction = figures["junctions"][corner]
        print(f"{corner:<8} area " + " ".join(f"{value:.3f}" for value in junction["area_ff_per_um2"])
              + " fF/um2, perimeter " + " ".join(f"{value:.4f}" for value in junction["perimeter_ff_per_um"]) + " fF/um")

    print("\nPASSIVES AT 27 C")
    for corner in PASSIVE_CORNERS:
        passives = figures["passives"][corner]
        resistors = passives["resistors"][27]
        print(f"{corner:<8} sheet {resistors['sheet']:.1f} ohm/sq, head {resistors['head']:.2f} ohm, "
              f"MIM {passives['area']:.4f} fF/um2 + {passives['perimeter']:.4f} fF/um")
    print(f"\ncharacterised in {elapsed:.0f} s")


# MAIN
def characterise(scratch, jobs):
    simulator = simulator_version()
    oxide = card_oxide()
    card = card_mismatch()
    resistor = card_resistor()
    figures = {
        "simulator": simulator,
        "oxide": oxide,
        "cox": oxide[1] * EPSILON_0_FF_PER_UM / (oxide[0] * 1e6),
        "card": card,
        "resistor_card": resistor,
        "tc1": {corner: resistor["tc1"][0] + resistor["tc1"][1] * card_sheet(corner) for corner in PASSIVE_CORNERS},
        "wiring": wiring_coefficients(magic_tech(), f"$PDK_ROOT/{MAGIC_TECH}"),
    }

    room = [f".temp {CORNERS[TYPICAL_CORNER][1]}"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        pairs = pool.submit(run, scratch / "pairs", DECKS / "pairs.sp", models("tt_mm", "typ") + room, pair_points(),
                            MC_SEED)
        sweeps = {corner: pool.submit(run, scratch / f"sweep_{corner}", DECKS / "nfet_sweep.sp",
                                      models(process, "typ") + [f".temp {temperature}"], sweep_points())
                  for corner, (process, temperature) in CORNERS.items()}
        junctions = {corner: pool.submit(run, scratch / f"junction_{corner}", DECKS / "nfet_junction.sp",
                                         models(process, "typ") + [f".temp {temperature}"], junction_points())
                     for corner, (process, temperature) in CORNERS.items()}
        capacitance = pool.submit(run, scratch / "capacitance", DECKS / "nfet_capacitance.sp",
                                  models(TYPICAL_CORNER, "typ") + room, capacitance_points())
        passives = {corner: pool.submit(run, scratch / f"passives_{corner}", DECKS / "passives.sp",
                                        models(TYPICAL_CORNER, swap) + room, passive_points())
                    for corner, swap in PASSIVE_CORNERS.items()}

        figures["tables"] = {corner: corner_tables(job.result()) for corner, job in sweeps.items()}
        figures["junctions"] = {corner: junction_figures(job.result()) for corner, job in junctions.items()}
        figures["capacitance"], figures["cox_measured"] = capacitance_figures(capacitance.result())
        figures["passives"] = {corner: passive_figures(job.result(), resistor["length_offset_um"])
                               for corner, job in passives.items()}
        figures["mc"] = pair_figures(pairs.result(), card)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise the sky130 devices of the mixer with ngspice")
    parser.add_argument("--out", type=Path, required=True, help="device table to write")
    parser.add_argument("--scratch", type=Path, required=True, help="run folder, outside the repository")
    parser.add_argument("--jobs", type=int, default=3, choices=(1, 2, 3), help="ngspice runs at once, one thread each")
    arguments = parser.parse_args(argv)

    # the table is read back before it replaces the old one, so a failed run leaves no fresh file for make
    start = time.monotonic()
    partial = arguments.out.with_name(arguments.out.name + ".partial")
    try:
        figures = characterise(arguments.scratch.resolve(), arguments.jobs)
        write_table(partial, figures)
        read_table(partial)
    except (CharacteriseError, TableError) as error:
        partial.unlink(missing_ok=True)
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    partial.replace(arguments.out)
    summary(figures, time.monotonic() - start)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
