import copy
import importlib.util
import json
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CHECK = ROOT / "checks" / "prediction.py"
TOOL = ROOT / "target" / "release" / "kunquadsizer"
DESIGN = ROOT / "designs" / "gilbert_mixer.toml"
LIMITS = ROOT / "signoff" / "gilbert_mixer.limits.toml"
CONFIG = ROOT / "signoff" / "gilbert_mixer.toml"
ROWS = {"prediction": "kunquadsizer:sizer:prediction", "cgs_formula": "kunquadsizer:miss:cgs_formula"}


def load_check():
    spec = importlib.util.spec_from_file_location("prediction", CHECK)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


prediction = load_check()

# CORNERS OF THE TEST SIZING
CONDITIONS = {"tt": ("tt", 27, 1.8), "ss_cold": ("ss", -40, 1.8), "ff_hot_1v89": ("ff", 125, 1.89)}
VOLTS = {"A": 0.45, "SA": 0.21, "IFP_INT": 0.92, "VTAIL": 0.74, "ND": 0.23, "VRFB": 0.97, "NT": 0.22,
         "VLOB": 1.22, "NQ": 0.45}


def sized_corner(name):
    process, temp, vdd = CONDITIONS[name]
    return {
        "name": name, "process": process, "temp_c": temp, "vdd": vdd, "locked": name != "ff_hot_1v89",
        "gm_pair_ms": 13.0, "gm_quad_balanced_ms": 6.9,
        "cgs_pair_ff": {"table": 130.0, "formula": 160.0}, "cgs_quad_ff": {"table": 85.0, "formula": 100.0},
        "cgd_pair_ff": 45.0, "cgd_quad_ff": 30.0,
        "gain_db": 16.0, "gain_int_db": 17.0,
        "gain_with_card_coefficient_db": 16.1, "gain_int_with_card_coefficient_db": 17.1,
        "figures": {"drawn": {"gain_db": 14.8, "gain_int_db": 15.7}},
        "bias": {"corner": name,
                 "currents_ma": {"tail": 0.75, "supply": 1.7, "reference": 0.075, "rf_replica": 0.031,
                                 "lo_replica": 0.031, "tails": 1.5},
                 "volts": dict(VOLTS)},
    }


SIZING = {"corners": [sized_corner(name) for name in CONDITIONS]}


def simulated_point(gm_pair=13e-3):
    """An operating point that meets sized_corner, with the formula's Cgs 23 % (M5) and 18 % (M1) high."""
    figures = {"m5_gm": gm_pair, "m1_gm": 6.9e-3, "m7_id": 0.75e-3, "mref_id": 0.075e-3, "mrb_id": 0.031e-3,
               "mlb_id": 0.031e-3, "supply_a": 1.7e-3}
    figures.update({f"v_{net.lower()}": volts for net, volts in VOLTS.items()})
    for device, cgs, cgso, cgd, cgdo in (("m5", 110e-15, 20e-15, 37e-15, 8e-15), ("m1", 68e-15, 17e-15, 22e-15, 8e-15)):
        figures.update({f"{device}_cgs": cgs, f"{device}_cgso": cgso, f"{device}_cgd": cgd, f"{device}_cgdo": cgdo})
    return figures


GAINS = {"gain_db": 16.0, "gain_int_db": 17.0}


def corner_rows(name, **point):
    figures = prediction.predictions(SIZING)[name]["figures"]
    return prediction.rows_of(name, figures, simulated_point(**point), GAINS)


def held(rows, figure):
    return next(row for row in rows if row.figure == figure)


def row(error_pct, figure="gm M5", corner="tt", group="prediction"):
    return prediction.Row(corner, figure, "mS", 10.0 * (1 + error_pct / 100), 10.0, group)


