#!/usr/bin/env python3
import argparse
import concurrent.futures
import importlib.util
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
import traceback
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "post"))
import records  # noqa: E402
from records import RecordError  # noqa: E402


class CheckError(Exception):
    pass


HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
DECK = HERE / "quad_alone.sp"
RECORD = "quad_alone.dat"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
VECTORS = ("v(ifp_int)", "v(ifn_int)", "i(vd1)", "i(vd2)", "i(vd3)", "i(vd4)", "i(va)", "i(vb)")
LEVELS = ("v(a)", "v(b)", "v(lo_gp)", "v(lo_gn)")

# RF CURRENTS INTO A AND B
RF_UA = 45.0

# WINDOW
# 910 MHz, 914 MHz, 960 MHz, 4 MHz and 50 MHz are whole numbers of cycles in each half of 1 us
START = 0.5e-6
LENGTH = 1e-6
STEP = 20e-12

# SCHEMATIC
QUAD = {"XM1": "IFP_INT LO_GP A VSS", "XM2": "IFN_INT LO_GN A VSS",
        "XM3": "IFN_INT LO_GP B VSS", "XM4": "IFP_INT LO_GN B VSS"}
QUAD_MODEL = "sky130_fd_pr__nfet_01v8"
LOAD_MODEL = "sky130_fd_pr__res_xhigh_po_5p73"
LOAD_STRIPES = 6  # instances per side in the deck
GATE_MODEL = "sky130_fd_pr__res_xhigh_po_0p69"
CAP_MODEL = "sky130_fd_pr__cap_mim_m3_1"


# RECORD
def read_record(path, names=VECTORS):
    return records.read_record(path, names)


# COHERENT WINDOW
# The grid takes the phase of the simulator's own steps, which are the maximum step once the run is
# under way, so that most samples are simulated points rather than interpolated ones. Linear
# interpolation between points would read the 914 MHz current about 0.1 % low.
def grid(time_column, start, length, step):
    count = round(length / step)
    if count < 4 or count % 2 or abs(count * step - length) > 1e-6 * step:
        raise RecordError(f"a window of {length * 1e9:g} ns is not an even number of {step * 1e12:g} ps steps")
    inside = time_column[(time_column >= start) & (time_column <= start + length)]
    if len(inside) < 2:
        raise RecordError(f"record ({time_column[0] * 1e9:.3f} to {time_column[-1] * 1e9:.3f} ns) holds no "
                          f"window from {start * 1e9:.3f} ns")
    rough = np.angle(np.exp(2j * np.pi * (inside - start) / step).mean()) / (2 * np.pi) * step
    phase = (rough + np.median((inside - start - rough + step / 2) % step - step / 2)) % step
    points = start + phase + step * np.arange(count)
    slack = 1e-6 * step
    if points[0] < time_column[0] - slack or points[-1] > time_column[-1] + slack:
        raise RecordError(f"window {points[0] * 1e9:.3f} to {points[-1] * 1e9:.3f} ns lies outside the record "
                          f"({time_column[0] * 1e9:.3f} to {time_column[-1] * 1e9:.3f} ns)")
    return points


def phasor(samples, frequency, step):
    count = len(samples)
    cycles = frequency * step * count
    if not 0 < frequency < 0.5 / step:
        raise RecordError(f"{frequency / 1e6:g} MHz lies outside the band of a {step * 1e12:g} ps step")
    if abs(cycles - round(cycles)) > 1e-6:
        raise RecordError(f"{frequency / 1e6:g} MHz is not a whole number of cycles in the window ({cycles:.6f})")
    return 2 * (samples @ np.exp(-2j * np.pi * round(cycles) * np.arange(count) / count)) / count


