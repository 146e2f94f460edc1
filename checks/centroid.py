#!/usr/bin/env python3
import argparse
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

import spice

# LAYERS
DRAWING = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "psdm": (94, 20),
}
LABEL_DATATYPE = 5
PIN_DATATYPE = 16
METALS = ("li1", "met1", "met2", "met3")
STACK = (
    ("sd", "licon_sd"), ("tap", "licon_tap"), ("poly", "licon_poly"),
    ("licon_sd", "li1"), ("licon_tap", "li1"), ("licon_poly", "li1"),
    ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
    ("met2", "via2"), ("via2", "met3"),
)


class CheckFailure(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    fingers: int = 1

    @property
    def key(self):
        return self.gate, frozenset((self.drain, self.source))


@dataclass
class Gate:
    box: db.Box
    net: str
    sides: list
    device: str = None

    def where(self, dbu):
        centre = self.box.center()
        return f"gate at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"


# SPICE
def read_subcircuit(path, cell):
    statements = spice.statements(path, CheckFailure, "SPICE file")

    devices = {}
    current = None
    found = False
    for number, line in statements:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) >= 2 and current is None:
            current = words[1]
            instances = set()
            found = found or current.lower() == cell.lower()
        elif keyword == ".ends" and current is not None and words[1:] in ([], [current]):
            current = None
        elif keyword == ".end" and len(words) == 1 and current is None:
            pass
        elif keyword.startswith("x") and current is not None:
            finger = parse_instance(words)
            if finger is None:
                raise CheckFailure(f"{path}:{number}: cannot parse '{line}'")
            if words[0].upper() in instances:
                raise CheckFailure(f"{path}:{number}: {words[0]} is declared twice")
            instances.add(words[0].upper())
            if current.lower() == cell.lower():
                add_finger(devices, finger, path, number)
        else:
            raise CheckFailure(f"{path}:{number}: cannot parse '{line}'")

    if current is not None:
        raise CheckFailure(f"{path}: .subckt {current} has no .ends")
    if not found:
        raise CheckFailure(f"{path}: no .subckt {cell}")
    if not devices:
        raise CheckFailure(f"{path}: .subckt {cell} has no devices")
    return devices


def parse_instance(words):
    positional = [word for word in words if "=" not in word]
    parameters = words[len(positional):]
    if len(positional) != 6 or not all(re.fullmatch(r"\w+=\S+", word) for word in parameters):
        return None
    match = re.fullmatch(r"(.+)_\d+", words[0])
    name = match.group(1) if match else words[0]
    name = name[1:] if name[:1] in "xX" and len(name) > 1 else name
    drain, gate, source = (node.upper() for node in words[1:4])
    return Device(name, drain, gate, source)


def add_finger(devices, finger, path, number):
    known = devices.get(finger.name)
    if known is None:
        devices[finger.name] = finger
    elif known.key != finger.key:
        raise CheckFailure(f"{path}:{number}: fingers of {finger.name} connect to different nets")
    else:
        known.fingers += 1


