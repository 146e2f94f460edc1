#!/usr/bin/env python3
"""Check that matched nets of an extracted array carry balanced capacitance."""
import argparse
import math
import sys
from collections import defaultdict
from pathlib import Path

import spice

FEMTO = 1e-15


class CheckFailure(Exception):
    pass


# SPICE
def net_of(node):
    net = node.split("__", 1)[0]
    return net or None


class Netlist:
    def __init__(self, ports, ground):
        self.ports = ports
        self.ground = ground
        self.nets = {net_of(port) for port in ports}
        self.coupling = defaultdict(float)
        self.capacitors = 0

    def add_capacitor(self, first, second, farads):
        self.capacitors += 1
        nets = [self.ground if node == "0" else net_of(node) for node in (first, second)]
        self.nets.update(nets)
        if nets[0] != nets[1]:
            self.coupling[frozenset(nets)] += farads

    def between(self, first, second):
        return self.coupling.get(frozenset((first, second)), 0.0)

    def ground_capacitance(self, net):
        return self.between(net, self.ground)

    def total_capacitance(self, net):
        return sum(value for pair, value in self.coupling.items() if net in pair)


def read_netlist(path, cell, ground):
    statements = spice.statements(path, CheckFailure, "netlist")

    netlist = None
    current = None
    for number, line in statements:
        words = line.upper().split()
        keyword = words[0]
        inside = current is not None and current.upper() == cell.upper()
        if keyword == ".SUBCKT" and len(words) >= 2 and current is None:
            current = line.split()[1]
            if words[1] == cell.upper():
                if netlist is not None:
                    raise CheckFailure(f"{path}:{number}: second .subckt {cell}")
                netlist = Netlist(words[2:], ground)
        elif keyword == ".ENDS" and current is not None and words[1:] in ([], [current.upper()]):
            current = None
        elif keyword == ".END" and len(words) == 1 and current is None:
            pass
        elif keyword.startswith("C") and current is not None:
            farads = spice.value(words[3]) if len(words) == 4 else None
            if farads is None or farads < 0 or net_of(words[1]) is None or net_of(words[2]) is None:
                raise CheckFailure(f"{path}:{number}: cannot parse '{line}'")
            if inside:
                netlist.add_capacitor(words[1], words[2], farads)
        elif keyword.startswith("R") and current is not None:
            ohms = spice.value(words[3]) if len(words) == 4 else None
            if ohms is None or ohms <= 0:
                raise CheckFailure(f"{path}:{number}: cannot parse '{line}'")
            if inside:
                netlist.nets.update(net_of(node) for node in words[1:3])
        elif keyword.startswith("X") and current is not None:
            nodes = [word for word in words[1:] if "=" not in word][:-1]
            if not nodes or any(net_of(node) is None for node in nodes):
                raise CheckFailure(f"{path}:{number}: cannot parse '{line}'")
            if inside:
                netlist.nets.update(net_of(node) for node in nodes)
        else:
            raise CheckFailure(f"{path}:{number}: cannot parse '{line}'")

    if current is not None:
        raise CheckFailure(f"{path}: .subckt {current} has no .ends")
    if netlist is None:
        raise CheckFailure(f"{path}: no .subckt {cell}")
    if not netlist.capacitors:
        raise CheckFailure(f"{path}: .subckt {cell} has no capacitor")
    if ground not in netlist.nets:
        raise CheckFailure(f"{path}: .subckt {cell} has no ground net {ground}")
    return netlist


# OPTIONS
def parse_swaps(text, option):
    swaps = []
    for item in text.upper().split(","):
        names = item.strip().split(":")
        if len(names) != 2 or not all(names) or names[0] == names[1]:
            raise CheckFailure(f"{option} '{text}': each entry must be two different nets as P:N")
        swaps.append(tuple(names))
    return swaps


def mirror_map(text):
    mapping = {}
    for first, second in parse_swaps(text, "--mirror"):
        if first in mapping or second in mapping:
            raise CheckFailure(f"--mirror '{text}' names a net twice")
        mapping[first], mapping[second] = second, first
    return mapping


def imbalance(first, second):
    larger = max(first, second)
    return abs(first - second) / larger if larger > 0 else 0.0


