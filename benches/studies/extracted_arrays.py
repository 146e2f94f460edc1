#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import math
import re
import resource
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "netlists"))
import lumped_bounds as bounds  # noqa: E402
from merge_fingers import Device, NetlistError, is_transistor, number, positional  # noqa: E402
from substitute_arrays import subcircuits  # noqa: E402

ROOT = bounds.ROOT
CONFIG = bounds.CONFIG
LIMITS = Path("signoff/gilbert_mixer.limits.toml")
CELL = bounds.CELL
BENCHES = bounds.BENCHES
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ff_hot_1v89")
SAMPLE_CORNER = "tt"
StudyError = bounds.StudyError

# CARD'S BODY COEFFICIENT OF RES_XHIGH_PO
LENGTH_OFFSET_UM = 0.0592
TC1_BASE = -1.47e-3  # per K
TC1_SHEET = -5e-7  # per K per ohm/sq
TC2 = 2.7e-6  # per K2
TNOM_C = 25.0
HOT_C = 125.0
XHIGH_PO = re.compile(r"sky130_fd_pr__res_xhigh_po(_\w+)?", re.I)
SHEET = re.compile(r"^\.param sw_sky130_fd_pr__res_xhigh_po_rs = \{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}",
                   re.M)

# MISMATCH PROBES
# quantity of each kit element that carries the instance's own draw
PROBES = (
    (re.compile(r"sky130_fd_pr__nfet_01v8", re.I), ("m.{path}.msky130_fd_pr__nfet_01v8[delvto]",)),
    (re.compile(r"sky130_fd_pr__res_xhigh_po", re.I), ("r.{path}.rend1[resistance]", "r.{path}.rend2[resistance]")),
    (re.compile(r"sky130_fd_pr__res_xhigh_po_\w+", re.I),
     ("r.{path}.x0.rend1[resistance]", "r.{path}.x0.rend2[resistance]")),
    (re.compile(r"sky130_fd_pr__cap_mim_m3_1", re.I), ("c.{path}.c1[capacitance]",)),
)
PROBED = re.compile(r"^@(\S+) = (\S+)\s*$", re.M)

# TABLES
COLUMNS = (
    ("conversion", "gain_db", "Gain (dB)"),
    ("conversion", "gain_int_db", "Gain IFP_INT-IFN_INT (dB)"),
    ("conversion", "iip3_dbm", "IIP3 (dBm)"),
    ("quiescent", "supply_ma", "Supply (mA)"),
    ("quiescent", "offset_mv", "Offset (mV)"),
    ("quiescent", "lo_if_isolation_db", "Isolation (dB)"),
)
UNITS = {"gain_db": "dB", "gain_int_db": "dB", "iip3_dbm": "dBm", "iip2_dbm": "dBm", "coupling_loss_db": "dB",
         "supply_ma": "mA", "offset_mv": "mV", "lo_if_isolation_db": "dB", "cpu_s": "s"}
EXTRACTED, CARD, SCHEMATIC = "extracted", "extracted_card", "schematic"
NETLIST_NAMES = {SCHEMATIC: "schematic", EXTRACTED: "extracted", CARD: "extracted, card's coefficient"}


# RESISTOR COEFFICIENT
def body_factor(sheet, temperature):
    """The card's body resistance at a temperature over the body that ngspice holds constant."""
    delta = temperature - TNOM_C
    return 1 + (TC1_BASE + TC1_SHEET * sheet) * delta + TC2 * delta * delta


def drawn_length(length, factor):
    return LENGTH_OFFSET_UM + factor * (length - LENGTH_OFFSET_UM)


def parameter(run_sp, name, where):
    found = re.findall(rf"^\.param {name}=(\S+)\s*$", run_sp, re.M | re.I)
    values = {number(text) for text in found}
    if len(values) != 1 or None in values:
        raise StudyError(f"{where} gives {name} {len(found)} times, not once as a number")
    return values.pop()