# LAYOUT
def read_layout(path, name):
    if not Path(path).is_file():
        raise CheckFailure(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckFailure(f"cannot read GDS file {path}: {error}")

    if name:
        if not layout.has_cell(name):
            raise CheckFailure(f"no cell {name} in {path}")
        return layout, layout.cell(name)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckFailure(f"{path} has {len(tops)} top cells, name one with --cell")
    return layout, tops[0]


def inside_point(polygon):
    points = list(polygon.decompose_trapezoids()[0].each_point())
    return db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


class Extraction:
    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(top.name, layout.dbu)

        def shapes(layer, datatype, kind=db.Region):
            return kind(top.begin_shapes_rec(layout.layer(layer, datatype)))

        drawn = {name: shapes(*spec) for name, spec in DRAWING.items()}
        self.gates = drawn["diff"] & drawn["poly"]
        self.taps = drawn["tap"] & drawn["psdm"]
        # Contacts are split by what they land on: a diffusion contact that touches a poly edge
        # must not short source or drain to the gate.
        conductors = dict(drawn)
        conductors["sd"] = drawn["diff"] - drawn["poly"]
        conductors["licon_sd"] = drawn["licon"] & conductors["sd"]
        conductors["licon_tap"] = drawn["licon"] & drawn["tap"]
        conductors["licon_poly"] = (drawn["licon"] & drawn["poly"]) - drawn["diff"]
        self.layers = conductors
        for name in ("sd", "tap", "poly", "licon_sd", "licon_tap", "licon_poly",
                     "mcon", "via", "via2") + METALS:
            self.l2n.register(conductors[name], name)
            self.l2n.connect(conductors[name])
        for lower, upper in STACK:
            self.l2n.connect(conductors[lower], conductors[upper])

        # labels and pins
        for metal in METALS:
            layer = DRAWING[metal][0]
            pins = shapes(layer, PIN_DATATYPE)
            labels = shapes(layer, LABEL_DATATYPE, db.Texts)
            pin_labels = shapes(layer, PIN_DATATYPE, db.Texts)
            self.l2n.register(pins, metal + "_pin")
            self.l2n.register(labels, metal + "_label")
            self.l2n.register(pin_labels, metal + "_pin_label")
            self.l2n.connect(pins)
            self.l2n.connect(conductors[metal], pins)
            self.l2n.connect(conductors[metal], labels)
            self.l2n.connect(pins, pin_labels)
        self.l2n.extract_netlist()

    def net(self, layer, polygon):
        net = self.l2n.probe_net(self.layers[layer], inside_point(polygon))
        return net.name.upper() if net is not None and net.name else None

    def gate_list(self):
        gates = []
        for polygon in self.gates.each():
            touching = self.layers["sd"].interacting(db.Region(polygon))
            sides = [self.net("sd", piece) for piece in touching.each()]
            gates.append(Gate(polygon.bbox(), self.net("poly", polygon), sides))
        return gates

    def ring_net(self):
        for polygon in self.taps.each():
            for hole in range(polygon.holes()):
                inner = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
                if (self.gates - inner).is_empty():
                    return True, self.net("tap", polygon)
        return False, None


# CHECKS
def assign(gates, devices, ground, dbu):
    failures = []
    owners = {}
    for device in devices.values():
        if device.key in owners:
            failures.append(f"{owners[device.key]} and {device.name} connect to the same nets")
        owners[device.key] = device.name

    for gate in gates:
        if gate.net == ground:
            continue
        if len(gate.sides) != 2:
            failures.append(f"{gate.where(dbu)} touches {len(gate.sides)} diffusion regions, not 2")
            continue
        gate.device = owners.get((gate.net, frozenset(gate.sides)))
        if gate.device is None:
            nets = ", ".join(net or "(unlabelled)" for net in [gate.net] + gate.sides)
            failures.append(f"{gate.where(dbu)} (nets {nets}) matches no device and is not a dummy")
    return failures


def group_rows(gates):
    rows = []
    top = None
    for gate in sorted(gates, key=lambda g: g.box.bottom):
        if rows and gate.box.bottom < top:
            rows[-1].append(gate)
            top = max(top, gate.box.top)
        else:
            rows.append([gate])
            top = gate.box.top
    return [sorted(row, key=lambda g: g.box.center().x) for row in rows]


def unit_pitch(rows, dbu):
    spacings = [
        (right.box.center().x - left.box.center().x) * dbu
        for row in rows for left, right in zip(row, row[1:])
    ]
    if not spacings:
        raise CheckFailure("no row has two gates, the unit pitch is undefined")
    return 2 * statistics.median(spacings)


def check(layout, top, devices, ground, max_fraction):
    extraction = Extraction(layout, top)
    dbu = layout.dbu
    gates = extraction.gate_list()
    if not gates:
        raise CheckFailure("no gates (diff AND poly) in the layout")

    failures = assign(gates, devices, ground, dbu)
    rows = group_rows(gates)
    pitch = unit_pitch(rows, dbu)
    bounds = db.Box()
    for gate in gates:
        bounds += gate.box
    centre = bounds.center()
    dummies = sum(gate.net == ground for gate in gates)
    print(f"{len(gates)} gates, {dummies} dummies, {len(rows)} rows")
    print(f"array centre ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um, unit pitch {pitch:.3f} um")

    # centroids
    print(f"{'device':<12} {'gates':>5} {'dx_um':>8} {'dy_um':>8} {'dist_um':>8} {'fraction':>8}")
    drifts = []
    for device in devices.values():
        centres = [gate.box.center() for gate in gates if gate.device == device.name]
        if not centres:
            print(f"{device.name:<12} {0:>5} {'-':>8} {'-':>8} {'-':>8} {'-':>8}")
            failures.append(f"{device.name} has no gate in the layout")
            continue
        if len(centres) != device.fingers:
            failures.append(
                f"{device.name} has {len(centres)} gates in the layout, {device.fingers} in the netlist"
            )
        dx = (sum(p.x for p in centres) / len(centres) - centre.x) * dbu
        dy = (sum(p.y for p in centres) / len(centres) - centre.y) * dbu
        distance = (dx * dx + dy * dy) ** 0.5
        fraction = distance / pitch
        print(f"{device.name:<12} {len(centres):>5} {dx:>8.3f} {dy:>8.3f} {distance:>8.3f} {fraction:>8.3f}")
        if distance > max_fraction * pitch:
            drifts.append((distance, device.name))
    for distance, name in sorted(drifts, key=lambda drift: -drift[0]):
        failures.append(
            f"{name} centroid {distance:.3f} um from the array centre,"
            f" {distance / pitch:.3f} of the unit pitch (limit {max_fraction:g})"
        )

    # row ends
    for row in rows:
        y = row[0].box.center().y * dbu
        for end, gate in (("first", row[0]), ("last", row[-1])):
            if gate.net != ground:
                owner = gate.device or f"a gate on net {gate.net or '(unlabelled)'}"
                failures.append(f"{end} gate of the row at y {y:.3f} um is {owner}, not a dummy")

    # guard ring
    closed, net = extraction.ring_net()
    if not closed:
        failures.append("no closed p+ tap ring around all gates")
    else:
        print(f"guard ring on net {net or '(unlabelled)'}")
        if net != ground:
            failures.append(f"guard ring is on net {net or '(unlabelled)'}, not {ground}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the common centroid of a matched transistor array.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--spice", required=True)
    parser.add_argument("--cell")
    parser.add_argument("--ground", default="VSS")
    parser.add_argument("--max-fraction", type=float, default=0.1)
    args = parser.parse_args(argv)

    cell = args.cell or Path(args.gds).stem
    try:
        if not args.max_fraction > 0:
            raise CheckFailure(f"--max-fraction must be positive, not {args.max_fraction:g}")
        layout, top = read_layout(args.gds, args.cell)
        cell = top.name
        devices = read_subcircuit(args.spice, cell)
        failures = check(layout, top, devices, args.ground.upper(), args.max_fraction)
    except CheckFailure as failure:
        failures = [str(failure)]

    for failure in failures:
        print(f"centroid FAIL {cell}: {failure}")
    if failures:
        return 1
    print(f"centroid PASS {cell}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
