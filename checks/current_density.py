#!/usr/bin/env python3
"""Check the DC current in every metal and cut of a matched transistor array against the kit's figures."""
import argparse
import json
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np
import scipy.sparse as sparse
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu

from centroid import (
    DRAWING, LABEL_DATATYPE, CheckFailure, Extraction, Gate, assign, read_layout, read_subcircuit,
)

# MODEL
# Longest side of a cell of the resistor grid, and the side of the square over which the sheet current density
# of each cell is averaged. The density at a right-angle inner corner grows without bound as cells shrink, so
# the window stays fixed when the grid is refined; at the default grid it is the cell itself.
MAX_CELL_UM = 0.25
WINDOW_UM = 0.25
TOLERANCE = 1e-6

SHEETS = ("li1", "met1", "met2", "met3")
CUTS = {"licon": (None, "li1"), "mcon": ("li1", "met1"), "via": ("met1", "met2"), "via2": ("met2", "met3")}
LAYER_ORDER = ("li1", "licon", "mcon", "met1", "via", "met2", "via2", "met3")
UNJUDGED = ("li1", "licon")
SHOWN = {"via": "via1"}
MAGIC_SHEETS = {
    "li1": "(allli)/locali", "met1": "(allm1)/metal1", "met2": "(allm2)/metal2", "met3": "(allm3)/metal3",
}
MAGIC_CUTS = {"mcon": "mcon", "via": "m2c", "via2": "m3c"}
PORT_LAYER = "met1"
UNLABELLED = "(unlabelled)"


@dataclass
class State:
    name: str
    currents: dict


@dataclass
class Grid:
    polygon: db.Polygon
    net: str
    xs: np.ndarray
    ys: np.ndarray
    index: np.ndarray


@dataclass
class Contact:
    box: tuple
    net: str
    current: np.ndarray
    cells: list


@dataclass
class Worst:
    layer: str
    value: float
    x: float
    y: float
    state: str
    net: str
    per_shape: np.ndarray = field(repr=False)

    def where(self):
        return f"({self.x:.3f}, {self.y:.3f}) um, net {self.net}, state {self.state}"


def shown(layer):
    return SHOWN.get(layer, layer)