def excess(difference, fraction, floor, tolerance):
    """How far a coupling difference is past its limits, above 1 when it fails."""
    def ratio(value, limit):
        if limit > 0:
            return value / limit
        return math.inf if value > 0 else 0.0
    return min(ratio(difference, floor), ratio(fraction, tolerance))


# CHECKS
def check_pairs(netlist, pairs, tolerance):
    failures = []
    results = []
    print(f"{'pair':<20} {'P_ground_fF':>11} {'N_ground_fF':>11} {'ground_%':>8}"
          f" {'P_total_fF':>10} {'N_total_fF':>10} {'total_%':>8}")
    for positive, negative in pairs:
        ground = [netlist.ground_capacitance(net) / FEMTO for net in (positive, negative)]
        total = [netlist.total_capacitance(net) / FEMTO for net in (positive, negative)]
        ground_fraction = imbalance(*ground)
        total_fraction = imbalance(*total)
        name = f"{positive}/{negative}"
        print(f"{name:<20} {ground[0]:>11.3f} {ground[1]:>11.3f} {100 * ground_fraction:>8.2f}"
              f" {total[0]:>10.3f} {total[1]:>10.3f} {100 * total_fraction:>8.2f}")
        for net, value in zip((positive, negative), total):
            if value == 0:
                failures.append(f"pair {name}: {net} has no capacitance")
        for kind, fraction in (("ground", ground_fraction), ("total", total_fraction)):
            if fraction > tolerance:
                failures.append(f"pair {name} {kind} {100 * fraction:.2f} % (limit {100 * tolerance:g} %)")
        results.append((max(ground_fraction, total_fraction), name))
    return results, failures


def check_mirror(netlist, mapping, floor, tolerance):
    compared = {}
    for pair in netlist.coupling:
        image = frozenset(mapping.get(net, net) for net in pair)
        if image != pair:
            compared[frozenset((pair, image))] = pair, image

    # larger coupling first
    rows = []
    for couplings in compared.values():
        (value, *names), (image_value, *image_names) = sorted(
            ((netlist.between(*pair) / FEMTO, *sorted(pair)) for pair in couplings),
            key=lambda item: (-item[0], item[1:]),
        )
        difference = value - image_value
        fraction = imbalance(value, image_value)
        rows.append((excess(difference, fraction, floor, tolerance), difference, "-".join(names), value,
                     "-".join(image_names), image_value, fraction))
    rows.sort(key=lambda row: (-row[0], -row[1], row[2]))

    failures = []
    for score, difference, coupling, value, image, image_value, fraction in rows:
        if score > 1:
            failures.append(
                f"coupling {coupling} {value:.4f} fF against {image} {image_value:.4f} fF,"
                f" d {difference:.4f} fF {100 * fraction:.2f} % (limits {floor:g} fF, {100 * tolerance:g} %)"
            )
    return rows[0] if rows else None, len(rows), failures


def describe(row):
    score, difference, coupling, value, image, image_value, fraction = row
    return f"{coupling}/{image} {value:.4f}/{image_value:.4f} fF, d {difference:.4f} fF {100 * fraction:.2f} %"


def check_feedthrough(netlist, drive, sense, limit):
    """Differential coupling from one pair to another: (Cpp - Cnp) - (Cpn - Cnn), in fF."""
    (drive_p, drive_n), (sense_p, sense_n) = drive, sense
    c = lambda a, b: netlist.between(a, b) / FEMTO
    difference = (c(drive_p, sense_p) - c(drive_n, sense_p)) - (c(drive_p, sense_n) - c(drive_n, sense_n))
    name = f"{drive_p}:{drive_n}/{sense_p}:{sense_n}"
    print(f"{name:<28} {1000 * difference:>10.3f} aF (limit {1000 * limit:g} aF)")
    failures = []
    if abs(difference) > limit:
        failures.append(f"feedthrough {name} {1000 * difference:.3f} aF (limit {1000 * limit:g} aF)")
    return f"feedthrough {name} {1000 * difference:.3f} aF", failures