def corner_of(run_sp, where):
    """The run's temperature and the res_xhigh_po sheet of its passive corner."""
    temperatures = re.findall(r"^\.temp (\S+)\s*$", run_sp, re.M | re.I)
    if len(temperatures) != 1 or number(temperatures[0]) is None:
        raise StudyError(f"{where} sets no single .temp")
    if parameter(run_sp, "MC_PR_SWITCH", where) != 0:
        raise StudyError(f"{where} draws the process spread, so the sheet is not the corner's own")
    includes = re.findall(r"^\.include (\S*parameters_res_\w+\.spice)\s*$", run_sp, re.M)
    if len(includes) != 1:
        raise StudyError(f"{where} includes {len(includes)} resistor parameter files, not one")
    try:
        text = Path(includes[0].strip("\"'")).read_text()
    except OSError as error:
        raise StudyError(f"cannot read {includes[0]}: {error.strerror}") from None
    sheet = SHEET.search(text)
    if not sheet:
        raise StudyError(f"{includes[0]} gives no sheet of res_xhigh_po")
    return number(temperatures[0]), float(sheet[1]) + parameter(run_sp, "corner_factor", where) * float(sheet[2])


def with_coefficient(block_text, factor, where):
    """The block with every res_xhigh_po body drawn at the length that gives it the card's coefficient."""
    lines, count = [], 0
    for line in block_text.splitlines():
        words = line.split()
        nodes = positional(words[1:]) if words and words[0][0] in "xX" else []
        if not nodes or not XHIGH_PO.fullmatch(nodes[-1]):
            lines.append(line)
            continue
        lengths = [index for index, word in enumerate(words) if word.lower().startswith("l=")]
        length = number(words[lengths[0]][2:]) if len(lengths) == 1 else None
        if length is None:
            raise StudyError(f"{where}: {words[0]} gives no single length")
        words[lengths[0]] = f"l={drawn_length(length, factor):.9g}"
        lines.append(" ".join(words))
        count += 1
    if not count:
        raise StudyError(f"{where} holds no res_xhigh_po")
    return "\n".join(lines) + "\n", count


# ORDER OF THE KIT'S INSTANCES
def block_of(text, where):
    try:
        found = subcircuits(text, where)
    except NetlistError as error:
        raise StudyError(str(error)) from None
    if CELL not in found:
        raise StudyError(f"{where} holds no subcircuit {CELL}")
    return found[CELL]


def device_key(device):
    base = [net.partition("__")[0].lower() for net in device.nets]
    sizes = tuple(f"{device.values[name]:.6g}" for name in ("w", "l", "nf"))
    return device.model.lower(), tuple(sorted((base[0], base[2]))), base[1], base[3], sizes


def kit_words(line):
    words = line.split()
    return words, [word.lower() for word in positional(words[1:])]


def in_schematic_order(schematic_text, lumped_text, where):
    """The lumped block with its kit instances in the schematic's order and under the schematic's names.

    ngspice draws each instance's mismatch from the run's seed in the order of the instances, so a sample
    of the extracted block carries the draws of the same sample of the schematic only in that order."""
    ports, schematic = block_of(schematic_text, "the schematic block")
    lumped_ports, lumped = block_of(lumped_text, where)
    if [port.lower() for port in ports] != [port.lower() for port in lumped_ports]:
        raise StudyError(f"{where} has the ports {' '.join(lumped_ports)}, not the schematic's {' '.join(ports)}")

    named = {line.split()[0].lower() for _, line in schematic}
    instances, wiring, arrays = {}, [], {}
    for _, line in lumped:
        words = line.split()
        if words[0][0] not in "xX":
            wiring.append(line)
            continue
        instances[words[0].lower()] = line
        if words[0].lower() not in named and is_transistor(words):
            arrays.setdefault(device_key(Device(0, line, words, where)), []).append(words[0].lower())

    ordered = []
    for _, line in schematic:
        words, nodes = kit_words(line)
        if words[0][0] not in "xX":
            raise StudyError(f"the schematic block holds '{words[0]}', which is no kit instance")
        name = words[0].lower()
        if name in instances:
            found_words, found_nodes = kit_words(instances[name])
            same = found_nodes[-1] == nodes[-1] and \
                [word.lower() for word in found_words[len(found_nodes) + 1:]] == \
                [word.lower() for word in words[len(nodes) + 1:]] and \
                [node.partition("__")[0] for node in found_nodes[:-1]] == nodes[:-1]
            if not same:
                raise StudyError(f"{where}: {found_words[0]} is not the schematic's '{line.strip()}'")
            ordered.append(instances.pop(name))
            continue
        if not is_transistor(words):
            raise StudyError(f"{where} lacks the schematic's {words[0]}")
        matches = arrays.get(device_key(Device(0, line, words, "the schematic block")), [])
        if len(matches) != 1:
            raise StudyError(f"{where} holds {len(matches)} transistors for the schematic's {words[0]}, not one")
        found = instances.pop(matches.pop())
        ordered.append(" ".join([words[0], *found.split()[1:]]))
    if instances:
        raise StudyError(f"{where} holds {sorted(instances)[0]}, which the schematic lacks and which would take "
                         "a draw of its own")
    return "\n".join([f"* {CELL} with its lumped arrays, kit instances in the schematic's order",
                      f".subckt {CELL} {' '.join(ports)}", *ordered, *wiring, f".ends {CELL}"]) + "\n"