# COMMUTATION
# The drain sources carry the current that the load network takes at the IF nodes, so the network's
# own transfer is not in the efficiency. z_if is that transfer, the network's impedance at the IF.
def window(path, start, length, step, names=VECTORS):
    time_column, columns = read_record(path, names)
    points = grid(time_column, start, length, step)
    sample = {name: np.interp(points, time_column, column) for name, column in columns.items()}
    drain_p = sample["i(vd1)"] + sample["i(vd4)"]
    drain_n = sample["i(vd2)"] + sample["i(vd3)"]
    sample |= {
        "if_current": drain_p - drain_n,
        "if_voltage": sample["v(ifp_int)"] - sample["v(ifn_int)"],
        "v_drain": (sample["v(ifp_int)"] + sample["v(ifn_int)"]) / 2,
        "i_drain": (drain_p + drain_n) / 2,
    }
    return sample


def measure(path, f_lo, f_rf, start=START, length=LENGTH, step=STEP):
    return commutation(window(path, start, length, step), path, f_lo, f_rf, step)


def commutation(sample, path, f_lo, f_rf, step):
    f_if = abs(f_rf - f_lo)
    ideal = 2 / math.pi
    if_current = sample["if_current"]
    rf_current = sample["i(va)"] - sample["i(vb)"]

    def ratio(output, source, part=slice(None)):
        rf = abs(phasor(source[part], f_rf, step))
        if rf == 0:
            raise RecordError(f"record {path} holds no RF current at {f_rf / 1e6:g} MHz")
        return abs(phasor(output[part], f_if, step)) / (ideal * rf)

    half = len(if_current) // 2
    current = phasor(if_current, f_if, step)
    voltage = phasor(sample["if_voltage"], f_if, step)
    impedance = -voltage / current if current else math.inf
    return {
        "f_if_mhz": f_if / 1e6,
        "i_rf_ua": abs(phasor(rf_current, f_rf, step)) * 1e6,
        "i_if_ua": abs(current) * 1e6,
        "efficiency": ratio(if_current, rf_current),
        "share_a": ratio(sample["i(vd1)"] - sample["i(vd2)"], sample["i(va)"]),
        "share_b": ratio(sample["i(vd3)"] - sample["i(vd4)"], sample["i(vb)"]),
        "halves_change": ratio(if_current, rf_current, slice(half, None)) - ratio(if_current, rf_current, slice(None, half)),
        "v_if_mv": abs(voltage) * 1e3,
        "z_if_ohm": abs(impedance),
        "z_if_deg": math.degrees(np.angle(impedance)),
        "v_drain_v": float(np.mean(sample["v_drain"])),
        "i_drain_ma": float(np.mean(sample["i_drain"]) * 1e3),
    }


# OUTPUT CONDUCTANCE
# IF current into the drains per IF volt across them, with the drains driven and no RF current
def conductance(path, f_lo, f_rf, start=START, length=LENGTH, step=STEP):
    sample = window(path, start, length, step)
    f_if = abs(f_rf - f_lo)
    voltage = phasor(sample["if_voltage"], f_if, step)
    if abs(voltage) == 0:
        raise RecordError(f"record {path} holds no IF voltage at {f_if / 1e6:g} MHz")
    admittance = phasor(sample["if_current"], f_if, step) / voltage
    return {
        "f_if_mhz": f_if / 1e6,
        "v_if_mv": abs(voltage) * 1e3,
        "g_if_us": abs(admittance) * 1e6,
        "g_if_deg": math.degrees(np.angle(admittance)),
        "v_drain_v": float(np.mean(sample["v_drain"])),
        "i_drain_ma": float(np.mean(sample["i_drain"]) * 1e3),
    }


# NODE A AND LO AT THE GATES
def levels(sample, f_lo, step):
    return {
        "node_a_v": float(np.mean((sample["v(a)"] + sample["v(b)"]) / 2)),
        "lo_gate_vpk": abs(phasor(sample["v(lo_gp)"] - sample["v(lo_gn)"], f_lo, step)),
    }


def measure_width(path, f_lo, f_rf, start=START, length=LENGTH, step=STEP):
    sample = window(path, start, length, step, VECTORS + LEVELS)
    return commutation(sample, path, f_lo, f_rf, step) | levels(sample, f_lo, step)


