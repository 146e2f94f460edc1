import re
import random
import subprocess
import sys

import pytest


def failures(lines):
    return [line for line in lines if line.startswith("centroid FAIL")]


def quad(array, ring=True, pins=False, **ring_options):
    builder = array(pins=pins)
    for pattern in ("D M1 M2 D", "D M4 M3 D", "D M3 M4 D", "D M2 M1 D"):
        builder.row(pattern)
    if ring:
        builder.ring(**ring_options)
    return builder


# PASSING ARRAYS
def test_symmetric_array_passes(array, run_check):
    code, lines = run_check(*quad(array).write())
    assert code == 0, lines
    assert lines[-1] == "centroid PASS quad_array"
    assert "unit pitch 1.000 um" in lines[1]
    assert "guard ring on net VSS" in lines
    table = {line.split()[0]: line.split()[1:] for line in lines if re.match(r"M\d+ ", line)}
    assert sorted(table) == ["M1", "M2", "M3", "M4"]
    assert all(row == ["4", "0.000", "0.000", "0.000", "0.000"] for row in table.values())


def test_gate_nets_named_by_pins_pass(array, run_check):
    code, lines = run_check(*quad(array, pins=True).write())
    assert code == 0, lines
    assert lines[-1] == "centroid PASS quad_array"


def test_lower_case_labels_pass(array, run_check):
    devices = {"M1": ("ifp_int", "lop", "a"), "M2": ("ifn_int", "lon", "a"),
               "M3": ("ifn_int", "lop", "b"), "M4": ("ifp_int", "lon", "b")}
    builder = array(devices=devices, ground="vss")
    for pattern in ("D M1 M2 D", "D M4 M3 D", "D M3 M4 D", "D M2 M1 D"):
        builder.row(pattern)
    builder.ring(net="vss")
    code, lines = run_check(*builder.write())
    assert code == 0, lines
    assert "guard ring on net VSS" in lines


def test_array_in_a_subcell_passes(array, run_check):
    code, lines = run_check(*quad(array).write(hierarchical=True))
    assert code == 0, lines
    assert lines[-1] == "centroid PASS quad_array"