# MISMATCH OF A SAMPLE
def probes(block_text, instance):
    """Each kit instance's quantities that hold its own mismatch draw, as ngspice names them."""
    _, lines = block_of(block_text, "the block")
    found = []
    for _, line in lines:
        words, nodes = kit_words(line)
        for model, quantities in PROBES:
            if model.fullmatch(nodes[-1]):
                found += [quantity.format(path=f"{instance}.{words[0]}".lower()) for quantity in quantities]
                break
        else:
            raise StudyError(f"{words[0]} is a {nodes[-1]}, whose mismatch this study cannot probe")
    return found


def probe_deck(run_sp, names):
    """The run's deck with an operating point that prints every probe in place of its control block."""
    deck = re.sub(r"^\.control\s*$.*?^\.endc\s*$", "", run_sp, flags=re.M | re.S | re.I)
    deck = re.sub(r"^\.end\s*$", "", deck, flags=re.M | re.I)
    return deck.rstrip() + "\n.control\nop\n" + "".join(f"print @{name}\n" for name in names) + ".endc\n.end\n"


def probed(text, names, where):
    found = {}
    for name, value in PROBED.findall(text):
        found[name] = number(value)
    missing = [name for name in names if found.get(name) is None]
    if missing:
        raise StudyError(f"{where} gives no {missing[0]}")
    return {name: found[name] for name in names}


def dut_instance(run_sp, where):
    found = re.findall(rf"^(x\S+)\s.*\s{CELL}\s*$", run_sp, re.M | re.I)
    if len(found) != 1:
        raise StudyError(f"{where} instantiates {CELL} {len(found)} times, not once")
    return found[0].lower()


def same_draws(schematic, extracted, where):
    for name, value in schematic.items():
        if not math.isclose(value, extracted[name], rel_tol=1e-9, abs_tol=1e-18):
            raise StudyError(f"{where}: {name} is {extracted[name]:.10g} in the extracted block and {value:.10g} "
                             "in signoff's run, so the sample's mismatch is not the schematic's")


def check_mismatch(template, cells, folder, spiceinit):
    """Probes every kit instance at an operating point in the template's run and in the extracted one."""
    run_sp = (template / "run.sp").read_text()
    schematic_cells = (template / "cells.spice").read_text()
    instance = dut_instance(run_sp, template / "run.sp")
    names = probes(schematic_cells, instance)
    environment = bounds.environment_of(run_sp, "", folder) | {"SPICE_USERINIT_DIR": str(spiceinit)}
    values = {}
    for label, text in (("schematic", schematic_cells), ("extracted", cells)):
        where = folder / label
        where.mkdir(parents=True, exist_ok=True)
        (where / "cells.spice").write_text(text)
        (where / "probe.sp").write_text(probe_deck(run_sp, names))
        bounds.cpu_seconds(["ngspice", "-b", "probe.sp"], where, environment, where / "probe.log")
        values[label] = probed((where / "probe.log").read_text(), names, where / "probe.log")
    same_draws(values["schematic"], values["extracted"], folder)
    return len(names)


