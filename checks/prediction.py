#!/usr/bin/env python3
"""Predicted gm, Cgs and gain of the sizing against the tt operating point and conversion run of the schematic."""
import argparse
import csv
import fnmatch
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

CELL = "gilbert_mixer"
PORTS = ("VDD", "VSS", "RFP", "RFN", "LOP", "LON", "IFP", "IFN", "IFP_INT", "IFN_INT")
CORNER = "tt"
LIBRARY = Path("sky130A/libs.tech/combined/sky130.lib.spice")
INNER = "msky130_fd_pr__nfet_01v8"
LIMIT_PCT = 25.0

# DEVICES OF THE COMPARISON
PAIR, QUAD, TAIL = "M5", "M1", "M7"
REPLICAS = {"reference": "MREF", "rf_replica": "MRB", "lo_replica": "MLB"}
NODES = ("A", "SA", "IFP_INT", "VTAIL", "ND", "VRFB", "NT", "VLOB", "NQ")
DEVICE_QUANTITIES = ("gm", "id", "cgs", "cgso", "cgd", "cgdo")

FIGURE = re.compile(r"^(\S+)\s+=\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class PredictionFailure(Exception):
    pass


@dataclass
class Row:
    figure: str
    unit: str
    predicted: float
    simulated: float
    held: bool
    decibels: bool = False

    @property
    def error_pct(self):
        return error_pct(self.predicted, self.simulated, self.decibels)

    @property
    def passed(self):
        return abs(self.error_pct) <= LIMIT_PCT


def error_pct(predicted, simulated, decibels=False):
    """Error of a prediction in percent of the simulation, on voltage ratios for figures in dB."""
    if decibels:
        predicted, simulated = 10 ** (predicted / 20), 10 ** (simulated / 20)
    if not (math.isfinite(predicted) and math.isfinite(simulated)) or simulated == 0:
        raise PredictionFailure(f"cannot compare {predicted:g} with {simulated:g}")
    return 100 * (predicted - simulated) / abs(simulated)


def worst(rows):
    held = [row for row in rows if row.held]
    if not held:
        raise PredictionFailure("no figure is held")
    return max(held, key=lambda row: abs(row.error_pct))


# SIZING
def load_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise PredictionFailure(f"cannot read {what} {path}: {error}")


def entry(document, *keys):
    value = document
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise PredictionFailure(f"the sizing has no {'.'.join(keys[:depth + 1])}")
        value = value[key]
    return value


def number(document, *keys):
    value = entry(document, *keys)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PredictionFailure(f"the sizing's {'.'.join(keys)} is {value!r}, not a number")
    return float(value)


def sized_device(sizing, name):
    arrays = entry(sizing, "arrays")
    if not isinstance(arrays, list):
        raise PredictionFailure("the sizing's arrays is not a list")
    found = [device for array in arrays if isinstance(array, dict)
             for device in array.get("devices", []) if isinstance(device, dict) and device.get("name") == name]
    if len(found) != 1:
        raise PredictionFailure(f"the sizing's arrays hold {len(found)} devices named {name}, not one")
    device = found[0]
    units = number(device, "units")
    finger = number(device, "finger_width_um")
    return {"w": 2 * units * finger, "l": number(device, "length_um"), "nf": 2 * units}


def predictions(sizing):
    for section in ("predictions", "bias"):
        if entry(sizing, section, "corner") != CORNER:
            raise PredictionFailure(f"the sizing's {section} are at {entry(sizing, section, 'corner')!r}, not {CORNER}")
    figures = {
        "gm_pair_ms": number(sizing, "predictions", "gm_pair_ms"),
        "gm_quad_balanced_ms": number(sizing, "predictions", "gm_quad_balanced_ms"),
        "cgs_pair_table_ff": number(sizing, "predictions", "cgs_pair_ff", "table"),
        "cgs_pair_formula_ff": number(sizing, "predictions", "cgs_pair_ff", "formula"),
        "cgs_quad_table_ff": number(sizing, "predictions", "cgs_quad_ff", "table"),
        "cgs_quad_formula_ff": number(sizing, "predictions", "cgs_quad_ff", "formula"),
        "cgd_pair_ff": number(sizing, "predictions", "cgd_pair_ff"),
        "cgd_quad_ff": number(sizing, "predictions", "cgd_quad_ff"),
        "gain_db": number(sizing, "predictions", "gain_db"),
        "gain_int_db": number(sizing, "predictions", "gain_int_db"),
        "tail_ma": number(sizing, "bias", "currents_ma", "tail"),
        "supply_ma": number(sizing, "bias", "currents_ma", "supply"),
    }
    for branch in REPLICAS:
        figures[f"{branch}_ma"] = number(sizing, "bias", "currents_ma", branch)
    for node in NODES:
        figures[f"v_{node}"] = number(sizing, "bias", "volts", node)
    return figures


# LIMITS
def corner_conditions(path):
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise PredictionFailure(f"cannot read the limits {path}: {error}")
    corners = [corner for corner in limits.get("corner", []) if corner.get("name") == CORNER]
    if len(corners) != 1:
        raise PredictionFailure(f"{path} has {len(corners)} corners named {CORNER}, not one")
    corner = corners[0]
    conditions = {}
    for key, source in (("vdd", corner), ("temp", corner), ("r_if_load", corner.get("params", {})),
                        ("c_if_load", corner.get("params", {})), ("v_if_load", corner.get("params", {}))):
        value = source.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PredictionFailure(f"{path}: corner {CORNER} has no number {key}")
        conditions[key] = float(value)
    process = corner.get("process")
    if not isinstance(process, str):
        raise PredictionFailure(f"{path}: corner {CORNER} has no process")
    conditions["process"] = process
    return conditions


# SCHEMATIC
def schematic_devices(path):
    """Sizes of the kit instances of CELL, by instance name in capitals."""
    statements = spice.statements(path, PredictionFailure, "schematic")
    ports, devices, inside = None, {}, False
    for line_number, line in statements:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) >= 2:
            inside = words[1].lower() == CELL.lower()
            if inside:
                if ports is not None:
                    raise PredictionFailure(f"{path}:{line_number}: second .subckt {CELL}")
                ports = [word.upper() for word in words[2:]]
        elif keyword == ".ends":
            inside = False
        elif inside:
            parameters = [word for word in words if "=" in word]
            if not keyword.startswith("x") or len(words) - len(parameters) < 4:
                raise PredictionFailure(f"{path}:{line_number}: cannot parse '{line}'")
            sizes = {}
            for word in parameters:
                key, text = word.split("=", 1)
                sizes[key.lower()] = spice.value(text)
            if words[0].upper() in devices:
                raise PredictionFailure(f"{path}:{line_number}: second instance {words[0]}")
            devices[words[0].upper()] = sizes
    if ports is None:
        raise PredictionFailure(f"{path}: no .subckt {CELL}")
    if ports != list(PORTS):
        raise PredictionFailure(f"{path}: .subckt {CELL} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    return devices


def matching(devices, sizing, path):
    for name in (PAIR, QUAD):
        sized = sized_device(sizing, name)
        drawn = devices.get(f"X{name}")
        if drawn is None:
            raise PredictionFailure(f"{path} has no X{name}")
        for key, value in sized.items():
            if drawn.get(key) is None or abs(drawn[key] - value) > 1e-6 * max(1.0, abs(value)):
                raise PredictionFailure(f"X{name} has {key} {drawn.get(key)} in {path} but {value:g} in the"
                                        " sizing, so the schematic was not written from this sizing")


# OPERATING POINT
def library_path(process):
    if "PDK_ROOT" not in os.environ:
        raise PredictionFailure("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"], LIBRARY)
    try:
        sections = re.findall(r"(?mi)^\.lib\s+(\S+)\s*$", library.read_text())
    except OSError as error:
        raise PredictionFailure(f"cannot read the kit's models: {error}")
    if process not in sections:
        raise PredictionFailure(f"the kit's models have no corner {process}")
    return library


