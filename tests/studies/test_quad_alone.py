import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "studies" / "quad_alone.py"

# CONDITIONS
F_LO, F_RF = 910e6, 914e6
F_IF = F_RF - F_LO
TAIL, RF = 0.744e-3, 45e-6
VDD, R_LOAD = 1.8, 1200.0
START, END = 0.5e-6, 1.5e-6
STEP = 20e-12


@pytest.fixture(scope="module")
def quad():
    spec = importlib.util.spec_from_file_location("quad_alone", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def uniform(offset=5.6e-12):
    return np.concatenate([[START], START + offset + STEP * np.arange(round((END - START) / STEP))])


def ragged(seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3 * STEP, STEP, size=int((END - START) / (0.3 * STEP)) + 2)
    times = START + np.cumsum(steps)
    return np.concatenate([[START], times[times < END - 0.1 * STEP], [END]])


def write(path, time, columns):
    names = ["time", *columns]
    data = np.column_stack([time, *columns.values()])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def tails(time):
    rf = RF * np.sin(2 * np.pi * F_RF * time)
    return TAIL + rf, TAIL - rf


def record(path, time, drains):
    tail_a, tail_b = tails(time)
    columns = {
        "v(ifp_int)": VDD - R_LOAD * (drains["i(vd1)"] + drains["i(vd4)"]),
        "v(ifn_int)": VDD - R_LOAD * (drains["i(vd2)"] + drains["i(vd3)"]),
        **drains,
        "i(va)": tail_a,
        "i(vb)": tail_b,
    }
    return write(path, time, columns)


# Pair differences of a known share at the IF, with LO feedthrough on every drain
def known(path, time, share_a, share_b):
    tail_a, tail_b = tails(time)
    tone = 2 / math.pi * RF * np.cos(2 * np.pi * F_IF * time + 0.7)
    feedthrough = 0.3e-3 * np.cos(2 * np.pi * F_LO * time) + 0.1e-3 * np.cos(2 * np.pi * 3 * F_LO * time)
    return record(path, time, {
        "i(vd1)": (tail_a + share_a * tone) / 2 + feedthrough,
        "i(vd2)": (tail_a - share_a * tone) / 2 - feedthrough,
        "i(vd3)": (tail_b - share_b * tone) / 2 + feedthrough,
        "i(vd4)": (tail_b + share_b * tone) / 2 - feedthrough,
    })


# Square-wave switching of the whole tail currents, so 2/pi of the RF current reaches the IF
def commutated(path, time):
    on = np.cos(2 * np.pi * F_LO * time) > 0
    tail_a, tail_b = tails(time)
    return record(path, time, {
        "i(vd1)": np.where(on, tail_a, 0),
        "i(vd2)": np.where(on, 0, tail_a),
        "i(vd3)": np.where(on, tail_b, 0),
        "i(vd4)": np.where(on, 0, tail_b),
    })


def run_script(*argv):
    command = [sys.executable, str(SCRIPT), "--f-lo", str(F_LO), "--f-rf", str(F_RF), *map(str, argv)]
    return subprocess.run(command, capture_output=True, text=True)


# FIGURES
def test_known_efficiency(quad, tmp_path):
    figures = quad.measure(known(tmp_path / "known.dat", uniform(), 0.91, 0.83), F_LO, F_RF)
    assert figures["efficiency"] == pytest.approx(0.87, abs=1e-3)
    assert figures["share_a"] == pytest.approx(0.91, abs=1e-3)
    assert figures["share_b"] == pytest.approx(0.83, abs=1e-3)
    assert figures["i_rf_ua"] == pytest.approx(90, rel=1e-4)
    assert abs(figures["halves_change"]) < 1e-4


def test_known_efficiency_on_ragged_steps(quad, tmp_path):
    figures = quad.measure(known(tmp_path / "known.dat", ragged(), 0.83, 0.91), F_LO, F_RF)
    assert figures["efficiency"] == pytest.approx(0.87, abs=1e-3)
    assert figures["share_a"] == pytest.approx(0.83, abs=1e-3)
    assert figures["share_b"] == pytest.approx(0.91, abs=1e-3)


@pytest.mark.parametrize("time", [uniform(), ragged()], ids=["uniform", "ragged"])
def test_square_wave_commutator(quad, tmp_path, time):
    figures = quad.measure(commutated(tmp_path / "ideal.dat", time), F_LO, F_RF)
    assert figures["efficiency"] == pytest.approx(1.0, rel=0.01)
    assert figures["i_if_ua"] == pytest.approx(2 / math.pi * 2 * RF * 1e6, rel=0.01)
    assert figures["z_if_ohm"] == pytest.approx(R_LOAD, rel=1e-3)
    assert figures["v_drain_v"] == pytest.approx(VDD - R_LOAD * TAIL, abs=1e-4)


def test_conductance(quad, tmp_path):
    time = ragged()
    voltage = 0.03 * np.sin(2 * np.pi * F_IF * time)
    current = 120e-6 * 0.03 * np.sin(2 * np.pi * F_IF * time + 0.05)
    drains = {"i(vd1)": TAIL / 2 + current / 4, "i(vd2)": TAIL / 2 - current / 4,
              "i(vd3)": TAIL / 2 - current / 4, "i(vd4)": TAIL / 2 + current / 4}
    write(tmp_path / "driven.dat", time, {"v(ifp_int)": 0.93 + voltage / 2, "v(ifn_int)": 0.93 - voltage / 2,
                                          **drains, "i(va)": np.full_like(time, TAIL), "i(vb)": np.full_like(time, TAIL)})
    figures = quad.conductance(tmp_path / "driven.dat", F_LO, F_RF)
    assert figures["g_if_us"] == pytest.approx(120, rel=1e-3)
    assert figures["g_if_deg"] == pytest.approx(math.degrees(0.05), abs=0.05)
    assert figures["v_drain_v"] == pytest.approx(0.93, abs=1e-6)
    with pytest.raises(quad.RecordError, match="no RF current"):
        quad.measure(tmp_path / "driven.dat", F_LO, F_RF)


def test_conductance_without_if_voltage(quad, tmp_path):
    time = uniform()
    write(tmp_path / "still.dat", time, {name: np.full_like(time, 0.93) for name in quad.VECTORS})
    with pytest.raises(quad.RecordError, match="no IF voltage"):
        quad.conductance(tmp_path / "still.dat", F_LO, F_RF)


def test_command_prints_figures(tmp_path):
    result = run_script("--record", known(tmp_path / "known.dat", uniform(), 0.9, 0.9))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["efficiency"]) == pytest.approx(0.9, abs=1e-3)