# STATISTICS
def mean_sigma(values):
    """Mean and sample standard deviation, as signoff takes them."""
    if len(values) < 2:
        raise StudyError(f"a statistic needs 2 values or more, not {len(values)}")
    mean = math.fsum(values) / len(values)
    return mean, math.sqrt(math.fsum((value - mean) ** 2 for value in values) / (len(values) - 1))


def three_sigma(values):
    mean, sigma = mean_sigma(values)
    return mean - 3 * sigma, mean + 3 * sigma


def margin(value, row):
    """The smaller distance of a value inside its row's bounds, negative outside."""
    found = []
    if "min" in row:
        found.append(value - row["min"])
    if "max" in row:
        found.append(row["max"] - value)
    return min(found)


def worst(values, row):
    """The entry of {where: value} with the least margin, the first one listed on a tie."""
    return min(values.items(), key=lambda item: margin(item[1], row))


def limit_text(row):
    return ", ".join(f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in row)


# ROWS
def binding_rows(path):
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read {path}: {error}") from None
    rows = []
    for row in limits.get("spec", []):
        bench = row.get("figure", "").partition(".")[0]
        if bench in BENCHES and not row.get("stretch"):
            if "min" not in row and "max" not in row:
                raise StudyError(f"{path}: the row {row.get('name')} has no bound")
            if row.get("statistic") not in (None, "3sigma"):
                raise StudyError(f"{path}: the row {row['name']} takes the statistic {row['statistic']}, "
                                 "which this study does not read")
            rows.append(row)
    if not rows:
        raise StudyError(f"{path} holds no binding row of the benches {', '.join(BENCHES)}")
    return rows


def figure_of(results, key, name):
    figures = results.get(key)
    if figures is None:
        raise StudyError(f"no run of {key[0]} at {key[1]} on the {NETLIST_NAMES[key[2]]} netlist")
    if not isinstance(figures.get(name), float) or not math.isfinite(figures[name]):
        raise StudyError(f"the run of {key[0]} at {key[1]} on the {NETLIST_NAMES[key[2]]} netlist gives no "
                         f"{name}")
    return figures[name]


def judge(rows, results, plan):
    """Every row against the extracted runs: the values written, the misses, and notes on what was left out."""
    values, misses, notes = [], [], []
    for row in rows:
        bench, _, name = row["figure"].partition(".")
        unit = row.get("unit", "")
        if bench not in plan["benches"]:
            notes.append(f"not judged: {row['name']}, the {bench} bench was not run")
            continue
        if "samples" not in row:
            for netlist, corners in plan["netlists"].items():
                found = {corner: figure_of(results, (bench, corner, netlist), name) for corner in corners}
                for corner, value in found.items():
                    values.append((row["name"], corner, value, unit, netlist))
                    if margin(value, row) < 0:
                        misses.append(f"{row['name']} {value:.6g} {unit} at {corner} on the "
                                      f"{NETLIST_NAMES[netlist]} netlist ({limit_text(row)})")
            unrun = [corner for corner in CORNERS if corner not in plan["corners"]]
            if unrun:
                notes.append(f"not judged: {row['name']} at {', '.join(unrun)}, not run")
            continue

        if not plan["samples"]:
            notes.append(f"not judged: {row['name']}, no samples were run")
            continue
        found = {f"{SAMPLE_CORNER} sample {sample}":
                 figure_of(results, (bench, f"{SAMPLE_CORNER} sample {sample}", EXTRACTED), name)
                 for sample in range(1, plan["samples"] + 1)}
        if plan["samples"] < row["samples"]:
            notes.append(f"note: {row['name']} judged on {plan['samples']} of its {row['samples']} samples")
        if row.get("statistic") == "3sigma":
            where = f"{SAMPLE_CORNER}, 3sigma of {len(found)} samples"
            for value in three_sigma(list(found.values())):
                values.append((row["name"], where, value, unit, EXTRACTED))
                if margin(value, row) < 0:
                    misses.append(f"{row['name']} {value:.6g} {unit} at {where} ({limit_text(row)})")
            continue
        for where, value in found.items():
            values.append((row["name"], where, value, unit, EXTRACTED))
        where, value = worst(found, row)
        if margin(value, row) < 0:
            count = sum(margin(found_value, row) < 0 for found_value in found.values())
            misses.append(f"{row['name']} {value:.6g} {unit} at {where}, {count} of {len(found)} samples out "
                          f"({limit_text(row)})")
    return values, misses, notes


