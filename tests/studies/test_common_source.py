import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
CELLS = """* The cells of bench conversion
* gilbert_mixer
.subckt gilbert_mixer VDD VSS IFP IFN
XM1 IFP LO_GP A VSS sky130_fd_pr__nfet_01v8 W=120 L=0.3 nf=24
.ends gilbert_mixer
"""
RUN_SP = """* run at tt, 1.8 V, 27 C
.param f_lo=910000000.0
.param lo_vpk_diff=0.6
.include cells.spice
.param lo_half = {0.5 * lo_vpk_diff}
.control
tran 50p 1.65u 0 50p
wrdata conversion.dat v(rfp) v(rfn) v(ifp) v(ifn) v(ifp_int) v(ifn_int)
.endc
.param lo_vpk_diff=0.6
.end
"""
SCHEMATIC = """.subckt gilbert_mixer VDD VSS RFP RFN LOP LON IFP IFN IFP_INT IFN_INT
XM1 IFP_INT LO_GP A VSS sky130_fd_pr__nfet_01v8 W=120 L=0.3 nf=24
XM2 IFN_INT LO_GN A VSS sky130_fd_pr__nfet_01v8 W=120 L=0.3 nf=24
XM5 A RF_GP SA VSS sky130_fd_pr__nfet_01v8 W=240 L=0.15 nf=48
.ends gilbert_mixer
"""
PARAMS = {"f_lo": 910e6, "f_rf1": 914e6, "f_rf2": 915e6, "lo_vpk_diff": 0.6, "rf_tone_dbm": -30,
          "r_if_load": 50e3, "c_if_load": 0.5e-12, "v_if_load": 0.9}


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("common_source", ROOT / "benches/studies/common_source.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# SYNTHETIC DEVICE TABLE
# An EKV device, I = I_spec ln^2(1 + exp((vgs - vt) / (2 n phi_t))), with a body effect and DIBL on vt.
def device_table(lengths=(0.15, 0.3)):
    thermal, slope = 0.025852, 1.4
    density = np.geomspace(0.1, 50, 30)
    entries = []
    for length in lengths:
        specific = 1.0 * 0.15 / length
        tables = []
        for vsb in (0.0, 0.3, 0.7):
            for vds in (0.18, 0.3, 0.8):
                threshold = 0.45 + 0.25 * (math.sqrt(0.7 + vsb) - math.sqrt(0.7)) - 0.05 * vds
                root = np.sqrt(density / specific)
                vgs = threshold + 2 * slope * thermal * np.log(np.expm1(root))
                tables.append({
                    "corner": "tt", "process": "tt", "temp_c": 27, "vsb_v": vsb, "vds_v": vds,
                    "density_ua_per_um": density.tolist(),
                    "gm_over_id": ((1 - np.exp(-root)) / (root * slope * thermal)).tolist(),
                    "gm_over_gds": (8 + 60 * vds + 0 * root).tolist(),
                    "vgs_v": vgs.tolist(),
                    "vdsat_v": np.maximum(2 * thermal + (vgs - threshold) / slope, 0.05).tolist(),
                    "cgs_ff_per_um": (0.3 + 0.4 * (1 - np.exp(-root))).tolist(),
                    "cgd_ff_per_um": [0.25] * len(density),
                })
        entries.append({"length_um": length, "cov_ff_per_um": 0.25, "cgc_ff_per_um2": 6.8, "tables": tables})
    return {"nfet_01v8": {"lengths": entries}}


def sizing():
    return {
        "passives": {"if_filter": {"capacitance_pf": 2.7}},
        "corners": [{
            "name": "tt", "process": "tt", "temp_c": 27.0, "gain_db": 15.0, "load_ohm": 1173.0,
            "if_coupling_pf": 5.0,
            "bias": {"volts": {"VLOB": 1.25, "IFP_INT": 0.92, "A": 0.45, "SA": 0.23},
                     "currents_ma": {"tail": 0.75}},
            "figures": {"lo_gate_vpk": 0.49, "steering": 0.97, "quad_output_us": 36.0,
                        "tones": [{"node": 0.88}, {"node": 0.88}]},
        }],
    }


def limits():
    return {"corner": [{"name": "tt", "params": dict(PARAMS)}, {"name": "ff_hot", "params": dict(PARAMS)}]}


@pytest.fixture(scope="module")
def model(study):
    return study.Model(sizing(), SCHEMATIC, device_table(), limits(), phases=64, orders=7)


# MODEL
REFERENCES = {}


def loss(model, c_vss_ff, c_sa_ff=0.0, **options):
    key = tuple(sorted(options.items()))
    if key not in REFERENCES:
        REFERENCES[key] = model.gain("tt", 0.0, 0.0, **options)["output"]
    reference = REFERENCES[key]
    return 20 * math.log10(reference / model.gain("tt", c_vss_ff * 1e-15, c_sa_ff * 1e-15, **options)["output"])


def test_no_capacitance_loses_nothing(model):
    assert loss(model, 0.0) == 0.0
    assert loss(model, 0.0, drains=False) == 0.0


def test_the_loss_rises_with_the_capacitance_to_vss(model):
    losses = [loss(model, c_vss_ff) for c_vss_ff in (50, 100, 200)]
    assert 0 < losses[0] < losses[1] < losses[2]


def test_the_loss_rises_with_the_capacitance_to_sa(model):
    losses = [loss(model, 0.0, c_sa_ff) for c_sa_ff in (50, 100)]
    assert 0 < losses[0] < losses[1]


def test_node_a_follows_the_upper_gate(model):
    figures = model.gain("tt", 0.0, 0.0)
    assert 0.3 < figures["a_mean_v"] < 1.0 and figures["a_swing_v"] > 0.05
    assert figures["switch_low_ma"] < 0.75 < figures["switch_peak_ma"]
    assert 0 < figures["efficiency"] < 1


@pytest.mark.parametrize("value", [-1e-15, math.nan, "100f", True, None])
def test_a_capacitance_that_is_not_a_number_of_at_least_zero_fails(study, model, value):
    with pytest.raises(study.StudyError, match="not a number of at least 0"):
        model.gain("tt", value, 0.0)


def test_a_corner_missing_from_the_sizing_fails(study, model):
    with pytest.raises(study.StudyError, match="0 corners named 'ss_cold'"):
        model.gain("ss_cold", 0.0, 0.0)


def test_a_sizing_without_a_tail_fails(study):
    garbled = sizing()
    del garbled["corners"][0]["bias"]["currents_ma"]["tail"]
    broken = study.Model(garbled, SCHEMATIC, device_table(), limits(), phases=64, orders=7)
    with pytest.raises(study.StudyError, match="lacks a bias"):
        broken.gain("tt", 0.0, 0.0)


def test_a_bias_that_is_not_a_number_fails(study):
    garbled = sizing()
    garbled["corners"][0]["bias"]["volts"]["VLOB"] = "1.25"
    broken = study.Model(garbled, SCHEMATIC, device_table(), limits(), phases=64, orders=7)
    with pytest.raises(study.StudyError, match="vlob of the sizing at tt is '1.25'"):
        broken.gain("tt", 0.0, 0.0)


def test_a_table_column_with_a_hole_fails(study):
    table = device_table()
    table["nfet_01v8"]["lengths"][1]["tables"][4]["vgs_v"][3] = math.nan
    with pytest.raises(study.StudyError, match="vgs_v of L 0.3 um at tt"):
        study.Device(table, "tt", 0.3, 120)


def test_a_length_missing_from_the_table_fails(study):
    with pytest.raises(study.StudyError, match="no single length 0.5 um"):
        study.Device(device_table(), "tt", 0.5, 120)


def test_corners_with_different_conditions_fail(study):
    garbled = limits()
    garbled["corner"][1]["params"]["f_lo"] = 900e6
    with pytest.raises(study.StudyError, match="different test conditions"):
        study.locked_conditions(garbled)


def test_the_device_is_continuous_at_the_tables_lowest_vds(study):
    device = study.Device(device_table(), "tt", 0.3, 120)
    above = device.current(0.8, 0.5, 0.18)
    below = device.current(0.8, 0.5, 0.18 - 1e-9)
    assert below == pytest.approx(above, rel=1e-6)
    assert device.current(0.8, 0.5, 0.09) < above
    assert device.point(0.8, 0.5, 0.09)[3] > device.point(0.8, 0.5, 0.3)[3]


# NETLIST AND DECK
def test_capacitors_go_inside_the_block(study):
    text = study.with_capacitors(CELLS, 100, 50)
    assert "C_STUDY_A A VSS 100f\nC_STUDY_B B VSS 100f\nC_STUDY_SA A SA 50f\nC_STUDY_SB B SB 50f\n" \
           ".ends gilbert_mixer\n" in text
    assert study.with_capacitors(CELLS, 0, 0) == CELLS


@pytest.mark.parametrize("cells, c_vss, says", [
    (CELLS.replace(".ends gilbert_mixer", ""), 100, "holds 0 ends"),
    (CELLS + CELLS, 100, "holds 2 ends"),
    (CELLS, -50, "not a number of at least 0"),
    (CELLS, "50", "not a number of at least 0"),
])
def test_a_netlist_or_capacitance_that_does_not_fit_fails(study, cells, c_vss, says):
    with pytest.raises(study.StudyError, match=says):
        study.with_capacitors(cells, c_vss, 0)


def test_the_deck_takes_the_lo_and_writes_the_nodes(study):
    text = study.with_probes(RUN_SP, 1.2)
    assert text.count(".param lo_vpk_diff=1.2\n") == 2 and "lo_vpk_diff=0.6" not in text
    assert "{0.5 * lo_vpk_diff}" in text
    assert text.index("save all @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]") < text.index("tran 50p")
    assert "\nwrdata nodes.dat v(xdut.a) v(xdut.b) v(xdut.sa)" in text


@pytest.mark.parametrize("deck, says", [
    (RUN_SP.replace(".param lo_vpk_diff=0.6\n", ""), "no '.param lo_vpk_diff='"),
    (RUN_SP.replace("wrdata conversion.dat", "wrdata other.dat"), "no 'wrdata conversion.dat'"),
    (RUN_SP.replace("tran 50p", "tran 50p 1u\ntran 50p"), "exactly one tran line"),
])
def test_a_deck_that_does_not_fit_fails(study, deck, says):
    with pytest.raises(study.StudyError, match=says):
        study.with_probes(deck, 0.6)


# FIGURES
def test_figures_are_read_and_an_error_line_fails(study):
    assert study.figures_of("gain_db = 15.69\ngain_int_db = 16.59\nnote: x\n", "post.log") == \
        {"gain_db": 15.69, "gain_int_db": 16.59}
    with pytest.raises(study.StudyError, match="error: no tone"):
        study.figures_of("gain_db = 15.69\nerror: no tone\n", "post.log")
    with pytest.raises(study.StudyError, match="no gain_db"):
        study.figures_of("iip3_dbm = 1\n", "post.log")
    with pytest.raises(study.StudyError, match="cannot read"):
        study.figures_of("gain_db = 1.2.3\n", "post.log")


def test_the_fold_reads_node_a_over_the_lo_cycle(study, tmp_path):
    f_lo = 910e6
    time = np.arange(0, 25e-9, 5e-12)
    level = 0.55 + 0.08 * np.cos(2 * 2 * math.pi * f_lo * time)
    columns = {name: np.zeros_like(time) for name in study.NODE_VECTORS}
    columns["v(xdut.a)"] = level
    columns["v(xdut.sa)"] = np.full_like(time, 0.23)
    columns["v(xdut.lo_gp)"] = 0.25 * np.sin(2 * math.pi * f_lo * time)
    columns["v(xdut.lo_gn)"] = -columns["v(xdut.lo_gp)"]
    columns[study.probe("xm1", "id")] = np.full_like(time, 0.4e-3)
    columns[study.probe("xm2", "id")] = np.full_like(time, 0.35e-3)
    path = tmp_path / "nodes.dat"
    header = " time " + " ".join(study.NODE_VECTORS)
    rows = np.column_stack([time] + [columns[name] for name in study.NODE_VECTORS])
    np.savetxt(path, rows, header=header, comments="", fmt="%.10e")
    figures = study.waveform(path, f_lo, start=1e-9, cycles=20)
    assert figures["a_mean_v"] == pytest.approx(0.55, abs=1e-4)
    assert figures["a_2lo_mv"] == pytest.approx(80, rel=1e-3)
    assert figures["a_2lo_slope_v_ns"] == pytest.approx(0.08 * 4 * math.pi * f_lo * 1e-9, rel=1e-3)
    assert figures["vds_pair_min_v"] == pytest.approx(0.55 - 0.08 - 0.23, abs=1e-3)
    assert figures["lo_gate_vpk"] == pytest.approx(0.5, rel=1e-3)
    assert figures["switch_peak_ma"] == pytest.approx(0.75)


def test_a_record_shorter_than_the_window_fails(study, tmp_path):
    time = np.arange(0, 20e-9, 5e-12)
    path = tmp_path / "nodes.dat"
    rows = np.column_stack([time] + [np.zeros_like(time) for _ in study.NODE_VECTORS])
    np.savetxt(path, rows, header=" time " + " ".join(study.NODE_VECTORS), comments="", fmt="%.10e")
    with pytest.raises(study.RecordError, match="does not hold 20 LO cycles"):
        study.waveform(path, 910e6, start=1e-9, cycles=20)


def test_each_case_is_held_against_its_own_lo(study):
    assert study.reference_of("lo_1v2_vss_100") == "lo_1v2"
    assert study.reference_of("sa_50") == "base"
    rows = study.losses({("tt", "base"): {"gain_db": 15.69, "gain_int_db": 16.59},
                         ("tt", "vss_100"): {"gain_db": 15.56, "gain_int_db": 16.46}})
    assert [row["loss_db"] for row in rows] == pytest.approx([0, 0.13])
    with pytest.raises(study.StudyError, match="has no run of lo_1v2"):
        study.losses({("tt", "lo_1v2_vss_100"): {"gain_db": 1, "gain_int_db": 1}})


def test_a_run_table_without_a_loss_fails(study, tmp_path):
    path = tmp_path / "runs.json"
    path.write_text(json.dumps([{"corner": "tt", "case": "base", "gain_db": 15.7}]))
    with pytest.raises(study.StudyError, match="without corner, case, loss_db and gain_db"):
        study.measured_losses([path])
    path.write_text("[{")
    with pytest.raises(study.StudyError, match="is not JSON"):
        study.measured_losses([path])


def test_the_schematic_gives_the_sizes(study):
    assert study.schematic_sizes(SCHEMATIC) == {"XM1": (120.0, 0.3), "XM2": (120.0, 0.3), "XM5": (240.0, 0.15)}
    with pytest.raises(study.StudyError, match="no XM5"):
        study.schematic_sizes(SCHEMATIC.replace("XM5", "XM9"))


def test_model_options_need_the_model(study, capsys):
    with pytest.raises(SystemExit):
        study.main(["--variants"])
    assert "go with --model" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        study.main(["--cases", "vss_75"])