# BLOCK SIZES
JUNCTIONS = ("ad", "as", "pd", "ps")

def schematic_sizes(path):
    elements = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            elements[words[0].upper()] = (" ".join(nodes[:-1]), nodes[-1], values)

    def element(name, nodes, model):
        if name not in elements:
            raise SystemExit(f"{path}: no {name}, so the deck no longer matches the schematic")
        found = elements[name]
        if found[:2] != (nodes, model):
            raise SystemExit(f"{path}: {name} is {found[0]} {found[1]}, the deck draws {nodes} {model}")
        return found[2]

    # The deck draws the quad without its junctions, whose areas differ between the devices of the
    # drawn array, so only the sizes are held alike.
    def same(names, nodes, model):
        values = [{key: value for key, value in element(name, nodes(name), model).items() if key not in JUNCTIONS}
                  for name in names]
        if any(value != values[0] for value in values):
            raise SystemExit(f"{path}: {' '.join(names)} differ in size, the deck draws them alike")
        return values[0]

    quad = same(QUAD, QUAD.get, QUAD_MODEL)
    loads = sorted(name for name in elements if re.fullmatch(r"XRL_[PN]_\d+", name))
    if len(loads) != 2 * LOAD_STRIPES:
        raise SystemExit(f"{path}: {len(loads)} load stripes, the deck draws {LOAD_STRIPES} a side")
    load = same(loads, lambda name: f"VDD IF{name[4]}_INT VSS", LOAD_MODEL)
    filter_cap = element("XC_F", "IFP_INT IFN_INT", CAP_MODEL)
    coupling = same(("XC_LOP", "XC_LON"), lambda name: f"{name[3:]} LO_G{name[-1]}", CAP_MODEL)
    gate = same(("XR_LOGP", "XR_LOGN"), lambda name: f"VLOB LO_G{name[-1]} VSS", GATE_MODEL)
    return {
        "quad_w": quad["w"], "quad_l": quad["l"], "quad_nf": quad["nf"],
        "load_l": load["l"],
        "cf_w": filter_cap["w"], "cf_l": filter_cap["l"],
        "clo_w": coupling["w"], "clo_l": coupling["l"],
        "rlo_l": gate["l"],
    }


# RUNS
def sibling(name):
    spec = importlib.util.spec_from_file_location(name, HERE / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def simulate(scratch, label, models, parameters, measurement):
    folder = scratch / DECK.stem / label
    folder.mkdir(parents=True, exist_ok=True)
    header = models + [f".param {name}={value}" for name, value in parameters.items()]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    shutil.copy(DECK, folder / DECK.name)
    (folder / RECORD).unlink(missing_ok=True)

    environment = os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)}
    began = time.monotonic()
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", DECK.name], cwd=folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - began
    if process.returncode:
        raise SystemExit(f"{label}: ngspice exit {process.returncode}, see {folder / 'ngspice.log'}")
    # ngspice -b can end with status 0 after an error in the control section
    error = re.search(r"(?im)^\s*error\b.*$", (folder / "ngspice.log").read_text(errors="replace"))
    if error:
        raise SystemExit(f"{label}: ngspice reports '{error[0].strip()}', see {folder / 'ngspice.log'}")

    try:
        figures = measurement(folder / RECORD, parameters["f_lo"], parameters["f_rf"], step=parameters["t_step"])
    except RecordError as error:
        raise SystemExit(f"{label}: {error}") from None
    figures |= {"cpu_s": usage.ru_utime + usage.ru_stime, "wall_s": wall}
    (folder / "figures.txt").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    return figures


def bias(sizing, group, name):
    try:
        return float(sizing["bias"][group][name])
    except (KeyError, TypeError, ValueError):
        raise CheckError(f"the sizing has no number bias.{group}.{name}") from None


def volts(sizing, name):
    return bias(sizing, "volts", name)