def um(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"


# TECHNOLOGY FILES
def read_lef_limits(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckFailure(f"cannot read tech LEF {path}: {error}")

    limits = {}
    layer = None
    layers = 0
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "LAYER" and len(words) == 2 and layer is None:
            layer = words[1]
            layers += 1
        elif words[0] == "END" and layer is not None and words[1:] == [layer]:
            layer = None
        elif words[0] == "DCCURRENTDENSITY" and layer is not None:
            try:
                if len(words) != 4 or words[1] != "AVERAGE" or words[3] != ";":
                    raise ValueError
                value = float(words[2])
            except ValueError:
                raise CheckFailure(f"{path}:{number}: cannot parse '{raw.strip()}'")
            if not (math.isfinite(value) and value > 0):
                raise CheckFailure(f"{path}:{number}: current density {words[2]} is not positive")
            limits[layer] = value
    if layer is not None:
        raise CheckFailure(f"{path}: LAYER {layer} has no END")
    if not layers:
        raise CheckFailure(f"{path}: no LAYER in the tech LEF")
    return limits


def read_magic_resistances(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckFailure(f"cannot read Magic tech file {path}: {error}")

    # Only the first extract style is read, and in it only the lines that hold for the default variant.
    sheets, cuts = {}, {}
    section = None
    styles = 0
    active = True
    for raw in text.splitlines():
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if section is None:
            section = words[0] if len(words) == 1 else None
            continue
        if words == ["end"]:
            section = None
            continue
        if section != "extract":
            continue
        if words[0] == "style":
            styles += 1
            active = True
        elif words[0] == "variants" and len(words) == 2:
            active = words[1] == "*" or "()" in words[1].split(",")
        elif styles == 1 and active and words[0] in ("resist", "contact") and len(words) >= 3:
            try:
                value = float(words[2]) / 1000
            except ValueError:
                continue
            if words[0] == "resist":
                sheets.setdefault(words[1], value)
            else:
                for kind in words[1].split(","):
                    cuts.setdefault(kind, value)

    resistances = {}
    for table, wanted, keyword in ((sheets, MAGIC_SHEETS, "resist"), (cuts, MAGIC_CUTS, "contact")):
        for layer, key in wanted.items():
            if key not in table:
                raise CheckFailure(f"{path}: no '{keyword} {key}' in the extract section")
            if not table[key] > 0:
                raise CheckFailure(f"{path}: '{keyword} {key}' is not positive")
            resistances[layer] = table[key]
    return resistances


# DC STATES
def read_states(path, cell, devices):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CheckFailure(f"cannot read sizing file {path}: {error}")

    arrays = data.get("arrays") if isinstance(data, dict) else None
    if not isinstance(arrays, list):
        raise CheckFailure(f"{path}: no list 'arrays'")
    matches = [array for array in arrays if isinstance(array, dict) and array.get("name") == cell]
    if len(matches) != 1:
        raise CheckFailure(f"{path}: {len(matches)} arrays named {cell}, not 1")
    entries = matches[0].get("dc_states")
    if not isinstance(entries, list) or not entries:
        raise CheckFailure(f"{path}: {cell} has no dc_states")

    names = {name.upper(): name for name in devices}
    states = []
    for number, entry in enumerate(entries, 1):
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str) or not entry["name"]:
            raise CheckFailure(f"{path}: dc state {number} of {cell} has no name")
        name = entry["name"]
        if any(state.name == name for state in states):
            raise CheckFailure(f"{path}: dc state {name} of {cell} is given twice")
        given = entry.get("currents_ma")
        if not isinstance(given, dict):
            raise CheckFailure(f"{path}: dc state {name} has no currents_ma")
        currents = {}
        for device, value in given.items():
            if device.upper() not in names:
                raise CheckFailure(f"{path}: dc state {name} names {device}, which is not in the SPICE file")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CheckFailure(
                    f"{path}: dc state {name} gives {device} the current {value!r}, not a number"
                )
            if value < 0:
                raise CheckFailure(f"{path}: dc state {name} gives {device} a negative current {value:g} mA")
            currents[names[device.upper()]] = float(value)
        missing = sorted(set(devices) - set(currents))
        if missing:
            raise CheckFailure(f"{path}: dc state {name} gives no current for {', '.join(missing)}")
        states.append(State(name, currents))
    return states


# DEVICES
def diffusion_currents(extraction, devices, ground, states, dbu):
    """Pieces of diffusion between gates and the current each delivers to its net in every state."""
    pieces = list(extraction.layers["sd"].merged().each())
    boxes = [piece.bbox() for piece in pieces]
    gates, touching = [], []
    for polygon in extraction.gates.merged().each():
        grown = polygon.bbox().enlarged(1, 1)
        sides = [
            number for number, box in enumerate(boxes)
            if box.overlaps(grown) and not (db.Region(pieces[number]) & db.Region(grown)).is_empty()
        ]
        touching.append(sides)
        nets = [extraction.net("sd", pieces[number]) for number in sides]
        gates.append(Gate(polygon.bbox(), extraction.net("poly", polygon), nets))
    if not gates:
        raise CheckFailure("no gates (diff AND poly) in the layout")

    failures = assign(gates, devices, ground, dbu)
    for name, device in devices.items():
        count = sum(gate.device == name for gate in gates)
        if count != device.fingers:
            failures.append(f"{name} has {count} gates in the layout, {device.fingers} in the netlist")
        if device.drain == device.source:
            failures.append(f"{name} has its drain and source on one net {device.drain}")
    if failures:
        raise CheckFailure("; ".join(failures))

    # A finger draws its current from the drain piece and returns it to the source piece.
    currents = np.zeros((len(pieces), len(states)))
    for gate, sides in zip(gates, touching):
        if gate.device is None:
            continue
        device = devices[gate.device]
        finger = np.array([state.currents[device.name] for state in states]) / device.fingers
        for number, net in zip(sides, gate.sides):
            currents[number] += finger if net == device.source else -finger
    print(f"{len(gates)} gates, {sum(gate.net == ground for gate in gates)} dummies, {len(states)} dc states")
    return pieces, currents


# RESISTOR NETWORK
def grid_lines(coordinates, step):
    lines = [coordinates[0]]
    for low, high in zip(coordinates, coordinates[1:]):
        count = max(1, math.ceil((high - low) / step - 1e-9))
        lines += list(np.linspace(low, high, count + 1)[1:])
    return np.array(lines)


class Network:
    def __init__(self, extraction, dbu, resistances, max_cell):
        self.extraction = extraction
        self.dbu = dbu
        self.resistances = resistances
        self.max_cell = max_cell
        self.grids = {layer: [] for layer in SHEETS}
        self.count = 0
        self.cells = []
        self.faces = {"x": [], "y": []}
        self.cut_parts = []
        self.cuts = {layer: [] for layer in CUTS}
        for layer in SHEETS:
            for polygon in extraction.layers[layer].merged().each():
                self.add_sheet(layer, polygon)

        columns = list(zip(*self.cells)) or [[]] * 6
        self.layer_of = np.array([layer for part in columns[0] for layer in part], dtype=object)
        self.grid_of, self.centre_x, self.centre_y, self.width_x, self.width_y = (
            np.concatenate(column) if len(column) else np.zeros(0) for column in columns[1:]
        )
        self.grid_of = self.grid_of.astype(int)
        self.net_of = np.array([
            self.grids[layer][int(grid)].net or UNLABELLED for layer, grid in zip(self.layer_of, self.grid_of)
        ], dtype=object)
        self.bounds = {
            layer: np.array([(g.xs[0], g.ys[0], g.xs[-1], g.ys[-1]) for g in grids]).reshape(-1, 4)
            for layer, grids in self.grids.items()
        }

    def add_sheet(self, layer, polygon):
        if not polygon.is_rectilinear():
            raise CheckFailure(f"{layer} shape at {um(polygon.bbox().center(), self.dbu)} is not rectilinear")
        points = list(polygon.each_point_hull())
        for hole in range(polygon.holes()):
            points += list(polygon.each_point_hole(hole))
        xs = grid_lines(sorted({p.x * self.dbu for p in points}), self.max_cell)
        ys = grid_lines(sorted({p.y * self.dbu for p in points}), self.max_cell)
        centre_x, centre_y = (xs[:-1] + xs[1:]) / 2, (ys[:-1] + ys[1:]) / 2
        dx, dy = np.diff(xs), np.diff(ys)

        # inside by the vertical edges crossed right of each cell centre
        inside = np.zeros((len(centre_y), len(centre_x)), dtype=bool)
        for edge in polygon.each_edge():
            if edge.p1.x == edge.p2.x:
                low, high = sorted((edge.p1.y * self.dbu, edge.p2.y * self.dbu))
                inside ^= np.outer((centre_y > low) & (centre_y < high), centre_x < edge.p1.x * self.dbu)

        index = np.full(inside.shape, -1)
        cells = int(inside.sum())
        index[inside] = self.count + np.arange(cells)
        rows, columns = np.nonzero(inside)
        number = len(self.grids[layer])
        self.grids[layer].append(Grid(polygon, self.extraction.net(layer, polygon), xs, ys, index))
        self.cells.append(([layer] * cells, np.full(cells, number), centre_x[columns], centre_y[rows],
                           dx[columns], dy[rows]))
        self.count += cells

        sheet = self.resistances[layer]
        left, right = index[:, :-1], index[:, 1:]
        both = (left >= 0) & (right >= 0)
        rows, columns = np.nonzero(both)
        conductance = dy[rows] / (sheet * (dx[columns] + dx[columns + 1]) / 2)
        self.faces["x"].append((left[both], right[both], conductance))
        bottom, top = index[:-1, :], index[1:, :]
        both = (bottom >= 0) & (top >= 0)
        rows, columns = np.nonzero(both)
        conductance = dx[columns] / (sheet * (dy[rows] + dy[rows + 1]) / 2)
        self.faces["y"].append((bottom[both], top[both], conductance))

    def covered(self, layer, box):
        """Cells of a layer under a box in um, each with the part of the box over it."""
        x1, y1, x2, y2 = box
        bounds = self.bounds[layer]
        near = (bounds[:, 0] < x2) & (bounds[:, 2] > x1) & (bounds[:, 1] < y2) & (bounds[:, 3] > y1)
        pieces = []
        for number in np.nonzero(near)[0]:
            grid = self.grids[layer][number]
            first = max(np.searchsorted(grid.xs, x1, "right") - 1, 0)
            last = min(np.searchsorted(grid.xs, x2, "left"), len(grid.xs) - 1)
            bottom = max(np.searchsorted(grid.ys, y1, "right") - 1, 0)
            top = min(np.searchsorted(grid.ys, y2, "left"), len(grid.ys) - 1)
            for row in range(bottom, top):
                for column in range(first, last):
                    part = (max(x1, grid.xs[column]), max(y1, grid.ys[row]),
                            min(x2, grid.xs[column + 1]), min(y2, grid.ys[row + 1]))
                    if grid.index[row, column] >= 0 and part[2] > part[0] and part[3] > part[1]:
                        pieces.append((grid.index[row, column], part))
        return pieces

    def add_cut(self, layer, box):
        # A cut is split into parallel parts, one for each pair of cells below and above that share its area.
        lower, upper = CUTS[layer]
        number = len(self.cuts[layer])
        self.cuts[layer].append(box)
        conductance = 1 / (self.resistances[layer] * (box[2] - box[0]) * (box[3] - box[1]))
        for low, (lx1, ly1, lx2, ly2) in self.covered(lower, box):
            for high, (hx1, hy1, hx2, hy2) in self.covered(upper, box):
                width, height = min(lx2, hx2) - max(lx1, hx1), min(ly2, hy2) - max(ly1, hy1)
                if width > 0 and height > 0:
                    self.cut_parts.append((low, high, width * height * conductance, layer, number))

    def locate(self, layer, point):
        for grid in self.grids[layer]:
            if grid.polygon.inside(point):
                return grid
        return None

    def assemble(self):
        def joined(parts):
            if not parts:
                return np.zeros(0, int), np.zeros(0, int), np.zeros(0)
            first, second, conductance = (np.concatenate(column) for column in zip(*parts))
            return first.astype(int), second.astype(int), conductance

        self.face_arrays = {axis: joined(parts) for axis, parts in self.faces.items()}
        columns = list(zip(*self.cut_parts)) or [[]] * 5
        self.cut_arrays = (np.array(columns[0], dtype=int), np.array(columns[1], dtype=int),
                           np.array(columns[2], dtype=float))
        first, second, conductance = (
            np.concatenate(column)
            for column in zip(self.face_arrays["x"], self.face_arrays["y"], self.cut_arrays)
        )
        branches = sparse.coo_matrix((conductance, (first, second)), shape=(self.count, self.count))
        branches = (branches + branches.T).tocsr()
        laplacian = sparse.diags(np.asarray(branches.sum(axis=1)).ravel()) - branches
        return laplacian.tocsr(), branches


def contacts(network, extraction, pieces, currents, dbu):
    """Diffusion licons, each carrying an even share of its piece's current into the li1 above it."""
    found = []
    for piece, current in zip(pieces, currents):
        on_piece = extraction.layers["licon_sd"] & db.Region(piece)
        boxes = [cut_box(polygon, "licon", dbu) for polygon in on_piece.each()]
        if not boxes and current.any():
            where = um(piece.bbox().center(), dbu)
            raise CheckFailure(f"diffusion at {where} carries current but has no licon")
        net = extraction.net("sd", piece)
        for box in boxes:
            cells = network.covered("li1", box)
            if not cells and current.any():
                raise CheckFailure(f"licon at ({(box[0] + box[2]) / 2:.3f}, {(box[1] + box[3]) / 2:.3f}) um"
                                   " carries current but lands on no li1")
            area = sum((x2 - x1) * (y2 - y1) for _, (x1, y1, x2, y2) in cells)
            weights = [(node, (x2 - x1) * (y2 - y1) / area) for node, (x1, y1, x2, y2) in cells]
            found.append(Contact(box, net, current / len(boxes), weights))
    return found


def cut_box(polygon, layer, dbu):
    box = polygon.bbox()
    if not polygon.is_box():
        raise CheckFailure(f"{shown(layer)} at {um(box.center(), dbu)} is not a rectangle")
    return box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu


# PORTS
def port_labels(layout, top):
    layer = layout.find_layer(DRAWING[PORT_LAYER][0], LABEL_DATATYPE)
    if layer is None:
        return []
    return [
        (shape.text.string.upper(), db.Point(shape.text.x, shape.text.y))
        for shape in top.shapes(layer).each() if shape.is_text()
    ]


def port_sink(network, name, point, dbu):
    """Cells that take a port's current: the largest square of met1 centred on its label."""
    grid = network.locate(PORT_LAYER, point)
    if grid is None:
        raise CheckFailure(f"port label {name} at {um(point, dbu)} is not on {PORT_LAYER}")

    # A sink of one cell would crowd the current into it and grow without bound as the cells shrink.
    region = db.Region(grid.polygon)
    low, high = 0, max(grid.polygon.bbox().width(), grid.polygon.bbox().height())
    while high - low > 1:
        half = (low + high) // 2
        square = db.Box(point.x - half, point.y - half, point.x + half, point.y + half)
        if (db.Region(square) - region).is_empty():
            low = half
        else:
            high = half
    nodes = grid.index[grid.index >= 0]
    distance = np.maximum(abs(network.centre_x[nodes] - point.x * dbu),
                          abs(network.centre_y[nodes] - point.y * dbu))
    return nodes[(distance <= low * dbu) | (distance == distance.min())]


# SOLUTION
def solve(network, laplacian, branches, injection, feeds, layout, top, dbu):
    _, component_of = connected_components(branches, directed=False)
    ports = {}
    for name, point in port_labels(layout, top):
        sink = port_sink(network, name, point, dbu)
        touched = sorted(set(component_of[sink]))
        if len(touched) > 1:
            raise CheckFailure(f"port label {name} at {um(point, dbu)} sits where {len(touched)} separate"
                               " pieces of metal meet, so its port is not one piece")
        ports.setdefault(touched[0], []).append((name, sink))
    port_nets = {name for entries in ports.values() for name, _ in entries}
    fed = {}
    for contact in feeds:
        for node, _ in contact.cells:
            fed.setdefault(component_of[node], set()).add(contact.net or UNLABELLED)

    voltages = np.zeros_like(injection)
    solved = []
    carrying = np.nonzero(np.abs(injection).sum(axis=1) > 0)[0]
    for component in sorted(set(component_of[carrying])):
        members = np.nonzero(component_of == component)[0]
        nets = sorted(fed.get(component, {UNLABELLED}))
        entries = ports.get(component, [])
        if not entries:
            if set(nets) & port_nets:
                where = f"({network.centre_x[members[0]]:.3f}, {network.centre_y[members[0]]:.3f}) um"
                raise CheckFailure(f"a piece of net {', '.join(nets)} at {where} carries current"
                                   " but does not reach its port")
            raise CheckFailure(f"net {', '.join(nets)} carries current but has no port label")
        names = sorted({name for name, _ in entries})
        if len(names) > 1:
            raise CheckFailure(f"ports {', '.join(names)} are connected and carry current")
        name, sink = entries[0]
        if len(entries) > 1:
            raise CheckFailure(f"port {name} has {len(entries)} labels on one piece of metal")
        if nets != [name]:
            raise CheckFailure(f"diffusion of net {', '.join(nets)} is connected to port {name}")

        free = np.setdiff1d(members, sink)
        try:
            voltages[free] = splu(laplacian[free][:, free].tocsc()).solve(injection[free])
        except RuntimeError as error:
            raise CheckFailure(f"cannot solve net {name}: {error}")

        # current conservation
        residual = laplacian[members] @ voltages - injection[members]
        in_sink = np.isin(members, sink)
        delivered = injection[members].sum(axis=0)
        scale = np.maximum(np.abs(injection[members]).sum(axis=0), 1e-12)
        if not np.isfinite(voltages[members]).all():
            raise CheckFailure(f"cannot solve net {name}: the solution is not finite")
        if (np.abs(residual[~in_sink]).max(axis=0, initial=0) > TOLERANCE * scale).any() or \
                (np.abs(residual[in_sink].sum(axis=0) + delivered) > TOLERANCE * scale).any():
            raise CheckFailure(f"current is not conserved on net {name}")
        network.net_of[members] = name
        solved.append(f"{name} {np.abs(delivered).max():.3f} mA")
    print(f"port currents (largest over the states): {', '.join(solved)}")
    return voltages


# FIGURES
def sheet_densities(network, voltages):
    squares = np.zeros_like(voltages)
    for axis, length in (("x", network.width_y), ("y", network.width_x)):
        first, second, conductance = network.face_arrays[axis]
        flow = conductance[:, None] * (voltages[first] - voltages[second])
        through = np.zeros_like(voltages)
        np.add.at(through, first, flow)
        np.add.at(through, second, flow)
        squares += (through / (2 * length[:, None])) ** 2
    density = np.sqrt(squares)

    # mean over the window, within the cell's own shape
    averaged = np.zeros_like(density)
    for grids in network.grids.values():
        for grid in grids:
            inside = grid.index >= 0
            nodes = grid.index[inside]
            across, along = window(grid.ys, WINDOW_UM / 2), window(grid.xs, WINDOW_UM / 2)
            area = (across @ inside @ along.T)[inside]
            for state in range(density.shape[1]):
                values = np.zeros(inside.shape)
                values[inside] = density[nodes, state]
                averaged[nodes, state] = (across @ values @ along.T)[inside] / area
    return averaged


def window(lines, half):
    """Length of each cell (columns) inside the window around each cell centre (rows)."""
    centres = (lines[:-1] + lines[1:]) / 2
    low = np.maximum(lines[None, :-1], centres[:, None] - half)
    high = np.minimum(lines[None, 1:], centres[:, None] + half)
    return np.clip(high - low, 0, None)


def cut_currents(network, voltages, layer, feeds):
    if layer == "licon":
        return np.abs(np.array([contact.current for contact in feeds]))
    currents = np.zeros((len(network.cuts[layer]), voltages.shape[1]))
    parts = [(low, high, g, number) for low, high, g, kind, number in network.cut_parts if kind == layer]
    for low, high, g, number in parts:
        currents[number] += g * (voltages[low] - voltages[high])
    return np.abs(currents)


def worst_of(layer, values, xs, ys, nets, shapes, states):
    per_item = values.max(axis=1)
    item = int(np.argmax(per_item))
    state = int(np.argmax(values[item]))
    by_shape = {}
    for shape, value in zip(shapes, per_item):
        by_shape[shape] = max(by_shape.get(shape, 0.0), value)
    return Worst(layer, float(values[item, state]), float(xs[item]), float(ys[item]), states[state].name,
                 str(nets[item]), np.array(list(by_shape.values())))


def figures(network, voltages, feeds, states):
    worst = {}
    density = sheet_densities(network, voltages)
    for layer in SHEETS:
        nodes = np.nonzero(network.layer_of == layer)[0]
        if len(nodes):
            worst[layer] = worst_of(layer, density[nodes], network.centre_x[nodes], network.centre_y[nodes],
                                    network.net_of[nodes], network.grid_of[nodes], states)
    for layer, (lower, upper) in CUTS.items():
        boxes = [contact.box for contact in feeds] if layer == "licon" else network.cuts[layer]
        if not boxes:
            continue
        centres = np.array([((x1 + x2) / 2, (y1 + y2) / 2) for x1, y1, x2, y2 in boxes])
        nets = []
        for box in boxes:
            cells = network.covered(upper if lower is None else lower, box)
            nets.append(network.net_of[cells[0][0]] if cells else UNLABELLED)
        currents = cut_currents(network, voltages, layer, feeds)
        numbers = np.arange(len(boxes))
        worst[layer] = worst_of(layer, currents, centres[:, 0], centres[:, 1], nets, numbers, states)
    return worst


def judge(worst, limits, max_fraction):
    print(f"limits are {max_fraction:g} of the kit's DCCURRENTDENSITY AVERAGE")
    print(f"{'layer':<6} {'worst':>8} {'unit':<6} {'limit':>8} {'ratio':>7} {'x_um':>9} {'y_um':>9}"
          "  state / net")
    failures = []
    highest = None
    for layer in LAYER_ORDER:
        if layer not in worst:
            continue
        entry = worst[layer]
        unit = "mA/um" if layer in SHEETS else "mA"
        place = f"{entry.x:>9.3f} {entry.y:>9.3f}  {entry.state} / {entry.net}"
        if layer not in limits:
            if layer in UNJUDGED:
                print(f"{shown(layer):<6} {entry.value:>8.4f} {unit:<6} no kit figure, not judged {place}")
            else:
                failures.append(f"the tech LEF gives no DCCURRENTDENSITY for {shown(layer)}")
            continue
        limit = max_fraction * limits[layer]
        ratio = entry.value / limit
        print(f"{shown(layer):<6} {entry.value:>8.4f} {unit:<6} {limit:>8.3f} {ratio:>7.3f} {place}")
        if ratio > 1:
            kind = "shapes" if layer in SHEETS else "cuts"
            over = int((entry.per_shape > limit).sum())
            failures.append(
                f"{shown(layer)} {entry.value:.3f} {unit} at {entry.where()}, over {limit:.3f} {unit}"
                f" (ratio {ratio:.3f}), {over} of {len(entry.per_shape)} {kind} over"
            )
        if highest is None or ratio > highest[0]:
            highest = (ratio, f"{shown(layer)} at {entry.where()}")
    if highest is None and not failures:
        failures.append("no judged layer in the layout")
    return failures, highest


# CHECK
def check(layout, top, devices, states, limits, resistances, ground, max_fraction):
    dbu = layout.dbu
    extraction = Extraction(layout, top)
    pieces, currents = diffusion_currents(extraction, devices, ground, states, dbu)
    if not currents.any():
        raise CheckFailure("no device carries current in any dc state")

    network = Network(extraction, dbu, resistances, MAX_CELL_UM)
    feeds = contacts(network, extraction, pieces, currents, dbu)
    injection = np.zeros((network.count, len(states)))
    for contact in feeds:
        for node, weight in contact.cells:
            injection[node] += weight * contact.current
    for layer in CUTS:
        if layer != "licon":
            for polygon in extraction.layers[layer].merged().each():
                network.add_cut(layer, cut_box(polygon, layer, dbu))

    laplacian, branches = network.assemble()
    voltages = solve(network, laplacian, branches, injection, feeds, layout, top, dbu)
    return judge(figures(network, voltages, feeds, states), limits, max_fraction)


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    return str(Path(root, *parts)) if root else None


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check the DC current density of a matched transistor array."
    )
    parser.add_argument("--gds", required=True)
    parser.add_argument("--spice", required=True)
    parser.add_argument("--sizing", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--ground", default="VSS")
    parser.add_argument("--tech-lef", default=kit_file(
        "sky130A", "libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef"))
    parser.add_argument("--magic-tech", default=kit_file("sky130A", "libs.tech", "magic", "sky130A.tech"))
    parser.add_argument("--max-fraction", type=float, default=0.5)
    args = parser.parse_args(argv)

    cell = args.cell
    try:
        if not args.max_fraction > 0:
            raise CheckFailure(f"--max-fraction must be positive, not {args.max_fraction:g}")
        if args.tech_lef is None or args.magic_tech is None:
            raise CheckFailure("PDK_ROOT is not set and no tech LEF or Magic tech file is named")
        limits = read_lef_limits(args.tech_lef)
        resistances = read_magic_resistances(args.magic_tech)
        layout, top = read_layout(args.gds, cell)
        devices = read_subcircuit(args.spice, cell)
        states = read_states(args.sizing, cell, devices)
        failures, highest = check(layout, top, devices, states, limits, resistances, args.ground.upper(),
                                  args.max_fraction)
    except CheckFailure as failure:
        failures, highest = [str(failure)], None

    for failure in failures:
        print(f"current FAIL {cell}: {failure}")
    if failures:
        return 1
    ratio, where = highest
    print(f"current PASS {cell}: worst ratio {ratio:.3f} ({where})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
