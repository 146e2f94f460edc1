#!/usr/bin/env python3
import math
import re
import sys
from collections import Counter, defaultdict
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu

sys.path.insert(0, str(Path(__file__).resolve().parent))
from merge_fingers import (Device, NetlistError, combined, command, is_transistor,  # noqa: E402
                           logical_lines, natural, number, positional)
from merge_fingers import card as device_card  # noqa: E402

GROUNDS = ("0", "gnd")
PASSIVE_MODEL = re.compile(r"(^|__)(res|cap)_", re.I)

# THRESHOLDS
# signoff ties floating metal to ground through 1e15 ohm; anything lower to ground is a real path
FLOATING_OHM = 1e12
# a terminal whose path lies under this sits on its net's own node
ZERO_OHM = 1e-9
# a conductance under this share of a net's largest one is left out of the realised network
COUPLING_SHARE = 1e-12

# LIMITS
# the realised network must reproduce every path resistance of the extraction to this share
PATH_LIMIT = 1e-3
# capacitance moved onto a net's own node, times the resistance it crosses, summed over the net;
# 20 ps is 0.11 rad at 915 MHz, and the arrays' nets reach up to 10 ps
MOVED_LIMIT_S = 20e-12


def net_of(node):
    return node.split("__")[0].lower()


def body_key(pieces, net, name):
    """A body wholly on the net's own node stays there; any other is lumped like the device's other terminals."""
    return ("", "own") if all(piece == net for piece in pieces) else (name, "b")


def is_passive(words):
    model = positional(words[1:])[-1:]
    return bool(model) and bool(PASSIVE_MODEL.search(model[0]))


class Passive:
    """A kit resistor or capacitor: its terminals are lumped, and it passes through as written."""

    def __init__(self, where, line, words, path):
        nodes = positional(words[1:])
        if words[1:len(nodes) + 1] != nodes:
            raise NetlistError(f"{path} line {where}: a parameter stands before the model in '{line.strip()}'")
        *self.pieces, self.model = nodes
        self.name, self.parameters = words[0], words[len(nodes) + 1:]
        self.resistor = bool(re.search(r"(^|__)res_", self.model, re.I))
        counts = (2, 3) if self.resistor else (2,)
        if len(self.pieces) not in counts:
            kind = "resistor" if self.resistor else "capacitor"
            raise NetlistError(f"{path} line {where}: a kit {kind} needs {' or '.join(map(str, counts))} nets "
                               f"and a model in '{line.strip()}'")

    def keys(self):
        # the third terminal of a kit resistor is its body
        return [(self.name, str(position + 1)) if position < 2
                else body_key([self.pieces[2]], self.nets[2], self.name) for position in range(len(self.pieces))]


