import copy
import importlib.util
import json
import math
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CHECK = ROOT / "checks" / "prediction.py"
TOOL = ROOT / "target" / "release" / "kunquadsizer"
DESIGN = ROOT / "designs" / "gilbert_mixer.toml"
LIMITS = ROOT / "signoff" / "gilbert_mixer.limits.toml"
ROW = "kunquadsizer:sizer:prediction"


def load_check():
    spec = importlib.util.spec_from_file_location("prediction", CHECK)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


prediction = load_check()

SIZING = {
    "predictions": {
        "corner": "tt",
        "gm_pair_ms": 13.0,
        "gm_quad_balanced_ms": 6.9,
        "cgs_pair_ff": {"table": 130.0, "formula": 160.0},
        "cgs_quad_ff": {"table": 85.0, "formula": 100.0},
        "cgd_pair_ff": 45.0,
        "cgd_quad_ff": 30.0,
        "gain_db": 16.0,
        "gain_int_db": 17.0,
    },
    "bias": {
        "corner": "tt",
        "currents_ma": {"tail": 0.75, "supply": 1.7, "reference": 0.125, "rf_replica": 0.042, "lo_replica": 0.031},
        "volts": {"A": 0.55, "SA": 0.27, "IFP_INT": 1.0, "VTAIL": 0.77, "ND": 0.28, "VRFB": 1.05, "NT": 0.28,
                  "VLOB": 1.33, "NQ": 0.55},
    },
}

POST_LOG = "gain_db = 13.7724\ngain_int_db = 14.6686\ncoupling_loss_db = 0.896262\niip3_dbm = 0.512661\n"
VALUES = ("row,where,value,unit,netlist\n"
          "gain_db,tt,13.7724,dB,schematic\n"
          "gain_db,ss_cold,15.9486,dB,schematic\n"
          "iip3_dbm,tt,0.512661,dBm,schematic\n")


def row(error_pct, figure="gm M5", held=True, simulated=10.0):
    return prediction.Row(figure, "mS", simulated * (1 + error_pct / 100), simulated, held)


def conversion_folder(directory, values=VALUES, post_log=POST_LOG):
    run = directory / "conversion" / "tt"
    run.mkdir(parents=True)
    if values is not None:
        (directory / "values.csv").write_text(values)
    if post_log is not None:
        (run / "post.log").write_text(post_log)
    return directory


def pending_file(directory, listed):
    lines = ["# Open items", "gilbert_mixer:spec:gain_db                    not measured yet"]
    if listed:
        lines.append(f"{ROW}                 not held yet")
    path = directory / "pending"
    path.write_text("\n".join(lines) + "\n")
    return path


# LIMIT
@pytest.mark.parametrize("error, passed", [(24.9, True), (25.1, False), (-24.9, True), (-25.1, False)])
def test_limit_either_side(error, passed):
    assert row(error).passed is passed


@pytest.mark.parametrize("error, passed", [(24.9, True), (25.1, False), (-24.9, True), (-25.1, False)])
def test_gain_limit_on_voltage_ratio(error, passed):
    simulated = 14.0
    predicted = simulated + 20 * math.log10(1 + error / 100)
    gain = prediction.Row("gain_db", "dB", predicted, simulated, True, decibels=True)
    assert gain.error_pct == pytest.approx(error)
    assert gain.passed is passed


def test_zero_simulation_fails():
    with pytest.raises(prediction.PredictionFailure):
        prediction.Row("gm M5", "mS", 13.0, 0.0, True).error_pct


# WORST FIGURE
@pytest.mark.parametrize("order", [0, 1])
def test_worst_whichever_comes_first(order):
    rows = [row(10.0, "gm M5"), row(-20.0, "Cgs M1 table")]
    rows = rows if order == 0 else rows[::-1]
    rows.append(row(90.0, "V(A)", held=False))
    assert prediction.worst(rows).figure == "Cgs M1 table"


def test_no_held_figure_fails():
    with pytest.raises(prediction.PredictionFailure):
        prediction.worst([row(1.0, held=False)])


# SIZING
def test_sizing_reads():
    figures = prediction.predictions(SIZING)
    assert figures["gm_quad_balanced_ms"] == 6.9
    assert figures["cgs_pair_table_ff"] == 130.0
    assert figures["v_VTAIL"] == 0.77


