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
    ([finger("X0", "D", "G", "N__1")], "no node of its own name"),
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


# WHOLE BLOCKS
def test_an_inner_net_is_lumped_to_its_own_node(lump):
    result, lumped = lump(finger("X0", "D", "G", "N__1"), finger("X1", "N__2", "G2", "S"),
                          "Rw0 N__1 N 2", "Rw1 N__2 N 3", ports="D G G2 S B")
    assert result.returncode == 0, result.stderr
    assert lumped[1] == ".subckt cell D G G2 S B"
    assert [line.split()[1:5] for line in devices(lumped)] == [["D", "G", "N__X0_ds", "B"],
                                                               ["N__X1_ds", "G2", "S", "B"]]
    assert resistors(lumped) == pytest.approx({("N__X0_ds", "N"): 2, ("N__X1_ds", "N"): 3})


def test_an_inner_net_without_a_node_of_its_own_name_fails(lump):
    result, lumped = lump(finger("X0", "D", "G", "N__1"), finger("X1", "N__2", "G2", "S"), "Rw0 N__1 N__2 2")
    assert result.returncode != 0
    [message] = error_lines(result)
    assert "the net of N__1 has no node of its own name" in message


def test_kit_passives_pass_through_on_lumped_nets(lump):
    # the resistor's body stays on VSS, which has no wiring; each end gets the drop of its own pieces
    result, lumped = lump(finger("X0", "SA__2", "G", "S", body="VSS"),
                          "X999 SA__1 SB__1 VSS sky130_fd_pr__res_xhigh_po w=200 l=0.36",
                          "XC1 SB__2 G sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
                          "Rw0 SA__1 SA 1.5", "Rw1 SA__2 SA 0.5", "Rw2 SB__1 SB 2.5", "Rw3 SB__2 SB 4",
                          ports="G S VSS")
    assert result.returncode == 0, result.stderr
    assert "X999 SA__X999_1 SB__X999_2 VSS sky130_fd_pr__res_xhigh_po w=200 l=0.36" in lumped
    assert "XC1 SB__XC1_1 G sky130_fd_pr__cap_mim_m3_1 w=10 l=10" in lumped
    assert resistors(lumped) == pytest.approx({("SA__X999_1", "SA"): 1.5, ("SA__X0_ds", "SA"): 0.5,
                                               ("SB__X999_2", "SB"): 2.5, ("SB__XC1_1", "SB"): 4})
    assert ", 2 kit passives," in result.stdout


def test_terminals_on_a_nets_own_node_share_it(lump):
    # six stripes that all land on the port node add no resistor, and one on a piece gets its own
    stripes = [f"XR{n} VDD OUT VSS sky130_fd_pr__res_xhigh_po_5p73 l=19.88" for n in range(6)]
    result, lumped = lump(*stripes, "XR6 VDD OUT__1 VSS sky130_fd_pr__res_xhigh_po_5p73 l=19.88",
                          "Rw0 OUT__1 OUT 3", ports="VDD OUT VSS")
    assert result.returncode == 0, result.stderr
    assert [line for line in lumped if line.startswith("XR")][:6] == stripes
    assert resistors(lumped) == pytest.approx({("OUT__XR6_2", "OUT"): 3})


@pytest.mark.parametrize("line, words", [
    ("X9 A B C D sky130_fd_pr__res_xhigh_po w=1 l=1", "a kit resistor needs 2 or 3 nets"),
    ("X9 A B C sky130_fd_pr__cap_mim_m3_1 w=1 l=1", "a kit capacitor needs 2 nets"),
    ("X9 A w=1 B sky130_fd_pr__cap_mim_m3_1 l=1", "a parameter stands before the model"),
    ("Cw9 D S -1e-15", "cannot read the value"),
])
def test_a_broken_kit_passive_or_capacitor_fails(lump, line, words):
    result, lumped = lump(finger("X0", "D", "G", "S"), line)
    assert result.returncode != 0
    [message] = error_lines(result)
    assert words in message


def test_an_element_outside_the_subcircuit_fails(lump):
    result, lumped = lump(text="\n".join([finger("X0", "D", "G", "S"), ".subckt cell D G S B", ".ends cell"]) + "\n")
    assert result.returncode != 0
    [message] = error_lines(result)
    assert "line 1: the element X0 stands outside a subcircuit" in message


@pytest.mark.parametrize("position", [1, 2, 3, 4])
def test_parallel_devices_that_differ_in_one_terminal_stay_apart(lump, position):
    words = finger("X1", "D", "G", "S").split()
    words[position] = {1: "D2", 2: "G2", 3: "S2", 4: "B2"}[position]
    result, lumped = lump(finger("X0", "D", "G", "S"), " ".join(words), ports="D D2 G G2 S S2 B B2")
    assert result.returncode == 0, result.stderr
    assert [line.split()[0] for line in devices(lumped)] == ["X0", "X1"]


# THRESHOLDS AND LIMITS
@pytest.mark.parametrize("ohms, passes", [(0.99e12, False), (1.01e12, True)])
def test_a_tie_to_ground_is_taken_only_from_the_floating_threshold(lump, ohms, passes):
    result, lumped = lump(finger("X0", "D", "G", "S"), f"Rw0 S 0 {ohms:g}")
    assert (result.returncode == 0) == passes
    if passes:
        assert resistors(lumped) == pytest.approx({("S", "0"): ohms})
    else:
        assert "ohm to ground is no wiring" in error_lines(result)[0]


