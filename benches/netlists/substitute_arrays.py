#!/usr/bin/env python3
import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from merge_fingers import (Device, NetlistError, Parser, is_transistor, logical_lines, positional,  # noqa: E402
                           read_text)

FINGER = re.compile(r"(.+)_\d+$")
GROUNDS = ("0", "gnd")


# READING
def subcircuits(text, path):
    """Each subcircuit's ports and element lines, in the file's order."""
    found, scope = {}, None
    for where, line in logical_lines(text, path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        lead = words[0].lower()
        if lead == ".subckt":
            if scope is not None:
                raise NetlistError(f"{path} line {where}: .subckt inside the subcircuit {scope}")
            if len(words) < 3:
                raise NetlistError(f"{path} line {where}: .subckt needs a name and ports")
            scope = words[1]
            found[scope] = (words[2:], [])
        elif lead == ".ends":
            if scope is None:
                raise NetlistError(f"{path} line {where}: .ends outside a subcircuit")
            scope = None
        elif lead.startswith("."):
            continue
        elif scope is None:
            raise NetlistError(f"{path} line {where}: the element {words[0]} stands outside a subcircuit")
        else:
            found[scope][1].append((where, line))
    if scope is not None:
        raise NetlistError(f"{path}: the subcircuit {scope} has no .ends")
    return found


def only(found, name, path):
    if name not in found:
        raise NetlistError(f"{path} holds no subcircuit {name}")
    return found[name]


# PORTS OF AN ARRAY IN THE BLOCK
def placement(array, schematic, block, path):
    """The block's transistors that the array's fingers add up to, and the block net of each array port."""
    ports, lines = schematic
    fingers = {}
    for where, line in lines:
        words = line.split()
        if not is_transistor(words):
            raise NetlistError(f"{path} line {where}: the array {array} holds '{words[0]}', not a transistor")
        device = Device(where, line, words, path)
        match = FINGER.fullmatch(device.name)
        fingers.setdefault(match[1] if match else device.name, []).append(device)

    devices = {}
    for where, line in block[1]:
        words = line.split()
        if is_transistor(words):
            devices[words[0].lower()] = Device(where, line, words, path)

    net_of, replaced = {}, []
    for name, group in fingers.items():
        target = devices.get(name.lower())
        if target is None:
            raise NetlistError(f"the block has no transistor {name} for the fingers of {array}")
        if any(target.values.get(key, 1) != 1 for key in ("m", "mult")):
            raise NetlistError(f"the block's {target.name} has a multiplier, which this substitution does not read")
        width = math.fsum(device.values["w"] for device in group)
        count = math.fsum(device.values["nf"] for device in group)
        same = (all(device.model.lower() == target.model.lower() for device in group)
                and all(math.isclose(device.values["l"], target.values["l"], rel_tol=1e-9) for device in group)
                and math.isclose(width, target.values["w"], rel_tol=1e-9)
                and math.isclose(count, target.values["nf"], rel_tol=1e-9))
        if not same:
            raise NetlistError(f"the fingers of {name} in {array} (W {width:g}, nf {count:g}) are not the block's "
                               f"{target.name} (W {target.values['w']:g}, nf {target.values['nf']:g}, "
                               f"L {target.values['l']:g}, {target.model})")
        for device in group:
            inner = [net for net in device.nets if net not in ports]
            if inner:
                raise NetlistError(f"{path}: {device.name} of {array} reaches {inner[0]}, which is no port")
            for port, net in zip(device.nets, target.nets):
                if net_of.setdefault(port, net) != net:
                    raise NetlistError(f"the port {port} of {array} meets both {net_of[port]} and {net} in the block")
        replaced.append(target.name.lower())

    missing = [port for port in ports if port not in net_of]
    if missing:
        raise NetlistError(f"the port {missing[0]} of {array} reaches no transistor of the block")
    return net_of, replaced


# RENAMING
def renamed(node, instance, net_of, path):
    base, separator, piece = node.partition("__")
    if node.lower() in GROUNDS:
        return node
    if base not in net_of:
        raise NetlistError(f"{path}: the node {node} is neither a port of {instance} nor a piece of one")
    return f"{net_of[base]}__{instance}_{piece}" if separator else net_of[base]


# DEVICES AS LVS SEES THEM
def totals(devices, path):
    """Width and finger count of each device, keyed by model, length and nets, without shorted dummies."""
    found = defaultdict(lambda: [0.0, 0.0])
    for device in devices:
        if any(device.values.get(key, 1) != 1 for key in ("m", "mult")):
            raise NetlistError(f"{path}: {device.name} has a multiplier, which this substitution does not read")
        nets = [node.partition("__")[0].lower() for node in device.nets]
        if len(set(nets)) == 1:
            continue
        key = (device.model.lower(), f"{device.values['l']:.6g}", tuple(sorted((nets[0], nets[2]))), nets[1], nets[3])
        found[key][0] += device.values["w"]
        found[key][1] += device.values["nf"]
    return found


def same_devices(array, schematic, extracted, path):
    for key in sorted(set(schematic) | set(extracted)):
        drawn, wanted = extracted.get(key, [0.0, 0.0]), schematic.get(key, [0.0, 0.0])
        if not all(math.isclose(a, b, rel_tol=1e-6) for a, b in zip(drawn, wanted)):
            raise NetlistError(f"{path}: the extracted {array} holds W {drawn[0]:g} in {drawn[1]:g} fingers of "
                               f"{key[0]} L {key[1]} on {' '.join(key[2])} gate {key[3]}, where its schematic "
                               f"holds W {wanted[0]:g} in {wanted[1]:g}")


def inlined(instance, extracted, net_of, path):
    ports, lines = extracted
    if set(ports) != set(net_of):
        raise NetlistError(f"{path}: the extracted ports {' '.join(ports)} are not the schematic's "
                           f"{' '.join(net_of)}")
    out, devices = [], []
    for where, line in lines:
        words = line.split()
        nodes = positional(words[1:])
        wiring = words[0][0].lower() in "rc" and len(nodes) >= 3 and "=" not in "".join(words[:4])
        if not wiring and not is_transistor(words):
            raise NetlistError(f"{path} line {where}: the extracted {instance} holds '{words[0]}', which is neither "
                               f"wiring nor a transistor")
        if not wiring:
            devices.append(Device(where, line, words, path))
        count = 2 if wiring else len(nodes) - 1
        named = [renamed(node, instance, net_of, path) for node in words[1:count + 1]]
        out.append(" ".join([f"{words[0]}_{instance}", *named, *words[count + 1:]]))
    return out, devices


# COMMAND
def substitute(block_path, cell, arrays):
    block_found = subcircuits(read_text(block_path), block_path)
    block = only(block_found, cell, block_path)
    lines = [f"* {cell} with its arrays as extracted, written by substitute_arrays.py",
             f".subckt {cell} {' '.join(block[0])}"]
    removed, added = set(), []
    for schematic_path, extracted_path in arrays:
        schematic_found = subcircuits(read_text(schematic_path), schematic_path)
        if len(schematic_found) != 1:
            raise NetlistError(f"{schematic_path} holds {len(schematic_found)} subcircuits, not one array")
        [(array, schematic)] = schematic_found.items()
        net_of, replaced = placement(array, schematic, block, schematic_path)
        if removed & set(replaced):
            raise NetlistError(f"{array} replaces a transistor that another array replaced already")
        removed |= set(replaced)
        extracted = only(subcircuits(read_text(extracted_path), extracted_path), array, extracted_path)
        body, devices = inlined(array, extracted, net_of, extracted_path)
        fingers = [Device(where, line, line.split(), schematic_path) for where, line in schematic[1]]
        same_devices(array, totals(fingers, schematic_path), totals(devices, extracted_path), extracted_path)
        added += [f"* {array}, from {extracted_path}", *body]
    lines += [line for _, line in block[1] if line.split()[0].lower() not in removed]
    return lines + added + [f".ends {cell}"], len(removed)


def main(argv=None):
    parser = Parser(prog="substitute_arrays.py",
                    description="Writes a block's schematic flat with extracted arrays in place of their transistors.")
    parser.add_argument("block", help="the block's schematic")
    parser.add_argument("output")
    parser.add_argument("--cell", default="gilbert_mixer")
    parser.add_argument("--array", action="append", required=True, metavar="SCHEMATIC=EXTRACTED",
                        help="an array's per-finger schematic and its extracted netlist")
    try:
        args = parser.parse_args(argv)
        arrays = []
        for text in args.array:
            schematic, separator, extracted = text.partition("=")
            if not separator or not schematic or not extracted:
                raise NetlistError(f"--array {text}: give SCHEMATIC=EXTRACTED")
            arrays.append((Path(schematic), Path(extracted)))
        lines, count = substitute(Path(args.block), args.cell, arrays)
        try:
            Path(args.output).write_text("\n".join(lines) + "\n")
        except OSError as error:
            raise NetlistError(f"cannot write {args.output}: {error.strerror}") from None
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.output}: {count} transistors of {args.cell} replaced by {len(arrays)} extracted arrays")
    return 0


if __name__ == "__main__":
    sys.exit(main())