def conditions(arguments):
    limits = tomllib.loads(arguments.limits.read_text())
    corner = next(corner for corner in limits["corner"] if corner["name"] == "tt")
    locked = corner["params"]
    sizing = json.loads(arguments.sizing.read_text())
    models = sibling("run").models(corner["process"], corner.get("res", "typ"))
    models += [f".temp {corner['temp']}", f".param vdd={corner['vdd']} temp_c={corner['temp']}"]
    common = schematic_sizes(arguments.schematic) | {
        "vlob": volts(sizing, "VLOB"),
        "f_lo": locked["f_lo"],
        "i_dc": bias(sizing, "currents_ma", "tail") * 1e-3,
        "i_rf": RF_UA * 1e-6,
        "t_start": START,
        "t_stop": START + LENGTH,
        "t_step": arguments.max_step,
        "v_if": 0,
        "f_drain": abs(locked["f_rf1"] - locked["f_lo"]),
    }
    return locked, sizing, models, common


def study(arguments):
    scratch = (arguments.scratch or Path(tempfile.mkdtemp(prefix="quad_alone_"))).resolve()
    locked, sizing, models, common = conditions(arguments)

    # label: LO in V peak differential, RF frequency, drains held
    lo, f_rf = locked["lo_vpk_diff"], locked["f_rf1"]
    free = {
        "nominal": (lo, f_rf, 0),
        "lo_1v2": (1.2, f_rf, 0),
    }
    held = {
        "held_50mhz": (lo, locked["f_lo"] + 50e6, 1),
        "held_4mhz": (lo, f_rf, 1),
        "held_1v2": (1.2, f_rf, 1),
    }
    # label: the free run whose LO and IF voltage the held drains take without RF current, its held run
    driven = {
        "driven_if": ("nominal", "held_4mhz"),
        "driven_if_1v2": ("lo_1v2", "held_1v2"),
    }

    def case(label, lo_vpk, rf, hold, drain, measurement=measure, **extra):
        parameters = common | {"lo_vpk_diff": lo_vpk, "f_rf": rf, "held": hold, "v_drain": drain} | extra
        return pool.submit(simulate, scratch, label, models, parameters, measurement)

    print(f"runs in {scratch}, maximum step {arguments.max_step * 1e12:g} ps\n")
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        # the free runs leave their hold sources open, and the held runs take the nominal run's level
        jobs = {label: case(label, *settings, sizing["bias"]["volts"]["IFP_INT"]) for label, settings in free.items()}
        voltages = {label: job.result()["v_if_mv"] for label, job in jobs.items()}
        drain = round(jobs["nominal"].result()["v_drain_v"], 6)
        jobs |= {label: case(label, *settings, drain) for label, settings in held.items()}
        jobs |= {label: case(label, free[source][0], f_rf, 1, drain, conductance, i_rf=0,
                             v_if=round(voltages[source] * 1e-3, 7))
                 for label, (source, _) in driven.items()}
        results = {label: job.result() for label, job in jobs.items()}

    cases = free | held
    print("QUAD ALONE")
    print(f"{'case':<13} {'lo_v':>5} {'rf_mhz':>6} {'if_mhz':>6} {'drains':>10} {'i_rf_ua':>7} {'i_if_ua':>7} "
          f"{'effic':>6} {'share_a':>7} {'share_b':>7} {'halves':>8} {'v_if_mv':>7} {'z_if':>6} {'cpu_s':>6}")
    for label, (lo_vpk, rf, hold) in cases.items():
        figures = results[label]
        drains = f"held {drain:.3f}" if hold else "load"
        print(f"{label:<13} {lo_vpk:5.2f} {rf / 1e6:6.0f} {figures['f_if_mhz']:6.0f} {drains:>10} "
              f"{figures['i_rf_ua']:7.2f} {figures['i_if_ua']:7.2f} {figures['efficiency']:6.3f} "
              f"{figures['share_a']:7.3f} {figures['share_b']:7.3f} {figures['halves_change']:+8.1e} "
              f"{figures['v_if_mv']:7.3f} {figures['z_if_ohm']:6.0f} {figures['cpu_s']:6.1f}")

    # the held share through the quad's own IF conductance into the free run's network
    print("\nQUAD IF CONDUCTANCE, DRAINS DRIVEN AT THE FREE RUN'S IF VOLTAGE, NO RF CURRENT")
    print(f"{'case':<13} {'lo_v':>5} {'v_if_mv':>7} {'g_if_us':>7} {'g_deg':>6} {'z_if':>6} {'z_deg':>6} "
          f"{'share':>6} {'expect':>6} {'effic':>6} {'cpu_s':>6}")
    for label, (source, share_case) in driven.items():
        figures, network, share = results[label], results[source], results[share_case]["efficiency"]
        admittance = figures["g_if_us"] * 1e-6 * np.exp(1j * math.radians(figures["g_if_deg"]))
        impedance = network["z_if_ohm"] * np.exp(1j * math.radians(network["z_if_deg"]))
        print(f"{label:<13} {free[source][0]:5.2f} {figures['v_if_mv']:7.3f} {figures['g_if_us']:7.1f} "
              f"{figures['g_if_deg']:+6.1f} {network['z_if_ohm']:6.0f} {network['z_if_deg']:+6.1f} {share:6.3f} "
              f"{share / abs(1 + admittance * impedance):6.3f} {network['efficiency']:6.3f} {figures['cpu_s']:6.1f}")

    print(f"\ndrains at {results['nominal']['v_drain_v']:.4f} V and {results['nominal']['i_drain_ma']:.4f} mA "
          f"a side in the nominal run, CPU {sum(figures['cpu_s'] for figures in results.values()):.1f} s in all")


