#!/usr/bin/env python3
import math
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu

sys.path.insert(0, str(Path(__file__).resolve().parent))
from merge_fingers import (Device, NetlistError, card, combined, command, is_transistor,  # noqa: E402
                           logical_lines, natural, number, positional)

# signoff ties floating metal to 0 through 1e15 ohm
FLOATING_OHM = 1e12
GROUNDS = ("0", "gnd")


def net_of(node, ports):
    name = node.split("__")[0]
    if name.lower() not in ports:
        raise NetlistError(f"the node {node} belongs to no port of the cell")
    return ports[name.lower()]


# READING
def read(text, path):
    cell, ports, devices, resistors, capacitors = None, {}, [], [], []
    for where, line in logical_lines(text, path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        lead = words[0].lower()
        if lead == ".subckt":
            if cell is not None:
                raise NetlistError(f"{path} line {where}: a second subcircuit; give one cell")
            cell = words[1] if len(words) > 1 else None
            ports = {port.lower(): port for port in words[2:]}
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
            if value is None or (lead[0] == "r" and not value > 0):
                raise NetlistError(f"{path} line {where}: cannot read the value in '{line.strip()}'")
            (resistors if lead[0] == "r" else capacitors).append((where, words[1], words[2], value))
        elif lead[0] in "xm" and is_transistor(words):
            devices.append(Device(where, line, words, path))
        else:
            raise NetlistError(f"{path} line {where}: cannot read '{line.strip()}'")
    if cell is None:
        raise NetlistError(f"{path} holds no subcircuit")
    return cell, ports, devices, resistors, capacitors


# NETWORK OF ONE NET
def mean_drops(net, pieces, groups, path):
    """Resistance matrix between groups of pieces, each fed evenly, against the port node."""
    names = sorted({node for a, b, _ in pieces for node in (a, b)} | {node for group in groups for node in group}
                   | {net})
    index = {node: n for n, node in enumerate(names)}
    rows = [index[a] for a, _, _ in pieces]
    columns = [index[b] for _, b, _ in pieces]
    conductances = [1 / ohms for *_, ohms in pieces]
    size = len(names)
    links = coo_matrix((conductances, (rows, columns)), shape=(size, size)).tocsr()
    links = links + links.T
    _, labels = connected_components(links, directed=False)
    for group in groups:
        stray = [node for node in group if labels[index[node]] != labels[index[net]]]
        if stray:
            raise NetlistError(f"{path}: {stray[0]} has no resistive path to the port {net}")
    kept = np.flatnonzero(labels == labels[index[net]])
    kept = kept[kept != index[net]]
    if not len(kept):
        return np.zeros((len(groups), len(groups)))

    laplacian = -links[kept][:, kept]
    laplacian.setdiag(np.asarray(links[kept].sum(axis=1)).ravel())
    solver = splu(laplacian.tocsc())
    position = {node: n for n, node in enumerate(kept)}
    feeds = np.zeros((len(kept), len(groups)))
    for column, group in enumerate(groups):
        for node in group:
            if index[node] in position:
                feeds[position[index[node]], column] += 1 / len(group)
    voltages = solver.solve(feeds)
    return feeds.T @ voltages


def realised(net, matrix):
    """Resistors between the group nodes, and from each to the port, with the same resistance matrix."""
    size = len(matrix)
    if np.allclose(matrix, 0, atol=1e-9):
        return None
    if np.linalg.cond(matrix) > 1e12:
        raise NetlistError(f"two device terminals on {net} share their pieces, so their drops cannot be told apart")
    conductance = np.linalg.inv(matrix)
    between = [(i, j, -1 / conductance[i, j]) for i in range(size) for j in range(i + 1, size)
               if abs(conductance[i, j]) > 1e-12 * abs(conductance).max()]
    to_port = [(i, 1 / conductance[i].sum()) for i in range(size)
               if abs(conductance[i].sum()) > 1e-12 * abs(conductance).max()]
    return between, to_port


# REDUCTION
def lump(text, path):
    cell, ports, devices, resistors, capacitors = read(text, path)

    pieces = defaultdict(list)
    for where, a, b, ohms in resistors:
        if b.lower() in GROUNDS or a.lower() in GROUNDS:
            if ohms < FLOATING_OHM:
                raise NetlistError(f"{path} line {where}: {ohms:g} ohm to ground is no wiring")
            continue
        first, second = net_of(a, ports), net_of(b, ports)
        if first != second:
            raise NetlistError(f"{path} line {where}: a resistor joins {first} and {second}")
        pieces[first].append((a, b, ohms))

    # FINGERS MERGED ON THEIR NETS
    groups, shorted = {}, 0
    for device in devices:
        device.pieces = list(device.nets)
        device.nets = [net_of(node, ports) for node in device.pieces]
        if device.shorted():
            shorted += 1
            continue
        groups.setdefault(device.key(), []).append(device)

    terminals = defaultdict(lambda: defaultdict(list))
    lines, merged = [], []
    for group in groups.values():
        name, nets, model, values = combined(group)
        # the bodies of neighbouring devices share their tap pieces, so each net has one body node
        for device in group:
            for key, position in (((name, "ds"), 0), ((name, "g"), 1), ((name, "ds"), 2), (("", "body"), 3)):
                terminals[device.nets[position]][key].append(device.pieces[position])
        merged.append((name, nets, model, values))
    merged.sort(key=lambda device: natural(device[0]))

    # ONE NODE FOR EACH DEVICE TERMINAL
    node_of, resistor_lines = {}, []
    for net in sorted(terminals, key=str.lower):
        keys = sorted(terminals[net])
        matrix = mean_drops(net, pieces[net], [terminals[net][key] for key in keys], path)
        network = realised(net, matrix)
        for key in keys:
            node_of[net, key] = f"{net}__{'_'.join(filter(None, key))}" if network else net
        if network:
            between, to_port = network
            resistor_lines += [(node_of[net, keys[n]], net, ohms) for n, ohms in to_port]
            resistor_lines += [(node_of[net, keys[i]], node_of[net, keys[j]], ohms) for i, j, ohms in between]

    for name, nets, model, values in merged:
        placed = [node_of[nets[0], (name, "ds")], node_of[nets[1], (name, "g")],
                  node_of[nets[2], (name, "ds")], node_of[nets[3], ("", "body")]]
        lines.append(card(name, placed, model, values))
    lines += [f"Rl{n} {a} {b} {ohms:.6g}" for n, (a, b, ohms) in enumerate(resistor_lines)]

    # WIRING CAPACITANCE BY NET
    shares = defaultdict(list)
    for _, a, b, farads in capacitors:
        first, second = (net_of(node, ports) if node.lower() not in GROUNDS else "0" for node in (a, b))
        if first != second:
            shares[tuple(sorted((first, second), key=str.lower))].append(farads)
    total = math.fsum(math.fsum(values) for values in shares.values())
    lines += [f"Cl{n} {a} {b} {math.fsum(shares[a, b]):.6g}" for n, (a, b) in enumerate(sorted(shares))]

    body = [f".subckt {cell} {' '.join(ports.values())}", *lines, f".ends {cell}"]
    counts = {"fingers": len(devices), "devices": len(merged), "shorted": shorted, "resistors_in": len(resistors),
              "resistors": len(resistor_lines), "capacitors": len(shares)}
    return body, counts, total


# COMMAND
def main(argv=None):
    return command(argv, "lump_wiring.py", "Lumps the wiring resistance of an extracted cell into each merged "
                   "device's terminals.", lump, "with its wiring lumped by lump_wiring.py",
                   lambda counts, farads: f"{counts['fingers']} devices before, {counts['devices']} after "
                                          f"({counts['shorted']} shorted dropped), {counts['resistors_in']} "
                                          f"resistors before, {counts['resistors']} after, {farads * 1e15:.6g} fF "
                                          f"in {counts['capacitors']} capacitors")


if __name__ == "__main__":
    sys.exit(main())