@pytest.mark.parametrize("keys, value", [
    (("predictions", "gm_quad_balanced_ms"), None),
    (("predictions", "cgs_pair_ff", "table"), None),
    (("bias", "volts", "NQ"), None),
    (("predictions", "gm_pair_ms"), "13.0"),
    (("predictions", "gain_db"), True),
    (("predictions", "cgs_quad_ff"), 85.0),
    (("predictions", "corner"), "ss_cold"),
])
def test_missing_or_garbled_sizing_fails(keys, value):
    sizing = copy.deepcopy(SIZING)
    parent = sizing
    for key in keys[:-1]:
        parent = parent[key]
    if value is None:
        del parent[keys[-1]]
    else:
        parent[keys[-1]] = value
    with pytest.raises(prediction.PredictionFailure):
        prediction.predictions(sizing)


def test_unreadable_sizing_fails(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text('{"predictions": ')
    with pytest.raises(prediction.PredictionFailure):
        prediction.load_json(path, "sizing")


# CONVERSION RUN
def test_conversion_reads(tmp_path):
    gains = prediction.read_conversion(conversion_folder(tmp_path))
    assert gains == {"gain_db": 13.7724, "gain_int_db": 14.6686}


@pytest.mark.parametrize("values, post_log", [
    (VALUES.replace("gain_db,tt,", "gain_db,ss_hot,"), POST_LOG),
    (VALUES.replace("13.7724,dB", "13.7x,dB"), POST_LOG),
    (VALUES, POST_LOG.replace("gain_int_db = 14.6686\n", "")),
    (VALUES, POST_LOG.replace("14.6686", "nan")),
    (VALUES, POST_LOG.replace("gain_db = 13.7724", "gain_db = 12.1")),
    (None, POST_LOG),
    (VALUES, None),
])
def test_conversion_without_tt_figures_fails(tmp_path, values, post_log):
    with pytest.raises(prediction.PredictionFailure):
        prediction.read_conversion(conversion_folder(tmp_path, values, post_log))


# NGSPICE LOG
def test_log_without_a_needed_value_fails():
    log = "m5_gm = 1.3e-2\nm5_id = 7.5e-4\nv_a = 0.55\n"
    assert prediction.parse_log(log, ["m5_gm", "m5_id"])["m5_id"] == 7.5e-4
    with pytest.raises(prediction.PredictionFailure, match="v_nq"):
        prediction.parse_log(log, ["m5_gm", "m5_id", "v_nq"])


# COMPARISON
def operating_point():
    figures = {"m5_gm": 13e-3, "m1_gm": 6.9e-3, "m7_id": 0.75e-3, "mref_id": 0.125e-3, "mrb_id": 0.042e-3,
               "mlb_id": 0.031e-3, "supply_a": 1.7e-3}
    figures.update({f"v_{net.lower()}": volts for net, volts in SIZING["bias"]["volts"].items()})
    for device, cgs, cgso, cgd, cgdo in (("m5", 110e-15, 20e-15, 37e-15, 8e-15), ("m1", 68e-15, 17e-15, 22e-15, 8e-15)):
        figures.update({f"{device}_cgs": cgs, f"{device}_cgso": cgso, f"{device}_cgd": cgd, f"{device}_cgdo": cgdo})
    return figures


def test_gate_capacitances_land_in_their_rows():
    gains = {"gain_db": 16.0, "gain_int_db": 17.0}
    rows = prediction.rows_of(prediction.predictions(SIZING), operating_point(), gains)
    simulated = {row.figure: row.simulated for row in rows}
    assert simulated["Cgs M5 table"] == pytest.approx(130.0)
    assert simulated["Cgd M5"] == pytest.approx(45.0)
    assert simulated["Cgs M1 table"] == pytest.approx(85.0)
    assert simulated["Cgd M1"] == pytest.approx(30.0)
    assert prediction.verdict(rows)[0] == 0


def test_table_prints_predicted_before_simulated():
    lines = prediction.table([prediction.Row("gm M5", "mS", 13.0, 10.0, True)])
    assert lines[0].split()[1:3] == ["predicted", "simulated"]
    assert lines[1].split() == ["gm", "M5", "(mS)", "13", "10", "+30.0", "25", "%", "FAIL"]


# PENDING ROW
@pytest.mark.parametrize("error, listed, code, start", [
    (30.0, True, 0, f"listed miss: {ROW}: "),
    (10.0, True, 1, "prediction FAIL: "),
    (30.0, False, 1, "prediction FAIL: "),
    (10.0, False, 0, "prediction PASS: "),
])
def test_listed_miss(tmp_path, error, listed, code, start):
    rows = [row(5.0, "gm M5"), row(error, "Cgs M1 table")]
    result, line = prediction.verdict(rows, pending_file(tmp_path, listed), ROW)
    assert result == code
    assert line.startswith(start)
    if code == 0 and listed:
        assert "Cgs M1 table" in line
    if code == 1 and listed:
        assert "remove the row" in line


def test_failure_without_pending_fails():
    assert prediction.verdict([row(30.0)])[0] == 1


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(prediction.PredictionFailure):
        prediction.verdict([row(30.0)], tmp_path / "pending", ROW)


def test_pending_without_row_fails(tmp_path, capsys):
    code = prediction.main(["--conversion", str(tmp_path), "--pending", str(pending_file(tmp_path, True))])
    assert code == 1
    assert "--pending and --row go together" in capsys.readouterr().out


# REAL SCHEMATIC
@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    directory = tmp_path_factory.mktemp("sized")
    for command in ([str(TOOL), "size", str(DESIGN), "--out", str(directory / "sizing")],
                    [str(TOOL), "netlist", str(directory / "sizing" / "gilbert_mixer.json"), "--out", str(directory / "spice")]):
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    sizing = json.loads((directory / "sizing" / "gilbert_mixer.json").read_text())
    return sizing, directory / "spice" / "gilbert_mixer.spice"


def test_operating_point_columns(sized, tmp_path):
    sizing, schematic = sized
    figures = prediction.operating_point(schematic, LIMITS, tmp_path, sizing)
    for device in ("m5", "m1"):
        by_hand = figures[f"{device}_id"] * figures[f"{device}_gm_over_id"]
        assert abs(figures[f"{device}_gm"] - by_hand) <= 1e-6 * abs(by_hand)
        assert 5 < figures[f"{device}_gm_over_id"] < 30
    assert figures["m7_id"] == pytest.approx(figures["m5_id"], rel=1e-6)
    assert 0 < figures["v_sa"] < figures["v_a"] < figures["v_ifp_int"] < 1.8


def test_ngspice_missing_fails(sized, tmp_path, monkeypatch):
    sizing, schematic = sized
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(prediction.PredictionFailure, match="ngspice is not installed"):
        prediction.operating_point(schematic, LIMITS, tmp_path / "run", sizing)


def test_unknown_kit_corner_fails(sized, tmp_path):
    sizing, schematic = sized
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace('process = "tt"', 'process = "nokit"', 1))
    with pytest.raises(prediction.PredictionFailure, match="no corner nokit"):
        prediction.operating_point(schematic, limits, tmp_path / "run", sizing)