def test_command_line(array, checker_path):
    gds, spice = quad(array).write()
    result = subprocess.run(
        [sys.executable, str(checker_path), "--gds", str(gds), "--spice", str(spice), "--cell", "quad_array"],
        capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "centroid PASS quad_array"


# CENTROID LIMIT
@pytest.mark.parametrize("shift, code, fraction", [(0.198, 0, "0.099"), (0.202, 1, "0.101")])
def test_drift_at_the_limit(array, run_check, shift, code, fraction):
    builder = array()
    builder.row("D M1 D")
    builder.row("D M2 D", shift=shift)
    builder.row("D M2 D", shift=shift)
    builder.row("D M1 D")
    builder.ring()
    result, lines = run_check(*builder.write())
    assert result == code, lines
    row = next(line.split() for line in lines if line.startswith("M1 "))
    assert row[-1] == fraction
    if code:
        assert any("M1 centroid 0.101 um" in line for line in failures(lines))
        assert any("M2 centroid 0.101 um" in line for line in failures(lines))


# The shift and the limit are binary fractions, so that the drift equals the limit exactly in floating point.
@pytest.mark.parametrize("shift, code, distance", [(0.5, 0, "0.250"), (0.502, 1, "0.251")])
def test_drift_of_exactly_the_limit_passes(array, run_check, shift, code, distance):
    builder = array()
    builder.row("D M1 D")
    builder.row("D M2 D", shift=shift)
    builder.row("D M2 D", shift=shift)
    builder.row("D M1 D")
    builder.ring()
    result, lines = run_check(*builder.write(), "--max-fraction", "0.25")
    assert result == code, lines
    table = {line.split()[0]: line.split()[1:] for line in lines if re.match(r"M\d+ ", line)}
    assert table["M1"] == ["4", f"-{distance}", "0.000", distance, distance]
    assert table["M2"] == ["4", distance, "0.000", distance, distance]
    if code:
        assert failures(lines) == [
            f"centroid FAIL quad_array: {name} centroid {distance} um from the array centre,"
            f" {distance} of the unit pitch (limit 0.25)"
            for name in ("M1", "M2")
        ]


@pytest.mark.parametrize(
    "pattern, worse, better", [("D M1 M2 M2 D", "M1", "M2"), ("D M1 M1 M2 D", "M2", "M1")]
)
def test_worst_device_named_first(array, run_check, pattern, worse, better):
    builder = array()
    builder.row(pattern)
    builder.ring()
    code, lines = run_check(*builder.write())
    assert code == 1
    drifts = [line for line in failures(lines) if "centroid" in line.split(":", 1)[1]]
    assert len(drifts) == 2, lines
    assert f"{worse} centroid 1.000 um" in drifts[0]
    assert f"{better} centroid 0.500 um" in drifts[1]


# ROW ENDS
@pytest.mark.parametrize("pattern, end", [("M1 M2 D", "first"), ("D M1 M2", "last")])
def test_row_end_without_dummy(array, run_check, pattern, end):
    builder = array()
    builder.row("D M1 M2 D")
    builder.row(pattern)
    builder.ring()
    code, lines = run_check(*builder.write())
    assert code == 1
    assert any(f"{end} gate of the row at y 3.500 um is M" in line for line in failures(lines)), lines


# GUARD RING
def test_open_ring_fails(array, run_check):
    code, lines = run_check(*quad(array, gap=True).write())
    assert code == 1
    assert failures(lines) == ["centroid FAIL quad_array: no closed p+ tap ring around all gates"]


def test_missing_ring_fails(array, run_check):
    code, lines = run_check(*quad(array, ring=False).write())
    assert code == 1
    assert failures(lines) == ["centroid FAIL quad_array: no closed p+ tap ring around all gates"]


def test_ring_off_ground_fails(array, run_check):
    code, lines = run_check(*quad(array, net="VDD").write())
    assert code == 1
    assert failures(lines) == ["centroid FAIL quad_array: guard ring is on net VDD, not VSS"]


# BROKEN INPUTS
@pytest.mark.parametrize("kind", ["garbled", "truncated", "empty", "missing"])
def test_unreadable_gds_fails(array, run_check, tmp_path, kind):
    good, spice = quad(array).write()
    gds = tmp_path / "broken" / "quad_array.gds"
    gds.parent.mkdir()
    if kind == "truncated":
        gds.write_bytes(good.read_bytes()[:1000])
    elif kind == "garbled":
        gds.write_bytes(random.Random(2024).randbytes(4096))
    elif kind == "empty":
        gds.write_bytes(b"")
    code, lines = run_check(gds, spice)
    assert code == 1
    assert lines[-1].startswith("centroid FAIL quad_array:")
    assert not any("PASS" in line for line in lines)


def test_layout_without_gates_fails(array, run_check, tmp_path):
    _, spice = quad(array).write()
    gds, _ = array(directory=tmp_path / "empty").write()
    code, lines = run_check(gds, spice)
    assert code == 1
    assert failures(lines) == ["centroid FAIL quad_array: no gates (diff AND poly) in the layout"]


def test_missing_spice_fails(array, run_check, tmp_path):
    gds, _ = quad(array).write()
    code, lines = run_check(gds, tmp_path / "absent.spice")
    assert code == 1
    assert failures(lines)[0].startswith("centroid FAIL quad_array: cannot read SPICE file")


def test_spice_without_subcircuit_fails(array, run_check, tmp_path):
    gds, _ = quad(array).write()
    other = tmp_path / "other.spice"
    other.write_text(".subckt other A B\n.ends other\n")
    code, lines = run_check(gds, other)
    assert code == 1
    assert failures(lines) == [f"centroid FAIL quad_array: {other}: no .subckt quad_array"]


@pytest.mark.parametrize("line", ["XM1_9 IFP_INT LOP", "R1 A B 1k", "XM1_9 IFP_INT LOP A VSS nfet W=1 L"])
def test_garbled_spice_line_fails(array, run_check, line):
    gds, spice = quad(array).write()
    spice.write_text(spice.read_text().replace(".ends", f"{line}\n.ends"))
    code, lines = run_check(gds, spice)
    assert code == 1
    assert failures(lines)[0].endswith(f"cannot parse '{line}'")


@pytest.mark.parametrize("name", ["XM1_0", "xm1_0"])
def test_instance_declared_twice_fails(array, run_check, name):
    gds, spice = quad(array).write()
    text = spice.read_text()
    number = text.splitlines().index(".ends quad_array") + 1
    finger = f"{name} IFP_INT LOP A VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15"
    spice.write_text(text.replace(".ends", f"{finger}\n.ends"))
    code, lines = run_check(gds, spice)
    assert code == 1
    assert failures(lines) == [f"centroid FAIL quad_array: {spice}:{number}: {name} is declared twice"]


def test_fingers_on_different_nets_fail(array, run_check):
    gds, spice = quad(array).write()
    text = spice.read_text()
    number = text.splitlines().index(".ends quad_array") + 1
    finger = "XM1_4 IFP_INT LOP B VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15"
    spice.write_text(text.replace(".ends", f"{finger}\n.ends"))
    code, lines = run_check(gds, spice)
    assert code == 1
    assert failures(lines) == [f"centroid FAIL quad_array: {spice}:{number}: fingers of M1 connect to different nets"]


# DEVICE ASSIGNMENT
def test_device_without_gate_fails(array, run_check):
    gds, spice = quad(array).write(extra={"M5": ("IFP_INT", "LOP", "C")})
    code, lines = run_check(gds, spice)
    assert code == 1
    assert failures(lines) == ["centroid FAIL quad_array: M5 has no gate in the layout"]


def test_finger_count_mismatch_fails(array, run_check):
    gds, spice = quad(array).write()
    finger = "XM1_4 IFP_INT LOP A VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15"
    spice.write_text(spice.read_text().replace(".ends", f"{finger}\n.ends"))
    code, lines = run_check(gds, spice)
    assert code == 1
    assert failures(lines) == ["centroid FAIL quad_array: M1 has 4 gates in the layout, 5 in the netlist"]


def test_gate_of_no_device_fails(array, run_check):
    gds, spice = quad(array).write(omit=["M4"])
    code, lines = run_check(gds, spice)
    assert code == 1
    unmatched = [line for line in failures(lines) if "matches no device" in line]
    assert len(unmatched) == 4
    assert "(nets LON, B, IFP_INT)" in unmatched[0] or "(nets LON, IFP_INT, B)" in unmatched[0]
