#!/usr/bin/env python3
"""Static VSS drop under the tail fingers of gm_array, from its netlist extracted with wire resistance."""
import argparse
import math
import os
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "checks"))
import spice  # noqa: E402

CELL = "gm_array"
PORTS = ("A", "B", "RF_GP", "RF_GN", "SA", "SB", "VTAIL", "VSS")
GATE = "VTAIL"
GROUND = "VSS"
SIDES = ("SA", "SB")
LIBRARY = Path("sky130A/libs.tech/combined/sky130.lib.spice")

# BIAS IN V
FIXED = {"A": 0.7, "B": 0.7, "RF_GP": 0.0, "RF_GN": 0.0}
TAIL_DRAIN = 0.3

# GATE SEARCH IN V
COARSE = (0.0, 1.8, 0.02)
FINE_SPAN = 0.02
FINE_STEP = 2e-4
SETTLED = 1e-3

FIGURE = re.compile(r"^(\S+)\s+=\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class BenchFailure(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: dict


@dataclass
class Finger:
    device: str
    side: str
    terminal: str
    width: float
    length: float
    column: str = None
    drop: float = None
    contact: float = None
    wiring: float = None


# SPICE
def net_of(node):
    return node.split("__", 1)[0].upper()


def read_subcircuit(path):
    """Ports, devices and resistors of CELL; node names keep their case."""
    statements = spice.statements(path, BenchFailure, "netlist")

    ports, devices, resistors = None, [], []
    current = None
    for number, line in statements:
        words = line.split()
        keyword = words[0].lower()
        inside = current is not None and current.lower() == CELL
        if keyword == ".subckt" and len(words) >= 2 and current is None:
            current = words[1]
            if current.lower() == CELL:
                if ports is not None:
                    raise BenchFailure(f"{path}:{number}: second .subckt {CELL}")
                ports = words[2:]
        elif keyword == ".ends" and current is not None and [word.lower() for word in words[1:]] in ([], [current.lower()]):
            current = None
        elif keyword == ".end" and len(words) == 1 and current is None:
            pass
        elif keyword.startswith("x") and current is not None:
            positional = [word for word in words if "=" not in word]
            parameters = words[len(positional):]
            if len(positional) != 6 or not all(re.fullmatch(r"\w+=\S+", word) for word in parameters):
                raise BenchFailure(f"{path}:{number}: cannot parse '{line}'")
            if inside:
                sizes = dict(word.lower().split("=", 1) for word in parameters)
                devices.append(Device(*positional, {key: spice.value(value) for key, value in sizes.items()}))
        elif keyword.startswith("r") and current is not None:
            ohms = spice.value(words[3]) if len(words) == 4 else None
            if ohms is None or ohms <= 0:
                raise BenchFailure(f"{path}:{number}: cannot parse '{line}'")
            if inside:
                resistors.append((words[0], words[1], words[2], ohms))
        elif keyword.startswith("c") and current is not None:
            farads = spice.value(words[3]) if len(words) == 4 else None
            if farads is None or farads < 0:
                raise BenchFailure(f"{path}:{number}: cannot parse '{line}'")
        else:
            raise BenchFailure(f"{path}:{number}: cannot parse '{line}'")

    if current is not None:
        raise BenchFailure(f"{path}: .subckt {current} has no .ends")
    if ports is None:
        raise BenchFailure(f"{path}: no .subckt {CELL}")
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise BenchFailure(f"{path}: .subckt {CELL} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    return ports, devices, resistors


def tail_fingers(path, devices):
    fingers = []
    for device in devices:
        if net_of(device.gate) != GATE:
            continue
        ends = {net_of(device.drain): device.drain, net_of(device.source): device.source}
        sides = [side for side in SIDES if side in ends]
        if GROUND not in ends or len(sides) != 1:
            raise BenchFailure(f"{path}: {device.name} has its gate on {GATE} but joins {device.drain} and"
                               f" {device.source}, not {GROUND} and one of {', '.join(SIDES)}")
        width, length = (device.parameters.get(key) for key in ("w", "l"))
        if not (width and length):
            raise BenchFailure(f"{path}: {device.name} has no w and l")
        fingers.append(Finger(device.name, sides[0], ends[GROUND], width, length))
    for side in SIDES:
        if not any(finger.side == side for finger in fingers):
            raise BenchFailure(f"{path}: no device with its gate on {GATE} between {side} and {GROUND}")
    return fingers


def compare_tails(extracted, schematic, names):
    for side in SIDES:
        views = [[finger for finger in fingers if finger.side == side] for fingers in (extracted, schematic)]
        widths = [sum(finger.width for finger in fingers) for fingers in views]
        lengths = [sorted({finger.length for finger in fingers}) for fingers in views]
        if abs(widths[0] - widths[1]) > 0.01 * widths[1] or lengths[0] != lengths[1]:
            sizes = [f"{len(fingers)} finger{'s' * (len(fingers) != 1)} {width:g} um wide in all,"
                     f" L {', '.join(f'{value:g}' for value in length)} um"
                     for fingers, width, length in zip(views, widths, lengths)]
            raise BenchFailure(f"the extracted {side} tail has {sizes[0]}, the schematic's {names[side]} {sizes[1]}")


def tail_names(path, fingers):
    names = {}
    for finger in fingers:
        match = re.fullmatch(r"[xX](.+?)(?:_\d+)?", finger.device)
        name = match.group(1).upper() if match else finger.device.upper()
        if names.setdefault(finger.side, name) != name:
            raise BenchFailure(f"{path}: {finger.side} is fed by both {names[finger.side]} and {name}")
    if len(set(names.values())) != len(SIDES):
        raise BenchFailure(f"{path}: one device, {names[SIDES[0]]}, feeds both {' and '.join(SIDES)}")
    return names


# DECK
def renamed(path, name):
    lines = Path(path).read_text().splitlines()
    pattern = re.compile(rf"(?i)^(\s*\.(?:subckt|ends)\s+){CELL}(?=\s|$)")
    return "\n".join(pattern.sub(lambda match: match.group(1) + name, line) for line in lines) + "\n"


def bench_node(view, port):
    return port.lower() if port.upper() in FIXED or port.upper() == GATE else f"{port.lower()}_{view}"


def write_deck(run_dir, corner, current_ma, views):
    lines = [
        f"* tail drop bench for {CELL}",
        f".lib $PDK_ROOT/{LIBRARY} {corner}",
    ]
    for view, (path, ports) in views.items():
        (run_dir / f"{view}.spice").write_text(renamed(path, f"{CELL}_{view}"))
        lines.append(f".include {view}.spice")
    for view, (_, ports) in views.items():
        lines.append(f"X{view} {' '.join(bench_node(view, port) for port in ports)} {CELL}_{view}")

    # sources
    for port, volts in FIXED.items():
        lines.append(f"V{port.lower()} {port.lower()} 0 {volts}")
    lines.append(f"V{GATE.lower()} {GATE.lower()} 0 {COARSE[0]}")
    for view in views:
        for side in SIDES:
            lines.append(f"V{side.lower()}_{view} {side.lower()}_{view} 0 {TAIL_DRAIN}")
        lines.append(f"V{GROUND.lower()}_{view} {GROUND.lower()}_{view} 0 0")

    # The gate bias is found on the schematic's SA tail, first on a coarse sweep and then on a fine one
    # around the first answer, and both views are then solved at it.
    target = current_ma * 1e-3
    gate = f"v{GATE.lower()}"
    lines += [
        ".control",
        "set num_threads=1",
        f"dc {gate} {COARSE[0]} {COARSE[1]} {COARSE[2]}",
        f"let tail = -i(v{SIDES[0].lower()}_schematic)",
        f"meas dc vtail_coarse when tail={target:.9g}",
        f"let low = vtail_coarse - {FINE_SPAN}",
        f"let high = vtail_coarse + {FINE_SPAN}",
        f"dc {gate} $&low $&high {FINE_STEP}",
        f"let tail = -i(v{SIDES[0].lower()}_schematic)",
        f"meas dc vtail_fine when tail={target:.9g}",
        f"alter {gate} dc = $&vtail_fine",
        "op",
        "set numdgt=12",
        f"let vtail_v = v({GATE.lower()})",
        "print vtail_v",
    ]
    for view in views:
        for side in SIDES:
            lines += [f"let current_{side.lower()}_{view}_ma = -i(v{side.lower()}_{view}) * 1000",
                      f"print current_{side.lower()}_{view}_ma"]
    lines += ["print all", ".endc", ".end"]
    (run_dir / "tail_drop.sp").write_text("\n".join(lines) + "\n")
    return run_dir / "tail_drop.sp"


def run_ngspice(run_dir, deck):
    text = spice.run(run_dir, deck, BenchFailure)
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def figure(figures, name):
    if name not in figures:
        raise BenchFailure(f"ngspice printed no {name}")
    return figures[name]


# VSS NETWORK
def vss_graph(path, resistors):
    graph, names = {}, {}
    for name, first, second, ohms in resistors:
        nets = {net_of(first), net_of(second)}
        if GROUND in nets and len(nets) > 1:
            raise BenchFailure(f"{path}: {name} joins {first} to {second}")
        if nets == {GROUND}:
            graph.setdefault(first.upper(), []).append((second.upper(), ohms))
            graph.setdefault(second.upper(), []).append((first.upper(), ohms))
            names.update({first.upper(): first, second.upper(): second})
    if not graph:
        raise BenchFailure(f"{path}: no resistor on {GROUND}, the netlist was extracted without wire resistance")
    return graph, names


def current_path(start, port, graph, volts):
    """Nodes from a terminal to the port, each step along the resistor that carries most current away."""
    path = [start]
    while path[-1] != port:
        node = path[-1]
        steps = [((volts(node) - volts(neighbour)) / ohms, neighbour) for neighbour, ohms in graph.get(node, [])]
        steps = [step for step in steps if step[0] > 0]
        if not steps:
            raise BenchFailure(f"no current leaves {node} on its way to {port}")
        path.append(max(steps)[1])
    return path


def split_drops(fingers, port, graph, volts):
    # Each finger's current is followed from its terminal, resistor by resistor, along the branch that
    # carries most of it, down to the port. The first node on that path that another finger's path also
    # reaches is where their currents meet, normally the column node where Magic's contact and diffusion
    # resistors of a column join. The drop from the terminal to that node is the contact share and the
    # rest, from that node to the port, is the wiring. A finger that meets no other has all its drop as contact.
    paths = [current_path(finger.terminal.upper(), port, graph, volts) for finger in fingers]
    for index, (finger, path) in enumerate(zip(fingers, paths)):
        others = set()
        for other, nodes in enumerate(paths):
            if other != index:
                others.update(nodes)
        finger.column = next((node for node in path if node in others), port)
        finger.drop = volts(finger.terminal.upper()) - volts(port)
        finger.contact = volts(finger.terminal.upper()) - volts(finger.column)
        finger.wiring = volts(finger.column) - volts(port)


# MEASUREMENT
def measure(extracted, schematic, run_dir, current_ma, corner):
    if not (math.isfinite(current_ma) and current_ma > 0):
        raise BenchFailure(f"--current-ma must be positive, not {current_ma:g}")
    if "PDK_ROOT" not in os.environ:
        raise BenchFailure("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"], LIBRARY)
    try:
        sections = re.findall(r"(?mi)^\.lib\s+(\S+)\s*$", library.read_text())
    except OSError as error:
        raise BenchFailure(f"cannot read the kit's models: {error}")
    if corner not in sections:
        raise BenchFailure(f"the kit's models have no corner {corner}")

    schematic_ports, schematic_devices, _ = read_subcircuit(schematic)
    schematic_fingers = tail_fingers(schematic, schematic_devices)
    names = tail_names(schematic, schematic_fingers)
    ports, devices, resistors = read_subcircuit(extracted)
    fingers = tail_fingers(extracted, devices)
    compare_tails(fingers, schematic_fingers, names)
    graph, node_names = vss_graph(extracted, resistors)

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = write_deck(run_dir, corner, current_ma,
                      {"schematic": (schematic, schematic_ports), "extracted": (extracted, ports)})
    figures = run_ngspice(run_dir, deck)

    # schematic tails at the target
    schematic_ma = {side: figure(figures, f"current_{side.lower()}_schematic_ma") for side in SIDES}
    for side, value in schematic_ma.items():
        if abs(value - current_ma) > SETTLED * current_ma:
            raise BenchFailure(f"the schematic's {side} tail carries {value:.5f} mA at the found bias, not {current_ma:g} mA")
    extracted_ma = {side: figure(figures, f"current_{side.lower()}_extracted_ma") for side in SIDES}

    # extracted VSS nodes
    port_names = {port.upper(): bench_node("extracted", port) for port in ports}

    def volts(node):
        key = port_names.get(node, f"xextracted.{node.lower()}")
        return figure(figures, key)

    split_drops(fingers, GROUND, graph, volts)
    for finger in fingers:
        finger.column = node_names.get(finger.column, finger.column)

    results = {
        "vtail_v": figure(figures, "vtail_v"),
        "tail_current_schematic_ma": schematic_ma[SIDES[0]],
    }
    for side in SIDES:
        results[f"tail_current_{names[side].lower()}_ma"] = extracted_ma[side]
    results["tail_current_loss_pct"] = max(100 * (1 - extracted_ma[side] / schematic_ma[side]) for side in SIDES)
    drops = [1e3 * finger.drop for finger in fingers]
    results["drop_min_mv"] = min(drops)
    results["drop_mean_mv"] = statistics.fmean(drops)
    results["drop_max_mv"] = max(drops)
    results["contact_drop_mean_mv"] = statistics.fmean(1e3 * finger.contact for finger in fingers)
    results["wiring_drop_mean_mv"] = statistics.fmean(1e3 * finger.wiring for finger in fingers)
    return fingers, names, results


def report(fingers, names):
    print(f"{len(fingers)} tail fingers: " + ", ".join(
        f"{sum(finger.side == side for finger in fingers)} of {names[side]} on {side}" for side in SIDES))
    print(f"{'device':<8} {'tail':<4} {'terminal':<24} {'column':<24} {'drop_mV':>8} {'contact_mV':>10} {'wiring_mV':>9}")
    for finger in fingers:
        print(f"{finger.device:<8} {names[finger.side]:<4} {finger.terminal:<24} {finger.column:<24}"
              f" {1e3 * finger.drop:>8.4f} {1e3 * finger.contact:>10.4f} {1e3 * finger.wiring:>9.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the VSS drop under the tails of gm_array.")
    parser.add_argument("--extracted", required=True)
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--run-dir", required=True)
    parser.add_argument("--current-ma", type=float, default=0.8)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--max-drop-mv", type=float, default=2.0)
    args = parser.parse_args(argv)

    try:
        if not (math.isfinite(args.max_drop_mv) and args.max_drop_mv > 0):
            raise BenchFailure(f"--max-drop-mv must be positive, not {args.max_drop_mv:g}")
        fingers, names, results = measure(args.extracted, args.schematic, args.run_dir, args.current_ma, args.corner)
    except BenchFailure as failure:
        print(f"tail_drop FAIL {CELL}: {failure}")
        return 1

    report(fingers, names)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    worst = results["drop_max_mv"]
    if worst > args.max_drop_mv:
        print(f"tail_drop FAIL {CELL}: worst drop {worst:.4f} mV, above {args.max_drop_mv:g} mV")
        return 1
    print(f"tail_drop PASS {CELL}: worst drop {worst:.4f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
