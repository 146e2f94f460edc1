import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CELLS = """* The cells of bench quiescent
* gilbert_mixer
.subckt gilbert_mixer VDD VSS IFP IFN
XM1 IFP G A VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24
.ends gilbert_mixer
"""
BLOCK = """* gilbert_mixer with its arrays as extracted
.subckt gilbert_mixer VDD VSS IFP IFN
X0 IFP__quad_1 G A VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
Rw0 IFP__quad_1 IFP 2
.ends gilbert_mixer
"""
BUSY = "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end:\n    pass\n"


@pytest.fixture(scope="module")
def bounds():
    spec = importlib.util.spec_from_file_location("lumped_bounds", ROOT / "benches/studies/lumped_bounds.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# NETLIST OF A RUN
def test_the_block_is_replaced_and_the_rest_kept(bounds):
    text = bounds.with_block(CELLS, BLOCK, "cells.spice")
    assert text.startswith("* The cells of bench quiescent\n* gilbert_mixer\n"
                           ".subckt gilbert_mixer VDD VSS IFP IFN\nX0 ")
    assert "Rw0 IFP__quad_1 IFP 2\n.ends gilbert_mixer\n" in text and "XM1" not in text


@pytest.mark.parametrize("cells, block, says", [
    (CELLS.replace("gilbert_mixer", "other"), BLOCK, "cells.spice holds 0 subcircuits gilbert_mixer"),
    (CELLS + CELLS, BLOCK, "cells.spice holds 2 subcircuits gilbert_mixer"),
    (CELLS, BLOCK.replace(".ends gilbert_mixer", ""), "the substituted netlist holds 0"),
])
def test_a_run_without_exactly_one_block_fails(bounds, cells, block, says):
    with pytest.raises(bounds.StudyError, match=says):
        bounds.with_block(cells, block, "cells.spice")


def test_the_post_processing_gets_the_runs_parameters(bounds, tmp_path):
    run_sp = ".param vdd=1.89\n.param f_lo=910000000.0\n.param lo_half = {0.5 * lo_vpk_diff}\n.param c_if_load=5e-13\n"
    environment = bounds.environment_of(run_sp, "ff_hot_1v89", tmp_path)
    assert environment["SIGNOFF_F_LO"] == "910000000.0" and environment["SIGNOFF_C_IF_LOAD"] == "5e-13"
    assert environment["SIGNOFF_VDD"] == "1.89" and "SIGNOFF_LO_HALF" not in environment
    assert environment["SIGNOFF_CORNER"] == "ff_hot_1v89" and environment["SIGNOFF_DIR"] == str(tmp_path)


# FIGURES
def test_figures_are_read_and_an_error_line_fails(bounds):
    assert bounds.figures_of("gain_db = 13.076\nnote: x\niip3_dbm = 0.62\n", "post.log") == \
        {"gain_db": 13.076, "iip3_dbm": 0.62}
    with pytest.raises(bounds.StudyError, match="post.log: error: IM3 bin"):
        bounds.figures_of("gain_db = 13\nerror: IM3 bin at 3 MHz\n", "post.log")
    with pytest.raises(bounds.StudyError, match="no figures"):
        bounds.figures_of("", "post.log")
    with pytest.raises(bounds.StudyError, match="cannot read 'gain_db = 1.2.3'"):
        bounds.figures_of("gain_db = 1.2.3\n", "post.log")


def test_the_cpu_of_a_grandchild_is_counted(bounds, tmp_path):
    script = tmp_path / "busy.py"
    script.write_text(BUSY)
    seconds = bounds.cpu_seconds(["bash", "-c", f"{sys.executable} {script}"], tmp_path, None, tmp_path / "busy.log")
    assert 0.4 <= seconds < 1.5


def test_a_failed_simulation_fails(bounds, tmp_path):
    with pytest.raises(bounds.StudyError, match="exited with 3"):
        bounds.cpu_seconds(["bash", "-c", "exit 3"], tmp_path, None, tmp_path / "failed.log")


# BOUNDS
@pytest.mark.parametrize("name, reference, value, inside", [
    ("gain_db", 13.0, 13.099, True), ("gain_db", 13.0, 12.899, False), ("gain_db", 13.0, 13.101, False),
    ("iip3_dbm", 0.6, 0.899, True), ("iip3_dbm", 0.6, 0.301, True), ("iip3_dbm", 0.6, 0.901, False),
    ("supply_ma", 2.0, 2.0198, True), ("supply_ma", 2.0, 1.9798, False), ("supply_ma", 2.0, 2.0202, False),
    ("lo_if_isolation_db", 73.0, 73.99, True), ("lo_if_isolation_db", 73.0, 71.99, False),
])
def test_each_bound_holds_just_inside_and_fails_just_outside(bounds, name, reference, value, inside):
    [(delta, found)] = bounds.deltas({name: value}, {name: reference}).values()
    assert found == inside
    assert delta == pytest.approx((value - reference) * (100 / reference if name == "supply_ma" else 1))


def test_a_bounded_figure_missing_from_either_run_fails(bounds):
    with pytest.raises(bounds.StudyError, match="gain_db is missing"):
        bounds.deltas({"iip3_dbm": 0.6}, {"gain_db": 13.0, "iip3_dbm": 0.6})
    with pytest.raises(bounds.StudyError, match="gain_db is missing"):
        bounds.deltas({"gain_db": 11.0, "iip3_dbm": 0.6}, {"iip3_dbm": 0.6})


def test_a_zero_reference_supply_fails(bounds):
    with pytest.raises(bounds.StudyError, match="supply_ma of the rc netlist is 0"):
        bounds.deltas({"supply_ma": 1.6}, {"supply_ma": 0.0})


def test_the_table_names_a_lumped_run_outside_its_bound(bounds):
    results = {}
    for corner, gain in (("tt", 13.05), ("ff_hot_1v89", 8.7)):
        results["conversion", corner, "rc"] = {"gain_db": 13.0 if corner == "tt" else 8.9, "iip3_dbm": 0.6,
                                               "cpu_s": 480}
        results["conversion", corner, "schematic"] = {"gain_db": 14.8, "iip3_dbm": 0.3, "cpu_s": 30}
        results["conversion", corner, "lumped"] = {"gain_db": gain, "iip3_dbm": 0.6, "cpu_s": 35}
        for variant in ("rc", "schematic", "lumped"):
            results["quiescent", corner, variant] = {"supply_ma": 1.6, "lo_if_isolation_db": 73.0, "cpu_s": 14}
    lines, failed = bounds.table(results, ["tt", "ff_hot_1v89"])
    assert failed == ["conversion ff_hot_1v89 gain_db"]
    row = "| conversion | ff_hot_1v89 | lumped | 8.7000 | 0.6000 |  |  | 35.0 | gain_db -0.200 OUT, iip3_dbm +0.000 |"
    assert row in lines


def test_missing_extracted_arrays_fail_before_any_run(bounds, tmp_path):
    with pytest.raises(bounds.StudyError, match="lacks quad_array.spice; run 'signoff run"):
        bounds.main(["--extracted", str(tmp_path), "--out", str(tmp_path / "out")])
    assert not (tmp_path / "out").exists()