# FILES OF A SIGN-OFF RUN
LOADS = "{ r_if_load = 50e3, c_if_load = 0.5e-12, v_if_load = 0.9 }"
TT = {"name": '"tt"', "process": '"tt"', "vdd": "1.8", "temp": "27", "params": LOADS}
SS_COLD = {"name": '"ss_cold"', "process": '"ss"', "vdd": "1.8", "temp": "-40", "res": '"high"', "cap": '"high"',
           "params": LOADS}


def limits_text(ss_cold=SS_COLD):
    return "".join("\n[[corner]]\n" + "".join(f"{key} = {value}\n" for key, value in corner.items())
                   for corner in (TT, ss_cold))


CONFIG_TEXT = """
include = "limits.toml"

[[corner]]
name = "ff_hot_1v89"
process = "ff"
vdd = 1.89
temp = 125
res = "low"
cap = "low"
params = { r_if_load = 50e3, c_if_load = 0.5e-12, v_if_load = 0.9 }
"""

GAIN_DB = {"tt": 13.7724, "ss_cold": 15.9486, "ff_hot_1v89": 10.7891}


def sign_off(directory, corners=tuple(GAIN_DB), garble=None):
    """limits.toml, gilbert_mixer.toml and the spec folder; garble is (file, corner)."""
    (directory / "limits.toml").write_text(limits_text())
    (directory / "gilbert_mixer.toml").write_text(CONFIG_TEXT)
    spec = directory / "spec"
    values = ["row,where,value,unit,netlist"]
    for corner in corners:
        gain = f"{GAIN_DB[corner]:g}"
        values.append(f"gain_db,{corner},{'1x.2' if garble == ('values', corner) else gain},dB,schematic")
        values.append(f"iip3_dbm,{corner},0.5,dBm,schematic")
        folder = spec / "conversion" / corner
        folder.mkdir(parents=True)
        gain_int = "15.x" if garble == ("post", corner) else f"{GAIN_DB[corner] + 0.9:g}"
        (folder / "post.log").write_text(f"gain_db = {gain}\ngain_int_db = {gain_int}\niip3_dbm = 0.5\n")
    values.append("gain_db_mc,tt sample 1,13.5,dB,schematic")
    (spec / "values.csv").write_text("\n".join(values) + "\n")
    return directory


def run_main(directory, sizing, *options):
    sizing_path = directory / "sizing.json"
    sizing_path.write_text(json.dumps(sizing))
    return prediction.main(["--sizing", str(sizing_path), "--schematic", str(directory / "gilbert_mixer.spice"),
                            "--limits", str(directory / "limits.toml"), "--config", str(directory / "gilbert_mixer.toml"),
                            "--conversion", str(directory / "spec"), "--run-dir", str(directory / "runs"), *options])


def pending_file(directory, rows):
    lines = ["# Open items", "gilbert_mixer:spec:gain_db                    not measured yet"]
    lines += [f"{name}    not held yet" for name in rows]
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
    gain = prediction.Row("tt", "gain_db", "dB", predicted, simulated, "prediction", decibels=True)
    assert gain.error_pct == pytest.approx(error)
    assert gain.passed is passed


