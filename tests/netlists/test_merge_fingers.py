import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
COMMAND = ROOT / "benches" / "netlists" / "merge_fingers.py"
PER_FINGER_QUAD = ROOT / "tests" / "cases" / "small_quad_array.spice"
MODEL = "sky130_fd_pr__nfet_01v8"


@pytest.fixture
def merge(tmp_path):
    def run(*lines, cell="cell", ports="D G S B", text=None):
        source = tmp_path / "input.spice"
        source.write_text(text if text is not None else
                          "\n".join([f"* {cell}", f".subckt {cell} {ports}", *lines, f".ends {cell}"]) + "\n")
        output = tmp_path / "output.spice"
        result = subprocess.run([sys.executable, str(COMMAND), str(source), str(output)],
                                capture_output=True, text=True)
        merged = output.read_text().splitlines() if result.returncode == 0 else None
        return result, merged

    return run


def devices(lines):
    return [line for line in lines if line[:1] in "XM" and MODEL in line]


def values(line):
    return {key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", line)}


def finger(name, drain, gate, source, body="B", w=5, l=0.15, extra=""):
    return f"{name} {drain} {gate} {source} {body} {MODEL} ad=0.7 pd=5.28 as=0.7 ps=5.28 w={w} l={l}{extra}"


def error_lines(result):
    return (result.stdout + result.stderr).splitlines()


# PASSING THROUGH
def test_resistor_and_capacitor_pass_unchanged(merge):
    lines = ["Rw0 D D__piece 1.25", "Cw0 D S 2.5e-15", "C1 G B c=1f"]
    result, merged = merge(*lines)
    assert result.returncode == 0, result.stderr
    assert all(line in merged for line in lines)
    assert "3.5 fF in 2 capacitors" in result.stdout
    assert "1 resistors" in result.stdout


def test_lone_finger_passes_unchanged(merge):
    line = finger("X0", "D", "G", "S")
    result, merged = merge(line)
    assert devices(merged) == [line]


# MERGING
def test_parallel_fingers_sum_width_and_diffusion(merge):
    result, merged = merge(finger("X0", "D", "G", "S"), finger("X1", "D", "G", "S", extra=" ad=1.4")
                           .replace("ad=0.7 ", ""))
    assert result.returncode == 0, result.stderr
    [line] = devices(merged)
    assert line.split()[:6] == ["X0", "D", "G", "S", "B", MODEL]
    assert values(line) == pytest.approx({"w": 10, "l": 0.15, "nf": 2, "ad": 2.1, "as": 1.4, "pd": 10.56,
                                          "ps": 10.56})
    assert "2 devices before, 1 after (0 shorted dropped)" in result.stdout


def test_swapped_drain_and_source_merge_with_areas_by_net(merge):
    turned = "X1 S G D B {} ad=2 pd=3 as=4 ps=5 w=5 l=0.15".format(MODEL)
    result, merged = merge(finger("X0", "D", "G", "S", w=10).replace("w=10", "w=10 nf=2"), turned)
    [line] = devices(merged)
    assert line.split()[1:5] == ["D", "G", "S", "B"]
    assert values(line) == pytest.approx({"w": 15, "l": 0.15, "nf": 3, "ad": 4.7, "as": 2.7, "pd": 10.28,
                                          "ps": 8.28})


@pytest.mark.parametrize("terminal", range(4))
def test_a_different_terminal_stays_apart(merge, terminal):
    nets = ["D", "G", "S", "B"]
    other = list(nets)
    other[terminal] = "N"
    result, merged = merge(finger("X0", *nets), finger("X1", *other), ports="D G S B N")
    assert result.returncode == 0, result.stderr
    assert len(devices(merged)) == 2


@pytest.mark.parametrize("change", [("l=0.15", "l=0.5"), (MODEL, "sky130_fd_pr__nfet_01v8_lvt"),
                                    ("w=5", "w=10")])
def test_a_different_length_model_or_finger_width_stays_apart(merge, change):
    result, merged = merge(finger("X0", "D", "G", "S"), finger("X1", "D", "G", "S").replace(*change))
    assert result.returncode == 0, result.stderr
    assert len(devices(merged)) == 2


def test_unequal_fingers_merge_alike_in_both_orders(merge):
    wide = f"X7 S G D B {MODEL} ad=1.4 pd=10.56 as=0.7 ps=5.28 w=10 l=0.15 nf=2"
    narrow = finger("X12", "D", "G", "S")
    first, one = merge("Cw0 D S 1e-15", wide, narrow, "Rw0 S B 3")
    second, other = merge("Cw0 D S 1e-15", narrow, wide, "Rw0 S B 3")
    assert first.returncode == second.returncode == 0
    assert one == other
    [line] = devices(one)
    assert line.startswith("X7 S G D B ")
    assert values(line)["w"] == 15 and values(line)["nf"] == 3


def test_shorted_dummies_are_dropped(merge):
    result, merged = merge(finger("X0", "B", "B", "B"), finger("X1", "D", "G", "S"))
    assert result.returncode == 0, result.stderr
    assert [line.split()[0] for line in devices(merged)] == ["X1"]
    assert "2 devices before, 1 after (1 shorted dropped)" in result.stdout


def test_each_subcircuit_merges_on_its_own(merge):
    text = "\n".join([".subckt one D G S B", finger("X0", "D", "G", "S"), ".ends one",
                      ".subckt two D G S B", finger("X0", "D", "G", "S"), finger("X1", "D", "G", "S"), ".ends two"])
    result, merged = merge(text=text + "\n")
    assert result.returncode == 0, result.stderr
    assert [values(line)["w"] for line in devices(merged)] == [5, 10]


# HAND CHECK
def test_merged_quad_device_is_the_sum_of_its_per_finger_schematic(merge):
    text = PER_FINGER_QUAD.read_text()
    result, merged = merge(text=text)
    assert result.returncode == 0, result.stderr
    # tests/cases/small_quad_array.spice holds four fingers of W = 1 um for each of M1 to M4
    fingers = [line for line in text.splitlines() if line.startswith("XM1_")]
    assert len(fingers) == 4 and all(" W=1 " in line for line in fingers)
    [first] = [line for line in devices(merged) if line.startswith("XM1_0 ")]
    assert line_nets(first) == ["IFP_INT", "LOP", "A", "VSS"]
    assert values(first)["w"] == 4 and values(first)["nf"] == 4
    assert len(devices(merged)) == 4


def line_nets(line):
    return line.split()[1:5]


# BROKEN INPUTS
@pytest.mark.parametrize("line", [
    f"X0 D G S {MODEL} w=5 l=0.15",
    f"X0 D G S B {MODEL} w=five l=0.15",
    f"X0 D G S B {MODEL} l=0.15",
    f"X0 D G S B {MODEL} w=5 l=0.15 w=5",
    "Cw0 D S",
    "Rw0 D S ohms",
    "Q1 D G S npn",
    "this is no netlist line",
])
def test_a_garbled_line_fails_with_one_error_line(merge, line):
    result, merged = merge(finger("X0", "D", "G", "S").replace("X0", "X9"), line)
    assert result.returncode != 0
    assert merged is None
    [message] = error_lines(result)
    assert message.startswith("error: ") and "line 4" in message


def test_a_missing_file_fails_with_one_error_line(tmp_path):
    result = subprocess.run([sys.executable, str(COMMAND), str(tmp_path / "absent.spice"), str(tmp_path / "out")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    [message] = error_lines(result)
    assert message.startswith("error: cannot read") and "absent.spice" in message
    assert not (tmp_path / "out").exists()


def test_a_netlist_without_a_subcircuit_fails(merge):
    result, merged = merge(text="* nothing here\n" + finger("X0", "D", "G", "S") + "\n.end\n")
    assert result.returncode != 0
    [message] = error_lines(result)
    assert message.startswith("error: ")


def test_a_netlist_of_comments_only_fails(merge):
    result, merged = merge(text="* nothing here\n.end\n")
    assert result.returncode != 0
    [message] = error_lines(result)
    assert "holds no subcircuit" in message


def test_an_unclosed_subcircuit_fails(merge):
    result, merged = merge(text=".subckt cell D G S B\n" + finger("X0", "D", "G", "S") + "\n")
    assert result.returncode != 0
    [message] = error_lines(result)
    assert "has no .ends" in message
