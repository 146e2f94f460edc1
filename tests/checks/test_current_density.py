import importlib
import json
import os
import random
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

CHECKS = Path(__file__).resolve().parents[2] / "checks"
KIT_LEF = Path(os.environ.get("PDK_ROOT", "nokit"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "techlef",
               "sky130_fd_sc_hd__nom.tlef")

DIFF, POLY, LICON, LI1, LI1_LABEL = (65, 20), (66, 20), (66, 44), (67, 20), (67, 5)
MCON, MET1, MET1_LABEL, VIA1, MET2 = (67, 44), (68, 20), (68, 5), (68, 44), (69, 20)

# KIT FIGURES AT HALF
MET1_LIMIT = 1.4
VIA1_LIMIT = 0.145
MCON_LIMIT = 0.18

# STAND-IN GEOMETRY IN NM
FINGER_WIDTH = 1000
GATE_LENGTH = 150
FIRST_CONTACT = 215
CONTACT_PITCH = 360
VIA_PITCH = 320


@dataclass
class Side:
    width: float = 0.5
    length: float = 4.0
    contacts: int = 3
    vias: int = 0
    port: bool = True
    gap: bool = False


class StandIn:
    """One nfet finger, drain to the left and source to the right, each routed to a met1 port label."""

    def __init__(self, directory, drain=None, source=None, cell="stand_in"):
        self.directory = Path(directory)
        self.cell = cell
        self.shapes = []
        centre = FINGER_WIDTH // 2
        self.centre = centre
        reach = [FIRST_CONTACT + (side.contacts - 1) * CONTACT_PITCH + 145 for side in (drain, source)]
        self.draw(DIFF, db.Box(-reach[0], 0, reach[1], FINGER_WIDTH))
        self.draw(POLY, db.Box(-GATE_LENGTH // 2, -130, GATE_LENGTH // 2, FINGER_WIDTH + 130))
        self.draw(POLY, db.Box(-150, FINGER_WIDTH + 130, 150, FINGER_WIDTH + 570))
        gate_contact = FINGER_WIDTH + 350
        self.draw(LICON, db.Box(-85, gate_contact - 85, 85, gate_contact + 85))
        self.draw(LI1, db.Box(-170, gate_contact - 170, 170, gate_contact + 170))
        self.draw(LI1_LABEL, db.Text("G", db.Trans(db.Vector(0, gate_contact))))
        self.route(-1, "D", drain)
        self.route(1, "S", source)

    def draw(self, layer, shape):
        self.shapes.append((layer, shape))

    def box(self, direction, near, far, half, layer):
        """Box from near to far (nm outwards from the gate) and half wide about the diffusion centre."""
        x1, x2 = sorted((direction * near, direction * far))
        self.draw(layer, db.Box(x1, self.centre - half, x2, self.centre + half))

    def route(self, direction, net, side):
        half = round(side.width * 500)
        length = round(side.length * 1000)
        centres = [FIRST_CONTACT + i * CONTACT_PITCH for i in range(side.contacts)]
        for centre in centres:
            self.box(direction, centre - 85, centre + 85, 85, LICON)
            self.box(direction, centre - 85, centre + 85, 85, MCON)
        self.box(direction, centres[0] - 165, centres[-1] + 165, 170, LI1)
        self.draw(LI1_LABEL, db.Text(net, db.Trans(db.Vector(direction * centres[0], self.centre))))

        start = centres[0] - 145
        if not side.vias:
            if side.gap:
                middle = (start + length) // 2
                self.box(direction, start, middle - 200, half, MET1)
                self.box(direction, middle + 200, length, half, MET1)
            else:
                self.box(direction, start, length, half, MET1)
            self.label(direction, net, side, length - half)
            return

        # met1, a column of vias up, met2, a column of vias down, a met1 pad with the port
        turn = length // 2
        self.box(direction, start, turn, half, MET1)
        self.vias(direction, turn - 160, side.vias)
        self.box(direction, turn - 320, length, half, MET2)
        self.vias(direction, length - 160, side.vias)
        self.box(direction, length - 320, length, half, MET1)
        self.label(direction, net, side, length - 160)

    def vias(self, direction, at, count):
        first = self.centre - (count - 1) * VIA_PITCH // 2
        for i in range(count):
            y = first + i * VIA_PITCH
            x1, x2 = sorted((direction * (at - 75), direction * (at + 75)))
            self.draw(VIA1, db.Box(x1, y - 75, x2, y + 75))

    def label(self, direction, net, side, at):
        if side.port:
            self.draw(MET1_LABEL, db.Text(net, db.Trans(db.Vector(direction * at, self.centre))))

    def write(self, states):
        self.directory.mkdir(parents=True, exist_ok=True)
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(self.cell)
        for layer, shape in self.shapes:
            top.shapes(layout.layer(*layer)).insert(shape)
        gds = self.directory / f"{self.cell}.gds"
        layout.write(str(gds))
        spice = self.directory / f"{self.cell}.spice"
        spice.write_text(
            f"* {self.cell}, written by the current density tests\n"
            f".subckt {self.cell} D G S VSS\n"
            "XM1_0 D G S VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15\n"
            f".ends {self.cell}\n"
        )
        return gds, spice, write_sizing(self.directory, self.cell, states)


def write_sizing(directory, cell, states):
    sizing = Path(directory) / "sizing.json"
    entries = [{"name": name, "currents_ma": currents} for name, currents in states]
    sizing.write_text(json.dumps({"kit": "sky130", "arrays": [{"name": cell, "dc_states": entries}]}))
    return sizing


def stand_in(directory, current=0.3, drain=None, source=None, states=None):
    builder = StandIn(directory, drain or Side(), source or Side())
    return builder.write(states or [("on", {"M1": current})])


def rows(lines):
    table = {}
    for line in lines:
        words = line.split()
        if words and words[0] in ("li1", "licon", "mcon", "met1", "via1", "met2"):
            table[words[0]] = line
    return table


def figure(lines, layer):
    return float(rows(lines)[layer].split()[1])


def ratio(lines, layer):
    return float(rows(lines)[layer].split()[4])


def place(lines, layer):
    return rows(lines)[layer].split("/")[-1].strip(), rows(lines)[layer].split()[-3]


def failures(lines):
    return [line for line in lines if line.startswith("current FAIL")]


@pytest.fixture
def checker(monkeypatch):
    monkeypatch.syspath_prepend(str(CHECKS))
    return importlib.import_module("current_density")


@pytest.fixture
def run_check(checker, capsys):
    def run(gds, spice, sizing, *options, cell="stand_in"):
        code = checker.main(["--gds", str(gds), "--spice", str(spice), "--sizing", str(sizing),
                             "--cell", cell, *options])
        return code, capsys.readouterr().out.splitlines()

    return run


# HAND CALCULATIONS
@pytest.mark.parametrize("width", [0.2, 0.5])
def test_straight_wire_carries_current_over_width(tmp_path, run_check, width):
    current = 0.25
    code, lines = run_check(*stand_in(tmp_path, current, Side(width=width), Side(width=width)))
    assert code == 0, lines
    assert figure(lines, "met1") == pytest.approx(current / width, rel=0.01)
    assert figure(lines, "licon") == pytest.approx(current / 3, rel=1e-3)
    assert ratio(lines, "met1") == pytest.approx(current / width / MET1_LIMIT, rel=0.01)
    assert lines[-1].startswith("current PASS stand_in: worst ratio ")


def test_via_array_shares_current(tmp_path, run_check):
    current = 0.4
    drain = Side(width=1.3, length=6.0, contacts=4, vias=4)
    code, lines = run_check(*stand_in(tmp_path, current, drain, Side(width=1.0, contacts=4)))
    assert code == 0, lines
    assert figure(lines, "via1") == pytest.approx(current / 4, rel=0.03)
    assert place(lines, "via1")[0] == "D"


def test_li1_strap_carries_current_over_width(tmp_path, run_check):
    builder = StandIn(tmp_path, Side(contacts=1), Side())

    # the drain mcon moved to the far end of a li1 strap 0.34 um wide
    builder.shapes = [(layer, shape) for layer, shape in builder.shapes
                      if not (layer == MCON and shape.bbox().center().x < 0)]
    builder.draw(LI1, db.Box(-2000, 330, -50, 670))
    builder.draw(MCON, db.Box(-1920, 415, -1750, 585))
    code, lines = run_check(*builder.write([("on", {"M1": 0.15})]))
    assert code == 0, lines
    assert figure(lines, "li1") == pytest.approx(0.15 / 0.34, rel=0.01)
    assert place(lines, "li1")[0] == "D"


def test_unjudged_layers_are_reported(tmp_path, run_check):
    code, lines = run_check(*stand_in(tmp_path))
    assert code == 0
    for layer in ("li1", "licon"):
        assert "no kit figure, not judged" in rows(lines)[layer]
    assert re.search(r"port currents .*D 0\.300 mA.*S 0\.300 mA", "\n".join(lines))


def test_finger_of_a_real_transistor(array, run_check, tmp_path):
    code, lines = run_check(*small_transistor(array, tmp_path, 0.1), cell="quad_array")
    assert code == 0, lines
    assert "4 gates, 2 dummies, 1 dc states" in lines[0]

    # two fingers of 0.05 mA meet on the one drain contact, each source contact takes one
    assert figure(lines, "licon") == pytest.approx(0.1, rel=1e-3)
    assert place(lines, "licon")[0] == "IFP_INT"
    assert figure(lines, "mcon") == pytest.approx(0.1, rel=1e-3)
    assert figure(lines, "via1") == pytest.approx(0.1, rel=1e-3)
    assert figure(lines, "met2") == pytest.approx(0.1 / 0.2, rel=0.01)


def small_transistor(array, directory, current):
    builder = array()
    builder.row("D M1 D")

    # drain through met2 to a port below, sources down to a met1 bus
    for x in (250, 750, 1250):
        builder.draw(MCON, db.Box(x - 85, 415, x + 85, 585))
        builder.draw(MET1, db.Box(x - 120, 380, x + 120, 620))
    for x in (250, 1250):
        builder.draw(MET1, db.Box(x - 120, -1500, x + 120, 620))
    builder.draw(MET1, db.Box(130, -1740, 1370, -1500))
    builder.draw(MET1_LABEL, db.Text("A", db.Trans(db.Vector(1250, -1620))))
    builder.draw(VIA1, db.Box(675, 425, 825, 575))
    builder.draw(MET2, db.Box(650, -2400, 850, 600))
    builder.draw(VIA1, db.Box(675, -2375, 825, -2225))
    builder.draw(MET1, db.Box(630, -2420, 870, -2180))
    builder.draw(MET1_LABEL, db.Text("IFP_INT", db.Trans(db.Vector(750, -2300))))
    gds, spice = builder.write()
    return gds, spice, write_sizing(directory, "quad_array", [("on", {"M1": current})])


def test_grid_refinement_converges(array, run_check, checker, tmp_path, monkeypatch):
    inputs = small_transistor(array, tmp_path, 0.1)
    code, coarse = run_check(*inputs, cell="quad_array")
    assert code == 0, coarse
    monkeypatch.setattr(checker, "MAX_CELL_UM", checker.MAX_CELL_UM / 2)
    code, fine = run_check(*inputs, cell="quad_array")
    assert code == 0, fine
    for layer in ("mcon", "met1", "via1", "met2"):
        assert ratio(fine, layer) == pytest.approx(ratio(coarse, layer), rel=0.03), layer


# LIMITS
def test_limits_line_names_the_fraction(tmp_path, run_check):
    code, lines = run_check(*stand_in(tmp_path, 0.15), "--max-fraction", "0.25")
    assert code == 0, lines
    assert "limits are 0.25 of the kit's DCCURRENTDENSITY AVERAGE" in lines
    assert rows(lines)["met1"].split()[3] == "0.700"


@pytest.mark.parametrize("scale, code", [(0.99, 0), (1.01, 1)])
def test_wire_at_the_limit(tmp_path, run_check, scale, code):
    current = scale * MET1_LIMIT * 0.3
    side = Side(width=0.3, contacts=4)
    result, lines = run_check(*stand_in(tmp_path, current, side, side))
    assert result == code, lines
    assert ratio(lines, "met1") == pytest.approx(scale, abs=0.002)
    if code:
        assert failures(lines) == [line for line in lines if line.startswith("current FAIL stand_in: met1 ")]
        assert "2 of " in failures(lines)[0] and "shapes over" in failures(lines)[0]
    else:
        assert lines[-1].startswith(f"current PASS stand_in: worst ratio {scale:.3f} (met1 at (")


@pytest.mark.parametrize("scale, code", [(0.99, 0), (1.01, 1)])
def test_via_at_the_limit(tmp_path, run_check, scale, code):
    current = scale * VIA1_LIMIT
    drain = Side(width=0.5, contacts=2, vias=1)
    result, lines = run_check(*stand_in(tmp_path, current, drain))
    assert result == code, lines
    assert ratio(lines, "via1") == pytest.approx(scale, abs=0.001)
    assert ratio(lines, "mcon") < 1
    if code:
        assert len(failures(lines)) == 1
        assert failures(lines)[0].startswith("current FAIL stand_in: via1 0.146 mA at (")
        assert "net D" in failures(lines)[0] and "2 of 2 cuts over" in failures(lines)[0]
    else:
        assert lines[-1].startswith(f"current PASS stand_in: worst ratio {scale:.3f} (via1 at (")


def test_every_failing_layer_is_named(tmp_path, run_check):
    code, lines = run_check(*stand_in(tmp_path, 1.0, Side(width=0.5, contacts=2, vias=1)))
    assert code == 1
    named = [line.split(": ", 1)[1].split()[0] for line in failures(lines)]
    assert named == ["mcon", "met1", "via1", "met2"], lines


# WORST PLACE
@pytest.mark.parametrize("drain, source, net", [(0.3, 0.5, "D"), (0.5, 0.3, "S")])
def test_narrower_wire_is_named(tmp_path, run_check, drain, source, net):
    code, lines = run_check(*stand_in(tmp_path, 0.3, Side(width=drain), Side(width=source)))
    assert code == 0, lines
    assert figure(lines, "met1") == pytest.approx(1.0, rel=0.01)
    assert place(lines, "met1")[0] == net
    assert f"net {net}, state on)" in lines[-1]


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_worst_of_two_states(tmp_path, run_check, order):
    currents = {"low": 0.2, "high": 0.3}
    states = [(name, {"M1": currents[name]}) for name in order]
    code, lines = run_check(*stand_in(tmp_path, states=states))
    assert code == 0, lines
    assert figure(lines, "met1") == pytest.approx(0.3 / 0.5, rel=0.01)
    assert figure(lines, "licon") == pytest.approx(0.1, rel=1e-3)
    assert rows(lines)["met1"].split()[-3] == "high"
    assert "state high)" in lines[-1]


# PORTS
def test_net_without_port_fails(tmp_path, run_check):
    code, lines = run_check(*stand_in(tmp_path, drain=Side(port=False)))
    assert code == 1
    assert failures(lines) == ["current FAIL stand_in: net D carries current but has no port label"]


def test_label_off_met1_fails(tmp_path, run_check):
    builder = StandIn(tmp_path, Side(), Side())
    builder.draw(MET1_LABEL, db.Text("X", db.Trans(db.Vector(0, -3000))))
    code, lines = run_check(*builder.write([("on", {"M1": 0.3})]))
    assert code == 1
    assert failures(lines) == ["current FAIL stand_in: port label X at (0.000, -3.000) um is not on met1"]


def test_floating_piece_fails(tmp_path, run_check):
    code, lines = run_check(*stand_in(tmp_path, drain=Side(gap=True)))
    assert code == 1
    assert len(failures(lines)) == 1
    assert re.fullmatch(r"current FAIL stand_in: a piece of net D at \(.*\) um carries current"
                        r" but does not reach its port", failures(lines)[0])


def test_two_labels_of_one_port_on_one_piece_fail(tmp_path, run_check):
    builder = StandIn(tmp_path, Side(), Side())
    builder.draw(MET1_LABEL, db.Text("D", db.Trans(db.Vector(-2000, 500))))
    code, lines = run_check(*builder.write([("on", {"M1": 0.3})]))
    assert code == 1
    assert failures(lines) == ["current FAIL stand_in: port D has 2 labels on one piece of metal"]


# BROKEN INPUTS
@pytest.mark.parametrize("upper", [True, False])
def test_label_where_two_pieces_touch_at_a_corner_fails(tmp_path, run_check, upper):
    # a stub meets the drain wire's far end only at a corner, above it or below it
    builder = StandIn(tmp_path, Side(port=False), Side())
    if upper:
        builder.draw(MET1, db.Box(-5000, 750, -4000, 1750))
        point = (-4000, 750)
    else:
        builder.draw(MET1, db.Box(-5000, -750, -4000, 250))
        point = (-4000, 250)
    builder.draw(MET1_LABEL, db.Text("D", db.Trans(db.Vector(*point))))
    code, lines = run_check(*builder.write([("on", {"M1": 0.05})]))
    assert code == 1
    assert "separate pieces of metal meet" in lines[-1], lines[-1]


def broken(tmp_path, name, kind, good=None):
    path = tmp_path / "broken" / name
    path.parent.mkdir(exist_ok=True)
    if kind == "garbled":
        path.write_bytes(random.Random(2024).randbytes(4096))
    elif kind == "truncated":
        path.write_bytes(good.read_bytes()[: len(good.read_bytes()) // 2])
    elif kind == "empty":
        path.write_bytes(b"")
    return path


def assert_fails(code, lines, reason=""):
    assert code == 1
    assert len(lines) >= 1 and lines[-1].startswith(f"current FAIL stand_in: {reason}"), lines
    assert not any("PASS" in line for line in lines)


@pytest.mark.parametrize("kind", ["missing", "garbled", "truncated", "empty"])
def test_broken_gds_fails(tmp_path, run_check, kind):
    gds, spice, sizing = stand_in(tmp_path)
    code, lines = run_check(broken(tmp_path, "stand_in.gds", kind, gds), spice, sizing)
    assert_fails(code, lines)


@pytest.mark.parametrize("kind, reason", [("missing", "cannot read SPICE"), ("garbled", "cannot read SPICE"),
                                          ("empty", "")])
def test_broken_spice_fails(tmp_path, run_check, kind, reason):
    gds, spice, sizing = stand_in(tmp_path)
    code, lines = run_check(gds, broken(tmp_path, "stand_in.spice", kind, spice), sizing)
    assert_fails(code, lines, reason)


def test_spice_with_an_unparsed_line_fails(tmp_path, run_check):
    gds, spice, sizing = stand_in(tmp_path)
    spice.write_text(spice.read_text().replace("W=1 L=0.15", "W=1 L=0.15 extra"))
    assert_fails(*run_check(gds, spice, sizing), f"{spice}:3: cannot parse")


@pytest.mark.parametrize("kind", ["missing", "garbled", "empty"])
def test_broken_sizing_fails(tmp_path, run_check, kind):
    gds, spice, sizing = stand_in(tmp_path)
    code, lines = run_check(gds, spice, broken(tmp_path, "sizing.json", kind, sizing))
    assert_fails(code, lines, "cannot read sizing file")


@pytest.mark.parametrize("states, reason", [
    ([("on", {})], "sizing.json: dc state on gives no current for M1"),
    ([("on", {"M1": 0.3, "M9": 0.1})], "sizing.json: dc state on names M9, which is not in the SPICE file"),
    ([("on", {"M1": -0.3})], "sizing.json: dc state on gives M1 a negative current -0.3 mA"),
    ([("on", {"M1": "0.3"})], "sizing.json: dc state on gives M1 the current '0.3', not a number"),
    ([("on", {"M1": True})], "sizing.json: dc state on gives M1 the current True, not a number"),
    ([("on", {"M1": 0.3}), ("on", {"M1": 0.2})], "sizing.json: dc state on of stand_in is given twice"),
    ([], "sizing.json: stand_in has no dc_states"),
    ([("off", {"M1": 0.0})], "no device carries current in any dc state"),
])
def test_bad_states_fail(tmp_path, run_check, states, reason):
    gds, spice, sizing = stand_in(tmp_path)
    write_sizing(tmp_path, "stand_in", states)
    code, lines = run_check(gds, spice, sizing)
    assert code == 1
    assert len(failures(lines)) == 1 and failures(lines)[0].endswith(reason), lines


def test_gate_count_mismatch_fails(tmp_path, run_check):
    gds, spice, sizing = stand_in(tmp_path)
    finger = "XM1_1 D G S VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15"
    spice.write_text(spice.read_text().replace(".ends", f"{finger}\n.ends"))
    assert_fails(*run_check(gds, spice, sizing), "M1 has 1 gates in the layout, 2 in the netlist")


def test_sizing_without_the_array_fails(tmp_path, run_check):
    gds, spice, sizing = stand_in(tmp_path)
    sizing.write_text(json.dumps({"arrays": [{"name": "other", "dc_states": []}]}))
    assert_fails(*run_check(gds, spice, sizing), f"{sizing}: 0 arrays named stand_in, not 1")


@pytest.mark.parametrize("kind", ["missing", "garbled", "empty"])
def test_broken_tech_lef_fails(tmp_path, run_check, kind):
    inputs = stand_in(tmp_path)
    lef = broken(tmp_path, "tech.tlef", kind)
    code, lines = run_check(*inputs, "--tech-lef", str(lef))
    assert_fails(code, lines)


def test_tech_lef_without_layers_fails(tmp_path, run_check):
    inputs = stand_in(tmp_path)
    lef = tmp_path / "tech.tlef"
    lef.write_text("VERSION 5.7 ;\nUNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\nEND LIBRARY\n")
    assert_fails(*run_check(*inputs, "--tech-lef", str(lef)), f"{lef}: no LAYER in the tech LEF")


def test_tech_lef_without_a_met1_figure_fails(tmp_path, run_check):
    inputs = stand_in(tmp_path)
    text = KIT_LEF.read_text()
    lef = tmp_path / "tech.tlef"
    lef.write_text(text.replace("DCCURRENTDENSITY AVERAGE 2.8 ;", "", 1))
    reason = "the tech LEF gives no DCCURRENTDENSITY for met1"
    assert_fails(*run_check(*inputs, "--tech-lef", str(lef)), reason)


def test_tech_lef_with_an_unparsed_figure_fails(tmp_path, run_check):
    inputs = stand_in(tmp_path)
    lef = tmp_path / "tech.tlef"
    lef.write_text(KIT_LEF.read_text().replace("AVERAGE 0.29 ;", "AVERAGE x ;"))
    assert_fails(*run_check(*inputs, "--tech-lef", str(lef)), f"{lef}:")


@pytest.mark.parametrize("edit", ["missing", "no mcon"])
def test_broken_magic_tech_fails(tmp_path, run_check, checker, edit):
    inputs = stand_in(tmp_path)
    tech = tmp_path / "sky130A.tech"
    if edit == "no mcon":
        kit = Path(os.environ.get("PDK_ROOT", "nokit"), "sky130A", "libs.tech", "magic", "sky130A.tech")
        tech.write_text(re.sub(r"(?m)^\s*contact mcon\s.*$", "", kit.read_text()))
    code, lines = run_check(*inputs, "--magic-tech", str(tech))
    reason = "cannot read Magic tech file" if edit == "missing" else f"{tech}: no 'contact mcon'"
    assert_fails(code, lines, reason)


def test_kit_figures_are_read(checker):
    limits = checker.read_lef_limits(KIT_LEF)
    assert {layer: limits[layer] for layer in ("mcon", "met1", "via", "met2")} == {
        "mcon": 0.36, "met1": 2.8, "via": 0.29, "met2": 2.8}
    assert "li1" not in limits and "licon" not in limits
    tech = Path(os.environ.get("PDK_ROOT", "nokit"), "sky130A", "libs.tech", "magic", "sky130A.tech")
    resistances = checker.read_magic_resistances(tech)
    assert resistances == pytest.approx(
        {"li1": 12.8, "met1": 0.125, "met2": 0.125, "met3": 0.047, "mcon": 9.3, "via": 4.5, "via2": 3.41})


# COMMAND LINE
def test_command_line(tmp_path):
    inputs = stand_in(tmp_path)
    arguments = [sys.executable, str(CHECKS / "current_density.py"), "--cell", "stand_in"]
    for option, path in zip(("--gds", "--spice", "--sizing"), inputs):
        arguments += [option, str(path)]
    result = subprocess.run(arguments, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1].startswith("current PASS stand_in: worst ratio ")

    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run(arguments, capture_output=True, text=True, env=environment)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == (
        "current FAIL stand_in: PDK_ROOT is not set and no tech LEF or Magic tech file is named")
