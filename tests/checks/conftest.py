import importlib.util
import sys
from pathlib import Path

import klayout.db as db
import pytest

CHECKER = Path(__file__).resolve().parents[2] / "checks" / "centroid.py"

# the checks import their shared SPICE reader from beside them
sys.path.insert(0, str(CHECKER.parent))

QUAD = {
    "M1": ("IFP_INT", "LOP", "A"),
    "M2": ("IFN_INT", "LON", "A"),
    "M3": ("IFN_INT", "LOP", "B"),
    "M4": ("IFP_INT", "LON", "B"),
}

# GEOMETRY IN NM
GATE_PITCH = 500
GATE_LENGTH = 150
GATE_WIDTH = 1000
ROW_PITCH = 3000
RING_SPACE = 1000
RING_WIDTH = 500

DIFF, TAP, POLY, LICON = (65, 20), (65, 44), (66, 20), (66, 44)
LI1, LI1_LABEL, MCON, MET1, MET1_LABEL, MET1_PIN = (67, 20), (67, 5), (67, 44), (68, 20), (68, 5), (68, 16)
PSDM, NSDM = (94, 20), (93, 44)


def load_checker():
    spec = importlib.util.spec_from_file_location("centroid", CHECKER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class ArrayBuilder:
    def __init__(self, directory, devices=QUAD, cell="quad_array", ground="VSS", pins=False):
        self.directory = Path(directory)
        self.pins = pins
        self.devices = devices
        self.cell = cell
        self.ground = ground
        self.fingers = {}
        self.rows = 0
        self.array_shapes = []
        self.ring_shapes = []

    def row(self, pattern, shift=0.0):
        gates = []
        for token in pattern.split():
            if token == "D":
                gates.append((self.ground, None, None))
                continue
            drain, gate, source = self.devices[token]
            gates += [(gate, source, drain), (gate, drain, source)]
            self.fingers[token] = self.fingers.get(token, 0) + 2

        # diffusion nets between gates
        sides = []
        for left, right in zip([None] + gates, gates + [None]):
            nets = {net for net in (left and left[2], right and right[1]) if net}
            if len(nets) > 1:
                raise ValueError(f"row '{pattern}' shorts {sorted(nets)}")
            sides.append(nets.pop() if nets else self.ground)

        y = self.rows * ROW_PITCH
        x0 = round(shift * 1000)
        self.rows += 1
        centres = [x0 + i * GATE_PITCH for i in range(len(gates))]
        reach = GATE_PITCH - GATE_LENGTH // 2
        diffusion = db.Box(centres[0] - reach, y, centres[-1] + reach, y + GATE_WIDTH)
        self.draw(DIFF, diffusion)
        self.draw(NSDM, diffusion.enlarged(125, 125))
        for x, (net, _, _) in zip(centres, gates):
            self.draw(POLY, db.Box(x - GATE_LENGTH // 2, y - 150, x + GATE_LENGTH // 2, y + GATE_WIDTH + 500))
            self.draw(POLY, db.Box(x - 150, y + GATE_WIDTH + 200, x + 150, y + GATE_WIDTH + 500))
            self.contact(x, y + GATE_WIDTH + 350, net, metal=True)
        for x, net in zip([centres[0] - GATE_PITCH] + centres, sides):
            self.contact(x + GATE_PITCH // 2, y + GATE_WIDTH // 2, net)

    def contact(self, x, y, net, metal=False, shapes=None):
        shapes = self.array_shapes if shapes is None else shapes
        self.draw(LICON, db.Box(x - 85, y - 85, x + 85, y + 85), shapes)
        self.draw(LI1, db.Box(x - 120, y - 120, x + 120, y + 120), shapes)
        label = LI1_LABEL
        if metal:
            self.draw(MCON, db.Box(x - 85, y - 85, x + 85, y + 85), shapes)
            self.draw(MET1, db.Box(x - 120, y - 120, x + 120, y + 120), shapes)
            label = MET1_LABEL
        if metal and self.pins:
            self.draw(MET1_PIN, db.Box(x - 100, y - 100, x + 100, y + 100), shapes)
            label = MET1_PIN
        self.draw(label, db.Text(net, db.Trans(db.Vector(x, y))), shapes)

    def draw(self, layer, shape, shapes=None):
        (self.array_shapes if shapes is None else shapes).append((layer, shape))

    def ring(self, net="VSS", gap=False):
        extent = db.Box()
        for layer, shape in self.array_shapes:
            if isinstance(shape, db.Box):
                extent += shape
        inner = extent.enlarged(RING_SPACE, RING_SPACE)
        outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
        tap = db.Region(outer) - db.Region(inner)
        if gap:
            middle = outer.center().x
            tap -= db.Region(db.Box(middle - 300, outer.bottom, middle + 300, inner.bottom))
        implant = db.Region(outer.enlarged(125, 125)) - db.Region(inner.enlarged(-125, -125))
        self.draw(TAP, tap, self.ring_shapes)
        self.draw(PSDM, implant, self.ring_shapes)
        self.contact(inner.left - RING_WIDTH // 2, outer.center().y, net, shapes=self.ring_shapes)

    def write(self, extra=None, omit=(), hierarchical=False):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(self.cell)
        array = top
        if hierarchical:
            array = layout.create_cell(self.cell + "_tiles")
            top.insert(db.CellInstArray(array.cell_index(), db.Trans()))
        for cell, shapes in ((array, self.array_shapes), (top, self.ring_shapes)):
            for layer, shape in shapes:
                cell.shapes(layout.layer(*layer)).insert(shape)
        self.directory.mkdir(parents=True, exist_ok=True)
        gds = self.directory / f"{self.cell}.gds"
        layout.write(str(gds))

        devices = {name: (self.devices[name], count) for name, count in self.fingers.items()
                   if name not in omit}
        for name, nets in (extra or {}).items():
            devices[name] = (nets, 2)
        ports = sorted({net for nets, _ in devices.values() for net in nets} | {self.ground})
        lines = [
            f"* {self.cell}, written by the centroid tests",
            f".subckt {self.cell} {' '.join(ports[:3])}",
            f"+ {' '.join(ports[3:])}",
        ]
        for name, ((drain, gate, source), count) in devices.items():
            for finger in range(count):
                nodes = f"{drain} {gate} {source} {self.ground}"
                lines.append(f"X{name}_{finger} {nodes} sky130_fd_pr__nfet_01v8 W=1 L=0.15")
        lines.append(f".ends {self.cell}")
        spice = self.directory / f"{self.cell}.spice"
        spice.write_text("\n".join(lines) + "\n")
        return gds, spice


@pytest.fixture
def array(tmp_path):
    return lambda directory=tmp_path, **options: ArrayBuilder(directory, **options)


@pytest.fixture
def checker_path():
    return CHECKER


@pytest.fixture
def run_check(capsys):
    checker = load_checker()

    def run(gds, spice, *options):
        code = checker.main(["--gds", str(gds), "--spice", str(spice), *options])
        return code, capsys.readouterr().out.splitlines()

    return run
