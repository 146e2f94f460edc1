#!/usr/bin/env python3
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
LIBRARY = Path("sky130A/libs.tech/combined/sky130.lib.spice")
INNER = "msky130_fd_pr__nfet_01v8"
LIMIT_PCT = 25.0
CORNER_NAME = re.compile(r"\w[\w.+-]*")

# DEVICES OF THE COMPARISON
PAIR, QUAD, TAIL = "M5", "M1", "M7"
REPLICAS = {"reference": "MREF", "rf_replica": "MRB", "lo_replica": "MLB"}
NODES = ("A", "SA", "IFP_INT", "VTAIL", "ND", "VRFB", "NT", "VLOB", "NQ")
DEVICE_QUANTITIES = ("gm", "id", "cgs", "cgso", "cgd", "cgdo")

# GROUPS OF HELD FIGURES
PREDICTION, FORMULA = "prediction", "cgs_formula"
GROUPS = {PREDICTION: "predictions", FORMULA: "Cgs by formula"}

# CONDITIONS OF A CORNER
LOADS = ("r_if_load", "c_if_load", "v_if_load")
PASSIVE_CORNERS = ("low", "high")

FIGURE = re.compile(r"^(\S+)\s+=\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class PredictionFailure(Exception):
    pass


@dataclass
class Row:
    corner: str
    figure: str
    unit: str
    predicted: float
    simulated: float
    group: str | None = None  # None: printed only
    decibels: bool = False

    @property
    def held(self):
        return self.group is not None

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


def describe(row):
    return (f"{row.figure} at {row.corner}, {row.error_pct:+.1f} % "
            f"(predicted {row.predicted:.4g} {row.unit}, simulated {row.simulated:.4g} {row.unit})")


def checked_name(name, what):
    if not isinstance(name, str) or not CORNER_NAME.fullmatch(name):
        raise PredictionFailure(f"{what} names a corner {name!r}")
    return name


# SIZING
def load_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise PredictionFailure(f"cannot read {what} {path}: {error}")


def entry(document, *keys, where="the sizing"):
    value = document
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise PredictionFailure(f"{where} has no {'.'.join(keys[:depth + 1])}")
        value = value[key]
    return value


def number(document, *keys, where="the sizing"):
    value = entry(document, *keys, where=where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PredictionFailure(f"{where}: {'.'.join(keys)} is {value!r}, not a number")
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


CORNER_FIGURES = {
    "gm_pair_ms": ("gm_pair_ms",),
    "gm_quad_balanced_ms": ("gm_quad_balanced_ms",),
    "cgs_pair_table_ff": ("cgs_pair_ff", "table"),
    "cgs_pair_formula_ff": ("cgs_pair_ff", "formula"),
    "cgs_quad_table_ff": ("cgs_quad_ff", "table"),
    "cgs_quad_formula_ff": ("cgs_quad_ff", "formula"),
    "cgd_pair_ff": ("cgd_pair_ff",),
    "cgd_quad_ff": ("cgd_quad_ff",),
    "gain_db": ("gain_db",),
    "gain_int_db": ("gain_int_db",),
    "gain_card_db": ("gain_with_card_coefficient_db",),
    "gain_int_card_db": ("gain_int_with_card_coefficient_db",),
    "gain_drawn_db": ("figures", "drawn", "gain_db"),
    "gain_int_drawn_db": ("figures", "drawn", "gain_int_db"),
    "tail_ma": ("bias", "currents_ma", "tail"),
    "supply_ma": ("bias", "currents_ma", "supply"),
    **{f"{branch}_ma": ("bias", "currents_ma", branch) for branch in REPLICAS},
    **{f"v_{net}": ("bias", "volts", net) for net in NODES},
}


def predictions(sizing):
    """The sizing's conditions and figures of each corner, by name, in its order."""
    corners = entry(sizing, "corners")
    if not isinstance(corners, list) or not corners:
        raise PredictionFailure("the sizing's corners is not a list of corners")
    found = {}
    for index, corner in enumerate(corners):
        if not isinstance(corner, dict):
            raise PredictionFailure(f"the sizing's corners[{index}] is not an object")
        name = checked_name(corner.get("name"), f"the sizing's corners[{index}]")
        if name in found:
            raise PredictionFailure(f"the sizing has two corners named {name}")
        where = f"the sizing's corner {name}"
        process = entry(corner, "process", where=where)
        if not isinstance(process, str):
            raise PredictionFailure(f"{where}: process is {process!r}, not a name")
        if entry(corner, "bias", "corner", where=where) != name:
            raise PredictionFailure(f"{where}: bias.corner is {corner['bias']['corner']!r}, not {name}")
        found[name] = {
            "conditions": {"process": process, "temp": number(corner, "temp_c", where=where),
                           "vdd": number(corner, "vdd", where=where)},
            "figures": {key: number(corner, *keys, where=where) for key, keys in CORNER_FIGURES.items()},
        }
    return found


# CORNER CONDITIONS
def read_toml(path, what):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise PredictionFailure(f"cannot read {what} {path}: {error}")


def condition(table, key, name, path):
    value = table.get(key)
    if value is None:
        raise PredictionFailure(f"{path}: corner {name} has no {key}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PredictionFailure(f"{path}: corner {name} has {key} = {value!r}, not a number")
    return float(value)


def conditions_of(corner, index, path):
    if not isinstance(corner, dict):
        raise PredictionFailure(f"{path}: corner {index + 1} is not a table")
    name = checked_name(corner.get("name"), f"{path}: corner {index + 1}")
    process = corner.get("process")
    if not isinstance(process, str) or not process:
        raise PredictionFailure(f"{path}: corner {name} has no process")
    conditions = {"process": process}
    for key in ("res", "cap"):
        value = corner.get(key)
        if value is not None and value not in PASSIVE_CORNERS:
            raise PredictionFailure(f"{path}: corner {name} has {key} = {value!r}, not low or high")
        conditions[key] = value
    conditions["vdd"] = condition(corner, "vdd", name, path)
    conditions["temp"] = condition(corner, "temp", name, path)
    parameters = corner.get("params", {})
    if not isinstance(parameters, dict):
        raise PredictionFailure(f"{path}: corner {name} has params = {parameters!r}, not a table")
    for key in LOADS:
        conditions[key] = condition(parameters, key, name, path)
    return name, conditions


def corner_conditions(*paths):
    """Conditions of every [[corner]] of the limits and configuration files, by name."""
    found = {}
    for path in paths:
        corners = read_toml(path, "the corners").get("corner", [])
        if not isinstance(corners, list):
            raise PredictionFailure(f"{path}: corner is not a list of tables")
        for index, corner in enumerate(corners):
            name, conditions = conditions_of(corner, index, path)
            if name in found:
                raise PredictionFailure(f"{path}: corner {name} is defined twice")
            found[name] = conditions
    return found


def same_conditions(name, conditions, sized):
    for key in ("process", "temp", "vdd"):
        given, predicted = conditions[key], sized[key]
        if key == "process":
            differ = given != predicted
        else:
            differ = abs(given - predicted) > 1e-6 * max(1.0, abs(given))
        if differ:
            label = "temp_c" if key == "temp" else key
            raise PredictionFailure(f"corner {name} has {key} {given!r} in the corner files but {label}"
                                    f" {predicted!r} in the sizing")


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


def same_schematic(conversion, corner, schematic):
    cells = Path(conversion) / "conversion" / corner / "cells.spice"
    ran = schematic_devices(cells)
    given = schematic_devices(schematic)
    if ran != given:
        names = sorted(name for name in set(ran) | set(given) if ran.get(name) != given.get(name))
        shown = ", ".join(names[:4]) + (f" and {len(names) - 4} more" if len(names) > 4 else "")
        raise PredictionFailure(f"the conversion run at {corner} simulated another schematic ({cells}):"
                                f" {shown} differ from {schematic}")


# OPERATING POINT
def models(conditions):
    """The kit's section of the process, with the corner's resistors and capacitors in place of typical ones."""
    if "PDK_ROOT" not in os.environ:
        raise PredictionFailure("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"], LIBRARY)
    try:
        text = library.read_text()
    except OSError as error:
        raise PredictionFailure(f"cannot read the kit's models: {error}")
    process = conditions["process"]
    section = re.search(rf"(?ms)^\.lib\s+{re.escape(process)}[ \t]*$(.*?)^\.endl", text)
    if section is None:
        raise PredictionFailure(f"the kit's models have no corner {process}")
    res, cap = conditions["res"], conditions["cap"]
    lines = []
    for line in section.group(1).splitlines():
        words = line.split()
        if not words or not words[0].startswith("."):
            continue
        if words[0].lower() != ".include":
            lines.append(line.strip())
            continue
        name = words[1].strip("\"'")
        if res:
            name = name.replace("res_nom", f"res_{res}")
        if cap:
            name = name.replace("cap_nom", f"cap_{cap}")
        name = name.replace("res_typical__cap_typical", f"res_{res or 'typical'}__cap_{cap or 'typical'}")
        path = library.parent / name
        if not path.is_file():
            raise PredictionFailure(f"the kit has no {path} for res {res or 'typical'}, cap {cap or 'typical'}")
        lines.append(f".include {path}")
    return lines


def probe(device, quantity):
    return f"@m.xdut.x{device.lower()}.{INNER}[{quantity}]"


def node(net):
    return net.lower() if net in PORTS else f"xdut.{net.lower()}"


def write_deck(run_dir, schematic, corner, conditions):
    lines = [
        f"* {corner} operating point of {CELL}, written by checks/prediction.py",
        *models(conditions),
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


def operating_point(schematic, corner, conditions, run_dir):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck, names = write_deck(run_dir, schematic, corner, conditions)
    try:
        return parse_log(spice.run(run_dir, deck, PredictionFailure), names)
    except PredictionFailure as failure:
        raise PredictionFailure(f"operating point at {corner}: {failure}")


# CONVERSION RUN
def read_conversion(folder, netlist="schematic"):
    """gain_db of every corner's row on one netlist in values.csv, and gain_int_db from the same run's log."""
    folder = Path(folder)
    values = folder / "values.csv"
    try:
        with open(values, newline="") as stream:
            records = list(csv.DictReader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise PredictionFailure(f"cannot read the conversion figures {values}: {error}")
    gains = {}
    for record in records:
        if record.get("row") != "gain_db" or record.get("netlist") != netlist:
            continue
        corner = checked_name(record.get("where"), f"{values}: a gain_db row")
        if corner in gains:
            raise PredictionFailure(f"{values} has two gain_db rows at {corner} on the {netlist} netlist")
        gain_db = spice.value(record.get("value") or "")
        if gain_db is None:
            raise PredictionFailure(f"{values}: gain_db at {corner} is {record.get('value')!r}, not a number")
        gains[corner] = {"gain_db": gain_db}
    if not gains:
        raise PredictionFailure(f"{values} has no gain_db row on the {netlist} netlist")

    for corner, figures in gains.items():
        log = folder / "conversion" / corner / "post.log"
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
        if abs(printed["gain_db"] - figures["gain_db"]) > 1e-3:
            raise PredictionFailure(f"{log} gives gain_db {printed['gain_db']:g} but {values}"
                                    f" {figures['gain_db']:g} at {corner}, so they are not one run")
        figures["gain_int_db"] = printed["gain_int_db"]
    return gains


def same_corners(predicted, ran):
    unpredicted = [name for name in ran if name not in predicted]
    if unpredicted:
        raise PredictionFailure(f"the conversion run has corner {', '.join(unpredicted)} on the schematic,"
                                " which the sizing does not predict")
    unrun = [name for name in predicted if name not in ran]
    if unrun:
        raise PredictionFailure(f"the sizing predicts corner {', '.join(unrun)}, which the conversion run"
                                " did not simulate on the schematic")


# COMPARISON
def rows_of(corner, predicted, simulated, gains):
    pair_cgs, pair_cgd = gate_capacitances(simulated, PAIR)
    quad_cgs, quad_cgd = gate_capacitances(simulated, QUAD)
    rows = [
        ("gm M5", "mS", predicted["gm_pair_ms"], 1e3 * simulated["m5_gm"], PREDICTION),
        ("gm M1 balanced", "mS", predicted["gm_quad_balanced_ms"], 1e3 * simulated["m1_gm"], PREDICTION),
        ("Cgs M5 table", "fF", predicted["cgs_pair_table_ff"], 1e15 * pair_cgs, PREDICTION),
        ("Cgs M1 table", "fF", predicted["cgs_quad_table_ff"], 1e15 * quad_cgs, PREDICTION),
        ("Cgs M5 formula", "fF", predicted["cgs_pair_formula_ff"], 1e15 * pair_cgs, FORMULA),
        ("Cgs M1 formula", "fF", predicted["cgs_quad_formula_ff"], 1e15 * quad_cgs, FORMULA),
        ("Cgd M5", "fF", predicted["cgd_pair_ff"], 1e15 * pair_cgd, None),
        ("Cgd M1", "fF", predicted["cgd_quad_ff"], 1e15 * quad_cgd, None),
    ]
    rows = [Row(corner, *row) for row in rows]
    rows += [
        Row(corner, "gain_db", "dB", predicted["gain_db"], gains["gain_db"], PREDICTION, decibels=True),
        Row(corner, "gain_int_db", "dB", predicted["gain_int_db"], gains["gain_int_db"], PREDICTION, decibels=True),
        Row(corner, "gain_db, card coefficient", "dB", predicted["gain_card_db"], gains["gain_db"], decibels=True),
        Row(corner, "gain_int_db, card coefficient", "dB", predicted["gain_int_card_db"], gains["gain_int_db"],
            decibels=True),
    ]
    for net in NODES:
        rows.append(Row(corner, f"V({net})", "V", predicted[f"v_{net}"], simulated[f"v_{net.lower()}"]))
    rows.append(Row(corner, "tail XM7", "mA", predicted["tail_ma"], 1e3 * simulated[f"{TAIL.lower()}_id"]))
    for branch, device in REPLICAS.items():
        rows.append(Row(corner, f"{branch} X{device}", "mA", predicted[f"{branch}_ma"],
                        1e3 * simulated[f"{device.lower()}_id"]))
    rows.append(Row(corner, "supply VDD", "mA", predicted["supply_ma"], 1e3 * simulated["supply_a"]))
    return rows


def drawn_rows(corner, predicted, gains):
    """The gain with the arrays' drawn parasitics against the block with its extracted arrays."""
    return [
        Row(corner, "gain_db, drawn arrays", "dB", predicted["gain_drawn_db"], gains["gain_db"], PREDICTION,
            decibels=True),
        Row(corner, "gain_int_db, drawn arrays", "dB", predicted["gain_int_drawn_db"], gains["gain_int_db"],
            PREDICTION, decibels=True),
    ]


def heading(corner, conditions):
    passives = f"res {conditions['res'] or 'typical'}, cap {conditions['cap'] or 'typical'}"
    return f"{corner}: {conditions['process']}, {conditions['vdd']:g} V, {conditions['temp']:g} C, {passives}"


def table(rows, conditions):
    lines = [f"{'figure':<35} {'predicted':>10} {'simulated':>10} {'error %':>8} {'limit':>7}  verdict"]
    corner = None
    for row in rows:
        if row.corner != corner:
            corner = row.corner
            lines += ["", heading(corner, conditions[corner])]
        limit = f"{LIMIT_PCT:g} %" if row.held else "-"
        verdict = ("pass" if row.passed else "FAIL") if row.held else "printed"
        lines.append(f"{row.figure + ' (' + row.unit + ')':<35} {row.predicted:>10.4g} {row.simulated:>10.4g}"
                     f" {row.error_pct:>+8.1f} {limit:>7}  {verdict}")
    lines += ["", f"worst held figure: {describe(worst(rows))}"]
    return lines


# PENDING
def listed(pending, row):
    try:
        text = Path(pending).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PredictionFailure(f"cannot read the pending list {pending}: {error}")
    keys = [line.split()[0] for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    return any(fnmatch.fnmatchcase(row, key) for key in keys)


def verdict(rows, pending=None, row_names=None):
    """Exit code and a closing line for each group."""
    code, lines = 0, []
    for group, label in GROUPS.items():
        held = [row for row in rows if row.group == group]
        if not held:
            raise PredictionFailure(f"no figure of the {label} is held")
        misses = [row for row in held if not row.passed]
        summary = f"worst {describe(worst(held))}"
        name = row_names[group] if pending is not None else None
        on_list = listed(pending, name) if pending is not None else False
        if misses and on_list:
            lines.append(f"listed miss: {name}: {label}, {len(misses)} of {len(held)} figures outside"
                         f" {LIMIT_PCT:g} %, {summary}")
        elif misses:
            code = 1
            lines.append(f"prediction FAIL: {label}, {len(misses)} of {len(held)} figures outside"
                         f" {LIMIT_PCT:g} %, {summary}")
        elif on_list:
            code = 1
            lines.append(f"prediction FAIL: {label}, every figure is within {LIMIT_PCT:g} % ({summary}), but"
                         f" {name} is still listed in {pending}: remove the row")
        else:
            lines.append(f"prediction PASS: {label}, {len(held)} figures within {LIMIT_PCT:g} %, {summary}")
    return code, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold the sizer's predictions to an operating point and the"
                                                 " conversion run of the schematic at every corner.")
    parser.add_argument("--sizing", default="build/sizing/gilbert_mixer.json")
    parser.add_argument("--schematic", default="build/spice/gilbert_mixer.spice")
    parser.add_argument("--limits", default="signoff/gilbert_mixer.limits.toml", help="the locked corners")
    parser.add_argument("--config", default="signoff/gilbert_mixer.toml", help="the project's own corners")
    parser.add_argument("--conversion", required=True, help="the spec folder of a signoff run of the conversion bench")
    parser.add_argument("--extracted", help="the spec folder of the study of the block with its extracted arrays")
    parser.add_argument("--run-dir", default="build/prediction")
    parser.add_argument("--pending")
    parser.add_argument("--row", help="the pending row of every held figure but the Cgs by formula")
    parser.add_argument("--formula-row", help="the pending row of the Cgs by formula")
    args = parser.parse_args(argv)

    # A failure to run is never excused by a pending row, only a measured miss.
    try:
        given = [option is not None for option in (args.pending, args.row, args.formula_row)]
        if any(given) and not all(given):
            raise PredictionFailure("--pending, --row and --formula-row go together")
        sizing = load_json(args.sizing, "sizing")
        predicted = predictions(sizing)
        corners = corner_conditions(args.limits, args.config)
        gains = read_conversion(args.conversion)
        same_corners(predicted, gains)
        extracted = read_conversion(args.extracted, "extracted") if args.extracted else {}
        unpredicted = [name for name in extracted if name not in predicted]
        if unpredicted:
            raise PredictionFailure(f"the extracted study has corner {', '.join(unpredicted)}, which the sizing"
                                    " does not predict")
        for name in predicted:
            if name not in corners:
                raise PredictionFailure(f"neither {args.limits} nor {args.config} has corner {name}")
            same_conditions(name, corners[name], predicted[name]["conditions"])
        matching(schematic_devices(args.schematic), sizing, args.schematic)

        rows = []
        for name in predicted:
            same_schematic(args.conversion, name, args.schematic)
            simulated = operating_point(args.schematic, name, corners[name], Path(args.run_dir) / name)
            rows += rows_of(name, predicted[name]["figures"], simulated, gains[name])
            if name in extracted:
                rows += drawn_rows(name, predicted[name]["figures"], extracted[name])
        lines = table(rows, corners)
        drawn = [row for row in rows if row.figure.endswith("drawn arrays")]
        if drawn:
            lines.append(f"worst gain with the drawn arrays: {describe(worst(drawn))}")
        code, closing = verdict(rows, args.pending, {PREDICTION: args.row, FORMULA: args.formula_row})
    except PredictionFailure as failure:
        print(f"prediction FAIL: {failure}")
        return 1

    print(f"predicted: {args.sizing}; simulated: an operating point a corner under {args.run_dir},"
          f" the conversion run in {args.conversion}"
          + (f", the extracted arrays' run in {args.extracted}" if args.extracted else ""))
    print("the error of a gain is taken on its voltage ratio")
    print("\n".join(lines))
    print("\n".join(closing))
    return code


if __name__ == "__main__":
    sys.exit(main())
