import importlib.util
import json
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
NODE_A, VLOB, LO_GATE = 0.56, 1.2235, 0.54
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
    lo = LO_GATE / 2 * np.cos(2 * np.pi * F_LO * time)
    columns = {
        "v(ifp_int)": VDD - R_LOAD * (drains["i(vd1)"] + drains["i(vd4)"]),
        "v(ifn_int)": VDD - R_LOAD * (drains["i(vd2)"] + drains["i(vd3)"]),
        **drains,
        "i(va)": tail_a,
        "i(vb)": tail_b,
        "v(a)": NODE_A + 0.05 * np.abs(lo),
        "v(b)": NODE_A - 0.05 * np.abs(lo),
        "v(lo_gp)": VLOB + lo,
        "v(lo_gn)": VLOB - lo,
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


# SIZER'S COMMUTATION WIDTHS
WIDTHS = {60: (12, 0.87), 120: (24, 0.86), 240: (48, 0.84)}  # um: fingers, share in the synthetic record


def width_run(scratch, label, width, fingers, share):
    folder = scratch / "quad_alone" / label
    folder.mkdir(parents=True)
    parameters = {"quad_w": width, "quad_nf": fingers, "f_lo": F_LO, "f_rf": F_RF, "t_step": STEP}
    (folder / "header.spice").write_text("".join(f".param {name}={value}\n" for name, value in parameters.items()))
    return known(folder / "quad_alone.dat", uniform(), share, share)


@pytest.fixture(scope="module")
def runs(quad, tmp_path_factory):
    scratch = tmp_path_factory.mktemp("widths")
    deck = {}
    for width, (fingers, share) in WIDTHS.items():
        path = width_run(scratch, f"nominal_w{width}", width, fingers, share)
        deck[width] = quad.measure_width(path, F_LO, F_RF)["efficiency"]
    return scratch, deck


def sizing(path, efficiencies, changes=None):
    entries = [{"quad_width_um": width, "fingers": fingers, "lo_gate_vpk": 0.54, "node_a_v": 0.45, "steering": 0.98,
                "output_conductance_us": 125.0, "load_network_ohm": 1158.0, "efficiency": efficiencies[width]}
               for width, (fingers, _) in WIDTHS.items()]
    for (index, key), value in (changes or {}).items():
        entries[index][key] = value
    path.write_text(json.dumps({"bias": {"volts": {"VLOB": VLOB}, "currents_ma": {"tail": 0.6}}, "predictions": {"commutation": entries}}))
    return path


def check(quad, capsys, sizing_path, scratch):
    code = quad.main(["--widths", "--reuse", "--check", "--sizing", str(sizing_path), "--scratch", str(scratch)])
    lines = capsys.readouterr().out.strip().splitlines()
    return code, lines[-1]


def scaled(deck, **errors):
    return {width: efficiency * (1 + errors.get(f"w{width}", 0)) for width, efficiency in deck.items()}


def test_levels_of_the_width_run(quad, runs):
    scratch, _ = runs
    figures = quad.measure_width(scratch / "quad_alone" / "nominal_w60" / "quad_alone.dat", F_LO, F_RF)
    assert figures["node_a_v"] == pytest.approx(NODE_A, abs=1e-6)
    assert figures["lo_gate_vpk"] == pytest.approx(LO_GATE, rel=1e-4)
    assert figures["efficiency"] == pytest.approx(0.87, abs=1e-3)


def test_just_inside_passes(quad, runs, capsys, tmp_path):
    scratch, deck = runs
    code, line = check(quad, capsys, sizing(tmp_path / "s.json", scaled(deck, w120=0.0299)), scratch)
    assert code == 0
    assert line == "commutation PASS: 3 widths within 3 % of the deck, worst 120 um at +2.99 %"


def test_just_past_fails(quad, runs, capsys, tmp_path):
    scratch, deck = runs
    code, line = check(quad, capsys, sizing(tmp_path / "s.json", scaled(deck, w120=-0.0301)), scratch)
    assert code == 1
    assert line == "commutation FAIL: 1 of 3 widths outside 3 % of the deck, worst 120 um at -3.01 %"


@pytest.mark.parametrize("errors, verdict", [
    ({"w60": 0.025, "w240": -0.028}, "PASS: 3 widths within 3 % of the deck, worst 240 um at -2.80 %"),
    ({"w60": -0.028, "w240": 0.025}, "PASS: 3 widths within 3 % of the deck, worst 60 um at -2.80 %"),
    ({"w60": 0.041, "w240": -0.052}, "FAIL: 2 of 3 widths outside 3 % of the deck, worst 240 um at -5.20 %"),
    ({"w60": -0.052, "w240": 0.041}, "FAIL: 2 of 3 widths outside 3 % of the deck, worst 60 um at -5.20 %"),
])
def test_worst_width(quad, runs, capsys, tmp_path, errors, verdict):
    scratch, deck = runs
    code, line = check(quad, capsys, sizing(tmp_path / "s.json", scaled(deck, **errors)), scratch)
    assert code == (0 if verdict.startswith("PASS") else 1)
    assert line == f"commutation {verdict}"


def test_sizing_without_commutation(quad, runs, capsys, tmp_path):
    scratch, _ = runs
    path = tmp_path / "s.json"
    path.write_text(json.dumps({"bias": {"volts": {"VLOB": VLOB}, "currents_ma": {"tail": 0.6}}, "predictions": {"gain_db": 17.4}}))
    code, line = check(quad, capsys, path, scratch)
    assert code == 1
    assert line.startswith("commutation FAIL: ") and "has no list predictions.commutation" in line


@pytest.mark.parametrize("garbled", ["0.86", None, float("nan"), True])
def test_garbled_number(quad, runs, capsys, tmp_path, garbled):
    scratch, deck = runs
    code, line = check(quad, capsys, sizing(tmp_path / "s.json", deck, {(1, "efficiency"): garbled}), scratch)
    assert code == 1
    assert line.startswith("commutation FAIL: predictions.commutation[1].efficiency is not a finite number")


def test_sizing_missing_a_key(quad, runs, capsys, tmp_path):
    scratch, deck = runs
    path = sizing(tmp_path / "s.json", deck)
    text = json.loads(path.read_text())
    del text["predictions"]["commutation"][2]["steering"]
    path.write_text(json.dumps(text))
    code, line = check(quad, capsys, path, scratch)
    assert code == 1
    assert line == "commutation FAIL: predictions.commutation[2] lacks steering"


def test_width_missing_from_the_runs(quad, runs, capsys, tmp_path):
    scratch, deck = runs
    path = sizing(tmp_path / "s.json", deck, {(2, "quad_width_um"): 480, (2, "fingers"): 96})
    code, line = check(quad, capsys, path, scratch)
    assert code == 1
    assert line.startswith("commutation FAIL: no run at 480 um")


def test_run_at_another_width(quad, runs, capsys, tmp_path):
    scratch, deck = runs
    code, line = check(quad, capsys, sizing(tmp_path / "s.json", deck, {(0, "fingers"): 6}), scratch)
    assert code == 1
    assert "was run at 60 um in 12 fingers, the sizing gives 60 um in 6" in line


def test_record_without_a_tone(quad, capsys, tmp_path):
    scratch = tmp_path / "runs"
    for width, (fingers, share) in WIDTHS.items():
        width_run(scratch, f"nominal_w{width}", width, fingers, share)
    still = scratch / "quad_alone" / "nominal_w240" / "quad_alone.dat"
    time = uniform()
    write(still, time, {name: np.full_like(time, 1e-4) for name in quad.VECTORS + quad.LEVELS})
    code, line = check(quad, capsys, sizing(tmp_path / "s.json", dict.fromkeys(WIDTHS, 0.86)), scratch)
    assert code == 1
    assert line.startswith("commutation FAIL: record ") and "holds no RF current" in line


def test_compare_needs_every_width(quad):
    table = {60.0: {"steering": 0.98, "output_conductance_us": 110.0, "efficiency": 0.87},
             120.0: {"steering": 0.98, "output_conductance_us": 125.0, "efficiency": 0.86}}
    with pytest.raises(quad.CheckError, match="no deck run at 120 um"):
        quad.compare(table, {60.0: {"efficiency": 0.87}})


# NGSPICE THAT FAILS QUIETLY
def fake_ngspice(folder, body):
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\n{body}\nexit 0\n")
    script.chmod(0o755)


@pytest.mark.parametrize("body, message", [
    ("echo 'Error: no such vector v(lo_gp)'", r"ngspice reports 'Error: no such vector v\(lo_gp\)'"),
    ("echo 'No. of Data Rows : 0'", "cannot read record"),
])
def test_quiet_ngspice_failure(quad, tmp_path, monkeypatch, body, message):
    fake_ngspice(tmp_path / "bin", body)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:{quad.os.environ['PATH']}")
    stale = width_run(tmp_path / "scratch", "nominal_w60", 60, 12, 0.87)
    parameters = {"f_lo": F_LO, "f_rf": F_RF, "t_step": STEP}
    with pytest.raises(SystemExit, match=message):
        quad.simulate(tmp_path / "scratch", "nominal_w60", [], parameters, quad.measure_width)
    assert not stale.exists()


def test_quad_junctions_may_differ_but_sizes_may_not(quad, tmp_path):
    path = schematic(tmp_path / "block.spice")
    text = path.read_text()
    junctions = text.replace("XM1 IFP_INT LO_GP A VSS sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=24",
                             "XM1 IFP_INT LO_GP A VSS sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=24 ad=16.8 as=19.6 pd=126.72 ps=147.84")
    path.write_text(junctions)
    assert quad.schematic_sizes(path)["quad_w"] == "120"
    path.write_text(junctions.replace("XM2 IFN_INT LO_GN A VSS sky130_fd_pr__nfet_01v8 W=120",
                                      "XM2 IFN_INT LO_GN A VSS sky130_fd_pr__nfet_01v8 W=125"))
    with pytest.raises(SystemExit, match="differ in size"):
        quad.schematic_sizes(path)


def test_the_tail_comes_from_the_sizing(quad, tmp_path):
    path = tmp_path / "s.json"
    path.write_text(json.dumps({"bias": {"volts": {"VLOB": VLOB}, "currents_ma": {"tail": 0.6}}}))
    assert quad.bias(json.loads(path.read_text()), "currents_ma", "tail") == 0.6
    with pytest.raises(quad.CheckError, match="no number bias.currents_ma.tail"):
        quad.bias({"bias": {"volts": {"VLOB": VLOB}}}, "currents_ma", "tail")