# TABLES
def cell(figures, name, digits=4):
    value = figures.get(name)
    return f"{value:.{digits}f}" if isinstance(value, float) else ""


def merged_figures(results, plan, where, netlist):
    return {f"{bench}.{name}": value for bench in plan["benches"]
            for name, value in results.get((bench, where, netlist), {}).items()}


def corner_table(results, plan):
    names = [heading for bench, _, heading in COLUMNS]
    lines = [f"| Corner | Netlist | {' | '.join(names)} | CPU s, conversion | CPU s, quiescent |",
             "|---" * (len(names) + 4) + "|"]
    for corner in plan["corners"]:
        for netlist in (SCHEMATIC, *plan["netlists"]):
            if not any((bench, corner, netlist) in results for bench in plan["benches"]):
                continue
            merged = merged_figures(results, plan, corner, netlist)
            cells = [cell(merged, f"{bench}.{name}") for bench, name, _ in COLUMNS]
            cpu = [cell(merged, f"{bench}.cpu_s", 1) for bench in BENCHES]
            lines.append(f"| {corner} | {NETLIST_NAMES[netlist]} | {' | '.join(cells)} | {' | '.join(cpu)} |")
    return lines


def sample_table(results, plan):
    names = [heading for bench, _, heading in COLUMNS]
    lines = [f"| Sample | {' | '.join(names)} | Offset on the schematic (mV) | CPU s, conversion | CPU s, quiescent |",
             "|---" * (len(names) + 4) + "|"]
    for sample in range(1, plan["samples"] + 1):
        where = f"{SAMPLE_CORNER} sample {sample}"
        merged = merged_figures(results, plan, where, EXTRACTED)
        schematic = results.get(("quiescent", where, SCHEMATIC), {})
        cells = [cell(merged, f"{bench}.{name}") for bench, name, _ in COLUMNS]
        cpu = [cell(merged, f"{bench}.cpu_s", 1) for bench in BENCHES]
        lines.append(f"| {sample} | {' | '.join(cells)} | {cell(schematic, 'offset_mv')} | {' | '.join(cpu)} |")
    return lines


def statistics_table(results, plan, rows):
    row_of = {row["figure"]: row for row in rows if "samples" in row}
    lines = ["| Figure | Netlist | Samples | Mean | Sigma | Worst | Where | Mean - 3 sigma | Mean + 3 sigma |",
             "|---" * 9 + "|"]
    shifts = ["| Figure | Mean of extracted - schematic | Sigma of extracted - schematic |", "|---|---|---|"]
    for bench, name, heading in COLUMNS:
        if bench not in plan["benches"]:
            continue
        found = {}
        for netlist in (SCHEMATIC, EXTRACTED):
            found[netlist] = {f"{SAMPLE_CORNER} sample {sample}":
                              figure_of(results, (bench, f"{SAMPLE_CORNER} sample {sample}", netlist), name)
                              for sample in range(1, plan["samples"] + 1)}
            mean, sigma = mean_sigma(list(found[netlist].values()))
            low, high = three_sigma(list(found[netlist].values()))
            row = row_of.get(f"{bench}.{name}")
            where, value = worst(found[netlist], row) if row and row.get("statistic") is None else ("", None)
            shown = "" if value is None else f"{value:.4f}"
            lines.append(f"| {heading} | {NETLIST_NAMES[netlist]} | {plan['samples']} | {mean:.4f} | {sigma:.4f} | "
                         f"{shown} | {where} | {low:.4f} | {high:.4f} |")
        differences = [found[EXTRACTED][where] - found[SCHEMATIC][where] for where in found[EXTRACTED]]
        shift, spread = mean_sigma(differences)
        shifts.append(f"| {heading} | {shift:+.4f} | {spread:.4f} |")
    return lines, shifts