# SIZER'S COMMUTATION WIDTHS
LIMIT_PCT = 3.0
PREDICTED = ("quad_width_um", "fingers", "lo_gate_vpk", "node_a_v", "steering", "output_conductance_us",
             "load_network_ohm", "efficiency")


def predictions(path):
    try:
        sizing = json.loads(Path(path).read_text())
    except OSError as error:
        raise CheckError(f"cannot read sizing {path}: {error.strerror}") from None
    except ValueError as error:
        raise CheckError(f"sizing {path} is not JSON: {error}") from None
    entries = sizing.get("predictions") if isinstance(sizing, dict) else None
    entries = entries.get("commutation") if isinstance(entries, dict) else None
    if not isinstance(entries, list) or not entries:
        raise CheckError(f"sizing {path} has no list predictions.commutation")

    table = {}
    for index, entry in enumerate(entries):
        where = f"predictions.commutation[{index}]"
        if not isinstance(entry, dict):
            raise CheckError(f"{where} is not an object")
        missing = [key for key in PREDICTED if key not in entry]
        if missing:
            raise CheckError(f"{where} lacks {' '.join(missing)}")
        for key in PREDICTED:
            value = entry[key]
            # json reads NaN and Infinity as numbers, and True as an int
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CheckError(f"{where}.{key} is not a finite number: {json.dumps(value)}")
        width, fingers = float(entry["quad_width_um"]), entry["fingers"]
        if width <= 0 or fingers < 1 or fingers != round(fingers):
            raise CheckError(f"{where} gives {width:g} um in {fingers:g} fingers")
        if entry["efficiency"] <= 0:
            raise CheckError(f"{where}.efficiency is {entry['efficiency']:g}")
        if width in table:
            raise CheckError(f"{where} repeats the width {width:g} um")
        table[width] = {key: float(entry[key]) for key in PREDICTED} | {"fingers": round(fingers)}
    return dict(sorted(table.items()))


def tag(width):
    return f"w{width:g}"


