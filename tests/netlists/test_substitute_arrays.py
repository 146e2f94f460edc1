import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
NETLISTS = ROOT / "benches" / "netlists"
CASES = ROOT / "tests" / "cases"
BLOCK = CASES / "substitute_block.spice"
STACK = CASES / "substitute_stack.spice"
STACK_RC = CASES / "substitute_stack_rc.spice"


def command(name, *args):
    return subprocess.run([sys.executable, str(NETLISTS / name), *map(str, args)], capture_output=True, text=True)


@pytest.fixture
def substitute(tmp_path):
    def run(block=BLOCK, schematic=STACK, extracted=STACK_RC, cell="block"):
        output = tmp_path / "flat.spice"
        result = command("substitute_arrays.py", block, output, "--cell", cell, f"--array={schematic}={extracted}")
        return result, output.read_text().splitlines() if result.returncode == 0 else None

    return run


def changed(tmp_path, source, old, new):
    path = tmp_path / source.name
    text = source.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def error(result):
    [line] = (result.stdout + result.stderr).splitlines()
    assert line.startswith("error: ")
    return line


# FLAT BLOCK
def test_the_arrays_fingers_replace_their_transistors(substitute):
    result, flat = substitute()
    assert result.returncode == 0, result.stderr
    assert "2 transistors of block replaced by 1 extracted arrays" in result.stdout
    assert flat[1] == ".subckt block VDD VSS IN OUT" and flat[-1] == ".ends block"
    names = [line.split()[0] for line in flat if not line.startswith((".", "*"))]
    assert "XM1" not in names and "XM2" not in names
    assert {"XR1", "XC1", "XMB", "XRB"} <= set(names)
    assert "X1_stack MID__stack_2 IN_G__stack_2 OUT__stack_2 VSS__stack_1 sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 " \
           "as=0.5 ps=3 w=2 l=0.15" in flat
    assert "X2_stack MID__stack_3 BIAS VSS__stack_2 VSS__stack_1 sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 " \
           "w=2 l=0.5" in flat
    assert "Rw4_stack MID__stack_3 MID 0.5" in flat and "Cw1_stack OUT__stack_2 IN_G 0.5f" in flat


def test_the_flat_block_lumps_with_its_inner_net(substitute, tmp_path):
    # MID is no port of the block; each finger of M1 reaches it through 2 ohm, so their mean drop is 1 ohm
    result, _ = substitute()
    assert result.returncode == 0, result.stderr
    lumped = tmp_path / "lumped.spice"
    result = command("lump_wiring.py", tmp_path / "flat.spice", lumped)
    assert result.returncode == 0, result.stderr
    assert ", 3 kit passives," in result.stdout
    lines = lumped.read_text().splitlines()
    devices = {line.split()[0]: line.split()[1:] for line in lines if "nfet_01v8" in line}
    # the fingers are drawn in both directions, so the first name of the pair is the drain
    assert devices["X0_stack"][:4] == ["MID__X0_stack_ds", "IN_G__X0_stack_g", "OUT__X0_stack_ds", "VSS__X0_stack_b"]
    assert "w=4 l=0.15 nf=2" in " ".join(devices["X0_stack"])
    # both devices' bodies sit on the one piece VSS__stack_1, so they share its node
    assert devices["X2_stack"][:4] == ["MID__X2_stack_ds", "BIAS", "VSS__X2_stack_ds", "VSS__X0_stack_b"]
    resistors = {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines if line.startswith("Rl")}
    assert resistors[("MID__X0_stack_ds", "MID")] == pytest.approx(1)
    assert resistors[("MID__X2_stack_ds", "MID")] == pytest.approx(0.5)
    assert resistors[("VSS__X0_stack_b", "VSS")] == pytest.approx(0.1)
    assert "XRB VDD BIAS VSS sky130_fd_pr__res_xhigh_po_0p69 l=6" in lines


# BROKEN INPUTS
def test_fingers_that_do_not_add_up_to_the_block_fail(substitute, tmp_path):
    result, _ = substitute(schematic=changed(tmp_path, STACK, "XM1_1 D G S VSS sky130_fd_pr__nfet_01v8 W=2",
                                             "XM1_1 D G S VSS sky130_fd_pr__nfet_01v8 W=3"))
    assert "the fingers of XM1 in stack (W 5, nf 2) are not the block's XM1 (W 4, nf 2" in error(result)


def test_a_port_on_two_block_nets_fails(substitute, tmp_path):
    result, _ = substitute(schematic=changed(tmp_path, STACK, "XM2_0 S B VSS", "XM2_0 S G VSS"))
    assert "the port G of stack meets both IN_G and BIAS in the block" in error(result)


def test_an_array_device_that_the_block_lacks_fails(substitute, tmp_path):
    result, _ = substitute(schematic=changed(tmp_path, STACK, "XM2_0", "XM9_0"))
    assert "the block has no transistor XM9 for the fingers of stack" in error(result)


def test_extracted_ports_that_differ_fail(substitute, tmp_path):
    fewer = changed(tmp_path, STACK_RC, ".subckt stack D G B S VSS", ".subckt stack D G S VSS")
    result, _ = substitute(extracted=fewer)
    assert "the extracted ports D G S VSS are not the schematic's" in error(result)


def test_a_missing_cell_or_file_fails(substitute, tmp_path):
    result, _ = substitute(cell="other")
    assert "holds no subcircuit other" in error(result)
    result, _ = substitute(extracted=tmp_path / "absent.spice")
    assert "cannot read" in error(result) and "absent.spice" in error(result)


def test_an_array_without_its_extracted_netlist_fails(tmp_path):
    result = command("substitute_arrays.py", BLOCK, tmp_path / "flat.spice", "--cell", "block", f"--array={STACK}")
    assert "give SCHEMATIC=EXTRACTED" in error(result)


# FOUND BY PROBES
def test_a_stale_extraction_fails(substitute, tmp_path):
    # the only finger of XM2 is gone from the extraction
    last = "X2 S__3 B VSS__2 VSS__1 sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.5\n"
    stale = changed(tmp_path, STACK_RC, last, "")
    result, _ = substitute(extracted=stale)
    assert "the extracted stack holds W 0 in 0 fingers of sky130_fd_pr__nfet_01v8 L 0.5" in error(result)
    assert "where its schematic holds W 2 in 1" in error(result)


def test_ground_in_an_extraction_stays_ground_and_a_stray_node_fails(substitute, tmp_path):
    grounded = changed(tmp_path, STACK_RC, "Cw1 D__2 G 0.5f", "Cw1 D__2 G 0.5f\nCw2 S__1 0 3f\nCw3 D__1 GND 2f")
    result, flat = substitute(extracted=grounded)
    assert result.returncode == 0, result.stderr
    assert "Cw2_stack MID__stack_1 0 3f" in flat and "Cw3_stack OUT__stack_1 GND 2f" in flat
    stray = changed(tmp_path, STACK_RC, "Cw1 D__2 G 0.5f", "Cw1 D__2 VSUBS 0.5f")
    result, _ = substitute(extracted=stray)
    assert "the node VSUBS is neither a port of stack nor a piece of one" in error(result)


def test_a_multiplier_on_the_block_fails(substitute, tmp_path):
    multiplied = changed(tmp_path, BLOCK, "W=4 L=0.15 nf=2", "W=4 L=0.15 nf=2 m=2")
    result, _ = substitute(block=multiplied)
    assert "the block's XM1 has a multiplier" in error(result)