def probe(device, quantity):
    return f"@m.xdut.x{device.lower()}.{INNER}[{quantity}]"


def node(net):
    return net.lower() if net in PORTS else f"xdut.{net.lower()}"


def write_deck(run_dir, schematic, library, conditions):
    lines = [
        f"* tt operating point of {CELL}, written by checks/prediction.py",
        f".lib {library} {conditions['process']}",
        f".temp {conditions['temp']:g}",
        f".include {Path(schematic).resolve()}",
        "",
        "* SUPPLY",
        f"Vvdd vdd 0 {conditions['vdd']:g}",
        "Vvss vss 0 0",
        f"Xdut {' '.join(port.lower() for port in PORTS)} {CELL}",
        "",
        "* RF AND LO AT REST",
        "Vrfp rfp 0 0",
        "Vrfn rfn 0 0",
        "Vlop lop 0 0",
        "Vlon lon 0 0",
        "",
        "* IF LOAD",
        f"Rloadp ifp if_return {conditions['r_if_load']:g}",
        f"Cloadp ifp if_return {conditions['c_if_load']:g}",
        f"Rloadn ifn if_return {conditions['r_if_load']:g}",
        f"Cloadn ifn if_return {conditions['c_if_load']:g}",
        f"Vreturn if_return 0 {conditions['v_if_load']:g}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "set numdgt=12",
    ]
    for device in (PAIR, QUAD):
        for quantity in DEVICE_QUANTITIES:
            lines.append(f"let {device.lower()}_{quantity} = {probe(device, quantity)}")
        lines.append(f"let {device.lower()}_gm_over_id = {device.lower()}_gm / {device.lower()}_id")
    for device in (TAIL, *REPLICAS.values()):
        lines.append(f"let {device.lower()}_id = {probe(device, 'id')}")
    lines.append("let supply_a = -i(vvdd)")
    for net in NODES:
        lines.append(f"let v_{net.lower()} = v({node(net)})")
    names = [line.split()[1] for line in lines if line.startswith("let ")]
    lines += [f"print {name}" for name in names]
    lines += [".endc", ".end"]
    deck = Path(run_dir) / "prediction.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, names