# RUNS AT EACH WIDTH
# Every width keeps the schematic's finger width and the sized VLOB, so node A follows the width.
def width_runs(arguments, scratch, table):
    locked, sizing, models, common = conditions(arguments)
    sized = float(common["quad_w"])
    finger = sized / float(common["quad_nf"])
    if not any(math.isclose(width, sized, rel_tol=1e-9) for width in table):
        raise CheckError(f"the sizing's commutation widths ({', '.join(f'{width:g}' for width in table)} um) "
                         f"leave out the schematic's quad of {sized:g} um")
    for width, entry in table.items():
        if not math.isclose(entry["fingers"] * finger, width, rel_tol=1e-9):
            raise CheckError(f"{width:g} um is not {entry['fingers']} fingers of the schematic's {finger:g} um")

    base = common | {"lo_vpk_diff": locked["lo_vpk_diff"], "f_rf": locked["f_rf1"], "held": 0,
                     "v_drain": volts(sizing, "IFP_INT")}

    def sized_at(width):
        return base | {"quad_w": f"{width:g}", "quad_nf": table[width]["fingers"]}

    # each driven run starts once its own nominal run has given the drain level and IF voltage
    nominal, driven = {}, {}
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs)
    try:
        jobs = {pool.submit(simulate, scratch, f"nominal_{tag(width)}", models, sized_at(width), measure_width): width
                for width in table}
        for job in concurrent.futures.as_completed(list(jobs)):
            width = jobs[job]
            nominal[width] = job.result()
            if arguments.driven_if:
                held = {"held": 1, "i_rf": 0, "v_drain": round(nominal[width]["v_drain_v"], 6),
                        "v_if": round(nominal[width]["v_if_mv"] * 1e-3, 7)}
                driven[width] = pool.submit(simulate, scratch, f"driven_if_{tag(width)}", models,
                                            sized_at(width) | held, conductance)
        driven = {width: driven[width].result() for width in table if width in driven}
    except BaseException:
        pool.shutdown(cancel_futures=True)
        raise
    pool.shutdown()
    return nominal, driven


# RUNS ALREADY MADE
def run_parameters(folder):
    values = {}
    for line in (folder / "header.spice").read_text().splitlines():
        if line.lower().startswith(".param"):
            values |= dict(word.split("=", 1) for word in line.split()[1:] if "=" in word)
    return values


def recorded(scratch, label, width, fingers, measurement):
    folder = scratch / DECK.stem / label
    try:
        values = run_parameters(folder)
    except OSError:
        raise CheckError(f"no run at {width:g} um, {folder / 'header.spice'} cannot be read") from None
    try:
        f_lo, f_rf, step, run_width, run_fingers = (float(values[name]) for name in
                                                    ("f_lo", "f_rf", "t_step", "quad_w", "quad_nf"))
    except (KeyError, ValueError):
        raise CheckError(f"{folder / 'header.spice'} lacks a number f_lo, f_rf, t_step, quad_w or quad_nf") from None
    if not math.isclose(run_width, width, rel_tol=1e-9) or run_fingers != fingers:
        raise CheckError(f"{folder} was run at {run_width:g} um in {run_fingers:g} fingers, "
                         f"the sizing gives {width:g} um in {fingers}")
    return measurement(folder / RECORD, f_lo, f_rf, step=step)


def reused_runs(arguments, scratch, table):
    nominal = {width: recorded(scratch, f"nominal_{tag(width)}", width, entry["fingers"], measure_width)
               for width, entry in table.items()}
    driven = {}
    if arguments.driven_if:
        driven = {width: recorded(scratch, f"driven_if_{tag(width)}", width, entry["fingers"], conductance)
                  for width, entry in table.items()}
    return nominal, driven