@pytest.mark.parametrize("error, code", [(24.9, 0), (25.1, 1)])
def test_limit_at_a_corner_other_than_tt(error, code):
    rows = corner_rows("tt") + corner_rows("ss_cold", gm_pair=13e-3 / (1 + error / 100))
    assert held(rows[len(rows) // 2:], "gm M5").error_pct == pytest.approx(error)
    result, lines = prediction.verdict(rows)
    assert result == code
    if code:
        assert lines[0].startswith("prediction FAIL: predictions, 1 of 12 figures")
        assert "worst gm M5 at ss_cold, +25.1 %" in lines[0]


def test_zero_simulation_fails():
    with pytest.raises(prediction.PredictionFailure):
        prediction.Row("tt", "gm M5", "mS", 13.0, 0.0, "prediction").error_pct


# WORST FIGURE
@pytest.mark.parametrize("order", [0, 1])
def test_worst_with_its_corner_whichever_comes_first(order):
    corners = [corner_rows("ss_cold", gm_pair=13e-3 / 1.10), corner_rows("ff_hot_1v89", gm_pair=13e-3 / 1.28)]
    rows = [row for rows in (corners if order == 0 else corners[::-1]) for row in rows]
    found = prediction.worst(rows)
    assert (found.figure, found.corner) == ("gm M5", "ff_hot_1v89")
    assert "worst gm M5 at ff_hot_1v89, +28.0 %" in prediction.verdict(rows)[1][0]
    conditions = {name: corner_conditions(name) for name in CONDITIONS}
    assert prediction.table(rows, conditions)[-1].startswith("worst held figure: gm M5 at ff_hot_1v89, +28.0 %")


def test_no_held_figure_fails():
    with pytest.raises(prediction.PredictionFailure):
        prediction.worst([row(1.0, group=None)])


# SIZING
def test_sizing_reads_every_corner():
    corners = prediction.predictions(SIZING)
    assert list(corners) == list(CONDITIONS)
    assert corners["ff_hot_1v89"]["conditions"] == {"process": "ff", "temp": 125.0, "vdd": 1.89}
    assert corners["ss_cold"]["figures"]["cgs_quad_formula_ff"] == 100.0
    assert corners["ss_cold"]["figures"]["v_VTAIL"] == 0.74


@pytest.mark.parametrize("keys, value", [
    (("gm_quad_balanced_ms",), None),
    (("cgs_pair_ff", "formula"), None),
    (("bias", "volts", "NQ"), None),
    (("gain_int_with_card_coefficient_db",), None),
    (("gm_pair_ms",), "13.0"),
    (("gain_db",), True),
    (("cgs_quad_ff",), 85.0),
    (("bias", "corner"), "tt"),
    (("vdd",), None),
])
def test_missing_or_garbled_sizing_fails(keys, value):
    sizing = copy.deepcopy(SIZING)
    parent = sizing["corners"][1]
    for key in keys[:-1]:
        parent = parent[key]
    if value is None:
        del parent[keys[-1]]
    else:
        parent[keys[-1]] = value
    with pytest.raises(prediction.PredictionFailure, match="ss_cold"):
        prediction.predictions(sizing)


# CORNERS
def corner_conditions(name):
    process, temp, vdd = CONDITIONS[name]
    passives = {"tt": None, "ss_cold": "high", "ff_hot_1v89": "low"}[name]
    return {"process": process, "res": passives, "cap": passives, "vdd": vdd, "temp": temp,
            "r_if_load": 50e3, "c_if_load": 0.5e-12, "v_if_load": 0.9}


def test_corners_from_limits_and_configuration(tmp_path):
    sign_off(tmp_path)
    corners = prediction.corner_conditions(tmp_path / "limits.toml", tmp_path / "gilbert_mixer.toml")
    assert corners == {name: corner_conditions(name) for name in CONDITIONS}


@pytest.mark.parametrize("left_out, says", [
    ("ff_hot_1v89", "the sizing predicts corner ff_hot_1v89, which the conversion run did not"),
    ("ss_cold", "the conversion run has corner ss_cold on the schematic, which the sizing does not predict"),
])
def test_corner_in_only_one_of_run_and_sizing_fails(tmp_path, capsys, left_out, says):
    if left_out == "ff_hot_1v89":
        sign_off(tmp_path, corners=("tt", "ss_cold"))
        sizing = SIZING
    else:
        sign_off(tmp_path)
        sizing = {"corners": [corner for corner in SIZING["corners"] if corner["name"] != left_out]}
    assert run_main(tmp_path, sizing) == 1
    assert says in capsys.readouterr().out


@pytest.mark.parametrize("key, value", [("temp_c", -45.0), ("vdd", 1.71), ("process", "sf")])
def test_conditions_other_than_the_sizing_fail(tmp_path, capsys, key, value):
    sign_off(tmp_path)
    sizing = copy.deepcopy(SIZING)
    sizing["corners"][1][key] = value
    assert run_main(tmp_path, sizing) == 1
    assert "corner ss_cold has" in capsys.readouterr().out


# M23: a corner without a condition once raised a TypeError instead of its message
@pytest.mark.parametrize("key, value, says", [
    ("vdd", None, "corner ss_cold has no vdd"),
    ("temp", None, "corner ss_cold has no temp"),
    ("params", "{ r_if_load = 50e3, v_if_load = 0.9 }", "corner ss_cold has no c_if_load"),
    ("vdd", '"1.8"', "corner ss_cold has vdd = '1.8', not a number"),
    ("temp", "true", "corner ss_cold has temp = True, not a number"),
    ("params", "{ r_if_load = 50e3, c_if_load = 0.5e-12, v_if_load = nan }", "has v_if_load = nan, not a number"),
    ("params", '"none"', "corner ss_cold has params = 'none', not a table"),
])
def test_missing_or_garbled_condition_names_itself(tmp_path, capsys, key, value, says):
    ss_cold = {name: text for name, text in SS_COLD.items() if name != key}
    if value is not None:
        ss_cold[key] = value
    sign_off(tmp_path)
    (tmp_path / "limits.toml").write_text(limits_text(ss_cold))
    with pytest.raises(prediction.PredictionFailure, match=re.escape(says)):
        prediction.corner_conditions(tmp_path / "limits.toml")
    assert run_main(tmp_path, SIZING) == 1
    assert says in capsys.readouterr().out


def test_corner_defined_twice_fails(tmp_path):
    sign_off(tmp_path)
    with pytest.raises(prediction.PredictionFailure, match="corner tt is defined twice"):
        prediction.corner_conditions(tmp_path / "limits.toml", tmp_path / "limits.toml")


# CONVERSION RUN
def test_conversion_reads_every_corner(tmp_path):
    gains = prediction.read_conversion(sign_off(tmp_path) / "spec")
    assert list(gains) == list(GAIN_DB)
    assert gains["ss_cold"] == {"gain_db": 15.9486, "gain_int_db": pytest.approx(16.8486)}


@pytest.mark.parametrize("garble, says", [
    (("values", "ss_cold"), "gain_db at ss_cold is '1x.2', not a number"),
    (("post", "ff_hot_1v89"), "cannot parse 'gain_int_db = 15.x'"),
])
def test_garbled_conversion_figure_fails_even_if_listed(tmp_path, capsys, garble, says):
    sign_off(tmp_path, garble=garble)
    pending = pending_file(tmp_path, ROWS.values())
    assert run_main(tmp_path, SIZING, "--pending", str(pending), "--row", ROWS["prediction"],
                    "--formula-row", ROWS["cgs_formula"]) == 1
    assert says in capsys.readouterr().out


def test_conversion_log_of_another_run_fails(tmp_path):
    sign_off(tmp_path)
    log = tmp_path / "spec" / "conversion" / "ss_cold" / "post.log"
    log.write_text(log.read_text().replace("gain_db = 15.9486", "gain_db = 12.1"))
    with pytest.raises(prediction.PredictionFailure, match="not one run"):
        prediction.read_conversion(tmp_path / "spec")


# NGSPICE LOG
def test_log_without_a_needed_value_fails():
    log = "m5_gm = 1.3e-2\nm5_id = 7.5e-4\nv_a = 0.55\n"
    assert prediction.parse_log(log, ["m5_gm", "m5_id"])["m5_id"] == 7.5e-4
    with pytest.raises(prediction.PredictionFailure, match="v_nq"):
        prediction.parse_log(log, ["m5_gm", "m5_id", "v_nq"])


# COMPARISON
def test_gate_capacitances_land_in_their_rows():
    rows = corner_rows("ss_cold")
    assert held(rows, "Cgs M5 table").simulated == pytest.approx(130.0)
    assert held(rows, "Cgd M5").simulated == pytest.approx(45.0)
    assert held(rows, "Cgs M1 table").simulated == pytest.approx(85.0)
    assert held(rows, "Cgd M1").simulated == pytest.approx(30.0)
    assert held(rows, "Cgs M1 formula").simulated == pytest.approx(85.0)
    assert prediction.verdict(rows)[0] == 0


def test_figures_in_their_groups():
    rows = corner_rows("ss_cold")
    assert {row.corner for row in rows} == {"ss_cold"}
    groups = {row.figure: row.group for row in rows}
    assert [name for name, group in groups.items() if group == "cgs_formula"] == ["Cgs M5 formula", "Cgs M1 formula"]
    assert [name for name, group in groups.items() if group == "prediction"] == [
        "gm M5", "gm M1 balanced", "Cgs M5 table", "Cgs M1 table", "gain_db", "gain_int_db"]
    assert groups["gain_db, card coefficient"] is None and groups["supply VDD"] is None


def test_table_prints_predicted_before_simulated():
    rows = [prediction.Row("ss_cold", "gm M5", "mS", 13.0, 10.0, "prediction")]
    lines = prediction.table(rows, {"ss_cold": corner_conditions("ss_cold")})
    assert lines[0].split()[1:3] == ["predicted", "simulated"]
    assert lines[2] == "ss_cold: ss, 1.8 V, -40 C, res high, cap high"
    assert lines[3].split() == ["gm", "M5", "(mS)", "13", "10", "+30.0", "25", "%", "FAIL"]


# PENDING ROWS
@pytest.mark.parametrize("group", ["prediction", "cgs_formula"])
@pytest.mark.parametrize("missed, on_list, code, start", [
    (True, True, 0, "listed miss: "),
    (True, False, 1, "prediction FAIL: "),
    (False, True, 1, "prediction FAIL: "),
    (False, False, 0, "prediction PASS: "),
])
def test_each_row_verdict(tmp_path, group, missed, on_list, code, start):
    rows = [row(5.0, "gm M5", "tt"), row(-3.0, "Cgs M1 formula", "tt", "cgs_formula")]
    rows += [row(30.0 if missed and group == "prediction" else 8.0, "gm M1 balanced", "ss_hot"),
             row(31.0 if missed and group == "cgs_formula" else -9.0, "Cgs M5 formula", "ff_cold", "cgs_formula")]
    result, lines = prediction.verdict(rows, pending_file(tmp_path, [ROWS[group]] if on_list else []), ROWS)
    index = list(ROWS).index(group)
    assert result == code
    assert lines[index].startswith(start)
    assert lines[1 - index].startswith("prediction PASS: ")
    if missed and on_list:
        assert lines[index].startswith(f"listed miss: {ROWS[group]}: ")
        assert ("gm M1 balanced at ss_hot, +30.0 %" if group == "prediction" else
                "Cgs M5 formula at ff_cold, +31.0 %") in lines[index]
    if not missed and on_list:
        assert lines[index].endswith("remove the row")


def test_miss_without_pending_fails():
    assert prediction.verdict([row(30.0), row(1.0, "Cgs M1 formula", group="cgs_formula")])[0] == 1


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(prediction.PredictionFailure):
        prediction.verdict([row(30.0), row(1.0, group="cgs_formula")], tmp_path / "pending", ROWS)


@pytest.mark.parametrize("options", [["--row", ROWS["prediction"]], ["--pending", "pending", "--row", ROWS["prediction"]]])
def test_pending_without_both_rows_fails(tmp_path, capsys, options):
    assert prediction.main(["--conversion", str(tmp_path), *options]) == 1
    assert "--pending, --row and --formula-row go together" in capsys.readouterr().out


def test_whole_check_on_a_listed_formula_miss(tmp_path, capsys, monkeypatch):
    sign_off(tmp_path)
    schematic = "\n".join([
        ".subckt gilbert_mixer VDD VSS RFP RFN LOP LON IFP IFN IFP_INT IFN_INT",
        "XM1 IFP_INT LO_GP A VSS sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=24",
        "XM5 A RF_GP SA VSS sky130_fd_pr__nfet_01v8 W=240 L=0.15 nf=48",
        ".ends gilbert_mixer", ""])
    (tmp_path / "gilbert_mixer.spice").write_text(schematic)
    for corner in GAIN_DB:
        (tmp_path / "spec" / "conversion" / corner / "cells.spice").write_text(schematic)
    ran = []
    monkeypatch.setattr(prediction, "operating_point",
                        lambda schematic, corner, conditions, run_dir: ran.append((corner, run_dir)) or simulated_point())
    sizing = copy.deepcopy(SIZING)
    sizing["arrays"] = [{"devices": [{"name": "M1", "units": 12, "finger_width_um": 5, "length_um": 0.15},
                                     {"name": "M5", "units": 24, "finger_width_um": 5, "length_um": 0.15}]}]
    for corner in sizing["corners"]:
        corner["gain_db"], corner["gain_int_db"] = GAIN_DB[corner["name"]], GAIN_DB[corner["name"]] + 0.9
        corner["cgs_quad_ff"]["formula"] = 110.0
    pending = pending_file(tmp_path, [ROWS["cgs_formula"]])
    code = run_main(tmp_path, sizing, "--pending", str(pending), "--row", ROWS["prediction"],
                    "--formula-row", ROWS["cgs_formula"])
    out = capsys.readouterr().out
    assert code == 0, out
    assert [corner for corner, _ in ran] == list(GAIN_DB)
    assert len({run_dir for _, run_dir in ran}) == 3
    assert "ss_cold: ss, 1.8 V, -40 C, res high, cap high" in out
    assert "listed miss: kunquadsizer:miss:cgs_formula: Cgs by formula, 3 of 6 figures outside 25 %" in out
    assert "prediction PASS: predictions, 18 figures within 25 %" in out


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


@pytest.fixture(scope="module")
def real_corners():
    return prediction.corner_conditions(LIMITS, CONFIG)


def test_real_corners_match_the_sizing(sized, real_corners):
    sizing, _ = sized
    names = [corner["name"] for corner in sizing["corners"]]
    assert sorted(names) == sorted(real_corners)
    for corner in sizing["corners"]:
        sized_conditions = {"process": corner["process"], "temp": corner["temp_c"], "vdd": corner["vdd"]}
        prediction.same_conditions(corner["name"], real_corners[corner["name"]], sized_conditions)


def test_operating_point_at_the_projects_own_corner(sized, real_corners, tmp_path):
    sizing, schematic = sized
    prediction.matching(prediction.schematic_devices(schematic), sizing, schematic)
    figures = prediction.operating_point(schematic, "ff_hot_1v89", real_corners["ff_hot_1v89"], tmp_path)
    deck = (tmp_path / "prediction.sp").read_text()
    assert "rescap/res_low__cap_low.spice" in deck and "parameters_fet_ff.spice" in deck
    assert ".temp 125" in deck and "Vvdd vdd 0 1.89" in deck
    for device in ("m5", "m1"):
        by_hand = figures[f"{device}_id"] * figures[f"{device}_gm_over_id"]
        assert abs(figures[f"{device}_gm"] - by_hand) <= 1e-6 * abs(by_hand)
        assert 5 < figures[f"{device}_gm_over_id"] < 30
    # the drawn junctions at SA leak a few nA at 125 C
    assert figures["m7_id"] == pytest.approx(figures["m5_id"], rel=1e-5)
    assert 0 < figures["v_sa"] < figures["v_a"] < figures["v_ifp_int"] < 1.89


def test_ngspice_missing_fails(sized, real_corners, tmp_path, monkeypatch):
    _, schematic = sized
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(prediction.PredictionFailure, match="ngspice is not installed"):
        prediction.operating_point(schematic, "tt", real_corners["tt"], tmp_path / "run")


def test_unknown_kit_corner_fails(sized, real_corners, tmp_path):
    _, schematic = sized
    with pytest.raises(prediction.PredictionFailure, match="no corner nokit"):
        prediction.operating_point(schematic, "tt", real_corners["tt"] | {"process": "nokit"}, tmp_path / "run")


def test_schematic_of_another_sizing_fails(sized):
    sizing, schematic = sized
    other = copy.deepcopy(sizing)
    for array in other["arrays"]:
        for device in array["devices"]:
            if device["name"] == "M5":
                device["units"] += 2
    with pytest.raises(prediction.PredictionFailure, match="not written from this sizing"):
        prediction.matching(prediction.schematic_devices(schematic), other, schematic)


def test_conversion_of_another_schematic_fails(sized, tmp_path):
    _, schematic = sized
    cells = tmp_path / "conversion" / "ff_cold" / "cells.spice"
    cells.parent.mkdir(parents=True)
    text = schematic.read_text()
    cells.write_text(text)
    prediction.same_schematic(tmp_path, "ff_cold", schematic)
    changed = text.replace(" nf=", " nf=1", 1)
    assert changed != text
    cells.write_text(changed)
    with pytest.raises(prediction.PredictionFailure, match="the conversion run at ff_cold simulated another"):
        prediction.same_schematic(tmp_path, "ff_cold", schematic)


@pytest.mark.parametrize("extra", ["R1 A SA 10", "XM5 A RF_GP SA VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15", "XM9 A"])
def test_unparsed_schematic_line_fails(sized, tmp_path, extra):
    _, schematic = sized
    broken = tmp_path / "gilbert_mixer.spice"
    broken.write_text(schematic.read_text().replace(".ends gilbert_mixer", f"{extra}\n.ends gilbert_mixer"))
    with pytest.raises(prediction.PredictionFailure, match="cannot parse|second instance"):
        prediction.schematic_devices(broken)


# GAIN WITH THE DRAWN ARRAYS
@pytest.mark.parametrize("simulated, passed", [(14.8 - 20 * math.log10(1.249), True),
                                               (14.8 - 20 * math.log10(1.251), False)])
def test_drawn_gain_held_to_the_extracted_run(simulated, passed):
    figures = prediction.predictions(SIZING)["ff_hot_1v89"]["figures"]
    rows = prediction.drawn_rows("ff_hot_1v89", figures, {"gain_db": simulated, "gain_int_db": 15.7})
    assert [row.group for row in rows] == [prediction.PREDICTION] * 2
    assert held(rows, "gain_db, drawn arrays").passed is passed
    assert held(rows, "gain_int_db, drawn arrays").passed


@pytest.mark.parametrize("first", [0, 1])
def test_worst_drawn_gain_names_its_corner(first):
    figures = prediction.predictions(SIZING)
    gains = [("tt", 14.0), ("ff_hot_1v89", 13.0)]
    if first:
        gains.reverse()
    rows = [row for corner, gain in gains
            for row in prediction.drawn_rows(corner, figures[corner]["figures"], {"gain_db": gain, "gain_int_db": 15.7})]
    assert prediction.worst(rows).corner == "ff_hot_1v89"


def test_extracted_run_read_from_its_own_netlist(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n"
                                         "gain_db,tt,15.9,dB,schematic\ngain_db,tt,14.1,dB,extracted\n")
    (tmp_path / "conversion" / "tt").mkdir(parents=True)
    (tmp_path / "conversion" / "tt" / "post.log").write_text("gain_db = 14.1\ngain_int_db = 15.0\n")
    assert prediction.read_conversion(tmp_path, "extracted") == {"tt": {"gain_db": 14.1, "gain_int_db": 15.0}}
    with pytest.raises(prediction.PredictionFailure, match="not one run"):
        prediction.read_conversion(tmp_path, "schematic")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\ngain_db,tt,15.9,dB,schematic\n")
    with pytest.raises(prediction.PredictionFailure, match="no gain_db row on the extracted netlist"):
        prediction.read_conversion(tmp_path, "extracted")
