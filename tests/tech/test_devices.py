import importlib.util
import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "tech" / "sky130" / "characterise.py"
TABLE = ROOT / "tech" / "sky130" / "devices.toml"
POINT_DECK = ROOT / "tests" / "cases" / "nfet_point.sp"
COMBINED = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/combined")


def load_script():
    spec = importlib.util.spec_from_file_location("characterise", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


characterise = load_script()


@pytest.fixture(scope="module")
def table():
    return characterise.read_table(TABLE)


def tables(table):
    for entry in table["nfet_01v8"]["lengths"]:
        for item in entry["tables"]:
            yield entry["length_um"], item


def find(table, length, corner, vsb, vds):
    matches = [item for entry_length, item in tables(table)
               if (entry_length, item["corner"], item["vsb_v"], item["vds_v"]) == (length, corner, vsb, vds)]
    assert len(matches) == 1
    return matches[0]


# COMMITTED TABLE
def test_table_holds_every_length_corner_and_bias(table):
    lengths = table["nfet_01v8"]["lengths"]
    assert [entry["length_um"] for entry in lengths] == [0.15, 0.3, 0.5]
    expected = {(corner, vsb, vds) for corner in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
                for vsb in (0.0, 0.3, 0.7) for vds in (0.18, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8)}
    grid = lengths[0]["tables"][0]["density_ua_per_um"]
    assert len(grid) == 30
    for entry in lengths:
        keys = [(item["corner"], item["vsb_v"], item["vds_v"]) for item in entry["tables"]]
        assert len(keys) == len(expected) and set(keys) == expected
        for item in entry["tables"]:
            assert item["density_ua_per_um"] == grid
            for key in characterise.TABLE_ARRAYS:
                assert len(item[key]) == len(grid), key


def test_drain_grid_spans_the_tail_and_the_quad(table):
    corners = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
    for entry in table["nfet_01v8"]["lengths"]:
        for corner in corners:
            for vsb in (0.0, 0.3, 0.7):
                drains = sorted(item["vds_v"] for item in entry["tables"]
                                if (item["corner"], item["vsb_v"]) == (corner, vsb))
                where = (entry["length_um"], corner, vsb)
                assert drains[0] <= 0.18 and drains[-1] >= 0.8, where
                assert max(np.diff(drains)) <= 0.1 + 1e-9, where


def test_gm_over_id_falls_and_vgs_rises_with_density(table):
    for length, item in tables(table):
        where = (length, item["corner"], item["vsb_v"], item["vds_v"])
        assert np.all(np.diff(item["gm_over_id"]) < 0), where
        assert np.all(np.diff(item["vgs_v"]) > 0), where


def card_toxe_um():
    text = (COMBINED / "continuous/models_fet.spice").read_text()
    body = text[text.index(".subckt  sky130_fd_pr__nfet_01v8 "):text.index(".ends sky130_fd_pr__nfet_01v8\n")]
    return float(re.search(r"toxe = (\S+)", body)[1]) * 1e6


def test_cox_is_the_card_oxide(table):
    assert table["nfet_01v8"]["cox_ff_per_um2"] == pytest.approx(3.9 * 8.854e-3 / card_toxe_um(), rel=0.01)


def test_monte_carlo_avt_near_the_card(table):
    nfet = table["nfet_01v8"]
    assert nfet["avt_mv_um_mc"] == pytest.approx(nfet["avt_mv_um_card"], rel=0.25)


def test_typical_sheet_near_the_card(table):
    text = (COMBINED / "continuous/parameters_res_nom.spice").read_text()
    match = re.search(r"sw_sky130_fd_pr__res_xhigh_po_rs = \{(\S+?)\+corner_factor\*(\S+?)\}", text)
    card = float(match[1]) + float(match[2])
    assert card == 2000.0
    assert table["res_xhigh_po"]["sheet_ohm_per_sq"]["typical"] == pytest.approx(card, rel=0.02)


# READER
def edited(tmp_path, edit):
    path = tmp_path / "devices.toml"
    path.write_text(edit(TABLE.read_text()))
    return path


def drop_cap(text):
    return text[:text.index("[cap_mim_m3_1]")]


def word_in_array(text):
    return re.sub(r"(gm_over_id = \[)[^,]+", r'\1"fast"', text, count=1)


def truncate(text):
    return text[:len(text) // 2]


def drop_one_table(text):
    start = text.index("[[nfet_01v8.lengths.tables]]")
    return text[:start] + text[text.index("[[nfet_01v8.lengths.tables]]", start + 1):]


def short_array(text):
    return re.sub(r"(vdsat_v = \[[^\]]*), [^,\]]+\]", r"\1]", text, count=1)


def unknown_key(text):
    return text.replace("[res_xhigh_po]\n", "[res_xhigh_po]\nvoltco_ppm_per_v = 1.0\n")


def infinite_value(text):
    return text.replace("cox_ff_per_um2 = ", "cox_ff_per_um2 = inf # ", 1)


def test_reader_takes_an_unchanged_copy(tmp_path):
    characterise.read_table(edited(tmp_path, lambda text: text))


@pytest.mark.parametrize("edit", [drop_cap, word_in_array, truncate, drop_one_table, short_array, unknown_key,
                                  infinite_value])
def test_reader_rejects_a_garbled_table(tmp_path, edit):
    path = edited(tmp_path, edit)
    assert path.read_text() != TABLE.read_text()
    with pytest.raises(characterise.TableError):
        characterise.read_table(path)


def test_reader_rejects_a_missing_table(tmp_path):
    with pytest.raises(characterise.TableError):
        characterise.read_table(tmp_path / "devices.toml")


# SECOND SIMULATION
def test_table_point_matches_a_fresh_operating_point(table, tmp_path):
    width, fingers, step = 10.0, 2, 1e-3
    item = find(table, 0.15, "tt", 0.0, 0.4)
    grid = np.array(item["density_ua_per_um"])
    index = int(np.argmin(np.abs(np.log(grid / 10.0))))
    vgs = item["vgs_v"][index]

    header = characterise.models("tt", "typ") + [".temp 27"]
    points = [f".param vgs={vgs!r} vds=0.4 vsb=0 step={step:g} length=0.15 width={width:g} fingers={fingers}"]
    folder = characterise.run(tmp_path / "point", POINT_DECK, header, points)
    vectors = characterise.read_raw(folder / "op.raw")
    current = {name: -characterise.vector(vectors, f"i({source})")[0]
               for name, source in (("mid", "vdrain"), ("low", "vdrain_low"), ("high", "vdrain_high"))}

    gm_over_id = (current["high"] - current["low"]) / (2 * step) / current["mid"]
    assert current["mid"] / width * 1e6 == pytest.approx(grid[index], rel=0.005)
    assert gm_over_id == pytest.approx(item["gm_over_id"][index], rel=0.01)


def test_gm_over_gds_between_drain_points_matches_a_fresh_sweep(table, tmp_path):
    length, vsb, vds, density = 0.15, 0.3, 0.47, 3.0
    below, above = find(table, length, "tt", vsb, 0.4), find(table, length, "tt", vsb, 0.5)
    fraction = (vds - 0.4) / (0.5 - 0.4)
    low, high = (characterise.at_density(item, "gm_over_gds", density) for item in (below, above))
    assert high > low * 1.05

    bench = characterise.bench_name(length, vsb, vds)
    points = [f"{bench} gate bench length={length:g} vsb={vsb:g} vds={vds:g} "
              f"step={characterise.DRAIN_STEP_V:g} width={characterise.WIDTH_UM:g} fingers={characterise.FINGERS}"]
    points += [".save v(gate)"] + [f".save i(v.{bench}.{source})" for source in ("vdrain", "vlow", "vhigh")]
    points += [f".save {characterise.device(bench, quantity)}" for quantity in ("vdsat", "cgs", "cgd", "cgso", "cgdo")]
    header = characterise.models("tt", "typ") + [".temp 27"]
    folder = characterise.run(tmp_path / "sweep", characterise.DECKS / "nfet_sweep.sp", header, points)
    fresh = characterise.sweep_table(characterise.read_raw(folder / "sweep.raw"), bench)

    simulated = characterise.at_density(fresh, "gm_over_gds", density)
    assert low + fraction * (high - low) == pytest.approx(simulated, rel=0.02)


# GRID
GATE = np.arange(0.0, 1.8005, 0.002)


def exponential(top_ua):
    """A current of constant gm/Id 20 that reaches top_ua at the end of the sweep."""
    return top_ua * 1e-6 * np.exp(20 * (GATE - GATE[-1]))


def test_grid_of_an_exponential_current():
    grid = np.geomspace(1e-6, 1e-4, 5)
    gate_at, gm_over_id, at = characterise.on_grid(GATE, exponential(200), grid)
    assert gm_over_id == pytest.approx(np.full(5, 20.0), rel=1e-4)
    assert gate_at == pytest.approx(GATE[-1] + np.log(grid / 200e-6) / 20, abs=1e-5)
    assert at(2 * GATE) == pytest.approx(2 * gate_at)


def test_grid_past_the_top_of_the_sweep_fails():
    grid = np.geomspace(1e-6, 1e-4, 5)
    characterise.on_grid(GATE, exponential(100.01), grid)
    with pytest.raises(characterise.CharacteriseError, match="reaches only"):
        characterise.on_grid(GATE, exponential(99.99), grid)


def test_grid_below_the_start_of_the_sweep_fails():
    current = exponential(200)
    grid = np.array([current[0] * 1.001, 1e-4])
    characterise.on_grid(GATE, current, grid)
    with pytest.raises(characterise.CharacteriseError, match="starts above"):
        characterise.on_grid(GATE, current, np.array([current[0] * 0.999, 1e-4]))


def test_grid_over_a_falling_current_fails():
    current = exponential(200)
    current[850] = current[849]
    with pytest.raises(characterise.CharacteriseError, match="rise"):
        characterise.on_grid(GATE, current, np.geomspace(1e-6, 1e-4, 5))


def test_sweep_with_a_missing_vector_fails():
    vectors = {"v(gate)": GATE, "i(v.xb.vdrain)": -exponential(200)}
    with pytest.raises(characterise.CharacteriseError, match="no vector"):
        characterise.sweep_table(vectors, "xb")


# CHECKS AND PICKS
def test_saturation_margin():
    characterise.check_saturation(0.349, 0.4, margin=0.05)
    with pytest.raises(characterise.CharacteriseError):
        characterise.check_saturation(0.351, 0.4, margin=0.05)


def test_reference_geometry_is_the_largest_in_either_order():
    small, large = (1.0, 0.15), (20.0, 2.0)
    assert characterise.reference_geometry([small, large]) == 1
    assert characterise.reference_geometry([large, small]) == 0


def test_convention_either_side_of_the_midpoint():
    midpoint = 2 ** 0.25
    assert characterise.convention(midpoint * 0.999) == "pair_difference"
    assert characterise.convention(midpoint * 1.001) == "single_device"
    assert characterise.coefficient(2.0, 4.0, 1.0, "pair_difference") == pytest.approx(4.0)
    assert characterise.coefficient(2.0, 4.0, 1.0, "single_device") == pytest.approx(4.0 / math.sqrt(2))


def test_pair_sigma():
    assert characterise.pair_sigma([1.0, 3.0], [1.0, 1.0]) == pytest.approx(math.sqrt(2))
    assert characterise.pair_sigma([1.01, 0.99], [0.99, 1.01], relative=True) == pytest.approx(2 * math.sqrt(2))
    with pytest.raises(characterise.CharacteriseError):
        characterise.pair_sigma([1.0, 2.0, 3.0], [1.0, 2.0])
    with pytest.raises(characterise.CharacteriseError):
        characterise.pair_sigma([1.0], [1.0])


def test_resistor_fit():
    lengths = [5.0, 10.0, 20.0]
    slope, intercept = characterise.line_fit(lengths, [350.0 * (length - 0.06) + 53.0 for length in lengths], 0.06)
    assert (slope, intercept) == (pytest.approx(350.0), pytest.approx(53.0))
    with pytest.raises(characterise.CharacteriseError):
        characterise.line_fit([10.0, 10.0], [3.0, 3.0], 0.06)


def test_capacitor_fit():
    sizes = [(5.0, 5.0), (10.0, 10.0), (40.0, 10.0)]
    values = [2.0 * w * l + 0.15 * 2 * (w + l) + 0.045 for w, l in sizes]
    assert characterise.cap_fit(sizes, values) == pytest.approx((2.0, 0.15, 0.045))
    with pytest.raises(characterise.CharacteriseError):
        characterise.cap_fit(sizes[:2], values[:2])


# RAW FILES AND KIT
def test_truncated_raw_file_fails(tmp_path):
    text = ("Title: t\nDate: d\nPlotname: Operating Point\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
            "Variables:\n\t0\tv(a)\tvoltage\n\t1\ti(vb)\tcurrent\nValues:\n 0\t1.0\n\t2.0\n")
    whole = tmp_path / "whole.raw"
    whole.write_text(text)
    vectors = characterise.read_raw(whole)
    assert sorted(vectors) == ["i(vb)", "v(a)"]
    assert (vectors["v(a)"][0], vectors["i(vb)"][0]) == (1.0, 2.0)
    cut = tmp_path / "cut.raw"
    cut.write_text(text[:-5])
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_raw(cut)
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_raw(tmp_path / "missing.raw")


def test_unknown_section_fails():
    with pytest.raises(characterise.CharacteriseError, match="nokit"):
        characterise.models("nokit", "typ")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(characterise.CharacteriseError):
        characterise.models("tt", "typ")
    with pytest.raises(characterise.CharacteriseError):
        characterise.card_oxide()


def test_run_without_models_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="exited"):
        characterise.run(tmp_path / "run", POINT_DECK, [], [".param vgs=0.8 vds=0.4 vsb=0 step=1m length=0.15 "
                                                              "width=10 fingers=2"])


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(characterise.CharacteriseError):
        characterise.simulator_version()
    with pytest.raises(characterise.CharacteriseError):
        characterise.run(tmp_path / "run", POINT_DECK, [], [])