# SIZER AGAINST DECK
def compare(table, nominal, driven=None):
    driven = driven or {}
    missing = [width for width in table if width not in nominal]
    if missing:
        raise CheckError(f"no deck run at {', '.join(f'{width:g}' for width in missing)} um")
    rows = []
    for width, entry in table.items():
        deck = nominal[width]["efficiency"]
        if not (math.isfinite(deck) and deck > 0):
            raise CheckError(f"the deck's efficiency at {width:g} um is {deck:g}")
        rows.append({
            "width": width,
            "steering": entry["steering"],
            "y_sizer_us": entry["output_conductance_us"],
            "y_deck_us": driven[width]["g_if_us"] if width in driven else None,
            "sizer": entry["efficiency"],
            "deck": deck,
            "error_pct": (entry["efficiency"] - deck) / deck * 100,
        })
    return rows


def verdict(rows):
    worst = max(rows, key=lambda row: abs(row["error_pct"]))
    misses = [row for row in rows if abs(row["error_pct"]) > LIMIT_PCT]
    summary = f"worst {worst['width']:g} um at {worst['error_pct']:+.2f} %"
    if misses:
        return 1, f"commutation FAIL: {len(misses)} of {len(rows)} widths outside {LIMIT_PCT:g} % of the deck, {summary}"
    return 0, f"commutation PASS: {len(rows)} widths within {LIMIT_PCT:g} % of the deck, {summary}"


def widths(arguments):
    table = predictions(arguments.sizing)
    if arguments.reuse:
        scratch = arguments.scratch.resolve()
        nominal, driven = reused_runs(arguments, scratch, table)
    else:
        scratch = (arguments.scratch or Path(tempfile.mkdtemp(prefix="quad_alone_"))).resolve()
        print(f"runs in {scratch}, maximum step {arguments.max_step * 1e12:g} ps\n")
        nominal, driven = width_runs(arguments, scratch, table)
    rows = compare(table, nominal, driven)

    print("QUAD ALONE AT THE SIZER'S COMMUTATION WIDTHS, SIZER IN BRACKETS")
    print(f"{'width_um':>8} {'nf':>3} {'node_a_v':>16} {'lo_gate_vpk':>16} {'z_if_ohm':>13} {'z_deg':>6} "
          f"{'v_if_mv':>7} {'halves':>8} {'effic':>6} {'cpu_s':>6}")
    for width, entry in table.items():
        figures = nominal[width]
        cpu = f"{figures['cpu_s']:6.1f}" if "cpu_s" in figures else f"{'-':>6}"
        print(f"{width:8g} {entry['fingers']:3d} {figures['node_a_v']:7.4f} ({entry['node_a_v']:6.4f}) "
              f"{figures['lo_gate_vpk']:7.4f} ({entry['lo_gate_vpk']:6.4f}) "
              f"{figures['z_if_ohm']:5.0f} ({entry['load_network_ohm']:5.0f}) {figures['z_if_deg']:+6.1f} "
              f"{figures['v_if_mv']:7.3f} {figures['halves_change']:+8.1e} {figures['efficiency']:6.3f} {cpu}")
    # the deck's efficiency times abs(1 + Y Z), with the phases of Y and Z, is the steering it implies
    if driven:
        print("\nQUAD IF CONDUCTANCE, DRAINS DRIVEN AT THE NOMINAL RUN'S IF VOLTAGE, NO RF CURRENT")
        print(f"{'width_um':>8} {'v_drain_v':>9} {'v_if_mv':>7} {'g_if_us':>7} {'g_deg':>6} {'eff*|1+YZ|':>10} {'cpu_s':>6}")
        for width, figures in driven.items():
            network = nominal[width]
            admittance = figures["g_if_us"] * 1e-6 * np.exp(1j * math.radians(figures["g_if_deg"]))
            impedance = network["z_if_ohm"] * np.exp(1j * math.radians(network["z_if_deg"]))
            steering = network["efficiency"] * abs(1 + admittance * impedance)
            cpu = f"{figures['cpu_s']:6.1f}" if "cpu_s" in figures else f"{'-':>6}"
            print(f"{width:8g} {figures['v_drain_v']:9.4f} {figures['v_if_mv']:7.3f} {figures['g_if_us']:7.1f} "
                  f"{figures['g_if_deg']:+6.1f} {steering:10.4f} {cpu}")

    print("\nCOMMUTATION EFFICIENCY, SIZER AGAINST DECK")
    print(f"{'width_um':>8} {'steering':>8} {'y_sizer_us':>10} {'y_deck_us':>9} {'effic_sizer':>11} "
          f"{'effic_deck':>10} {'error_pct':>9}")
    for row in rows:
        deck_y = f"{row['y_deck_us']:9.1f}" if row["y_deck_us"] is not None else f"{'-':>9}"
        print(f"{row['width']:8g} {row['steering']:8.4f} {row['y_sizer_us']:10.1f} {deck_y} {row['sizer']:11.4f} "
              f"{row['deck']:10.4f} {row['error_pct']:+9.2f}")
    runs = list(nominal.values()) + list(driven.values())
    if all("cpu_s" in figures for figures in runs):
        print(f"\n{len(runs)} runs, CPU {sum(figures['cpu_s'] for figures in runs):.1f} s in all")
    if not arguments.check:
        return 0
    code, line = verdict(rows)
    print(line)
    return code


