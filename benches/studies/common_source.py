#!/usr/bin/env python3
import argparse
import bisect
import concurrent.futures
import json
import math
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "benches" / "studies"))
import lumped_bounds  # noqa: E402
import records  # noqa: E402
from lumped_bounds import StudyError, environment_of  # noqa: E402
from records import RecordError  # noqa: E402

CONFIG = Path("signoff/gilbert_mixer.toml")
CELL = "gilbert_mixer"
NODES = "nodes.dat"
PARAMETER = re.compile(r"^\.param (\w+)=([-+0-9.eE]+)\s*$", re.M)
LO_LINE = re.compile(r"^\.param lo_vpk_diff=[-+0-9.eE]+[ \t]*$", re.M)
RECORD_LINE = re.compile(r"^wrdata conversion\.dat .*$", re.M)
TRAN_LINE = re.compile(r"^tran .*$", re.M)
POST = re.compile(r"bash -e -o pipefail -c '([^']+)'")
ENDS = re.compile(rf"^\.ends {CELL}[ \t]*$", re.M | re.I)

# CASES
# name: capacitance from A and from B to VSS (fF), from A to SA and from B to SB (fF), LO (V peak diff.)
CASES = {
    "base": (0, 0, 0.6),
    "vss_50": (50, 0, 0.6),
    "vss_100": (100, 0, 0.6),
    "vss_200": (200, 0, 0.6),
    "sa_50": (0, 50, 0.6),
    "sa_100": (0, 100, 0.6),
    "lo_0v9": (0, 0, 0.9),
    "lo_0v9_vss_100": (100, 0, 0.9),
    "lo_1v2": (0, 0, 1.2),
    "lo_1v2_vss_100": (100, 0, 1.2),
    "lo_1v2_vss_200": (200, 0, 1.2),
    "lo_1v2_sa_100": (0, 100, 1.2),
}
CORNERS = ("tt", "ff_hot")

# RECORD OF THE BLOCK'S INTERNAL NODES
# Every device probe needs a save line, and a save line drops every vector it does not name, so all
# nodes are saved with them.
DEVICES = ("xm1", "xm2", "xm3", "xm4", "xm5", "xm6")
QUANTITIES = ("id", "gm", "gds", "gmbs")
VOLTAGES = ("a", "b", "sa", "sb", "lo_gp", "lo_gn", "rf_gp", "rf_gn")


def probe(device, quantity):
    return f"@m.xdut.{device}.msky130_fd_pr__nfet_01v8[{quantity}]"


PROBES = tuple(probe(device, quantity) for device in DEVICES for quantity in QUANTITIES)
NODE_VECTORS = tuple(f"v(xdut.{node})" for node in VOLTAGES) + PROBES

# WINDOW OF THE FOLD
# the post-processing's own window, 910 LO cycles from 0.65 us
FOLD_START = 0.65e-6
FOLD_CYCLES = 910
FOLD_PHASES = 256


# NETLIST AND DECK OF A CASE
def with_capacitors(cells_text, c_vss_ff, c_sa_ff, where="cells.spice"):
    """The run's cells with ideal capacitors at A and B added inside the block."""
    for value in (c_vss_ff, c_sa_ff):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise StudyError(f"a capacitance of {value!r} fF is not a number of at least 0")
    ends = ENDS.findall(cells_text)
    if len(ends) != 1:
        raise StudyError(f"{where} holds {len(ends)} ends of subcircuit {CELL}, not one")
    lines = []
    if c_vss_ff:
        lines += [f"C_STUDY_A A VSS {c_vss_ff:g}f", f"C_STUDY_B B VSS {c_vss_ff:g}f"]
    if c_sa_ff:
        lines += [f"C_STUDY_SA A SA {c_sa_ff:g}f", f"C_STUDY_SB B SB {c_sa_ff:g}f"]
    if not lines:
        return cells_text
    return ENDS.sub(lambda match: "\n".join(lines) + "\n" + match[0], cells_text, count=1)


def with_probes(run_sp, lo_vpk_diff, where="run.sp"):
    """The run's deck at another LO amplitude, writing the internal nodes beside its record."""
    for pattern, name in ((LO_LINE, "'.param lo_vpk_diff='"), (RECORD_LINE, "'wrdata conversion.dat'"),
                          (TRAN_LINE, "'tran'")):
        if not pattern.search(run_sp):
            raise StudyError(f"{where} holds no {name} line")
    if len(TRAN_LINE.findall(run_sp)) != 1 or len(RECORD_LINE.findall(run_sp)) != 1:
        raise StudyError(f"{where} must hold exactly one tran line and one conversion record")
    text = LO_LINE.sub(f".param lo_vpk_diff={lo_vpk_diff:g}", run_sp)
    text = TRAN_LINE.sub(lambda match: f"save all {' '.join(PROBES)}\n{match[0]}", text)
    return RECORD_LINE.sub(lambda match: f"{match[0]}\nwrdata {NODES} {' '.join(NODE_VECTORS)}", text)


# ONE RUN
def figures_of(text, where):
    figures = lumped_bounds.figures_of(text, where)
    if "gain_db" not in figures or "gain_int_db" not in figures:
        raise StudyError(f"{where}: no gain_db and gain_int_db")
    return figures