def parse_log(text, names):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise PredictionFailure(f"ngspice printed no {', '.join(missing)}")
    return figures


def gate_capacitances(figures, device):
    # ngspice's cgs and cgd of BSIM4 are the intrinsic transcapacitances alone, so the op values of the
    # overlap and fringe (cgso, cgdo) are added, as the device table does.
    prefix = device.lower()
    return (abs(figures[f"{prefix}_cgs"]) + figures[f"{prefix}_cgso"],
            abs(figures[f"{prefix}_cgd"]) + figures[f"{prefix}_cgdo"])


def same_schematic(conversion, schematic):
    cells = Path(conversion) / "conversion" / CORNER / "cells.spice"
    ran = schematic_devices(cells)
    given = schematic_devices(schematic)
    if ran != given:
        names = sorted(name for name in set(ran) | set(given) if ran.get(name) != given.get(name))
        shown = ", ".join(names[:4]) + (f" and {len(names) - 4} more" if len(names) > 4 else "")
        raise PredictionFailure(f"the conversion run at {CORNER} simulated another schematic ({cells}):"
                                f" {shown} differ from {schematic}")


def operating_point(schematic, limits, run_dir, sizing=None):
    conditions = corner_conditions(limits)
    devices = schematic_devices(schematic)
    if sizing is not None:
        matching(devices, sizing, schematic)
    library = library_path(conditions["process"])
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck, names = write_deck(run_dir, schematic, library, conditions)
    return parse_log(spice.run(run_dir, deck, PredictionFailure), names)