# A failure to run or to read ends the check with its own FAIL line, so that it never reads as a pass.
def checked(mode, arguments):
    try:
        return mode(arguments)
    except (CheckError, RecordError) as error:
        message = str(error)
    except SystemExit as error:
        message = str(error.code)
    except Exception as error:
        traceback.print_exc()
        message = f"{type(error).__name__}: {error}"
    sys.stdout.flush()
    if arguments.check:
        print(f"commutation FAIL: {message}")
    else:
        print(f"error: {message}", file=sys.stderr)
    return 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="commutation of ideal RF currents by the block's quad alone")
    parser.add_argument("--scratch", type=Path, help="run folder, outside the repository (default: a new temporary folder)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--max-step", type=float, default=STEP, help="maximum time step in s, held fixed")
    parser.add_argument("--sizing", type=Path, default=ROOT / "build/sizing/gilbert_mixer.json")
    parser.add_argument("--schematic", type=Path, default=ROOT / "build/spice/gilbert_mixer.spice")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff/gilbert_mixer.limits.toml")
    parser.add_argument("--widths", action="store_true",
                        help="run the nominal case at each width of the sizing's predictions.commutation")
    parser.add_argument("--driven-if", action="store_true", help="with --widths, run the driven_if case at each width too")
    parser.add_argument("--check", action="store_true",
                        help=f"with --widths, hold the sizer's efficiency within {LIMIT_PCT:g} %% of the deck's")
    parser.add_argument("--reuse", action="store_true",
                        help="with --widths, measure the runs already under --scratch and run nothing")
    parser.add_argument("--record", type=Path, help="measure this record only, and run nothing")
    parser.add_argument("--conductance", action="store_true", help="measure the IF conductance, with --record")
    parser.add_argument("--f-lo", type=float, help="LO in Hz, with --record")
    parser.add_argument("--f-rf", type=float, help="RF in Hz, with --record")
    parser.add_argument("--start", type=float, default=START, help="window start in s, with --record")
    parser.add_argument("--length", type=float, default=LENGTH, help="window length in s, with --record")
    parser.add_argument("--step", type=float, default=STEP, help="window step in s, with --record")
    arguments = parser.parse_args(argv)

    if (arguments.driven_if or arguments.check or arguments.reuse) and not arguments.widths:
        parser.error("--driven-if, --check and --reuse go with --widths")
    if arguments.reuse and arguments.scratch is None:
        parser.error("--reuse needs --scratch")
    if arguments.widths:
        return checked(widths, arguments)
    if arguments.record is None:
        study(arguments)
        return 0
    if arguments.f_lo is None or arguments.f_rf is None:
        parser.error("--record needs --f-lo and --f-rf")
    measurement = conductance if arguments.conductance else measure
    try:
        figures = measurement(arguments.record, arguments.f_lo, arguments.f_rf, arguments.start, arguments.length, arguments.step)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