# RECORDS THAT MUST FAIL
def test_truncated_inside_a_row(tmp_path):
    path = known(tmp_path / "known.dat", uniform(), 0.9, 0.9)
    path.write_text(path.read_text()[:-7])
    result = run_script("--record", path)
    assert result.returncode != 0
    assert "truncated" in result.stderr


def test_truncated_before_the_window_ends(tmp_path):
    time = uniform()
    path = known(tmp_path / "short.dat", time[time < 1.2e-6], 0.9, 0.9)
    result = run_script("--record", path)
    assert result.returncode != 0
    assert "lies outside the record" in result.stderr


def test_garbled_row(tmp_path):
    path = known(tmp_path / "known.dat", uniform(), 0.9, 0.9)
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e-0", "x-0", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_script("--record", path)
    assert result.returncode != 0
    assert "garbled row" in result.stderr


def test_missing_vector(tmp_path):
    path = known(tmp_path / "known.dat", uniform(), 0.9, 0.9)
    lines = [line.split() for line in path.read_text().splitlines()]
    column = lines[0].index("i(vd3)")
    path.write_text("".join(" ".join(row[:column] + row[column + 1:]) + "\n" for row in lines))
    result = run_script("--record", path)
    assert result.returncode != 0
    assert "lacks the vectors i(vd3)" in result.stderr


def test_missing_file(tmp_path):
    result = run_script("--record", tmp_path / "none.dat")
    assert result.returncode != 0
    assert "cannot read record" in result.stderr


def test_incoherent_window(quad, tmp_path):
    path = known(tmp_path / "known.dat", uniform(), 0.9, 0.9)
    with pytest.raises(quad.RecordError, match="not a whole number of cycles"):
        quad.measure(path, F_LO, F_RF + 0.5e6)


def test_no_rf_current(quad, tmp_path):
    time = uniform()
    write(tmp_path / "still.dat", time, {name: np.full_like(time, 1e-4) for name in quad.VECTORS})
    with pytest.raises(quad.RecordError, match="no RF current"):
        quad.measure(tmp_path / "still.dat", F_LO, F_RF)


# SCHEMATIC
def schematic(path, stripes=6, m3_gate="LO_GP"):
    lines = [
        "XM1 IFP_INT LO_GP A VSS sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=24",
        "XM2 IFN_INT LO_GN A VSS sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=24",
        f"XM3 IFN_INT {m3_gate} B VSS sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=24",
        "XM4 IFP_INT LO_GN B VSS sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=24",
        "XM5 A RF_GP SA VSS sky130_fd_pr__nfet_01v8 W=240 L=0.15 nf=48",
        "XC_F IFP_INT IFN_INT sky130_fd_pr__cap_mim_m3_1 w=36.68 l=36.68",
        "XC_LOP LOP LO_GP sky130_fd_pr__cap_mim_m3_1 w=31.475 l=31.475",
        "XC_LON LON LO_GN sky130_fd_pr__cap_mim_m3_1 w=31.475 l=31.475",
        "XR_LOGP VLOB LO_GP VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34",
        "XR_LOGN VLOB LO_GN VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34",
    ]
    for side in "PN":
        lines += [f"XRL_{side}_{k} VDD IF{side}_INT VSS sky130_fd_pr__res_xhigh_po_5p73 l=19.88" for k in range(stripes)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_sizes_from_schematic(quad, tmp_path):
    sizes = quad.schematic_sizes(schematic(tmp_path / "block.spice"))
    assert sizes == {"quad_w": "120", "quad_l": "0.15", "quad_nf": "24", "load_l": "19.88", "cf_w": "36.68",
                     "cf_l": "36.68", "clo_w": "31.475", "clo_l": "31.475", "rlo_l": "6.34"}


def test_schematic_with_other_stripes(quad, tmp_path):
    with pytest.raises(SystemExit, match="10 load stripes"):
        quad.schematic_sizes(schematic(tmp_path / "block.spice", stripes=5))


def test_schematic_with_other_connection(quad, tmp_path):
    with pytest.raises(SystemExit, match="XM3 is IFN_INT LO_GN B VSS"):
        quad.schematic_sizes(schematic(tmp_path / "block.spice", m3_gate="LO_GN"))
