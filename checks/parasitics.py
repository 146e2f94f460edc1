#!/usr/bin/env python3
import argparse
import fnmatch
import json
import math
import sys
import traceback
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "netlists"))
from lump_wiring import FLOATING_OHM, GROUNDS, Network, net_of, read, share_of  # noqa: E402
from merge_fingers import NetlistError, combined, natural, read_text  # noqa: E402

FEMTO = 1e-15
JUNCTIONS = (("ad", "ad_um2", "um2"), ("as", "as_um2", "um2"), ("pd", "pd_um", "um"), ("ps", "ps_um", "um"))
TERMINALS = ("drain", "gate", "source")
SWAPPED = {"drain": "source", "source": "drain", "ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

# the tool writes every figure to four decimals
JSON_ROUNDING = 1e-4
# an error of exactly the tolerance passes, whatever the last bit of the division
EXACT = 1e-9


class ParasiticsFailure(Exception):
    pass


@dataclass
class Figure:
    array: str
    name: str
    unit: str
    ours: float
    magic: float
    floor: float
    tolerance: float

    @property
    def judged(self):
        return max(abs(self.ours), abs(self.magic)) > self.floor

    @property
    def error(self):
        if self.magic == 0:
            return 0.0 if self.ours == 0 else math.copysign(math.inf, self.ours)
        return (self.ours - self.magic) / abs(self.magic)

    @property
    def passed(self):
        return abs(self.error) <= self.tolerance * (1 + EXACT)

    @property
    def excess(self):
        if self.tolerance == 0:
            return 0.0 if self.error == 0 else math.inf
        return abs(self.error) / self.tolerance


def percent(value, digits=2):
    return f"{100 * value:+.{digits}f} %" if math.isfinite(value) else f"{'+' if value > 0 else '-'}inf %"


def describe(figure):
    return (f"{figure.array} {figure.name} {percent(figure.error)} (ours {figure.ours:.4g} {figure.unit},"
            f" Magic's {figure.magic:.4g} {figure.unit}, limit {100 * figure.tolerance:g} %)")


# TOOL FIGURES
def load_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ParasiticsFailure(f"cannot read the tool's figures {path}: {error}")


def field(entry, key, where, kind):
    if not isinstance(entry, dict):
        raise ParasiticsFailure(f"{where} is not an object")
    if key not in entry:
        raise ParasiticsFailure(f"{where} has no {key}")
    value = entry[key]
    if kind == "number":
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ParasiticsFailure(f"{where}: {key} is {value!r}, not a number of at least 0")
        return float(value)
    if kind == "name":
        if not isinstance(value, str) or not value.strip() or value != value.strip():
            raise ParasiticsFailure(f"{where}: {key} is {value!r}, not a name")
        return value
    if not isinstance(value, kind):
        raise ParasiticsFailure(f"{where}: {key} is not {'a list' if kind is list else 'an object'}")
    return value


class Ours:
    """One array's figures as the tool writes them, keyed by net and device names in lower case."""

    def __init__(self, entry, where):
        self.name = field(entry, "name", where, "name")
        where = f"the tool's array {self.name}"
        self.ground = field(entry, "ground", where, "name").lower()
        self.spelling, self.totals, coupling, substrate = {}, {}, {}, {}
        for index, net in enumerate(field(entry, "nets", where, list)):
            name = field(net, "net", f"{where}, nets[{index}]", "name")
            here = f"{where}, net {name}"
            if name.lower() in self.spelling:
                raise ParasiticsFailure(f"{where} lists the net {name} twice")
            self.spelling[name.lower()] = name
            substrate[name.lower()] = field(net, "substrate_ff", here, "number")
            self.totals[name.lower()] = field(net, "total_ff", here, "number")
            couplings = field(net, "coupling_ff", here, dict)
            coupling[name.lower()] = {}
            for other in couplings:
                value = field(couplings, other, f"{here}, coupling_ff", "number")
                if other.lower() in coupling[name.lower()] or other.lower() == name.lower():
                    raise ParasiticsFailure(f"{here} couples to {other} twice or to itself")
                coupling[name.lower()][other.lower()] = value
            parts = substrate[name.lower()] + math.fsum(couplings.values())
            if abs(parts - self.totals[name.lower()]) > JSON_ROUNDING * (len(couplings) + 2):
                raise ParasiticsFailure(f"{here}: total_ff is {self.totals[name.lower()]:g} but its substrate"
                                        f" and coupling add up to {parts:g}")

        # PAIRS
        # Substrate capacitance lands on the ground net, and the ground's own is ground to ground.
        self.pairs = defaultdict(float)
        for net, value in substrate.items():
            if net != self.ground:
                self.pairs[frozenset((net, self.ground))] += value
        for net, couplings in coupling.items():
            for other, value in couplings.items():
                if other not in coupling and other != self.ground:
                    raise ParasiticsFailure(f"{where}: {self.spelling[net]} couples to {other}, which has no entry")
                mirrored = coupling.get(other, {}).get(net)
                if other in coupling and (mirrored is None or abs(mirrored - value) > 1.5 * JSON_ROUNDING):
                    given = "none" if mirrored is None else f"{mirrored:g} fF"
                    raise ParasiticsFailure(f"{where}: the coupling of {self.spelling[net]} and"
                                            f" {self.spelling[other]} is {value:g} fF in {self.spelling[net]}'s"
                                            f" entry but {given} in {self.spelling[other]}'s")
                if other not in coupling or net < other:
                    self.pairs[frozenset((net, other))] += value
        if self.ground not in self.spelling:
            self.spelling[self.ground] = field(entry, "ground", where, "name")

        self.devices = []
        for index, device in enumerate(field(entry, "devices", where, list)):
            name = field(device, "device", f"{where}, devices[{index}]", "name")
            here = f"{where}, device {name}"
            if any(name == known["device"] for known in self.devices):
                raise ParasiticsFailure(f"{where} lists the device {name} twice")
            figures = {"device": name, **{terminal: field(device, terminal, here, "name") for terminal in TERMINALS}}
            figures.update({short: field(device, key, here, "number") for short, key, _ in JUNCTIONS})
            figures.update({terminal + "_ohm": field(device, terminal + "_ohm", here, "number")
                            for terminal in TERMINALS})
            self.devices.append(figures)

    def total(self, net):
        if net == self.ground:
            return math.fsum(value for pair, value in self.pairs.items() if net in pair)
        return self.totals[net]


def tool_arrays(path):
    document = load_json(path)
    field(document, "coefficients", "the tool's figures", str)
    arrays = {}
    for index, entry in enumerate(field(document, "arrays", "the tool's figures", list)):
        array = Ours(entry, f"the tool's arrays[{index}]")
        if array.name.lower() in arrays:
            raise ParasiticsFailure(f"the tool's figures list the array {array.name} twice")
        arrays[array.name.lower()] = array
    return document["coefficients"], arrays


# MAGIC'S FIGURES
class Magic:
    """One array's rc extraction: capacitance by net pair, and each merged device's junctions and terminals."""

    def __init__(self, path, cell, ground):
        self.path = Path(path)
        name, ports, fingers, passives, resistors, capacitors = read(read_text(path), path)
        if name.lower() != cell.lower():
            raise ParasiticsFailure(f"{path} holds the subcircuit {name}, not {cell}")
        if passives:
            raise ParasiticsFailure(f"{path}: the kit passive {passives[0].name} has no figure of the tool's")
        self.ground = ground

        # NETS
        nodes = [*ports, *(node for _, a, b, _ in resistors + capacitors for node in (a, b)),
                 *(node for finger in fingers for node in finger.nets)]
        self.spelling = {}
        for node in sorted(nodes, key=lambda node: "__" in node):
            if node.lower() not in GROUNDS:
                self.spelling.setdefault(net_of(node), node.split("__")[0])
        self.spelling.setdefault(ground, ground.upper())
        self.order = list(dict.fromkeys(net_of(node) for node in [*ports, *nodes] if node.lower() not in GROUNDS))
        if ground not in self.order:
            self.order.append(ground)

        # CAPACITANCE BY NET PAIR
        self.pairs = defaultdict(float)
        for _, a, b, farads in capacitors:
            pair = frozenset(self.net(node) for node in (a, b))
            if len(pair) == 2:
                self.pairs[pair] += farads / FEMTO

        # WIRING RESISTORS BY NET
        pieces = defaultdict(list)
        for where, a, b, ohms in resistors:
            if a.lower() in GROUNDS or b.lower() in GROUNDS:
                if ohms < FLOATING_OHM:
                    raise ParasiticsFailure(f"{path} line {where}: {ohms:g} ohm to ground is no wiring")
                continue
            if net_of(a) != net_of(b):
                raise ParasiticsFailure(f"{path} line {where}: a resistor joins {a} and {b}, pieces of two nets")
            if a.lower() != b.lower():
                pieces[net_of(a)].append((a.lower(), b.lower(), ohms))

        # FINGERS MERGED AS LVS MERGES THEM
        groups = {}
        for finger in fingers:
            finger.pieces = [self.net(node) if node.lower() in GROUNDS else node.lower() for node in finger.nets]
            finger.nets = [self.spelling[self.net(node)] for node in finger.nets]
            if not finger.shorted():
                groups.setdefault(finger.key(), []).append(finger)

        loads, self.devices = defaultdict(list), []
        for group in groups.values():
            name, nets, _, values = combined(group)
            if nets[0].lower() == nets[2].lower():
                raise ParasiticsFailure(f"{path}: {name} has its drain and source on {nets[0]}")
            missing = [short for short, _, _ in JUNCTIONS if short not in values]
            if missing:
                raise ParasiticsFailure(f"{path}: {name} has no {', '.join(missing)}")
            terminals = {terminal: [] for terminal in TERMINALS}
            for finger in group:
                for position in (0, 1, 2):
                    net = finger.nets[position]
                    terminal = "gate" if position == 1 else "drain" if net.lower() == nets[0].lower() else "source"
                    terminals[terminal].append((finger.pieces[position], finger.values["nf"]))
            device = {"name": name, "fingers": len(group), **dict(zip(TERMINALS, nets)),
                      **{short: values[short] for short, _, _ in JUNCTIONS},
                      "shares": {terminal: dict(share_of(found)) for terminal, found in terminals.items()}}
            for terminal in TERMINALS:
                loads[device[terminal].lower()].append((device, terminal))
            self.devices.append(device)
        self.devices.sort(key=lambda device: natural(device["name"]))

        # MEAN DROP OF EACH TERMINAL'S FINGERS
        for net, terminals in loads.items():
            shares = [device["shares"][terminal] for device, terminal in terminals]
            network = Network(net, pieces[net], sorted({node for share in shares for node in share}), path)
            drops = network.drops(shares)
            for (device, terminal), ohms in zip(terminals, drops.diagonal()):
                device[terminal + "_ohm"] = float(ohms)

    def net(self, node):
        return self.ground if node.lower() in GROUNDS else net_of(node)

    def total(self, net):
        return math.fsum(value for pair, value in self.pairs.items() if net in pair)


# COMPARISON
def matched(ours, magic):
    """Magic's merged device for each of the tool's, by drain, gate and source, drain and source either way."""
    def key(device):
        return device["gate"].lower(), frozenset((device["drain"].lower(), device["source"].lower()))

    found, used = [], set()
    for device in ours.devices:
        candidates = [extracted for extracted in magic.devices if key(extracted) == key(device)]
        nets = f"drain {device['drain']}, gate {device['gate']} and source {device['source']}"
        if not candidates:
            raise ParasiticsFailure(f"{magic.path}: no merged device has the {nets} of the tool's {device['device']}")
        if len(candidates) > 1:
            names = ", ".join(extracted["name"] for extracted in candidates)
            raise ParasiticsFailure(f"{magic.path}: the {nets} of the tool's {device['device']} match {names}")
        if candidates[0]["name"] in used:
            raise ParasiticsFailure(f"{magic.path}: {candidates[0]['name']} matches two of the tool's devices")
        used.add(candidates[0]["name"])
        found.append((device, candidates[0]))
    left = [extracted["name"] for extracted in magic.devices if extracted["name"] not in used]
    if left:
        raise ParasiticsFailure(f"{magic.path}: {', '.join(left)} matches none of the tool's devices in {ours.name}")
    return found


def same_nets(ours, magic):
    listed, extracted = set(ours.spelling), set(magic.order)
    unlisted = ", ".join(magic.spelling[net] for net in sorted(extracted - listed))
    if unlisted:
        raise ParasiticsFailure(f"{magic.path} has the net {unlisted}, which the tool's {ours.name} lacks")
    unextracted = ", ".join(ours.spelling[net] for net in sorted(listed - extracted))
    if unextracted:
        raise ParasiticsFailure(f"the tool's {ours.name} has the net {unextracted}, which {magic.path} lacks")


def figures_of(ours, magic, limits):
    same_nets(ours, magic)
    pairs = matched(ours, magic)
    order = {net: index for index, net in enumerate(magic.order)}
    names = magic.spelling

    figures = []
    for net in magic.order:
        figures.append(Figure(ours.name, f"C({names[net]}) total", "fF", ours.total(net), magic.total(net),
                              limits.cap_floor_ff, limits.cap_tolerance))
    left_out = 0
    for pair in sorted(set(ours.pairs) | set(magic.pairs), key=lambda pair: sorted(order[net] for net in pair)):
        first, second = sorted(pair, key=order.get)
        figure = Figure(ours.name, f"C({names[first]}, {names[second]})", "fF", ours.pairs.get(pair, 0.0),
                        magic.pairs.get(pair, 0.0), limits.cap_floor_ff, limits.cap_tolerance)
        if figure.judged:
            figures.append(figure)
        else:
            left_out += 1
    for device, extracted in pairs:
        turned = device["drain"].lower() != extracted["drain"].lower()
        for terminal in TERMINALS:
            figures.append(Figure(ours.name, f"{device['device']} {terminal}", "ohm", device[terminal + "_ohm"],
                                  extracted[(SWAPPED.get(terminal, terminal) if turned else terminal) + "_ohm"],
                                  limits.res_floor_ohm, limits.res_tolerance))
        for short, _, unit in JUNCTIONS:
            figures.append(Figure(ours.name, f"{device['device']} {short}", unit, device[short],
                                  extracted[SWAPPED[short] if turned else short], 0.0, limits.junction_tolerance))
    return figures, pairs, left_out


def table(name, magic, figures, pairs, left_out, limits):
    lines = [f"## {name}", "", "| Figure | Unit | Ours | Magic's | Error | Limit | Verdict |",
             "|---|---|---|---|---|---|---|"]
    for figure in figures:
        junction = figure.unit in ("um", "um2")
        digits = 4 if junction else 3
        verdict = ("pass" if figure.passed else "FAIL") if figure.judged else "under floor"
        lines.append(f"| {figure.name} | {figure.unit} | {figure.ours:.{digits}f} | {figure.magic:.{digits}f} |"
                     f" {percent(figure.error, 4 if junction else 2)} | {100 * figure.tolerance:g} % | {verdict} |")
    lines.append("")
    ground = magic.spelling[magic.ground]
    lines.append(f"The total of {ground} is the sum of its pairs, because Magic writes every substrate"
                 f" capacitance to {ground}, its own included.")
    if left_out:
        lines.append(f"{left_out} net pairs under {limits.cap_floor_ff:g} fF on both sides are not listed.")
    matches = ", ".join(f"{device['device']} = {extracted['name']} ({extracted['fingers']} fingers)"
                        for device, extracted in pairs)
    lines += [f"Magic's merged devices: {matches}.", ""]
    return lines


# PENDING
def listed(pending, row):
    try:
        text = Path(pending).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ParasiticsFailure(f"cannot read the pending list {pending}: {error}")
    keys = [line.split()[0] for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    return any(fnmatch.fnmatchcase(row, key) for key in keys)


def verdict(figures, pending=None, row=None):
    held = [figure for figure in figures if figure.judged]
    if not held:
        raise ParasiticsFailure("no figure is over its floor")
    worst = max(held, key=lambda figure: figure.excess)
    misses = [figure for figure in held if not figure.passed]
    summary = f"worst {describe(worst)}"
    on_list = listed(pending, row) if pending is not None else False
    if misses and on_list:
        return 0, f"listed miss: {row}: {len(misses)} of {len(held)} figures outside their limits, {summary}"
    if misses:
        return 1, f"parasitics FAIL: {len(misses)} of {len(held)} figures outside their limits, {summary}"
    if on_list:
        return 1, (f"parasitics FAIL: all {len(held)} figures are within their limits ({summary}), but {row}"
                   f" is still listed in {pending}: remove the row")
    return 0, f"parasitics PASS: {len(held)} figures within their limits, {summary}"


# COMMAND
def netlists(texts):
    found = {}
    for text in texts:
        cell, _, path = text.partition("=")
        if not cell or not path:
            raise ParasiticsFailure(f"--netlist '{text}' is not CELL=PATH")
        if cell.lower() in found:
            raise ParasiticsFailure(f"--netlist names {cell} twice")
        found[cell.lower()] = (cell, path)
    return found


def compare(args):
    for option in ("cap_floor_ff", "cap_tolerance", "res_floor_ohm", "res_tolerance", "junction_tolerance"):
        value = getattr(args, option)
        if not (math.isfinite(value) and value >= 0):
            raise ParasiticsFailure(f"--{option.replace('_', '-')} must not be negative, not {value:g}")
    if (args.pending is None) != (args.row is None):
        raise ParasiticsFailure("--pending and --row go together")
    given = netlists(args.netlist)
    coefficients, arrays = tool_arrays(args.json)
    unknown = ", ".join(given[cell][0] for cell in sorted(set(given) - set(arrays)))
    if unknown:
        raise ParasiticsFailure(f"the tool's figures have no array {unknown}")
    unextracted = ", ".join(arrays[cell].name for cell in sorted(set(arrays) - set(given)))
    if unextracted:
        raise ParasiticsFailure(f"no --netlist for the tool's array {unextracted}")

    lines, figures = [f"ours: {args.json} (coefficients: {coefficients})", ""], []
    for cell, (name, path) in given.items():
        ours = arrays[cell]
        try:
            magic = Magic(path, name, ours.ground)
        except NetlistError as error:
            raise ParasiticsFailure(str(error))
        found, pairs, left_out = figures_of(ours, magic, args)
        lines += [f"Magic's: {path}", ""] + table(ours.name, magic, found, pairs, left_out, args)
        figures += found
    code, closing = verdict(figures, args.pending, args.row)
    return code, lines + [closing]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold the tool's drawn parasitics of each array against Magic's"
                                                 " rc extraction.")
    parser.add_argument("--json", required=True, help="the figures of kunquadsizer parasitics")
    parser.add_argument("--netlist", action="append", required=True, metavar="CELL=PATH",
                        help="Magic's rc extraction of one array")
    parser.add_argument("--cap-floor-ff", type=float, default=10.0)
    parser.add_argument("--cap-tolerance", type=float, default=0.15)
    parser.add_argument("--res-floor-ohm", type=float, default=0.5)
    parser.add_argument("--res-tolerance", type=float, default=0.25)
    parser.add_argument("--junction-tolerance", type=float, default=1e-3)
    parser.add_argument("--pending")
    parser.add_argument("--row", help="the pending row that excuses a measured miss")
    args = parser.parse_args(argv)

    # A failure to run is never excused by a pending row, only a measured miss.
    try:
        code, lines = compare(args)
    except ParasiticsFailure as failure:
        print(f"parasitics FAIL: {failure}")
        return 1
    except Exception as error:
        traceback.print_exc()
        print(f"parasitics FAIL: the check crashed: {type(error).__name__}: {error}")
        return 1
    print("\n".join(lines))
    return code


if __name__ == "__main__":
    sys.exit(main())