def write_values(folder, values, results):
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "values.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for row, where, value, unit, netlist in values:
            writer.writerow([row, where, repr(value), unit, netlist])
    with open(folder / "figures.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["bench", "where", "figure", "value", "unit", "netlist"])
        for (bench, where, netlist), figures in results.items():
            for name, value in figures.items():
                writer.writerow([bench, where, name, repr(value), UNITS.get(name, ""), netlist])


# RUNS
def folder_name(where, netlist=EXTRACTED):
    return where.replace(" ", "_") + ("_card" if netlist == CARD else "")


def template_of(templates, bench, where):
    for folder in templates:
        found = folder / bench / folder_name(where)
        if (found / "run.sp").is_file() and (found / "cells.spice").is_file():
            spiceinit = folder.parent / "spice"
            if not (spiceinit / ".spiceinit").is_file():
                raise StudyError(f"{spiceinit} holds no .spiceinit for the runs of {folder}")
            return found, spiceinit
    raise StudyError(f"no run folder {bench}/{folder_name(where)} in {', '.join(str(path) for path in templates)}")


def signoff_templates(args, out):
    """Run folders of the schematic written by signoff: the corners, and the samples with their seeds."""
    calls = [("corners", ",".join(args.corners), 0)]
    if args.samples:
        calls.append(("samples", SAMPLE_CORNER, args.samples))
    folders, cpu = [], 0.0
    for label, corners, samples in calls:
        folder = out / "signoff" / label
        folder.mkdir(parents=True, exist_ok=True)
        command = ["signoff", "sim", str(CONFIG), *args.benches, "--schematic", "--samples", str(samples),
                   "--corner", corners, "-j", str(args.jobs), "--out", str(args.out / "signoff" / label)]
        print(" ".join(command), flush=True)
        cpu += bounds.cpu_seconds(command, ROOT, None, out / "signoff" / f"{label}.log")
        folders.append(folder / "spec")
    return folders, cpu


def one_run(template, spiceinit, folder, block, corner, reuse, mismatch):
    probed_count = 0
    if mismatch:
        cells = bounds.with_block((template / "cells.spice").read_text(), block.read_text(), template / "cells.spice")
        probed_count = check_mismatch(template, cells, mismatch, spiceinit)
    figures = bounds.run(template, folder, block, corner, spiceinit, reuse)
    return figures, probed_count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Both benches on the block with its lumped extracted arrays, at "
                                                 "the corners and over signoff's samples, against the limits.")
    parser.add_argument("--extracted", type=Path, default=Path(f"build/signoff/{CELL}/netlists"),
                        help="the arrays' rc netlists from 'signoff run --only pex'")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--samples", type=int, default=40, help="samples at tt: 0, or 2 or more")
    parser.add_argument("--coefficient", action="store_true",
                        help="also run each bench at the 125 C corners with the card's coefficient on every "
                             "res_xhigh_po body")
    parser.add_argument("--templates", default="",
                        help="spec folders of signoff runs of the schematic to take the run folders from, with "
                             "commas between them, in place of new 'signoff sim' runs")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=Path("build/studies/extracted_arrays"))
    parser.add_argument("--reuse", action="store_true",
                        help="keep the runs whose netlist and deck are unchanged, and post-process them again")
    args = parser.parse_args(argv)

    args.corners = [name for name in args.corners.split(",") if name]
    args.benches = [name for name in args.benches.split(",") if name]
    unknown = [name for name in args.benches if name not in BENCHES]
    if unknown or not args.benches:
        raise StudyError(f"--benches takes {', '.join(BENCHES)}, not '{','.join(args.benches)}'")
    if not args.corners:
        raise StudyError("--corners names no corner")
    if args.samples < 0 or args.samples == 1:
        raise StudyError(f"--samples takes 0, or 2 or more, not {args.samples}")
    if args.jobs < 1:
        raise StudyError(f"--jobs takes 1 or more, not {args.jobs}")
    rows = binding_rows(ROOT / LIMITS)
    missing = [array for array in bounds.ARRAYS if not (ROOT / args.extracted / f"{array}.spice").is_file()]
    if missing:
        raise StudyError(f"{args.extracted} lacks {missing[0]}.spice; run 'signoff run {CONFIG} --only pex' first")
    out = ROOT / args.out

    # NETLISTS
    blocks = bounds.netlists(args.extracted, out / "netlists")
    if args.templates:
        templates, template_cpu = [ROOT / path for path in args.templates.split(",") if path], 0.0
    else:
        templates, template_cpu = signoff_templates(args, out)
    reference, _ = template_of(templates, args.benches[0], args.corners[0])
    block = out / "netlists" / f"{CELL}_extracted.spice"
    block.write_text(in_schematic_order((reference / "cells.spice").read_text(), blocks["lumped"].read_text(),
                                        blocks["lumped"]))
    print(f"{block.relative_to(ROOT)}: the kit instances of the lumped block in the schematic's order")

    # CARD'S COEFFICIENT AT THE HOT CORNERS
    netlists = {corner: {EXTRACTED: block} for corner in args.corners}
    for corner in args.corners:
        template, _ = template_of(templates, args.benches[0], corner)
        temperature, sheet = corner_of((template / "run.sp").read_text(), template / "run.sp")
        if args.coefficient and temperature == HOT_C:
            factor = body_factor(sheet, temperature)
            text, count = with_coefficient(block.read_text(), factor, block)
            netlists[corner][CARD] = out / "netlists" / f"{CELL}_extracted_card_{corner}.spice"
            netlists[corner][CARD].write_text(text)
            print(f"{corner}: body factor {factor:.4f} at {temperature:g} C and {sheet:g} ohm/sq, {count} "
                  f"res_xhigh_po bodies redrawn in {netlists[corner][CARD].relative_to(ROOT)}")

    # JOBS
    plan = {"corners": args.corners, "benches": args.benches, "samples": args.samples,
            "netlists": {EXTRACTED: args.corners,
                         CARD: [corner for corner in args.corners if CARD in netlists[corner]]}}
    runs = []
    for bench in args.benches:
        for corner in args.corners:
            template, spiceinit = template_of(templates, bench, corner)
            for netlist, path in netlists[corner].items():
                runs.append((bench, corner, netlist, template, spiceinit, path, corner, None))
        for sample in range(1, args.samples + 1):
            where = f"{SAMPLE_CORNER} sample {sample}"
            template, spiceinit = template_of(templates, bench, where)
            runs.append((bench, where, EXTRACTED, template, spiceinit, block, SAMPLE_CORNER,
                         out / "mismatch" / bench / folder_name(where)))

    results, probes_checked = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {}
        for bench, where, netlist, template, spiceinit, netlist_path, corner, mismatch in runs:
            folder = out / "spec" / bench / folder_name(where, netlist)
            jobs[bench, where, netlist] = pool.submit(one_run, template, spiceinit, folder, netlist_path, corner,
                                                      args.reuse, mismatch)
            results[bench, where, SCHEMATIC] = bounds.figures_of((template / "post.log").read_text(),
                                                                 template / "post.log")
        for key, job in jobs.items():
            results[key], count = job.result()
            if count:
                probes_checked.append(count)

    # REPORT
    print()
    print("\n".join(corner_table(results, plan)))
    if args.samples:
        print()
        print("\n".join(sample_table(results, plan)))
        lines, shifts = statistics_table(results, plan, rows)
        print()
        print("\n".join(lines))
        print()
        print("\n".join(shifts))
        print(f"\nmismatch: every kit instance of the extracted block carries the draw of signoff's own sample in "
              f"{len(probes_checked)} of {len(probes_checked)} sample runs ({min(probes_checked)} probes each)")

    values, misses, notes = judge(rows, results, plan)
    write_values(out / "spec", values, results)
    extracted_cpu = sum(figures["cpu_s"] for (_, _, netlist), figures in results.items() if netlist != SCHEMATIC)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    whole = sum(item.ru_utime + item.ru_stime for item in usage)
    print(f"\nCPU s: {whole:.1f} for the whole study, {template_cpu:.1f} of it in signoff's runs of the schematic, "
          f"{extracted_cpu:.1f} in the ngspice runs of the extracted block")
    print(f"figures in {(out / 'spec' / 'values.csv').relative_to(ROOT)} and "
          f"{(out / 'spec' / 'figures.csv').relative_to(ROOT)}")
    for line in notes:
        print(line)
    for line in misses:
        print(f"miss: {line}")
    print("extracted FAIL" if misses else "extracted PASS")
    return 1 if misses else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, NetlistError) as error:
        print(f"error: {error}")
        sys.exit(1)
