#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

SUMMED = ("w", "nf", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
WRITTEN = ("w", "l", "nf", "ad", "as", "pd", "ps")
MOS_MODEL = re.compile(r"(^|__)[np]fet_", re.I)
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12,
         "mil": 25.4e-6}


class NetlistError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    # argparse would print its usage as well, and the command promises one error line
    def error(self, message):
        raise NetlistError(message)


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    return value if math.isfinite(value) else None


def natural(name):
    return [int(part) if part.isdigit() else part.lower() for part in re.split(r"(\d+)", name)]


def positional(words):
    return [word for word in words if "=" not in word]


# READING
def logical_lines(text, path):
    lines = []
    for where, line in enumerate(text.splitlines(), 1):
        if not line.startswith("+"):
            lines.append((where, line))
        elif lines and lines[-1][1].split() and not lines[-1][1].lstrip().startswith("*"):
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            raise NetlistError(f"{path} line {where}: a continuation follows no element")
    return lines


def is_transistor(words):
    if words[0][0].upper() == "M":
        return True
    model = positional(words[1:])[-1:]
    return bool(model) and bool(MOS_MODEL.search(model[0]))


class Device:
    def __init__(self, where, line, words, path):
        self.line, self.name = line, words[0]
        nodes = positional(words[1:])
        if words[1:len(nodes) + 1] != nodes:
            raise NetlistError(f"{path} line {where}: a parameter stands before the model in '{line.strip()}'")
        if len(nodes) != 5:
            raise NetlistError(f"{path} line {where}: a transistor needs four nets and a model in '{line.strip()}'")
        *self.nets, self.model = nodes
        self.values = {}
        for word in words[len(nodes) + 1:]:
            key, _, text = word.partition("=")
            value = number(text)
            if not key or value is None:
                raise NetlistError(f"{path} line {where}: cannot read the parameter '{word}'")
            if key.lower() in self.values:
                raise NetlistError(f"{path} line {where}: the parameter {key} is given twice")
            self.values[key.lower()] = value
        for key in ("w", "l"):
            if not self.values.get(key, 0) > 0:
                raise NetlistError(f"{path} line {where}: {self.name} has no positive {key}")
        self.values.setdefault("nf", 1.0)
        if not self.values["nf"] >= 1:
            raise NetlistError(f"{path} line {where}: {self.name} has nf under 1")

    def shorted(self):
        return len({net.lower() for net in self.nets}) == 1

    def key(self):
        # drain and source are interchangeable, as in LVS; a different finger width stays apart,
        # because the model is binned on the width of one finger
        drain, gate, source, body = (net.lower() for net in self.nets)
        given = tuple(name for name in SUMMED[2:] if name in self.values)
        others = tuple(sorted((name, f"{value:.9g}") for name, value in self.values.items() if name not in SUMMED))
        finger = f"{self.values['w'] / self.values['nf']:.9g}"
        return self.model.lower(), tuple(sorted((drain, source))), gate, body, finger, given, others


def value(words, letter, where, line, path):
    texts = positional(words[3:])[:1] + [word.partition("=")[2] for word in words[3:]
                                         if word.lower().startswith(letter + "=")]
    found = number(texts[0]) if texts else None
    if found is None:
        kind = {"r": "resistor", "c": "capacitor"}[letter]
        raise NetlistError(f"{path} line {where}: cannot read the {kind} '{line.strip()}'")
    return found


# MERGING
def combined(group):
    """The merged device's name, nets in drain gate source body order, model and parameters."""
    first = min(group, key=lambda device: natural(device.name))

    # the net that is drain for most of the width stays drain, the first name on a tie
    pair = sorted(first.nets[::2], key=str.lower)
    width = {net.lower(): 0.0 for net in pair}
    for device in group:
        width[device.nets[0].lower()] += device.values["w"]
    index = 0 if width[pair[0].lower()] >= width[pair[1].lower()] else 1
    drain, source = pair[index], pair[1 - index]

    sums = {name: [] for name in SUMMED}
    for device in group:
        turned = device.nets[0].lower() != drain.lower()
        for name in SUMMED:
            if name in device.values:
                sums[SWAPPED.get(name, name) if turned else name].append(device.values[name])
    values = {**first.values, **{name: math.fsum(parts) for name, parts in sums.items() if parts}}
    order = [name for name in WRITTEN if name in values] + sorted(name for name in values if name not in WRITTEN)
    return first.name, [drain, first.nets[1], source, first.nets[3]], first.model, {name: values[name] for name in order}