@pytest.mark.parametrize("ohms, wired", [(0.9e-9, False), (1.1e-9, True)])
def test_a_path_under_the_zero_threshold_stays_on_the_net_node(lump, ohms, wired):
    result, lumped = lump(finger("X0", "D", "G", "S__1"), f"Rw0 S__1 S {ohms:g}")
    assert result.returncode == 0, result.stderr
    [device] = devices(lumped)
    assert device.split()[3] == ("S__X0_ds" if wired else "S")
    assert resistors(lumped) == (pytest.approx({("S__X0_ds", "S"): ohms}) if wired else {})


@pytest.mark.parametrize("ohms, kept", [(0.9e12, True), (1.1e12, False)])
def test_a_coupling_under_the_share_threshold_is_left_out(lump, ohms, kept):
    result, lumped = lump(finger("X0", "D", "G", "S__1"), finger("X1", "D", "G2", "S__2"),
                          "Rw0 S__1 S 1", "Rw1 S__2 S 1", f"Rw2 S__1 S__2 {ohms:g}")
    assert result.returncode == 0, result.stderr
    found = resistors(lumped)
    assert found[("S__X0_ds", "S")] == pytest.approx(1) and found[("S__X1_ds", "S")] == pytest.approx(1)
    if kept:
        assert found[("S__X0_ds", "S__X1_ds")] == pytest.approx(ohms, rel=1e-3)
    else:
        assert ("S__X0_ds", "S__X1_ds") not in found


def test_a_reduction_that_opens_a_path_fails(lump):
    # 10 Tohm lies under the coupling share of the 1 ohm path beside it, so its terminal would float
    result, lumped = lump(finger("X0", "D", "G", "S__1"), finger("X1", "D", "G2", "S__2"),
                          "Rw0 S__1 S 1", "Rw1 S__2 S 1e13")
    assert result.returncode != 0
    [message] = error_lines(result)
    assert "lumping S moves the path of X1_ds from 1e+13 ohm to open" in message


@pytest.mark.parametrize("farads, passes", [(19.9e-15, True), (20.1e-15, False)])
def test_capacitance_moved_across_wiring_is_held_to_its_limit(lump, farads, passes):
    # 1 kohm to a piece that carries the capacitance: 19.9 and 20.1 ps
    result, lumped = lump(finger("X0", "D", "G", "S"), "Rw0 S__far S 1000", f"Cw0 S__far B {farads:g}")
    assert (result.returncode == 0) == passes
    if passes:
        assert "most capacitance moved on S (19.9 ps)" in result.stdout
    else:
        assert "lumping S moves its capacitance across 20.1 ps of wiring, past the limit of 20 ps" in \
            error_lines(result)[0]


def test_capacitance_on_an_unwired_piece_fails(lump):
    result, lumped = lump(finger("X0", "D", "G", "S"), "Cw0 S__stray B 1e-15")
    assert result.returncode != 0
    assert "the capacitor node S__stray has no resistive path to S" in error_lines(result)[0]


def test_the_most_moved_net_is_named_in_both_orders(lump):
    wiring = ["Rw0 S__far S 100", "Cw0 S__far B 50f", "Rw1 D__far D 100", "Cw1 D__far B 80f"]
    first, _ = lump(finger("X0", "D", "G", "S"), *wiring)
    second, _ = lump(finger("X0", "D", "G", "S"), *wiring[2:], *wiring[:2])
    assert first.returncode == second.returncode == 0
    assert "most capacitance moved on D (8 ps)" in first.stdout
    assert "most capacitance moved on D (8 ps)" in second.stdout


# FOUND BY PROBES
def test_a_resistor_from_a_piece_to_itself_is_no_path(lump):
    result, lumped = lump(finger("X0", "D", "G", "S__1"), "Rw0 S__1 S 10", "Rw1 S__1 S__1 1")
    assert result.returncode == 0, result.stderr
    assert resistors(lumped) == pytest.approx({("S__X0_ds", "S"): 10})


def test_pieces_that_differ_only_in_case_are_one_node(lump):
    # ngspice joins S__A and s__a, so the two 2 ohm paths lie in parallel
    result, lumped = lump(finger("X0", "D", "G", "S__A"), "Rw0 S__A S 2", "Rw1 s__a S 2")
    assert result.returncode == 0, result.stderr
    assert resistors(lumped) == pytest.approx({("S__X0_ds", "S"): 1})


def test_a_floating_net_keeps_its_tie_to_ground(lump):
    result, lumped = lump(finger("X0", "D", "G", "S"), "Rw0 FILL__1 FILL 3", "Rw1 FILL__1 0 1e15",
                          "Rw2 FILL 0 1e15", "Cw0 FILL__1 S 1f", "Cw1 FILL D 2f", ports="D G S B FILL")
    assert result.returncode == 0, result.stderr
    assert "Rt0 FILL 0 5e+14" in lumped


def test_fingers_are_weighted_by_their_count(lump):
    # one finger through 2 ohm and three through 4 ohm: 1/16 x 2 + 9/16 x 4 = 2.375 ohm
    result, lumped = lump(finger("X0", "D", "G", "S__1"),
                          finger("X1", "D", "G", "S__2", w=3).replace("w=3", "w=3 nf=3"),
                          "Rw0 S__1 S 2", "Rw1 S__2 S 4")
    assert result.returncode == 0, result.stderr
    assert resistors(lumped) == pytest.approx({("S__X0_ds", "S"): 2.375})


def test_wiring_on_the_ground_node_fails(lump):
    result, lumped = lump(finger("X0", "D", "G", "GND__1"), "Rw0 GND__1 GND 2")
    assert result.returncode != 0
    assert "the ground node GND__1 is a piece of wiring" in error_lines(result)[0]
