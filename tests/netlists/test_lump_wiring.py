import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
COMMAND = ROOT / "benches" / "netlists" / "lump_wiring.py"
MODEL = "sky130_fd_pr__nfet_01v8"


@pytest.fixture
def lump(tmp_path):
    def run(*lines, ports="D G G2 S B", text=None):
        source = tmp_path / "input.spice"
        source.write_text(text if text is not None else
                          "\n".join(["* cell", f".subckt cell {ports}", *lines, ".ends cell"]) + "\n")
        output = tmp_path / "output.spice"
        result = subprocess.run([sys.executable, str(COMMAND), str(source), str(output)],
                                capture_output=True, text=True)
        lumped = output.read_text().splitlines() if result.returncode == 0 else None
        return result, lumped

    return run


def finger(name, drain, gate, source, body="B", w=1):
    return f"{name} {drain} {gate} {source} {body} {MODEL} ad=0.5 pd=3 as=0.5 ps=3 w={w} l=0.15"


def resistors(lines):
    return {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines if line.startswith("R")}


def devices(lines):
    return [line for line in lines if MODEL in line]


def error_lines(result):
    return (result.stdout + result.stderr).splitlines()


# HAND CALCULATIONS
def test_two_fingers_take_their_mean_drop(lump):
    # 0.5 A into each finger: 1 V over 2 ohm and 2 V over 4 ohm, 1.5 V on average
    result, lumped = lump(finger("X0", "D", "G", "S__1"), finger("X1", "D", "G", "S__2"),
                          "Rw0 S__1 S 2", "Rw1 S__2 S 4")
    assert result.returncode == 0, result.stderr
    [device] = devices(lumped)
    assert device.split()[1:5] == ["D", "G", "S__X0_ds", "B"]
    assert re.search(r" w=2 l=0.15 nf=2 ", device)
    assert resistors(lumped) == pytest.approx({("S__X0_ds", "S"): 1.5})
    assert "2 devices before, 1 after" in result.stdout
    assert "2 resistors before, 1 after" in result.stdout


def test_a_shared_path_becomes_its_delta(lump):
    # branches of 1 and 2 ohm over a common 3 ohm: the star's delta is 11/2, 11/1 and 11/3 ohm
    result, lumped = lump(finger("X0", "D", "G", "S__1"), finger("X1", "D", "G2", "S__2"),
                          "Rw0 S__j S 3", "Rw1 S__1 S__j 1", "Rw2 S__2 S__j 2")
    assert result.returncode == 0, result.stderr
    assert resistors(lumped) == pytest.approx({("S__X0_ds", "S"): 5.5, ("S__X1_ds", "S"): 11,
                                               ("S__X0_ds", "S__X1_ds"): 11 / 3})


def test_a_net_without_wiring_stays_on_its_port(lump):
    result, lumped = lump(finger("X0", "D", "G", "S"), finger("X1", "D", "G", "S"), "Cw0 D S 1e-15")
    assert result.returncode == 0, result.stderr
    [device] = devices(lumped)
    assert device.split()[1:5] == ["D", "G", "S", "B"]
    assert resistors(lumped) == {}


def test_capacitance_is_summed_by_net(lump):
    result, lumped = lump(finger("X0", "D", "G", "S__1"), "Rw0 S__1 S 2",
                          "Cw0 D S__1 1e-15", "Cw1 S D 2e-15", "Cw2 S__1 S 5e-15", "Cw3 G B 0.5f")
    assert result.returncode == 0, result.stderr
    capacitors = sorted(line.split()[1:] for line in lumped if line.startswith("C"))
    assert capacitors == [["B", "G", "5e-16"], ["D", "S", "3e-15"]]
    assert "3.5 fF in 2 capacitors" in result.stdout


def test_unequal_fingers_lump_alike_in_both_orders(lump):
    wide = finger("X4", "S__2", "G", "D", w=2).replace("w=2", "w=2 nf=2")
    narrow = finger("X9", "D", "G", "S__1")
    other_device = finger("X2", "D", "G2", "S__2")
    wiring = ["Rw0 S__1 S 2", "Rw1 S__2 S 4"]
    first, one = lump(wide, other_device, narrow, *wiring)
    second, other = lump(narrow, wide, *reversed(wiring), other_device)
    assert first.returncode == second.returncode == 0
    assert one == other
    assert [line.split()[:5] for line in devices(one)] == [["X2", "D", "G2", "S__X2_ds", "B"],
                                                           ["X4", "S__X4_ds", "G", "D", "B"]]


def test_shorted_dummies_are_dropped(lump):
    result, lumped = lump(finger("X0", "B", "B__1", "B__2", body="B__1"), finger("X1", "D", "G", "S"),
                          "Rw0 B__1 B 1", "Rw1 B__2 B 1")
    assert result.returncode == 0, result.stderr
    assert [line.split()[0] for line in devices(lumped)] == ["X1"]
    assert "(1 shorted dropped)" in result.stdout


# BROKEN INPUTS
@pytest.mark.parametrize("lines, words", [
    ([finger("X0", "D", "G", "S__1"), "Rw0 S__1 D 2"], "joins"),
    ([finger("X0", "D", "G", "S__1"), "Rw0 S__2 S 2"], "no resistive path"),
    ([finger("X0", "D", "G", "N__1")], "belongs to no port"),
    ([finger("X0", "D", "G", "S"), "Rw0 S 0 50"], "to ground"),
    ([finger("X0", "D", "G", "S"), "Rw0 S S__1 ohms"], "cannot read"),
    ([finger("X0", "D", "G", "S"), "Q1 D G S npn"], "cannot read"),
    ([finger("X0", "D", "G", "S").replace(" B ", " ")], "four nets"),
])
def test_a_broken_netlist_fails_with_one_error_line(lump, lines, words):
    result, lumped = lump(*lines)
    assert result.returncode != 0
    assert lumped is None
    [message] = error_lines(result)
    assert message.startswith("error: ") and words in message


def test_a_missing_file_fails_with_one_error_line(tmp_path):
    result = subprocess.run([sys.executable, str(COMMAND), str(tmp_path / "absent.spice"), str(tmp_path / "out")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    [message] = error_lines(result)
    assert message.startswith("error: cannot read") and "absent.spice" in message


def test_a_netlist_without_a_subcircuit_fails(lump):
    result, lumped = lump(text="* nothing here\n.end\n")
    assert result.returncode != 0
    [message] = error_lines(result)
    assert "holds no subcircuit" in message
