import importlib.util
import math
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = """* The cells of bench quiescent
.subckt gilbert_mixer VDD VSS IFP IFN
XM1 IFP LO_GP A VSS sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=4
XM2 IFN LO_GN A VSS sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=4
XRL_P_0 VDD IFP VSS sky130_fd_pr__res_xhigh_po_5p73 l=19.88
XR_DEG A VSS VSS sky130_fd_pr__res_xhigh_po w=20 l=0.36
XC_F IFP IFN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMREF LO_GP LO_GP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
.ends gilbert_mixer
"""
LUMPED = """* gilbert_mixer_rc.spice with its wiring lumped by lump_wiring.py
.subckt gilbert_mixer VDD VSS IFP IFN
Rl0 A__X0_quad_array_ds A 3.6
Rl1 A__X2_quad_array_ds A 7.2
X0_quad_array A__X0_quad_array_ds LO_GN__X0_quad_array_g IFN__X0_quad_array_ds VSS__X0_quad_array_b \
sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=4 ad=2.8 as=2.8 pd=21 ps=21
X2_quad_array IFP__X2_quad_array_ds LO_GP__X2_quad_array_g A__X2_quad_array_ds VSS__X0_quad_array_b \
sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=4 ad=2.8 as=2.8 pd=21 ps=21
XC_F IFP IFN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMREF LO_GP LO_GP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
XR_DEG A VSS VSS sky130_fd_pr__res_xhigh_po w=20 l=0.36
XRL_P_0 VDD IFP VSS sky130_fd_pr__res_xhigh_po_5p73 l=19.88
Cc0 IFP IFN 1.5e-15
.ends gilbert_mixer
"""
RUN = """* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH={switch}
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {pdk}/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include {pdk}/sky130A/libs.tech/combined/continuous/parameters_res_{passives}.spice
.include {pdk}/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include {pdk}/sky130A/libs.tech/combined/continuous/models_global.spice
.include {pdk}/sky130A/libs.tech/combined/continuous/models_fet.spice
.include {pdk}/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include {pdk}/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include {pdk}/sky130A/libs.tech/combined/corners/tt.spice
.include {pdk}/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.option seed=2 klu
.temp {temperature}
.param vdd=1.8
.include cells.spice
Vvdd vdd 0 {{vdd}}
Vvss vss 0 0
Xdut vdd vss ifp ifn gilbert_mixer
Rloadp ifp 0 10k
Rloadn ifn 0 10k
.control
tran 20p 0.15u 0 20p
.endc
.param vdd=1.8
.param signoff_spare0=0
"""
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("extracted_arrays", ROOT / "benches/studies/extracted_arrays.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def rows(study):
    return {row["name"]: row for row in study.binding_rows(ROOT / "signoff/gilbert_mixer.limits.toml")}


def run_sp(switch=1, temperature=27, passives="nom"):
    return RUN.format(switch=switch, pdk=os.environ["PDK_ROOT"], passives=passives, temperature=temperature)


# STATISTICS
def test_three_sigma_is_taken_with_the_sample_sigma(study):
    assert study.mean_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx((2.5, math.sqrt(5 / 3)))
    low, high = study.three_sigma([1.0, 2.0, 3.0, 4.0])
    assert low == pytest.approx(-1.372983, abs=1e-6) and high == pytest.approx(6.372983, abs=1e-6)


def test_a_statistic_of_one_sample_fails(study):
    with pytest.raises(study.StudyError, match="needs 2 values or more, not 1"):
        study.three_sigma([3.0])


@pytest.mark.parametrize("row, first, second, worst", [
    ("gain_db_mc", ("tt sample 1", 12.0), ("tt sample 2", 11.0), "tt sample 2"),
    ("supply_ma_mc", ("tt sample 1", 1.9), ("tt sample 2", 2.1), "tt sample 2"),
    ("offset_mv_mc", ("tt sample 1", -14.0), ("tt sample 2", 13.0), "tt sample 1"),
    ("offset_mv_mc", ("tt sample 1", 14.5), ("tt sample 2", -14.0), "tt sample 1"),
])
def test_the_worst_of_unequal_values_in_either_order(study, rows, row, first, second, worst):
    assert study.worst(dict([first, second]), rows[row])[0] == worst
    assert study.worst(dict([second, first]), rows[row])[0] == worst


# RESISTOR COEFFICIENT
def test_the_body_factor_of_the_card(study):
    assert study.body_factor(1700, 125) == pytest.approx(0.795, abs=1e-12)
    assert study.body_factor(2000, 27) == pytest.approx(0.9950708, abs=1e-9)
    assert study.body_factor(2300, -40) == pytest.approx(1.1817075, abs=1e-9)


def test_the_drawn_length_for_a_known_factor(study):
    # 0.0592 + 0.795 (19.88 - 0.0592) = 0.0592 + 15.757536
    assert study.drawn_length(19.88, 0.795) == pytest.approx(15.816736, abs=1e-9)
    assert study.drawn_length(0.36, 1.0) == pytest.approx(0.36)


def test_every_xhigh_po_body_is_redrawn_and_nothing_else(study):
    text, count = study.with_coefficient(SCHEMATIC, 0.795, "block")
    assert count == 2
    assert "XRL_P_0 VDD IFP VSS sky130_fd_pr__res_xhigh_po_5p73 l=15.816736\n" in text
    assert f"XR_DEG A VSS VSS sky130_fd_pr__res_xhigh_po w=20 l={0.0592 + 0.795 * (0.36 - 0.0592):.9g}\n" in text
    assert "XM1 IFP LO_GP A VSS sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=4\n" in text
    assert "XC_F IFP IFN sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n" in text


def test_a_resistor_without_its_length_or_a_block_without_resistors_fails(study):
    with pytest.raises(study.StudyError, match="XR_DEG gives no single length"):
        study.with_coefficient(SCHEMATIC.replace(" l=0.36", ""), 0.795, "block")
    with pytest.raises(study.StudyError, match="holds no res_xhigh_po"):
        study.with_coefficient(".subckt gilbert_mixer A\nXC A 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n.ends\n",
                               0.795, "block")


def test_the_corner_gives_its_temperature_and_sheet(study):
    assert study.corner_of(run_sp(0, 125, "low"), "run.sp") == (125, 1700)
    assert study.corner_of(run_sp(0, -40, "high"), "run.sp") == (-40, 2300)
    with pytest.raises(study.StudyError, match="draws the process spread"):
        study.corner_of(run_sp(0).replace("MC_PR_SWITCH=0", "MC_PR_SWITCH=1"), "run.sp")
    with pytest.raises(study.StudyError, match="sets no single .temp"):
        study.corner_of(run_sp(0).replace(".temp 27\n", ""), "run.sp")


# ROWS
def test_the_binding_rows_of_the_benches(rows):
    assert sorted(rows) == sorted(["gain_db", "iip3_dbm", "supply_ma", "isolation_db", "gain_db_mc", "iip3_dbm_mc",
                                   "supply_ma_mc", "offset_mv_mc", "isolation_db_mc"])


def plan_of(corners=("tt",), benches=("conversion", "quiescent"), samples=0, card=()):
    return {"corners": list(corners), "benches": list(benches), "samples": samples,
            "netlists": {"extracted": list(corners), "extracted_card": list(card)}}


def results_of(corners=("tt",), samples=(), **figures):
    conversion = {"gain_db": 12.0, "gain_int_db": 13.0, "iip3_dbm": 0.5}
    quiescent = {"supply_ma": 2.0, "offset_mv": 0.6, "lo_if_isolation_db": 70.0}
    found = {}
    for where in (*corners, *samples):
        found["conversion", where, "extracted"] = conversion | {key: value for key, value in figures.items()
                                                                if key in conversion}
        found["quiescent", where, "extracted"] = quiescent | {key: value for key, value in figures.items()
                                                              if key in quiescent}
    return found


@pytest.mark.parametrize("figure, value, missed", [
    ("gain_db", 10.0, False), ("gain_db", 9.9999, True),
    ("iip3_dbm", -5.0, False), ("iip3_dbm", -5.0001, True),
    ("supply_ma", 3.0, False), ("supply_ma", 3.0001, True),
    ("lo_if_isolation_db", 35.0, False), ("lo_if_isolation_db", 34.999, True),
])
def test_a_corner_row_just_met_and_just_missed(study, rows, figure, value, missed):
    values, misses, _ = study.judge(list(rows.values()), results_of(**{figure: value}), plan_of())
    assert bool(misses) == missed
    if missed:
        assert misses[0].endswith("at tt on the extracted netlist (" + ("at most 3)" if figure == "supply_ma" else
                                                                        misses[0].rsplit("(", 1)[1]))
    assert any(where == "tt" and written == value for _, where, written, _, _ in values)


@pytest.mark.parametrize("scale, missed", [(1 - 1e-9, False), (1 + 1e-9, True)])
def test_the_offset_row_just_met_and_just_missed_at_three_sigma(study, rows, scale, missed):
    # two samples at -x and +x have a sample sigma of x sqrt 2, so 3 sigma reaches 15 mV at x = 15 / (3 sqrt 2)
    x = 15 / (3 * math.sqrt(2)) * scale
    results = results_of(samples=["tt sample 1", "tt sample 2"])
    results["quiescent", "tt sample 1", "extracted"]["offset_mv"] = -x
    results["quiescent", "tt sample 2", "extracted"]["offset_mv"] = x
    values, misses, _ = study.judge(list(rows.values()), results, plan_of(samples=2))
    assert [line.startswith("offset_mv_mc") for line in misses] == ([True, True] if missed else [])
    assert [value for row, _, value, _, _ in values if row == "offset_mv_mc"] == \
        pytest.approx([-15 * scale, 15 * scale])


def test_a_sample_under_its_row_is_named_with_the_count(study, rows):
    results = results_of(samples=["tt sample 1", "tt sample 2", "tt sample 3"])
    results["quiescent", "tt sample 2", "extracted"]["lo_if_isolation_db"] = 34.99
    _, misses, notes = study.judge(list(rows.values()), results, plan_of(samples=3))
    assert misses == ["isolation_db_mc 34.99 dB at tt sample 2, 1 of 3 samples out (at least 35)"]
    assert "note: isolation_db_mc judged on 3 of its 40 samples" in notes


def test_a_card_run_is_held_to_the_rows_as_well(study, rows):
    results = results_of(corners=["ff_hot"])
    results["conversion", "ff_hot", "extracted_card"] = {"gain_db": 9.5, "gain_int_db": 10.5, "iip3_dbm": 1.0}
    results["quiescent", "ff_hot", "extracted_card"] = {"supply_ma": 2.4, "offset_mv": 1.0,
                                                        "lo_if_isolation_db": 68.0}
    _, misses, _ = study.judge(list(rows.values()), results, plan_of(corners=["ff_hot"], card=["ff_hot"]))
    assert misses == ["gain_db 9.5 dB at ff_hot on the extracted, card's coefficient netlist (at least 10)"]


def test_rows_left_out_are_named(study, rows):
    _, misses, notes = study.judge(list(rows.values()), results_of(corners=["tt", "ff_hot_1v89"]),
                                   plan_of(corners=["tt", "ff_hot_1v89"], benches=["conversion"]))
    assert not misses
    assert "not judged: supply_ma, the quiescent bench was not run" in notes
    assert "not judged: gain_db at ss_cold, ss_hot, ff_cold, ff_hot, not run" in notes
    assert "not judged: gain_db_mc, no samples were run" in notes
    assert len(notes) == 9


# MISSING RUNS AND GARBLED FIGURES
def test_a_missing_run_fails(study, rows):
    with pytest.raises(study.StudyError, match="no run of conversion at ff_hot_1v89 on the extracted netlist"):
        study.judge(list(rows.values()), results_of(), plan_of(corners=["tt", "ff_hot_1v89"]))
    with pytest.raises(study.StudyError, match="no run of conversion at tt sample 3 on the extracted netlist"):
        study.judge(list(rows.values()), results_of(samples=["tt sample 1", "tt sample 2"]), plan_of(samples=3))


def test_a_missing_or_garbled_figure_fails(study, rows):
    results = results_of()
    del results["conversion", "tt", "extracted"]["iip3_dbm"]
    with pytest.raises(study.StudyError, match="conversion at tt on the extracted netlist gives no iip3_dbm"):
        study.judge(list(rows.values()), results, plan_of())
    with pytest.raises(study.StudyError, match="gives no gain_db"):
        study.judge(list(rows.values()), results_of(gain_db=math.nan), plan_of())
    with pytest.raises(study.StudyError, match="cannot read 'gain_db = 12.3.4'"):
        study.bounds.figures_of("gain_db = 12.3.4\niip3_dbm = 0.5\n", "post.log")


def test_a_missing_template_fails(study, tmp_path):
    (tmp_path / "spec" / "conversion" / "tt").mkdir(parents=True)
    with pytest.raises(study.StudyError, match="no run folder conversion/tt_sample_3 in"):
        study.template_of([tmp_path / "spec"], "conversion", "tt sample 3")
    for name in ("run.sp", "cells.spice"):
        (tmp_path / "spec" / "conversion" / "tt" / name).write_text("")
    with pytest.raises(study.StudyError, match="holds no .spiceinit"):
        study.template_of([tmp_path / "spec"], "conversion", "tt")


def test_missing_arrays_or_one_sample_fail_before_any_run(study, tmp_path):
    with pytest.raises(study.StudyError, match="lacks quad_array.spice; run 'signoff run"):
        study.main(["--extracted", str(tmp_path), "--out", str(tmp_path / "out")])
    with pytest.raises(study.StudyError, match="--samples takes 0, or 2 or more, not 1"):
        study.main(["--samples", "1", "--out", str(tmp_path / "out")])
    assert not (tmp_path / "out").exists()


# ORDER OF THE KIT'S INSTANCES
def test_the_lumped_instances_take_the_schematic_order_and_names(study):
    text = study.in_schematic_order(SCHEMATIC, LUMPED.replace("\\\n", ""), "lumped")
    names = [line.split()[0] for line in text.splitlines()[2:-1]]
    assert names == ["XM1", "XM2", "XRL_P_0", "XR_DEG", "XC_F", "XMREF", "Rl0", "Rl1", "Cc0"]
    assert "XM2 A__X0_quad_array_ds LO_GN__X0_quad_array_g IFN__X0_quad_array_ds" in text


@pytest.mark.parametrize("change, says", [
    (("XC_F IFP", "XC_G IFP"), "lacks the schematic's XC_F"),
    (("Cc0", "X9_quad_array IFP VSS IFP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\nCc0"),
     "holds x9_quad_array, which the schematic lacks and which would take a draw of its own"),
    (("Cc0", "X3_quad_array IFP LO_GP A VSS sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=4\nCc0"),
     "holds 2 transistors for the schematic's XM1, not one"),
    (("w=20 l=0.36", "w=20 l=0.37"), "XR_DEG is not the schematic's"),
    (("LO_GN__X0_quad_array_g", "LO_GP__X0_quad_array_g"), "holds 0 transistors for the schematic's XM2"),
])
def test_an_instance_without_its_counterpart_fails(study, change, says):
    with pytest.raises(study.StudyError, match=says):
        study.in_schematic_order(SCHEMATIC, LUMPED.replace("\\\n", "").replace(*change), "lumped")


def test_the_probes_name_each_instances_own_draw(study):
    assert study.probes(SCHEMATIC, "xdut") == [
        "m.xdut.xm1.msky130_fd_pr__nfet_01v8[delvto]", "m.xdut.xm2.msky130_fd_pr__nfet_01v8[delvto]",
        "r.xdut.xrl_p_0.x0.rend1[resistance]", "r.xdut.xrl_p_0.x0.rend2[resistance]",
        "r.xdut.xr_deg.rend1[resistance]", "r.xdut.xr_deg.rend2[resistance]",
        "c.xdut.xc_f.c1[capacitance]", "m.xdut.xmref.msky130_fd_pr__nfet_01v8[delvto]"]


def test_the_probe_deck_keeps_the_run_and_swaps_its_control(study):
    deck = study.probe_deck(run_sp(), ["m.xdut.xm1.msky130_fd_pr__nfet_01v8[delvto]"])
    assert "tran" not in deck and deck.count(".control") == 1 and ".param signoff_spare0=0" in deck
    assert deck.endswith(".control\nop\nprint @m.xdut.xm1.msky130_fd_pr__nfet_01v8[delvto]\n.endc\n.end\n")


def test_a_different_draw_fails(study):
    with pytest.raises(study.StudyError, match="xm1 is 0.002 in the extracted block and 0.001 in signoff's run"):
        study.same_draws({"xm1": 0.001}, {"xm1": 0.002}, "sample 1")


def kit_run(tmp_path, switch):
    template = tmp_path / f"template_{switch}"
    template.mkdir()
    (template / "run.sp").write_text(run_sp(switch))
    (template / "cells.spice").write_text(SCHEMATIC)
    spiceinit = tmp_path / "spice"
    spiceinit.mkdir(exist_ok=True)
    (spiceinit / ".spiceinit").write_text(SPICEINIT)
    return template, spiceinit


def test_the_kit_draws_follow_the_order_of_the_instances(study, tmp_path):
    # the same instances in another order carry other draws, and the order of the schematic restores them
    template, spiceinit = kit_run(tmp_path, 1)
    lumped = LUMPED.replace("\\\n", "")
    ordered = study.bounds.with_block(SCHEMATIC, study.in_schematic_order(SCHEMATIC, lumped, "lumped"), "cells")
    assert study.check_mismatch(template, ordered, tmp_path / "ordered", spiceinit) == 8

    lines = SCHEMATIC.splitlines()
    shuffled = "\n".join([lines[0], lines[1], lines[3], lines[2], *lines[4:]]) + "\n"
    with pytest.raises(study.StudyError, match="xm1.msky130_fd_pr__nfet_01v8.delvto. is .* in the extracted block"):
        study.check_mismatch(template, shuffled, tmp_path / "shuffled", spiceinit)

    nominal, _ = kit_run(tmp_path, 0)
    assert study.check_mismatch(nominal, shuffled, tmp_path / "nominal", spiceinit) == 8