def test_schematic_of_another_sizing_fails(sized, tmp_path):
    sizing, schematic = sized
    other = copy.deepcopy(sizing)
    for array in other["arrays"]:
        for device in array["devices"]:
            if device["name"] == "M5":
                device["units"] += 2
    with pytest.raises(prediction.PredictionFailure, match="not written from this sizing"):
        prediction.operating_point(schematic, LIMITS, tmp_path / "run", other)


def test_conversion_of_another_schematic_fails(sized, tmp_path):
    _, schematic = sized
    folder = conversion_folder(tmp_path / "spec")
    text = schematic.read_text()
    (folder / "conversion" / "tt" / "cells.spice").write_text(text)
    prediction.same_schematic(folder, schematic)
    changed = text.replace(" nf=", " nf=1", 1)
    assert changed != text
    (folder / "conversion" / "tt" / "cells.spice").write_text(changed)
    with pytest.raises(prediction.PredictionFailure, match="another schematic"):
        prediction.same_schematic(folder, schematic)


@pytest.mark.parametrize("extra", ["R1 A SA 10", "XM5 A RF_GP SA VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15", "XM9 A"])
def test_unparsed_schematic_line_fails(sized, tmp_path, extra):
    _, schematic = sized
    broken = tmp_path / "gilbert_mixer.spice"
    broken.write_text(schematic.read_text().replace(".ends gilbert_mixer", f"{extra}\n.ends gilbert_mixer"))
    with pytest.raises(prediction.PredictionFailure, match="cannot parse|second instance"):
        prediction.schematic_devices(broken)