def check(netlist, pairs, mirrors, pair_tolerance, floor, coupling_tolerance, feedthroughs=(), feedthrough_limit=0.0):
    named = {net for pair in pairs for net in pair} | {net for _, mapping in mirrors for net in mapping}
    named |= {net for drive, sense in feedthroughs for net in drive + sense}
    missing = sorted(named - netlist.nets)
    if missing:
        raise CheckFailure(f"the netlist has no net {', '.join(missing)}")

    pair_results, failures = check_pairs(netlist, pairs, pair_tolerance)

    print()
    print(f"{'mirror':<28} {'compared':>8} {'coupling':<20} {'fF':>8} {'image':<20} {'fF':>8} {'d_fF':>8} {'d_%':>7}")
    worst_rows = []
    for text, mapping in mirrors:
        worst, count, mirror_failures = check_mirror(netlist, mapping, floor, coupling_tolerance)
        failures += mirror_failures
        if worst is None:
            print(f"{text:<28} {0:>8}")
            failures.append(f"mirror {text} compares no coupling")
            continue
        score, difference, coupling, value, image, image_value, fraction = worst
        print(f"{text:<28} {count:>8} {coupling:<20} {value:>8.4f} {image:<20} {image_value:>8.4f}"
              f" {difference:>8.4f} {100 * fraction:>7.2f}")
        worst_rows.append(worst)

    feedthrough_summaries = []
    if feedthroughs:
        print()
    for drive, sense in feedthroughs:
        line, feedthrough_failures = check_feedthrough(netlist, drive, sense, feedthrough_limit)
        failures += feedthrough_failures
        feedthrough_summaries.append(line)

    summary = []
    if pair_results:
        fraction, name = max(pair_results, key=lambda result: result[0])
        summary.append(f"worst pair {name} {100 * fraction:.2f} %")
    if worst_rows:
        summary.append(f"worst coupling {describe(max(worst_rows, key=lambda row: (row[0], row[1])))}")
    summary += feedthrough_summaries
    return failures, ", ".join(summary)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the capacitance balance of matched nets in an extracted netlist.")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--ground", default="VSS")
    parser.add_argument("--pair", action="append", default=[])
    parser.add_argument("--mirror", action="append", default=[])
    parser.add_argument("--pair-tolerance", type=float, default=0.02)
    parser.add_argument("--coupling-tolerance", type=float, default=0.05)
    parser.add_argument("--coupling-floor-ff", type=float, default=0.05)
    parser.add_argument("--feedthrough", action="append", default=[], help="DRIVE_P:DRIVE_N/SENSE_P:SENSE_N")
    parser.add_argument("--feedthrough-limit-af", type=float, default=10.0)
    args = parser.parse_args(argv)

    summary = ""
    try:
        for option in ("pair_tolerance", "coupling_tolerance", "coupling_floor_ff", "feedthrough_limit_af"):
            value = getattr(args, option)
            if not (math.isfinite(value) and value >= 0):
                raise CheckFailure(f"--{option.replace('_', '-')} must not be negative, not {value:g}")
        if not args.pair and not args.mirror and not args.feedthrough:
            raise CheckFailure("no --pair, --mirror or --feedthrough to check")
        pairs = []
        for text in args.pair:
            swaps = parse_swaps(text, "--pair")
            if len(swaps) != 1:
                raise CheckFailure(f"--pair '{text}' must name one pair")
            pairs += swaps
        mirrors = [(text, mirror_map(text)) for text in args.mirror]
        feedthroughs = []
        for text in args.feedthrough:
            halves = text.split("/")
            swaps = [parse_swaps(half, "--feedthrough") for half in halves]
            if len(halves) != 2 or any(len(half) != 1 for half in swaps):
                raise CheckFailure(f"--feedthrough '{text}' must name two pairs, DRIVE_P:DRIVE_N/SENSE_P:SENSE_N")
            feedthroughs.append((swaps[0][0], swaps[1][0]))
        netlist = read_netlist(args.netlist, args.cell, args.ground.upper())
        failures, summary = check(netlist, pairs, mirrors, args.pair_tolerance, args.coupling_floor_ff,
                                  args.coupling_tolerance, feedthroughs, args.feedthrough_limit_af / 1000)
    except CheckFailure as failure:
        failures = [str(failure)]

    for failure in failures:
        print(f"balance FAIL {args.cell}: {failure}")
    if failures:
        return 1
    print(f"balance PASS {args.cell}: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