def card(name, nets, model, values):
    return " ".join([name, *nets, model] + [f"{key}={value:.10g}" for key, value in values.items()])


def merged(group):
    if len(group) == 1:
        return group[0].line
    return card(*combined(group))


def merge(text, path):
    output, subcircuits, farads = [], 0, []
    counts = {"before": 0, "after": 0, "shorted": 0, "resistors": 0, "capacitors": 0}
    scope, groups = None, {}

    for where, line in logical_lines(text, path):
        words = line.split()
        card = words[0].lower() if words else "*"
        if card.startswith("*"):
            output.append(line)
            continue

        # CARDS
        if card == ".subckt":
            if scope is not None:
                raise NetlistError(f"{path} line {where}: .subckt inside the subcircuit {scope}")
            if len(words) < 2:
                raise NetlistError(f"{path} line {where}: .subckt has no name")
            scope, subcircuits, groups = words[1], subcircuits + 1, {}
            output.append(line)
            continue
        if card == ".ends":
            if scope is None:
                raise NetlistError(f"{path} line {where}: .ends outside a subcircuit")
            for slot, group in groups.values():
                output[slot] = merged(group)
            counts["after"] += len(groups)
            scope = None
            output.append(line)
            continue
        if card.startswith("."):
            output.append(line)
            continue

        # ELEMENTS
        if scope is None:
            raise NetlistError(f"{path} line {where}: the element {words[0]} stands outside a subcircuit")
        if card[0] not in "rcxm" or len(positional(words)) < 3 or "=" in "".join(words[:3]):
            raise NetlistError(f"{path} line {where}: cannot read '{line.strip()}'")
        if card[0] == "r":
            value(words, "r", where, line, path)
            counts["resistors"] += 1
        elif card[0] == "c":
            farads.append(0.0 if words[1].lower() == words[2].lower() else value(words, "c", where, line, path))
            counts["capacitors"] += 1
        elif is_transistor(words):
            device = Device(where, line, words, path)
            counts["before"] += 1
            # a transistor with all four terminals on one net carries nothing, and LVS drops it too
            if device.shorted():
                counts["shorted"] += 1
                continue
            slot, group = groups.setdefault(device.key(), (len(output), []))
            if slot == len(output):
                output.append(None)
            group.append(device)
            continue
        output.append(line)

    if scope is not None:
        raise NetlistError(f"{path}: the subcircuit {scope} has no .ends")
    if not subcircuits:
        raise NetlistError(f"{path} holds no subcircuit")
    return output, counts, math.fsum(farads)


# COMMAND
def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise NetlistError(f"{path} is not text") from None


def command(argv, prog, description, transform, header, summary):
    """Reads one netlist, writes what transform makes of it, and prints summary's line or one error."""
    parser = Parser(prog=prog, description=description)
    parser.add_argument("netlist")
    parser.add_argument("output")
    try:
        args = parser.parse_args(argv)
        source = Path(args.netlist)
        lines, counts, farads = transform(read_text(source), source)
        try:
            Path(args.output).write_text(f"* {source.name} {header}\n" + "\n".join(lines) + "\n")
        except OSError as error:
            raise NetlistError(f"cannot write {args.output}: {error.strerror}") from None
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{source}: {summary(counts, farads)}")
    return 0


def main(argv=None):
    return command(argv, "merge_fingers.py", "Merges the parallel fingers of each transistor.", merge,
                   "with its parallel fingers merged by merge_fingers.py",
                   lambda counts, farads: f"{counts['before']} devices before, {counts['after']} after "
                                          f"({counts['shorted']} shorted dropped), {counts['resistors']} resistors, "
                                          f"{farads * 1e15:.6g} fF in {counts['capacitors']} capacitors")


if __name__ == "__main__":
    sys.exit(main())