def run(template, folder, case, corner, spiceinit, reuse):
    c_vss_ff, c_sa_ff, lo_vpk_diff = CASES[case]
    cells = with_capacitors((template / "cells.spice").read_text(), c_vss_ff, c_sa_ff, template / "cells.spice")
    run_sp = with_probes((template / "run.sp").read_text(), lo_vpk_diff, template / "run.sp")

    # a kept run of the same netlist and deck is measured again without a new simulation
    cpu = lumped_bounds.simulated(template, folder, cells, run_sp, corner, spiceinit, reuse)
    environment = environment_of(run_sp, corner, folder) | {"SPICE_USERINIT_DIR": str(spiceinit)}
    log = (folder / "run.log").read_text()
    if re.search(r"^\s*error", log, re.M | re.I):
        raise StudyError(f"{folder / 'run.log'} reports an ngspice error")

    command = POST.search((template / "post.log.cmd").read_text())
    if not command:
        raise StudyError(f"{template / 'post.log.cmd'} names no post-processing command")
    result = subprocess.run(shlex.split(command[1]), cwd=ROOT, env=environment, capture_output=True, text=True)
    (folder / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise StudyError(f"{folder / 'post.log'}: the post-processing exited with {result.returncode}")
    figures = figures_of(result.stdout, folder / "post.log")
    parameters = dict(PARAMETER.findall(run_sp))
    figures |= waveform(folder / NODES, float(parameters["f_lo"]))
    figures |= {"cpu_s": cpu, "c_vss_ff": c_vss_ff, "c_sa_ff": c_sa_ff, "lo_vpk_diff": lo_vpk_diff}
    return figures


# NODE A OVER THE LO CYCLE
def fold(path, f_lo, names=NODE_VECTORS, start=FOLD_START, cycles=FOLD_CYCLES, phases=FOLD_PHASES):
    """Each vector's mean over the LO cycles of the window, at evenly spaced LO phases."""
    time, columns = records.read_record(path, names)
    period = 1 / f_lo
    points = start + np.arange(cycles * phases) * period / phases
    if points[0] < time[0] or points[-1] > time[-1]:
        raise RecordError(f"record {path} ({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns) does not hold "
                          f"{cycles} LO cycles from {start * 1e9:.3f} ns")
    return {name: np.interp(points, time, column).reshape(cycles, phases).mean(axis=0)
            for name, column in columns.items()}


def harmonic(samples, order):
    return 2 * abs(np.fft.rfft(samples)[order]) / len(samples)


def waveform(path, f_lo, **window):
    folded = fold(path, f_lo, **window)
    node = folded["v(xdut.a)"]
    source = folded["v(xdut.sa)"]
    gates = folded["v(xdut.lo_gp)"] - folded["v(xdut.lo_gn)"]
    phases = len(node)
    slope = (np.roll(node, -1) - np.roll(node, 1)) / (2 / (f_lo * phases))
    second = harmonic(node, 2)
    switch = folded[probe("xm1", "id")] + folded[probe("xm2", "id")]
    return {
        "a_mean_v": float(node.mean()),
        "a_swing_v": float(node.max() - node.min()),
        "a_2lo_mv": second * 1e3,
        "a_2lo_slope_v_ns": 2 * math.pi * 2 * f_lo * second * 1e-9,
        "a_slope_v_ns": float(np.abs(slope).max()) * 1e-9,
        "vds_pair_min_v": float((node - source).min()),
        "vds_pair_mean_v": float((node - source).mean()),
        "sa_2lo_mv": harmonic(source, 2) * 1e3,
        "lo_gate_vpk": harmonic(gates, 1),
        "switch_peak_ma": float(switch.max()) * 1e3,
        "switch_low_ma": float(switch.min()) * 1e3,
        "pair_ma": float(folded[probe("xm5", "id")].mean()) * 1e3,
        "gds_pair_ms": float(folded[probe("xm5", "gds")].mean()) * 1e3,
        "gm_pair_ms": float(folded[probe("xm5", "gm")].mean()) * 1e3,
    }


# TEMPLATE RUNS
# signoff writes each corner's run folder with its header and runs the schematic once. It refuses
# --at lo_vpk_diff, because the deck uses the parameter only inside an expression, so the study sets
# the amplitude in its own copy of run.sp instead.
def templates(out, corners, jobs):
    command = ["signoff", "sim", str(CONFIG), "conversion", "--schematic", "--samples", "0",
               "--corner", ",".join(corners), "-j", str(jobs), "--out", str(out / "signoff")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise StudyError(f"{' '.join(command)}: {(result.stdout + result.stderr).strip().splitlines()[-1:]}")
    folders = {corner: out / "signoff" / "spec" / "conversion" / corner for corner in corners}
    for corner, folder in folders.items():
        if not (folder / "run.sp").is_file():
            raise StudyError(f"signoff left no run folder {folder}")
    return folders


def measured_runs(out, corners, cases, jobs, reuse):
    folders = templates(out, corners, jobs)
    spiceinit = out / "signoff" / "spice"
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        submitted = {(corner, case): pool.submit(run, folders[corner], out / "runs" / corner / case, case, corner,
                                                 spiceinit, reuse)
                     for corner in corners for case in cases}
        return {key: job.result() for key, job in submitted.items()}


# DEVICE TABLE
# The sizer's curves, blended linearly in vsb and vds like the sizer's lookup. A vsb beyond the grid
# is extrapolated along the last two tables, and a vds above it takes the top table.
COLUMNS = ("gm_over_id", "gm_over_gds", "vgs_v", "cgs_ff_per_um", "cgd_ff_per_um", "vdsat_v")
# Below the table's lowest vds the current is scaled by tanh(vds / (KNEE vdsat)). KNEE was fitted to the
# on switch of the 1.2 V LO runs at tt (vds 0.067 to 0.19 V), which it meets within 3 % of the current.
KNEE = 0.75
TRIODE_STEP_V = 1e-4


class Device:
    def __init__(self, table, corner, length_um, width_um):
        lengths = [entry for entry in table["nfet_01v8"]["lengths"]
                   if math.isclose(entry["length_um"], length_um, rel_tol=1e-9)]
        if len(lengths) != 1:
            raise StudyError(f"the device table has no single length {length_um:g} um")
        tables = [entry for entry in lengths[0]["tables"] if entry["corner"] == corner]
        if not tables:
            raise StudyError(f"the device table has no corner {corner} at L {length_um:g} um")
        self.vsb_grid = np.array(sorted({entry["vsb_v"] for entry in tables}))
        self.vds_grid = np.array(sorted({entry["vds_v"] for entry in tables}))
        self.density = np.array(tables[0]["density_ua_per_um"], float)
        self.columns = np.zeros((len(self.vsb_grid), len(self.vds_grid), len(COLUMNS), len(self.density)))
        filled = np.zeros(self.columns.shape[:2], bool)
        for entry in tables:
            i = int(np.flatnonzero(np.isclose(self.vsb_grid, entry["vsb_v"]))[0])
            j = int(np.flatnonzero(np.isclose(self.vds_grid, entry["vds_v"]))[0])
            if list(entry["density_ua_per_um"]) != list(self.density):
                raise StudyError(f"the tables of L {length_um:g} um at {corner} differ in their density grids")
            for k, name in enumerate(COLUMNS):
                column = entry.get(name)
                numbers = isinstance(column, list) and all(
                    isinstance(value, (int, float)) and not isinstance(value, bool) for value in column)
                column = np.array(column if numbers else [], float)
                if column.shape != self.density.shape or not np.isfinite(column).all():
                    raise StudyError(f"{name} of L {length_um:g} um at {corner}, vsb {entry['vsb_v']} V, "
                                     f"vds {entry['vds_v']} V is not a full column of numbers")
                self.columns[i, j, k] = column
            filled[i, j] = True
        if not filled.all() or len(self.vsb_grid) < 2 or len(self.vds_grid) < 2:
            raise StudyError(f"the tables of L {length_um:g} um at {corner} do not fill a vsb and vds grid")
        self.width_um = width_um
        self.vsb_list, self.vds_list = list(self.vsb_grid), list(self.vds_grid)
        self.log_density = np.log(self.density)

    @staticmethod
    def _bracket(grid, value):
        index = min(max(bisect.bisect_left(grid, value) - 1, 0), len(grid) - 2)
        return index, (value - grid[index]) / (grid[index + 1] - grid[index])

    def curve(self, vsb, vds):
        i, s = self._bracket(self.vsb_list, vsb)
        j, t = self._bracket(self.vds_list, min(max(vds, self.vds_list[0]), self.vds_list[-1]))
        low = self.columns[i, j] + t * (self.columns[i, j + 1] - self.columns[i, j])
        high = self.columns[i + 1, j] + t * (self.columns[i + 1, j + 1] - self.columns[i + 1, j])
        return low + s * (high - low)

    def _forward(self, curve, vgs):
        """Density at a gate-source voltage, exponential below the table as in the sizer."""
        gm_over_id, vgs_column = curve[0], curve[2]
        if vgs <= vgs_column[0]:
            return self.density[0] * math.exp((vgs - vgs_column[0]) * gm_over_id[0])
        if vgs >= vgs_column[-1]:
            slope = (self.log_density[-1] - self.log_density[-2]) / (vgs_column[-1] - vgs_column[-2])
            return math.exp(self.log_density[-1] + slope * (vgs - vgs_column[-1]))
        return math.exp(np.interp(vgs, vgs_column, self.log_density))

    def _column(self, curve, density, column):
        log_density = math.log(min(max(density, self.density[0]), self.density[-1]))
        return float(np.interp(log_density, self.log_density, curve[column]))

    def _current(self, curve, vgs, vds):
        density = self._forward(curve, vgs)
        floor = self.vds_list[0]
        if vds < floor:
            knee = KNEE * self._column(curve, density, 5)
            density *= math.tanh(max(vds, 0.0) / knee) / math.tanh(floor / knee)
        return density * self.width_um * 1e-6

    def current(self, vgs, vsb, vds):
        """Drain current in A. Below the lowest vds of the table the current at that vds is scaled by
        tanh(vds / v_knee), with v_knee a share KNEE of the table's vdsat there."""
        return self._current(self.curve(vsb, vds), vgs, vds)

    def _gate_source(self, curve, density):
        """Cgs in fF/um, held at the table's first point below it."""
        return self._column(curve, density, 3)

    def charge_point(self, vgs, vsb, vds):
        """Current (A) and Cgs (F) at a bias."""
        curve = self.curve(vsb, vds)
        density = self._forward(curve, vgs)
        return self._current(curve, vgs, vds), self._gate_source(curve, density) * self.width_um * 1e-15

    def point(self, vgs, vsb, vds):
        """Current, gm, gmb, gds (A and S) and Cgs, Cgd (F) at a bias."""
        curve = self.curve(vsb, vds)
        density = self._forward(curve, vgs)
        gm_over_id, gm_over_gds, _, _, cgd, _ = (self._column(curve, density, k) for k in range(len(COLUMNS)))
        cgs = self._gate_source(curve, density)
        current = self.current(vgs, vsb, vds)
        step = TRIODE_STEP_V
        if vds >= self.vds_grid[0]:
            gm = gm_over_id * current
            gds = gm / gm_over_gds
        else:
            gm = (self.current(vgs + step, vsb, vds) - self.current(vgs - step, vsb, vds)) / (2 * step)
            gds = (self.current(vgs, vsb, vds + step) - self.current(vgs, vsb, vds - step)) / (2 * step)
        # the table holds no gmb, so it is the current's fall with vsb at a fixed vgs
        body = 0.05
        gmb = (self.current(vgs, vsb - body, vds) - self.current(vgs, vsb + body, vds)) / (2 * body)
        width = self.width_um
        return current, gm, max(gmb, 0.0), gds, cgs * width * 1e-15, cgd * width * 1e-15

    def vgs_at(self, current, vsb, vds):
        curve = self.curve(vsb, vds)
        density = current / (self.width_um * 1e-6)
        if not self.density[0] <= density <= self.density[-1]:
            raise StudyError(f"{density:.3g} uA/um lies outside the table")
        return float(np.interp(math.log(density), np.log(self.density), curve[2]))


# CONDITIONS OF A CORNER
SCHEMATIC_DEVICE = re.compile(r"^(XM\d) (\S+) (\S+) (\S+) (\S+) \S+ W=(\S+) L=(\S+)", re.M)


def schematic_sizes(text):
    sizes = {name: (float(width), float(length)) for name, *_, width, length in SCHEMATIC_DEVICE.findall(text)}
    for name in ("XM1", "XM2", "XM5"):
        if name not in sizes:
            raise StudyError(f"the schematic holds no {name} with W and L")
    if sizes["XM1"] != sizes["XM2"]:
        raise StudyError("M1 and M2 of the schematic differ in size")
    return sizes


LOCKED = ("f_lo", "f_rf1", "f_rf2", "lo_vpk_diff", "r_if_load", "c_if_load")


def locked_conditions(limits):
    """The test conditions, which every corner of the limits file must give alike."""
    corners = limits.get("corner") if isinstance(limits, dict) else None
    if not isinstance(corners, list) or not corners:
        raise StudyError("the limits file has no corners")
    found = []
    for entry in corners:
        params = entry.get("params", {}) if isinstance(entry, dict) else {}
        try:
            found.append({name: float(params[name]) for name in LOCKED})
        except (KeyError, TypeError, ValueError):
            raise StudyError(f"a corner of the limits file lacks a number for one of {', '.join(LOCKED)}") from None
    if any(entry != found[0] for entry in found):
        raise StudyError("the corners of the limits file give different test conditions")
    return found[0]


def conditions(sizing, corner, schematic_text, locked, lo_vpk_diff=None):
    """Everything the model takes for one corner, from the sizing, the schematic's sizes and the
    test conditions. The LO at the gates scales with the LO at the ports."""
    lo_vpk_diff = locked["lo_vpk_diff"] if lo_vpk_diff is None else lo_vpk_diff
    locked_lo_vpk_diff = locked["lo_vpk_diff"]
    found = [entry for entry in sizing.get("corners", []) if isinstance(entry, dict) and entry.get("name") == corner]
    if len(found) != 1:
        raise StudyError(f"the sizing has {len(found)} corners named {corner!r}, not one")
    entry = found[0]
    try:
        volts = entry["bias"]["volts"]
        values = {
            "vlob": volts["VLOB"], "v_drain": volts["IFP_INT"], "v_a": volts["A"], "v_sa": volts["SA"],
            "tail": entry["bias"]["currents_ma"]["tail"] * 1e-3,
            "lo_gate_vpk": entry["figures"]["lo_gate_vpk"] * lo_vpk_diff / locked_lo_vpk_diff,
            "load_ohm": entry["load_ohm"],
            "filter_f": sizing["passives"]["if_filter"]["capacitance_pf"] * 1e-12,
            "coupling_f": entry["if_coupling_pf"] * 1e-12,
            "temp_c": entry["temp_c"], "process": entry["process"],
            "r_if_load": locked["r_if_load"], "c_if_load": locked["c_if_load"],
        }
    except (KeyError, TypeError):
        raise StudyError(f"the sizing lacks a bias, load or passive figure at {corner}") from None
    for name, value in values.items():
        if name != "process" and (isinstance(value, bool) or not isinstance(value, (int, float))
                                  or not math.isfinite(value)):
            raise StudyError(f"{name} of the sizing at {corner} is {value!r}, not a number")
    if values["tail"] <= 0 or values["lo_gate_vpk"] <= 0 or values["load_ohm"] <= 0:
        raise StudyError(f"the sizing gives no positive tail, LO or load at {corner}")
    sizes = schematic_sizes(schematic_text)
    values["quad_w"], values["quad_l"] = sizes["XM1"]
    values["pair_w"], values["pair_l"] = sizes["XM5"]
    return values


def table_corner(process, temp_c):
    if process == "tt":
        return "tt"
    return f"{process}_{'hot' if temp_c > 27 else 'cold'}"


# LO CYCLE OF NODE A
# Node A is solved over the LO cycle with its charging current. The switches carry the tail plus the
# current that charges A, while the current through C(A, SA) returns through M5 and leaves them alone.
# Both switches of a pair feed the same drain pair as the other side's, so each drain carries the
# switch current of one side, and its ripple at the even LO harmonics is solved with it.
def port_admittance(omega, values):
    load = values["r_if_load"] / (1 + 1j * omega * values["r_if_load"] * values["c_if_load"])
    return 1 / (1 / (1j * omega * values["coupling_f"]) + load)


def common_admittance(omega, values, cgd_quad):
    return 1 / values["load_ohm"] + port_admittance(omega, values) + 1j * omega * 2 * cgd_quad


def difference_admittance(omega, values, cgd_quad):
    return common_admittance(omega, values, cgd_quad) + 1j * omega * 2 * values["filter_f"]


class Cycle:
    """Node A, the drains and the devices at each LO phase."""

    def __init__(self, quad, pair, values, c_vss, c_sa, f_lo, phases=FOLD_PHASES, charging=True,
                 ripple=True, substeps=4, cycles=4, passes=5):
        self.quad, self.pair, self.values, self.f_lo, self.phases = quad, pair, values, f_lo, phases
        self.c_vss, self.c_sa = c_vss, c_sa
        v_pair = values["v_a"] - values["v_sa"]
        *_, self.cgd_pair = pair.point(pair.vgs_at(values["tail"], values["v_sa"], v_pair), values["v_sa"], v_pair)
        balanced = values["vlob"] - quad.vgs_at(values["tail"] / 2, values["v_a"], values["v_drain"] - values["v_a"])
        *_, self.cgd_quad = quad.point(values["vlob"] - balanced, balanced, values["v_drain"] - balanced)
        self.times = np.arange(phases) / (phases * f_lo)
        self.drain = np.full(phases, float(values["v_drain"]))
        orders = np.fft.rfftfreq(phases, 1 / phases)
        self.drain_impedance = np.array([0.0] + [1 / common_admittance(2 * math.pi * f_lo * order, values,
                                                                       self.cgd_quad) for order in orders[1:]])
        for _ in range(passes if ripple else 1):
            if charging:
                self.level, self.slope = self._integrated(balanced, substeps, cycles)
            else:
                self.level, self.slope = self._quasi_static()
            switches = np.array([sum(self.quad.current(gate - node, node, drain - node)
                                     for gate in self.gates(time)[0])
                                 for time, node, drain in zip(self.times, self.level, self.drain)])
            if ripple:
                spectrum = np.fft.rfft(switches - switches.mean()) * self.drain_impedance
                self.drain = values["v_drain"] - np.fft.irfft(spectrum, phases)
            self.switches = switches
        self._devices()

    def gates(self, time):
        half = self.values["lo_gate_vpk"] / 2
        omega = 2 * math.pi * self.f_lo
        swing, slope = half * math.sin(omega * time), half * omega * math.cos(omega * time)
        return (self.values["vlob"] + swing, self.values["vlob"] - swing), (slope, -slope)

    def _drain_at(self, time):
        position = (time * self.f_lo % 1) * self.phases
        index = int(position)
        fraction = position - index
        return self.drain[index % self.phases] * (1 - fraction) + self.drain[(index + 1) % self.phases] * fraction

    def _balance(self, time, drain):
        levels = self.gates(time)[0]
        tail = self.values["tail"]
        return lambda node: sum(self.quad.current(gate - node, node, drain - node) for gate in levels) - tail

    def _quasi_static(self):
        levels = np.array([brentq(self._balance(time, drain), -0.5, self.values["vlob"])
                           for time, drain in zip(self.times, self.drain)])
        step = self.times[1]
        slopes = (np.roll(levels, -1) - np.roll(levels, 1)) / (2 * step)
        return levels, slopes

    def _rate(self, time, node):
        drain = self._drain_at(time)
        currents, inject, capacitance = 0.0, 0.0, self.cgd_pair + self.c_vss
        for gate, gate_slope in zip(*self.gates(time)):
            current, cgs = self.quad.charge_point(gate - node, node, drain - node)
            currents += current
            inject += cgs * gate_slope
            capacitance += cgs
        return (currents - self.values["tail"] + inject) / capacitance

    def _integrated(self, start, substeps, cycles):
        node = start
        step = 1 / (self.f_lo * self.phases * substeps)
        levels, slopes = np.zeros(self.phases), np.zeros(self.phases)
        time = 0.0
        for cycle in range(cycles):
            for index in range(self.phases * substeps):
                k1 = self._rate(time, node)
                if cycle == cycles - 1 and index % substeps == 0:
                    levels[index // substeps], slopes[index // substeps] = node, k1
                k2 = self._rate(time + step / 2, node + step / 2 * k1)
                k3 = self._rate(time + step / 2, node + step / 2 * k2)
                k4 = self._rate(time + step, node + step * k3)
                node += step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
                time += step
        return levels, slopes

    def _devices(self):
        """Small-signal figures of the switches and of M5 at each phase."""
        values = self.values
        rows = []
        for time, node, drain, slope in zip(self.times, self.level, self.drain, self.slope):
            switch = [self.quad.point(gate - node, node, drain - node) for gate in self.gates(time)[0]]
            current = values["tail"] - self.c_sa * slope
            v_pair = node - values["v_sa"]
            pair = self.pair.point(self.pair.vgs_at(current, values["v_sa"], v_pair), values["v_sa"], v_pair)
            rows.append([switch[0][1] + switch[0][2] + switch[0][3], switch[1][1] + switch[1][2] + switch[1][3],
                         switch[0][3], switch[1][3], switch[0][4] + switch[1][4], pair[1], pair[3]])
        (self.source_1, self.source_2, self.gds_1, self.gds_2, self.cgs, self.gm_pair,
         self.gds_pair) = np.array(rows).T

    def figures(self):
        second = harmonic(self.level, 2)
        return {
            "a_mean_v": float(self.level.mean()),
            "a_swing_v": float(self.level.max() - self.level.min()),
            "a_2lo_slope_v_ns": 2 * math.pi * 2 * self.f_lo * second * 1e-9,
            "a_slope_v_ns": float(np.abs(self.slope).max()) * 1e-9,
            "vds_pair_min_v": float((self.level - self.values["v_sa"]).min()),
            "vds_switch_min_v": float((self.drain - self.level).min()),
            "switch_peak_ma": float(self.switches.max()) * 1e3,
            "switch_low_ma": float(self.switches.min()) * 1e3,
        }


# SMALL SIGNAL OVER THE LO CYCLE
# Harmonic balance of the RF current of M5 into node A and the drains, at f_rf + k f_lo for k within
# ORDERS. The differential drain voltage at the IF is the output.
ORDERS = 15


def conversion(cycle, c_vss, c_sa, f_rf, orders=ORDERS, drains=True, pair_fixed=False):
    """IF voltage on one drain per volt of RF at M5's gate, and the same per unit of the mean RF current
    times 2/pi and the drain's own impedance at the IF."""
    values, phases = cycle.values, cycle.phases
    spectrum = lambda samples: np.fft.fft(samples) / phases  # noqa: E731
    gds_pair = np.full(phases, cycle.gds_pair.mean()) if pair_fixed else cycle.gds_pair
    gm_pair = np.full(phases, cycle.gm_pair.mean()) if pair_fixed else cycle.gm_pair
    node = spectrum(cycle.source_1 + cycle.source_2 + gds_pair)
    steer = spectrum(cycle.source_1 - cycle.source_2)
    back = spectrum(cycle.gds_1 - cycle.gds_2)
    load = spectrum(cycle.gds_1 + cycle.gds_2)
    capacitance = spectrum(cycle.cgs + cycle.cgd_pair + c_vss + c_sa)
    source = spectrum(gm_pair)
    harmonics = np.arange(-orders, orders + 1)
    count = len(harmonics)
    matrix = np.zeros((2 * count, 2 * count), complex)
    right = np.zeros(2 * count, complex)
    for i, k in enumerate(harmonics):
        omega = 2 * math.pi * (f_rf + k * cycle.f_lo)
        drain = difference_admittance(omega, values, cycle.cgd_quad)
        matrix[count + i, count + i] += drain if drains else 1.0
        for j, m in enumerate(harmonics):
            q = (k - m) % phases
            matrix[i, j] += node[q] + 1j * omega * capacitance[q]
            if drains:
                matrix[i, count + j] -= back[q]
                matrix[count + i, j] -= steer[q]
                matrix[count + i, count + j] += load[q]
        right[i] = -source[k % phases]
    solution = np.linalg.solve(matrix, right)
    omega_if = 2 * math.pi * abs(f_rf - cycle.f_lo)
    index = int(np.flatnonzero(harmonics == -1)[0])
    if drains:
        output = abs(solution[count + index])
        ideal = abs(source[0]) * 2 / math.pi / abs(difference_admittance(omega_if, values, cycle.cgd_quad))
    else:
        output = abs(sum(steer[(-1 - m) % phases] * solution[j] for j, m in enumerate(harmonics)))
        ideal = abs(source[0]) * 2 / math.pi
    return output, output / ideal



# MODEL OF THE CASES
# A case's loss is the model's IF voltage without the added capacitors over that with them, in dB,
# the mean over the two RF tones.
VARIANTS = {
    "full": {},
    "small_signal_only": {"trajectory_added": False},
    "large_signal_only": {"small_signal_added": False},
    "drains_held": {"drains": False},
    "pair_fixed": {"pair_fixed": True},
    "no_ripple": {"ripple": False},
    "quasi_static_held": {"charging": False, "drains": False},
}


class Model:
    def __init__(self, sizing, schematic_text, table, limits, phases=FOLD_PHASES, orders=ORDERS):
        self.sizing, self.schematic_text, self.table = sizing, schematic_text, table
        self.locked = locked_conditions(limits)
        self.phases, self.orders = phases, orders
        self.devices = {}

    def parts(self, corner, lo_vpk_diff):
        values = conditions(self.sizing, corner, self.schematic_text, self.locked, lo_vpk_diff)
        key = table_corner(values["process"], values["temp_c"])
        if key not in self.devices:
            self.devices[key] = (Device(self.table, key, values["quad_l"], values["quad_w"]),
                                 Device(self.table, key, values["pair_l"], values["pair_w"]))
        return values, *self.devices[key]

    def gain(self, corner, c_vss, c_sa, lo_vpk_diff=None, trajectory_added=True, small_signal_added=True,
             drains=True, pair_fixed=False, ripple=True, charging=True):
        """Mean IF voltage per volt at M5's gate and the normalised efficiency, with the cycle's figures.
        Capacitances are in F."""
        for value in (c_vss, c_sa):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value < 0:
                raise StudyError(f"a capacitance of {value!r} F is not a number of at least 0")
        values, quad, pair = self.parts(corner, lo_vpk_diff)
        scale = 1 if trajectory_added else 0
        cycle = Cycle(quad, pair, values, c_vss * scale, c_sa * scale, self.locked["f_lo"], phases=self.phases,
                      charging=charging, ripple=ripple)
        scale = 1 if small_signal_added else 0
        results = [conversion(cycle, c_vss * scale, c_sa * scale, self.locked[name], orders=self.orders,
                              drains=drains, pair_fixed=pair_fixed) for name in ("f_rf1", "f_rf2")]
        return {"output": float(np.mean([output for output, _ in results])),
                "efficiency": float(np.mean([efficiency for _, efficiency in results])),
                **cycle.figures()}

    def losses(self, corner, cases, variant="full"):
        options = VARIANTS[variant]
        found = {}
        for case in cases:
            c_vss_ff, c_sa_ff, lo_vpk_diff = CASES[case]
            found[case] = self.gain(corner, c_vss_ff * 1e-15, c_sa_ff * 1e-15, lo_vpk_diff, **options)
        for case in cases:
            reference = found.get(reference_of(case))
            if reference is None:
                raise StudyError(f"case {case} has no model of {reference_of(case)}")
            found[case]["loss_db"] = 20 * math.log10(reference["output"] / found[case]["output"])
        return found

    def sizer_efficiency(self, corner):
        """The sizer's steering, node factor and quad conductance Y in the model's terms, the steered
        share of the RF current over 2/pi times the drain impedance without Y, mean over the tones."""
        values = conditions(self.sizing, corner, self.schematic_text, self.locked)
        entry = next(entry for entry in self.sizing["corners"] if entry.get("name") == corner)
        try:
            figures = entry["figures"]
            steering, output = figures["steering"], figures["quad_output_us"] * 1e-6
            nodes = [tone["node"] for tone in figures["tones"]]
        except (KeyError, TypeError):
            raise StudyError(f"the sizing lacks the steering, Y or node factors at {corner}") from None
        shares = []
        for node, name in zip(nodes, ("f_rf1", "f_rf2")):
            omega = 2 * math.pi * abs(self.locked[name] - self.locked["f_lo"])
            own = 1 / values["load_ohm"] + 1j * omega * 2 * values["filter_f"] + port_admittance(omega, values)
            shares.append(steering * node * abs(own) / abs(own + output))
        return float(np.mean(shares))

    def sizer_node_loss(self, corner, capacitance):
        """The loss that the sizer's node factor abs(g_s / (g_s + g_ds + j w C_A)) gives for capacitance
        added to C_A, mean over the tones."""
        entry = next(entry for entry in self.sizing["corners"] if entry.get("name") == corner)
        try:
            figures = entry["figures"]
            source, pair = figures["quad_source_ms"] * 1e-3, figures["gds_pair_ms"] * 1e-3
            node = (2 * entry["cgs_quad_ff"]["table"] + entry["cgd_pair_ff"]) * 1e-15
        except (KeyError, TypeError):
            raise StudyError(f"the sizing lacks the node figures at {corner}") from None
        losses = []
        for name in ("f_rf1", "f_rf2"):
            omega = 2 * math.pi * self.locked[name]
            losses.append(20 * math.log10(abs(source + pair + 1j * omega * (node + capacitance))
                                          / abs(source + pair + 1j * omega * node)))
        return float(np.mean(losses))

    def own_capacitance(self, corner):
        """Efficiency with node A charged over the LO cycle, with A quasi-static as the sizer solves
        it, and the sizer's own."""
        full = self.gain(corner, 0.0, 0.0)
        static = self.gain(corner, 0.0, 0.0, charging=False)
        return {"corner": corner, "model": full["efficiency"], "quasi_static": static["efficiency"],
                "sizer": self.sizer_efficiency(corner), **{key: full[key] for key in full if key.endswith("_ma")}}


WAVEFORM = ("a_mean_v", "a_swing_v", "a_2lo_slope_v_ns", "vds_pair_min_v", "switch_low_ma", "switch_peak_ma")


def model_rows(model, corners, cases, variants, measured):
    """Modelled against measured losses, and node A's figures of both."""
    rows, shapes = [], []
    for corner in corners:
        found = {variant: model.losses(corner, cases, variant) for variant in variants}
        for case in cases:
            figures = measured.get((corner, case), {})
            shape = {"corner": corner, "case": case}
            for name in WAVEFORM:
                shape[f"{name}_run"] = figures.get(name, math.nan)
                shape[f"{name}_model"] = found["full"][case][name]
            shapes.append(shape)
            if not (CASES[case][0] or CASES[case][1]):
                continue
            row = {"corner": corner, "case": case, "lo_vpk_diff": CASES[case][2], "c_vss_ff": CASES[case][0],
                   "c_sa_ff": CASES[case][1]}
            row |= {f"{variant}_db": found[variant][case]["loss_db"] for variant in variants}
            row["sizer_node_db"] = model.sizer_node_loss(corner, (CASES[case][0] + CASES[case][1]) * 1e-15)
            row["measured_db"] = figures.get("loss_db", math.nan)
            row["error_pct"] = (row["full_db"] / row["measured_db"] - 1) * 100 if figures else math.nan
            rows.append(row)
    return rows, shapes


def own_rows(model, corners, measured):
    rows = []
    for corner in corners:
        row = model.own_capacitance(corner)
        entry = next(entry for entry in model.sizing["corners"] if entry.get("name") == corner)
        row["sizer_db"] = entry["gain_db"]
        row["term_db"] = 20 * math.log10(row["model"] / row["quasi_static"])
        row["against_sizer_db"] = 20 * math.log10(row["model"] / row["sizer"])
        row["simulated_db"] = measured.get((corner, "base"), {}).get("gain_db", math.nan)
        row["sizer_error_db"] = row["sizer_db"] - row["simulated_db"]
        row["corrected_error_db"] = row["sizer_error_db"] + row["against_sizer_db"]
        rows.append(row)
    return rows


# LOSSES
def reference_of(case):
    """The case without its added capacitors."""
    _, _, lo_vpk_diff = CASES[case]
    found = [name for name, (c_vss, c_sa, lo) in CASES.items() if not c_vss and not c_sa and lo == lo_vpk_diff]
    if len(found) != 1:
        raise StudyError(f"no single case without capacitors at {lo_vpk_diff:g} V for {case}")
    return found[0]


def losses(results):
    rows = []
    for (corner, case), figures in results.items():
        reference = results.get((corner, reference_of(case)))
        if reference is None:
            raise StudyError(f"case {case} at {corner} has no run of {reference_of(case)}")
        rows.append({"corner": corner, "case": case, **figures,
                     "loss_db": reference["gain_db"] - figures["gain_db"],
                     "loss_int_db": reference["gain_int_db"] - figures["gain_int_db"]})
    return rows


RUN_COLUMNS = (("corner", "s"), ("case", "s"), ("lo_vpk_diff", ".1f"), ("c_vss_ff", "g"), ("c_sa_ff", "g"),
               ("gain_db", ".3f"), ("gain_int_db", ".3f"), ("loss_db", ".3f"), ("loss_int_db", ".3f"),
               ("a_mean_v", ".4f"), ("a_swing_v", ".4f"), ("a_2lo_mv", ".1f"), ("a_2lo_slope_v_ns", ".3f"),
               ("a_slope_v_ns", ".3f"), ("vds_pair_min_v", ".4f"), ("sa_2lo_mv", ".2f"), ("lo_gate_vpk", ".4f"),
               ("switch_peak_ma", ".3f"), ("switch_low_ma", ".3f"), ("gds_pair_ms", ".3f"), ("cpu_s", ".1f"))


def markdown(rows, columns):
    lines = ["| " + " | ".join(name for name, _ in columns) + " |", "|---" * len(columns) + "|"]
    for row in rows:
        lines.append("| " + " | ".join(format(row[name], style) for name, style in columns) + " |")
    return "\n".join(lines)


MODEL_COLUMNS = (("corner", "s"), ("case", "s"), ("lo_vpk_diff", ".1f"), ("c_vss_ff", "g"), ("c_sa_ff", "g"),
                 ("measured_db", ".3f"), ("full_db", ".3f"), ("error_pct", "+.0f"), ("sizer_node_db", ".3f"))
OWN_COLUMNS = (("corner", "s"), ("sizer_db", ".2f"), ("simulated_db", ".2f"), ("sizer_error_db", "+.2f"),
               ("sizer", ".4f"), ("quasi_static", ".4f"), ("model", ".4f"), ("term_db", "+.2f"),
               ("against_sizer_db", "+.2f"), ("corrected_error_db", "+.2f"), ("switch_low_ma", ".3f"),
               ("switch_peak_ma", ".3f"))


def read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise StudyError(f"cannot read {what} {path}: {error.strerror}") from None
    except ValueError as error:
        raise StudyError(f"{what} {path} is not JSON: {error}") from None


def measured_losses(paths):
    found = {}
    for path in paths:
        rows = read_json(path, "run table")
        if not isinstance(rows, list):
            raise StudyError(f"run table {path} is not a list of runs")
        for row in rows:
            try:
                figures = {"loss_db": float(row["loss_db"]), "gain_db": float(row["gain_db"])}
                figures |= {name: float(row[name]) for name in WAVEFORM if name in row}
                found[row["corner"], row["case"]] = figures
            except (KeyError, TypeError, ValueError):
                raise StudyError(f"run table {path} holds a run without corner, case, loss_db and gain_db") from None
    return found


def model_main(arguments, corners, cases):
    sizing = read_json(ROOT / arguments.sizing, "sizing")
    try:
        schematic = (ROOT / arguments.schematic).read_text()
        table = tomllib.loads((ROOT / arguments.devices).read_text())
        limits = tomllib.loads((ROOT / arguments.limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read the schematic, device table or limits: {error}") from None
    model = Model(sizing, schematic, table, limits)
    out = (ROOT / arguments.out).resolve()
    paths = arguments.measured or ([out / "runs.json"] if (out / "runs.json").is_file() else [])
    measured = measured_losses(paths)
    variants = list(VARIANTS) if arguments.variants else ["full"]
    started = time.process_time()
    rows, shapes = model_rows(model, corners, cases, variants, measured)
    columns = MODEL_COLUMNS + tuple((f"{variant}_db", ".3f") for variant in variants[1:])
    print(markdown(rows, columns))
    over = [row for row in rows if row["measured_db"] > 0.05 and abs(row["error_pct"]) > 25]
    print(f"\n{len(over)} of {sum(row['measured_db'] > 0.05 for row in rows)} losses over 0.05 dB lie outside 25 %"
          + "".join(f"\n  {row['corner']} {row['case']} {row['error_pct']:+.0f} %" for row in over))
    print("\nNODE A OVER THE LO CYCLE, RUN AND MODEL")
    print(markdown(shapes, (("corner", "s"), ("case", "s")) + tuple(
        (f"{name}_{source}", ".3f") for name in WAVEFORM for source in ("run", "model"))))
    if arguments.own:
        own = own_rows(model, [entry["name"] for entry in sizing["corners"]], measured)
        print("\nOWN CAPACITANCE OF NODE A, EFFICIENCY AT THE LOCKED LO")
        print(markdown(own, OWN_COLUMNS))
    print(f"\nmodel CPU {time.process_time() - started:.1f} s")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="gain lost to capacitance at the quad's common sources A and B")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--cases", default=",".join(CASES), help="cases, with commas between them")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--out", type=Path, default=Path("build/studies/common_source"))
    parser.add_argument("--reuse", action="store_true",
                        help="keep the runs whose netlist and deck are unchanged, and measure them again")
    parser.add_argument("--model", action="store_true", help="model the cases and run nothing")
    parser.add_argument("--variants", action="store_true", help="with --model, each mechanism's share as well")
    parser.add_argument("--own", action="store_true",
                        help="with --model, the own capacitance of A at every corner of the sizing")
    parser.add_argument("--measured", type=Path, action="append",
                        help="with --model, a runs.json to compare with (default: the one under --out)")
    parser.add_argument("--sizing", type=Path, default=Path("build/sizing/gilbert_mixer.json"))
    parser.add_argument("--schematic", type=Path, default=Path("build/spice/gilbert_mixer.spice"))
    parser.add_argument("--devices", type=Path, default=Path("tech/sky130/devices.toml"))
    parser.add_argument("--limits", type=Path, default=Path("signoff/gilbert_mixer.limits.toml"))
    arguments = parser.parse_args(argv)

    corners = arguments.corners.split(",")
    cases = arguments.cases.split(",")
    unknown = [case for case in cases if case not in CASES]
    if unknown:
        parser.error(f"unknown case {unknown[0]}")
    cases += [reference_of(case) for case in cases if reference_of(case) not in cases]
    if (arguments.variants or arguments.own or arguments.measured) and not arguments.model:
        parser.error("--variants, --own and --measured go with --model")
    if arguments.model:
        return model_main(arguments, corners, cases)
    out = (ROOT / arguments.out).resolve()
    results = measured_runs(out, corners, dict.fromkeys(cases), arguments.jobs, arguments.reuse)
    rows = losses(results)
    (out / "runs.json").write_text(json.dumps(rows, indent=1) + "\n")
    print(markdown(rows, RUN_COLUMNS))
    print(f"\n{len(rows)} runs, CPU {sum(row['cpu_s'] for row in rows):.1f} s in all")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, RecordError) as error:
        print(f"error: {error}")
        sys.exit(1)