# READING
def read(text, path):
    cell, ports, devices, passives, resistors, capacitors = None, [], [], [], [], []
    for where, line in logical_lines(text, path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        lead = words[0].lower()
        if lead == ".subckt":
            if cell is not None:
                raise NetlistError(f"{path} line {where}: a second subcircuit; give one cell")
            cell = words[1] if len(words) > 1 else None
            ports = words[2:]
            if not cell or not ports:
                raise NetlistError(f"{path} line {where}: .subckt needs a name and ports")
            continue
        if lead == ".ends":
            if cell is None:
                raise NetlistError(f"{path} line {where}: .ends outside a subcircuit")
            continue
        if lead.startswith("."):
            continue
        if cell is None:
            raise NetlistError(f"{path} line {where}: the element {words[0]} stands outside a subcircuit")
        if lead[0] in "rc" and len(positional(words)) >= 4 and "=" not in "".join(words[:4]):
            value = number(words[3])
            if value is None or (lead[0] == "r" and not value > 0) or (lead[0] == "c" and value < 0):
                raise NetlistError(f"{path} line {where}: cannot read the value in '{line.strip()}'")
            (resistors if lead[0] == "r" else capacitors).append((where, words[1], words[2], value))
        elif lead[0] in "xm" and is_transistor(words):
            devices.append(Device(where, line, words, path))
        elif lead[0] == "x" and is_passive(words):
            passives.append(Passive(where, line, words, path))
        else:
            raise NetlistError(f"{path} line {where}: cannot read '{line.strip()}'")
    if cell is None:
        raise NetlistError(f"{path} holds no subcircuit")
    return cell, ports, devices, passives, resistors, capacitors


# NETWORK OF ONE NET
class Network:
    """The wiring resistors of one net, solved against the node that bears the net's own name."""

    def __init__(self, net, pieces, nodes, path):
        self.net, self.path = net, path
        names = sorted({node for a, b, _ in pieces for node in (a, b)} | set(nodes) | {net})
        self.index = {node: n for n, node in enumerate(names)}
        rows = [self.index[a] for a, _, _ in pieces]
        columns = [self.index[b] for _, b, _ in pieces]
        size = len(names)
        links = coo_matrix(([1 / ohms for *_, ohms in pieces], (rows, columns)), shape=(size, size)).tocsr()
        links = links + links.T
        _, self.labels = connected_components(links, directed=False)
        kept = np.flatnonzero(self.labels == self.labels[self.index[net]])
        kept = kept[kept != self.index[net]]
        self.position = {node: n for n, node in enumerate(kept)}
        self.solver = None
        if len(kept):
            laplacian = -links[kept][:, kept]
            laplacian.setdiag(np.asarray(links[kept].sum(axis=1)).ravel())
            self.solver = splu(laplacian.tocsc())

    def reached(self, node, what):
        if self.labels[self.index[node]] != self.labels[self.index[self.net]]:
            raise NetlistError(f"{self.path}: {what} {node} has no resistive path to {self.net}")
        return self.position.get(self.index[node])

    def drops(self, groups, what="the terminal"):
        """Resistance matrix between groups of nodes, each group fed in the given shares."""
        feeds = np.zeros((len(self.position), len(groups)))
        for column, group in enumerate(groups):
            for node, share in group.items():
                place = self.reached(node, what)
                if place is not None:
                    feeds[place, column] += share
        if self.solver is None:
            return np.zeros((len(groups), len(groups)))
        return feeds.T @ self.solver.solve(feeds)

    def resistances(self, nodes):
        """Resistance from each node to the net's own node."""
        return np.diag(self.drops([{node: 1.0} for node in nodes], "the capacitor node"))


def share_of(pieces):
    """The share of a terminal's current that enters each of its pieces, with every finger alike."""
    weights = Counter()
    for node, fingers in pieces:
        weights[node] += fingers
    total = sum(weights.values())
    return tuple(sorted((node, round(weight / total, 12)) for node, weight in weights.items()))


def realised(matrix):
    """Resistors between the terminal nodes, and from each to the net's node, with the same resistance matrix."""
    size = len(matrix)
    try:
        conductance = np.linalg.inv(matrix)
    except np.linalg.LinAlgError:
        return None, None
    largest = abs(conductance).max()
    between = [(i, j, -1 / conductance[i, j]) for i in range(size) for j in range(i + 1, size)
               if abs(conductance[i, j]) > COUPLING_SHARE * largest]
    to_net = [(i, 1 / conductance[i].sum()) for i in range(size)
              if abs(conductance[i].sum()) > COUPLING_SHARE * largest]
    return between, to_net


def check_paths(net, keys, matrix, between, to_net, path):
    """The realised resistors must give back the extraction's resistance matrix."""
    nodes = [f"t{n}" for n in range(len(keys))]
    again, opened = None, 0
    if between is not None:
        pieces = [(nodes[i], nodes[j], ohms) for i, j, ohms in between]
        pieces += [(nodes[i], "net", ohms) for i, ohms in to_net]
        network = Network("net", pieces, nodes, path)
        try:
            for opened, node in enumerate(nodes):
                network.reached(node, "the terminal")
            again = network.drops([{node: 1.0} for node in nodes])
        except NetlistError:
            pass
    scale = np.sqrt(np.outer(np.diag(matrix), np.diag(matrix)))
    for i in range(len(keys)) if again is not None else [opened]:
        if again is None or np.max(abs(again[i] - matrix[i]) - PATH_LIMIT * scale[i]) > 0:
            found = "open" if again is None else f"{again[i, i]:.6g} ohm"
            raise NetlistError(f"{path}: lumping {net} moves the path of {'_'.join(filter(None, keys[i]))} from "
                               f"{matrix[i, i]:.6g} ohm to {found}, past the limit of {PATH_LIMIT:.1%}")


# REDUCTION
def lump(text, path):
    cell, ports, devices, passives, resistors, capacitors = read(text, path)

    # NETS
    # Every net is lumped to the node of its own name, which signoff gives every net that it extracts.
    # A node is written with its net's spelling, so that one net is one name.
    everything = [*ports, *(node for _, a, b, _ in resistors + capacitors for node in (a, b)),
                  *(node for device in devices for node in device.nets),
                  *(node for passive in passives for node in passive.pieces)]
    spelling = {}
    for node in everything:
        if "__" not in node and node.lower() not in GROUNDS:
            spelling.setdefault(node.lower(), node)

    # ngspice reads node names in any case, so a piece is written in lower case after its net's name
    def canonical(node):
        if node.lower() in GROUNDS:
            return "0"
        if net_of(node) in GROUNDS:
            raise NetlistError(f"{path}: the ground node {node} is a piece of wiring, which cannot be lumped")
        if net_of(node) not in spelling:
            raise NetlistError(f"{path}: the net of {node} has no node of its own name to lump to")
        return spelling[net_of(node)] + node[len(net_of(node)):].lower()

    def name_of(node):
        return spelling[net_of(node)]

    # A tie of floating metal is kept at its net's own node, because a net of wiring alone
    # has no other DC path and would leave the operating point singular.
    pieces, ties = defaultdict(list), defaultdict(float)
    for where, a, b, ohms in resistors:
        a, b = canonical(a), canonical(b)
        if "0" in (a, b):
            if ohms < FLOATING_OHM:
                raise NetlistError(f"{path} line {where}: {ohms:g} ohm to ground is no wiring")
            if a != b:
                ties[name_of(b if a == "0" else a)] += 1 / ohms
            continue
        if a == b:
            continue
        if name_of(a) != name_of(b):
            raise NetlistError(f"{path} line {where}: a resistor joins {a} and {b}, pieces of two nets")
        pieces[name_of(a)].append((a, b, ohms))

    # FINGERS MERGED ON THEIR NETS
    groups, shorted = {}, 0
    for device in devices:
        device.pieces = [canonical(node) for node in device.nets]
        device.nets = [name_of(node) for node in device.pieces]
        if device.shorted():
            shorted += 1
            continue
        groups.setdefault(device.key(), []).append(device)

    terminals = defaultdict(lambda: defaultdict(list))
    merged = []
    for group in groups.values():
        name, nets, model, values = combined(group)
        body = body_key([device.pieces[3] for device in group], nets[3], name)
        for device in group:
            for key, position in (((name, "ds"), 0), ((name, "g"), 1), ((name, "ds"), 2), (body, 3)):
                terminals[device.nets[position]][key].append((device.pieces[position], device.values["nf"]))
        merged.append((name, nets, model, values, body))
    merged.sort(key=lambda device: natural(device[0]))

    for passive in passives:
        passive.pieces = [canonical(node) for node in passive.pieces]
        passive.nets = [name_of(node) for node in passive.pieces]
        for net, key, node in zip(passive.nets, passive.keys(), passive.pieces):
            terminals[net][key].append((node, 1.0))

    # CAPACITANCE BY NODE
    charge, held, shares = defaultdict(float), defaultdict(set), defaultdict(list)
    for _, a, b, farads in capacitors:
        ends = [canonical(node) for node in (a, b)]
        nets = ["0" if node == "0" else name_of(node) for node in ends]
        for node, net in zip(ends, nets):
            if node not in ("0", net):
                held[net].add(node)
                charge[node] += farads
        if nets[0] != nets[1]:
            shares[tuple(sorted(nets, key=str.lower))].append(farads)

    # ONE NODE FOR EACH TERMINAL
    # Terminals fed through the same pieces in the same shares share a node, and those within ZERO_OHM
    # of the net's own node sit on it.
    node_of, resistor_lines, moved = {}, [], {}
    for net in sorted(set(terminals) | set(held), key=str.lower):
        slots = {}
        for key in sorted(terminals[net]):
            slots.setdefault(share_of(terminals[net][key]), []).append(key)
        loaded = sorted(held[net])
        network = Network(net, pieces[net], [node for slot in slots for node, _ in slot] + loaded, path)
        moved[net] = float(np.dot([charge[node] for node in loaded], network.resistances(loaded)))
        if moved[net] > MOVED_LIMIT_S:
            raise NetlistError(f"{path}: lumping {net} moves its capacitance across {moved[net] * 1e12:.4g} ps "
                               f"of wiring, past the limit of {MOVED_LIMIT_S * 1e12:g} ps")

        matrix = network.drops([dict(slot) for slot in slots])
        wired = [n for n in range(len(slots)) if matrix[n, n] > ZERO_OHM]
        for n, keys in enumerate(slots.values()):
            for key in keys:
                node_of[net, key] = f"{net}__{'_'.join(filter(None, keys[0]))}" if n in wired else net
        if wired:
            matrix = matrix[np.ix_(wired, wired)]
            named = [list(slots.values())[n][0] for n in wired]
            between, to_net = realised(matrix)
            check_paths(net, named, matrix, between, to_net, path)
            resistor_lines += [(node_of[net, named[n]], net, ohms) for n, ohms in to_net]
            resistor_lines += [(node_of[net, named[i]], node_of[net, named[j]], ohms) for i, j, ohms in between]

    lines = []
    for name, nets, model, values, body in merged:
        placed = [node_of[nets[0], (name, "ds")], node_of[nets[1], (name, "g")],
                  node_of[nets[2], (name, "ds")], node_of[nets[3], body]]
        lines.append(device_card(name, placed, model, values))
    for passive in sorted(passives, key=lambda passive: natural(passive.name)):
        placed = [node_of[net, key] for net, key in zip(passive.nets, passive.keys())]
        lines.append(" ".join([passive.name, *placed, passive.model, *passive.parameters]))
    lines += [f"Rl{n} {a} {b} {ohms:.6g}" for n, (a, b, ohms) in enumerate(resistor_lines)]
    lines += [f"Rt{n} {net} 0 {1 / ties[net]:.6g}" for n, net in enumerate(sorted(ties, key=str.lower))]

    # WIRING CAPACITANCE BY NET
    total = math.fsum(math.fsum(values) for values in shares.values())
    lines += [f"Cl{n} {a} {b} {math.fsum(shares[a, b]):.6g}" for n, (a, b) in enumerate(sorted(shares))]

    netlist = [f".subckt {cell} {' '.join(ports)}", *lines, f".ends {cell}"]
    worst = max(sorted(moved), key=lambda net: moved[net], default=None)
    counts = {"fingers": len(devices), "devices": len(merged), "shorted": shorted, "passives": len(passives),
              "resistors_in": len(resistors), "resistors": len(resistor_lines), "capacitors": len(shares),
              "worst": worst, "moved": moved.get(worst, 0.0)}
    return netlist, counts, total


# COMMAND
def summary(counts, farads):
    worst = (f", most capacitance moved on {counts['worst']} ({counts['moved'] * 1e12:.4g} ps)"
             if counts["worst"] else "")
    return (f"{counts['fingers']} devices before, {counts['devices']} after ({counts['shorted']} shorted dropped), "
            f"{counts['passives']} kit passives, {counts['resistors_in']} resistors before, {counts['resistors']} "
            f"after, {farads * 1e15:.6g} fF in {counts['capacitors']} capacitors{worst}")


def main(argv=None):
    return command(argv, "lump_wiring.py", "Lumps the wiring resistance of an extracted cell into each merged "
                   "device's and kit passive's terminals.", lump, "with its wiring lumped by lump_wiring.py", summary)


if __name__ == "__main__":
    sys.exit(main())