# CONVERSION RUN
def read_conversion(folder):
    """gain_db of the tt row in values.csv, and gain_int_db from the same run's post-processing log."""
    folder = Path(folder)
    values = folder / "values.csv"
    try:
        with open(values, newline="") as stream:
            records = list(csv.DictReader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise PredictionFailure(f"cannot read the conversion figures {values}: {error}")
    rows = [record for record in records
            if record.get("row") == "gain_db" and record.get("where") == CORNER and record.get("netlist") == "schematic"]
    if len(rows) != 1:
        raise PredictionFailure(f"{values} has {len(rows)} gain_db rows at {CORNER} on the schematic, not one")
    gain_db = spice.value(rows[0].get("value") or "")
    if gain_db is None:
        raise PredictionFailure(f"{values}: gain_db at {CORNER} is {rows[0].get('value')!r}, not a number")

    log = folder / "conversion" / CORNER / "post.log"
    try:
        text = log.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PredictionFailure(f"cannot read the conversion log {log}: {error}")
    printed = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(gain_db|gain_int_db)\s*=\s*(\S+)\s*", line)
        if match:
            value = spice.value(match.group(2))
            if value is None or match.group(1) in printed:
                raise PredictionFailure(f"{log}: cannot parse '{line.strip()}'")
            printed[match.group(1)] = value
    for name in ("gain_db", "gain_int_db"):
        if name not in printed:
            raise PredictionFailure(f"{log} has no {name}")
    if abs(printed["gain_db"] - gain_db) > 1e-3:
        raise PredictionFailure(f"{log} gives gain_db {printed['gain_db']:g} but {values} {gain_db:g},"
                                " so they are not one run")
    return {"gain_db": gain_db, "gain_int_db": printed["gain_int_db"]}


# COMPARISON
def rows_of(predicted, simulated, gains):
    pair_cgs, pair_cgd = gate_capacitances(simulated, PAIR)
    quad_cgs, quad_cgd = gate_capacitances(simulated, QUAD)
    rows = [
        Row("gm M5", "mS", predicted["gm_pair_ms"], 1e3 * simulated["m5_gm"], True),
        Row("gm M1 balanced", "mS", predicted["gm_quad_balanced_ms"], 1e3 * simulated["m1_gm"], True),
        Row("Cgs M5 table", "fF", predicted["cgs_pair_table_ff"], 1e15 * pair_cgs, True),
        Row("Cgs M5 formula", "fF", predicted["cgs_pair_formula_ff"], 1e15 * pair_cgs, False),
        Row("Cgs M1 table", "fF", predicted["cgs_quad_table_ff"], 1e15 * quad_cgs, True),
        Row("Cgs M1 formula", "fF", predicted["cgs_quad_formula_ff"], 1e15 * quad_cgs, False),
        Row("gain_db", "dB", predicted["gain_db"], gains["gain_db"], True, decibels=True),
        Row("gain_int_db", "dB", predicted["gain_int_db"], gains["gain_int_db"], True, decibels=True),
        Row("Cgd M5", "fF", predicted["cgd_pair_ff"], 1e15 * pair_cgd, False),
        Row("Cgd M1", "fF", predicted["cgd_quad_ff"], 1e15 * quad_cgd, False),
    ]
    for net in NODES:
        rows.append(Row(f"V({net})", "V", predicted[f"v_{net}"], simulated[f"v_{net.lower()}"], False))
    rows.append(Row("tail XM7", "mA", predicted["tail_ma"], 1e3 * simulated[f"{TAIL.lower()}_id"], False))
    for branch, device in REPLICAS.items():
        rows.append(Row(f"{branch} X{device}", "mA", predicted[f"{branch}_ma"], 1e3 * simulated[f"{device.lower()}_id"], False))
    rows.append(Row("supply VDD", "mA", predicted["supply_ma"], 1e3 * simulated["supply_a"], False))
    return rows


def table(rows):
    lines = [f"{'figure':<22} {'predicted':>10} {'simulated':>10} {'error %':>8} {'limit':>7}  verdict"]
    for row in rows:
        limit = f"{LIMIT_PCT:g} %" if row.held else "-"
        verdict = ("pass" if row.passed else "FAIL") if row.held else "printed"
        lines.append(f"{row.figure + ' (' + row.unit + ')':<22} {row.predicted:>10.4g} {row.simulated:>10.4g}"
                     f" {row.error_pct:>+8.1f} {limit:>7}  {verdict}")
    return lines


# PENDING
def listed(pending, row):
    try:
        text = Path(pending).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PredictionFailure(f"cannot read the pending list {pending}: {error}")
    keys = [line.split()[0] for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    return any(fnmatch.fnmatchcase(row, key) for key in keys)


def verdict(rows, pending=None, row_name=None):
    """Exit code and closing line."""
    held = [row for row in rows if row.held]
    misses = [row for row in held if not row.passed]
    worst_row = worst(rows)
    summary = (f"worst {worst_row.figure}, {worst_row.error_pct:+.1f} % "
               f"(predicted {worst_row.predicted:.4g} {worst_row.unit}, simulated {worst_row.simulated:.4g} {worst_row.unit})")
    on_list = listed(pending, row_name) if pending is not None else False
    if misses and on_list:
        return 0, f"listed miss: {row_name}: {len(misses)} of {len(held)} figures outside {LIMIT_PCT:g} %, {summary}"
    if misses:
        return 1, f"prediction FAIL: {len(misses)} of {len(held)} figures outside {LIMIT_PCT:g} %, {summary}"
    if on_list:
        return 1, (f"prediction FAIL: every figure is within {LIMIT_PCT:g} % ({summary}), but {row_name} is still"
                   f" listed in {pending}: remove the row")
    return 0, f"prediction PASS: {len(held)} figures within {LIMIT_PCT:g} %, {summary}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold the sizer's predictions to the tt operating point and conversion run.")
    parser.add_argument("--sizing", default="build/sizing/gilbert_mixer.json")
    parser.add_argument("--schematic", default="build/spice/gilbert_mixer.spice")
    parser.add_argument("--limits", default="signoff/gilbert_mixer.limits.toml")
    parser.add_argument("--conversion", required=True, help="the spec folder of a signoff run of the conversion bench")
    parser.add_argument("--run-dir", default="build/prediction")
    parser.add_argument("--pending")
    parser.add_argument("--row")
    args = parser.parse_args(argv)

    # A failure to run is never excused by the pending row, only a measured miss.
    try:
        if (args.pending is None) != (args.row is None):
            raise PredictionFailure("--pending and --row go together")
        sizing = load_json(args.sizing, "sizing")
        predicted = predictions(sizing)
        gains = read_conversion(args.conversion)
        same_schematic(args.conversion, args.schematic)
        simulated = operating_point(args.schematic, args.limits, args.run_dir, sizing)
        rows = rows_of(predicted, simulated, gains)
        lines = table(rows)
        code, closing = verdict(rows, args.pending, args.row)
    except PredictionFailure as failure:
        print(f"prediction FAIL: {failure}")
        return 1

    print(f"predicted: {args.sizing}; simulated: the tt operating point in {args.run_dir}, the conversion run in {args.conversion}")
    print("the error of a gain is taken on its voltage ratio")
    print("\n".join(lines))
    print(closing)
    return code


if __name__ == "__main__":
    sys.exit(main())
