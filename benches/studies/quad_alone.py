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
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "post"))
import records  # noqa: E402
from records import RecordError  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
DECK = HERE / "quad_alone.sp"
RECORD = "quad_alone.dat"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
VECTORS = ("v(ifp_int)", "v(ifn_int)", "i(vd1)", "i(vd2)", "i(vd3)", "i(vd4)", "i(va)", "i(vb)")

# RF CURRENTS INTO A AND B
TAIL_MA = 0.744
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
def window(path, start, length, step):
    time_column, columns = read_record(path)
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
    sample = window(path, start, length, step)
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


# BLOCK SIZES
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

    def same(names, nodes, model):
        values = [element(name, nodes(name), model) for name in names]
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

    try:
        figures = measurement(folder / RECORD, parameters["f_lo"], parameters["f_rf"], step=parameters["t_step"])
    except RecordError as error:
        raise SystemExit(f"{label}: {error}") from None
    figures |= {"cpu_s": usage.ru_utime + usage.ru_stime, "wall_s": wall}
    (folder / "figures.txt").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    return figures


def study(arguments):
    scratch = (arguments.scratch or Path(tempfile.mkdtemp(prefix="quad_alone_"))).resolve()
    limits = tomllib.loads(arguments.limits.read_text())
    corner = next(corner for corner in limits["corner"] if corner["name"] == "tt")
    locked = corner["params"]
    sizing = json.loads(arguments.sizing.read_text())
    models = sibling("run").models(corner["process"], corner.get("res", "typ"))
    models += [f".temp {corner['temp']}", f".param vdd={corner['vdd']} temp_c={corner['temp']}"]
    common = schematic_sizes(arguments.schematic) | {
        "vlob": sizing["bias"]["volts"]["VLOB"],
        "f_lo": locked["f_lo"],
        "i_dc": TAIL_MA * 1e-3,
        "i_rf": RF_UA * 1e-6,
        "t_start": START,
        "t_stop": START + LENGTH,
        "t_step": arguments.max_step,
        "v_if": 0,
        "f_drain": abs(locked["f_rf1"] - locked["f_lo"]),
    }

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


def main(argv=None):
    parser = argparse.ArgumentParser(description="commutation of ideal RF currents by the block's quad alone")
    parser.add_argument("--scratch", type=Path, help="run folder, outside the repository (default: a new temporary folder)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--max-step", type=float, default=STEP, help="maximum time step in s, held fixed")
    parser.add_argument("--sizing", type=Path, default=ROOT / "build/sizing/gilbert_mixer.json")
    parser.add_argument("--schematic", type=Path, default=ROOT / "build/spice/gilbert_mixer.spice")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff/gilbert_mixer.limits.toml")
    parser.add_argument("--record", type=Path, help="measure this record only, and run nothing")
    parser.add_argument("--conductance", action="store_true", help="measure the IF conductance, with --record")
    parser.add_argument("--f-lo", type=float, help="LO in Hz, with --record")
    parser.add_argument("--f-rf", type=float, help="RF in Hz, with --record")
    parser.add_argument("--start", type=float, default=START, help="window start in s, with --record")
    parser.add_argument("--length", type=float, default=LENGTH, help="window length in s, with --record")
    parser.add_argument("--step", type=float, default=STEP, help="window step in s, with --record")
    arguments = parser.parse_args(argv)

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
