import copy
import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CHECK = ROOT / "checks" / "parasitics.py"
CASES = ROOT / "tests" / "cases"
NETLIST = CASES / "parasitics_small.spice"
FIGURES = CASES / "parasitics_small.json"
ROW = "kunquadsizer:layout:parasitics"


def load_check():
    spec = importlib.util.spec_from_file_location("parasitics", CHECK)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


parasitics = load_check()


# FIGURES OF THE TEST CASE
def ours():
    return json.loads(FIGURES.read_text())


def net(document, name):
    return next(entry for entry in document["arrays"][0]["nets"] if entry["net"] == name)


def device(document, name):
    return next(entry for entry in document["arrays"][0]["devices"] if entry["device"] == name)


def add_coupling(document, first, second, femtofarads):
    for one, other in ((first, second), (second, first)):
        entry = net(document, one)
        entry["coupling_ff"][other] = entry["coupling_ff"].get(other, 0.0) + femtofarads
        entry["total_ff"] += femtofarads


def add_substrate(document, name, femtofarads):
    entry = net(document, name)
    entry["substrate_ff"] += femtofarads
    entry["total_ff"] += femtofarads


@pytest.fixture
def run(tmp_path, capsys):
    def check(document=None, netlist=NETLIST, *options, cell="small_gm"):
        path = tmp_path / "parasitics.json"
        if isinstance(document, str):
            path.write_text(document)
        else:
            path.write_text(json.dumps(ours() if document is None else document))
        code = parasitics.main(["--json", str(path), "--netlist", f"{cell}={netlist}", *options])
        return code, capsys.readouterr().out.splitlines()

    return check


@pytest.fixture
def extraction(tmp_path):
    def write(*replacements, extra=()):
        text = NETLIST.read_text()
        for old, new in replacements:
            assert old in text
            text = text.replace(old, new)
        if extra:
            text = text.replace(".ends small_gm", "\n".join([*extra, ".ends small_gm"]))
        path = tmp_path / "small_gm.spice"
        path.write_text(text)
        return path

    return write


def pending_file(directory, rows):
    lines = ["# Open items", "gilbert_mixer:spec:gain_db    not measured yet", *(f"{row}    not held yet" for row in rows)]
    path = directory / "pending"
    path.write_text("\n".join(lines) + "\n")
    return path


def table_row(lines, figure):
    return next(line for line in lines if line.startswith(f"| {figure} |"))


# MAGIC'S FIGURES
def test_magic_figures_by_hand():
    magic = parasitics.Magic(NETLIST, "small_gm", "vss")
    assert magic.total("a") == pytest.approx(45.0)
    assert magic.total("sa") == pytest.approx(90.0)
    assert magic.total("vss") == pytest.approx(154.0)
    assert magic.pairs[frozenset(("a", "b"))] == pytest.approx(3.0)
    assert frozenset(("a",)) not in magic.pairs
    merged = {entry["name"]: entry for entry in magic.devices}
    assert sorted(merged) == ["X0", "X2"]
    assert (merged["X0"]["drain"], merged["X0"]["source"]) == ("A", "SA")
    assert (merged["X2"]["drain"], merged["X2"]["source"]) == ("SB", "B")
    assert [merged["X0"][key] for key in ("ad", "as", "pd", "ps")] == pytest.approx([1.4, 2.1, 10.56, 15.84])
    assert [merged["X2"][key] for key in ("ad", "as", "pd", "ps")] == pytest.approx([2.1, 1.4, 15.84, 10.56])
    assert [merged["X0"][f"{terminal}_ohm"] for terminal in ("drain", "gate", "source")] == pytest.approx([4, 20, 2])
    assert [merged["X2"][f"{terminal}_ohm"] for terminal in ("drain", "gate", "source")] == pytest.approx([1.5, 20, 4])


def test_equal_figures_pass(run):
    code, lines = run()
    assert code == 0
    assert lines[-1].startswith("parasitics PASS: 31 figures within their limits, worst small_gm ")
    assert "| C(VSS) total | fF | 154.000 | 154.000 | +0.00 % | 15 % | pass |" in lines
    assert "2 net pairs under 10 fF on both sides are not listed." in lines
    assert "Magic's merged devices: M5 = X0 (2 fingers), M6 = X2 (2 fingers)." in lines


def test_turned_device_is_compared_on_the_tool_drain(run):
    document = ours()
    device(document, "M6")["ad_um2"], device(document, "M6")["as_um2"] = 2.1, 1.4
    code, lines = run(document)
    assert code == 1
    assert lines[-1].startswith("parasitics FAIL: 2 of 31 figures outside their limits, worst small_gm M6 ad +50.00 %")


# TOLERANCES
@pytest.mark.parametrize("factor, code", [(1.15, 0), (0.85, 0), (1.1501, 1), (0.8499, 1)])
def test_pair_at_the_tolerance(run, factor, code):
    document = ours()
    add_coupling(document, "A", "SA", 30.0 * (factor - 1))
    result, lines = run(document)
    assert result == code
    assert table_row(lines, "C(A, SA)").endswith("| pass |" if code == 0 else "| FAIL |")
    if code:
        assert lines[-1].startswith("parasitics FAIL: 1 of 31 figures outside their limits, worst small_gm C(A, SA)")


@pytest.mark.parametrize("factor, code", [(1.15, 0), (0.85, 0), (1.1501, 1), (0.8499, 1)])
def test_total_at_the_tolerance(run, factor, code):
    # a floor over every pair of A leaves its total alone to judge
    document = ours()
    add_substrate(document, "A", 45.0 * (factor - 1))
    result, lines = run(document, NETLIST, "--cap-floor-ff", "40")
    assert result == code
    assert table_row(lines, "C(A) total").endswith("| pass |" if code == 0 else "| FAIL |")
    assert not any(line.startswith("| C(A, VSS) |") for line in lines)
    if code:
        assert "worst small_gm C(A) total" in lines[-1]


@pytest.mark.parametrize("figure, key, magic", [("M5", "source_ohm", 2.0), ("M6", "drain_ohm", 4.0)])
@pytest.mark.parametrize("factor, code", [(1.25, 0), (0.75, 0), (1.2501, 1), (0.7499, 1)])
def test_resistance_at_the_tolerance(run, figure, key, magic, factor, code):
    document = ours()
    device(document, figure)[key] = magic * factor
    result, lines = run(document)
    assert result == code
    terminal = key.removesuffix("_ohm")
    assert table_row(lines, f"{figure} {terminal}").endswith("| pass |" if code == 0 else "| FAIL |")
    if code:
        assert f"worst small_gm {figure} {terminal}" in lines[-1]


@pytest.mark.parametrize("factor, code", [(1.0009, 0), (0.9991, 0), (1.0011, 1), (0.9989, 1)])
def test_junction_at_the_tolerance(run, factor, code):
    document = ours()
    device(document, "M5")["pd_um"] = 10.56 * factor
    result, lines = run(document)
    assert result == code
    assert table_row(lines, "M5 pd").endswith("| pass |" if code == 0 else "| FAIL |")


def test_options_set_the_tolerances(run):
    document = ours()
    device(document, "M5")["source_ohm"] = 2.8
    assert run(document)[0] == 1
    assert run(document, NETLIST, "--res-tolerance", "0.45")[0] == 0


# FLOORS
# Magic's figure sits just under or just over its floor, and ours is half of it.
@pytest.mark.parametrize("magic, code", [("9.99e-15", 0), ("1.001e-14", 1)])
def test_pair_at_the_floor(run, extraction, magic, code):
    netlist = extraction(("Cw3 A__label0xn1 B__label1xn1 3e-15", f"Cw3 A__label0xn1 B__label1xn1 {magic}"))
    document = ours()
    add_coupling(document, "A", "B", float(magic) * 0.5e15 - 3.0)
    result, lines = run(document, netlist)
    assert result == code
    if code:
        assert table_row(lines, "C(A, B)").endswith("| FAIL |")
        assert "worst small_gm C(A, B) -50.00 %" in lines[-1]
    else:
        assert not any(line.startswith("| C(A, B) |") for line in lines)
        assert "2 net pairs under 10 fF on both sides are not listed." in lines


@pytest.mark.parametrize("ohms, code", [("0.99", 0), ("1.01", 1)])
def test_resistance_at_the_floor(run, extraction, ohms, code):
    netlist = extraction(("Rw11 SB SB__label5xt1 3", f"Rw11 SB SB__label5xt1 {ohms}"),
                         ("Rw12 SB SB__label5xt2 3", f"Rw12 SB SB__label5xt2 {ohms}"))
    document = ours()
    device(document, "M6")["source_ohm"] = float(ohms) / 4
    result, lines = run(document, netlist)
    assert result == code
    assert table_row(lines, "M6 source").endswith("| FAIL |" if code else "| under floor |")


def test_floor_holds_our_figure_too(run):
    document = ours()
    add_coupling(document, "A", "RF_GP", 12.0)
    code, lines = run(document)
    assert code == 1
    assert table_row(lines, "C(A, RF_GP)") == "| C(A, RF_GP) | fF | 12.000 | 0.000 | +inf % | 15 % | FAIL |"
    assert "worst small_gm C(A, RF_GP) +inf %" in lines[-1]


# WORST FIGURE
@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_two_resistances_either_way(run, order):
    document = ours()
    errors = [1.30, 0.60] if order == 0 else [0.60, 1.30]
    device(document, "M5")["source_ohm"] = 2.0 * errors[0]
    device(document, "M6")["source_ohm"] = 1.5 * errors[1]
    code, lines = run(document)
    assert code == 1
    worst = "M6 source -40.00 %" if order == 0 else "M5 source -40.00 %"
    assert lines[-1].startswith(f"parasitics FAIL: 2 of 31 figures outside their limits, worst small_gm {worst}")


@pytest.mark.parametrize("order", [0, 1])
def test_worst_is_taken_against_each_limit(run, order):
    # 20 % of capacitance is further past its 15 % than 30 % of resistance is past its 25 %
    document = ours()
    if order == 0:
        add_coupling(document, "A", "SA", 6.0)
        device(document, "M6")["gate_ohm"] = 26.0
    else:
        add_coupling(document, "B", "SB", 6.0)
        device(document, "M5")["gate_ohm"] = 26.0
    code, lines = run(document)
    assert code == 1
    pair = "C(A, SA)" if order == 0 else "C(B, SB)"
    assert lines[-1].startswith(f"parasitics FAIL: 2 of 31 figures outside their limits, worst small_gm {pair} +20.00 %")


# PENDING
def test_listed_miss_passes(run, tmp_path):
    document = ours()
    device(document, "M5")["source_ohm"] = 2.6
    code, lines = run(document, NETLIST, "--pending", str(pending_file(tmp_path, [ROW])), "--row", ROW)
    assert code == 0
    assert lines[-1].startswith(f"listed miss: {ROW}: 1 of 31 figures outside their limits, worst small_gm M5 source")


def test_listed_row_by_pattern(run, tmp_path):
    document = ours()
    device(document, "M5")["source_ohm"] = 2.6
    code, lines = run(document, NETLIST, "--pending", str(pending_file(tmp_path, ["kunquadsizer:layout:*"])),
                      "--row", ROW)
    assert code == 0
    assert lines[-1].startswith(f"listed miss: {ROW}: ")


def test_stale_row_fails(run, tmp_path):
    pending = pending_file(tmp_path, [ROW])
    code, lines = run(None, NETLIST, "--pending", str(pending), "--row", ROW)
    assert code == 1
    assert lines[-1].startswith("parasitics FAIL: all 31 figures are within their limits")
    assert lines[-1].endswith(f"but {ROW} is still listed in {pending}: remove the row")


def test_unlisted_row_does_not_excuse_a_miss(run, tmp_path):
    document = ours()
    device(document, "M5")["source_ohm"] = 2.6
    code, lines = run(document, NETLIST, "--pending", str(pending_file(tmp_path, [])), "--row", ROW)
    assert code == 1
    assert lines[-1].startswith("parasitics FAIL: 1 of 31 figures")


def test_pending_without_row_fails(run, tmp_path):
    code, lines = run(None, NETLIST, "--pending", str(pending_file(tmp_path, [ROW])))
    assert code == 1
    assert lines[-1] == "parasitics FAIL: --pending and --row go together"


def test_missing_pending_file_fails(run, tmp_path):
    code, lines = run(None, NETLIST, "--pending", str(tmp_path / "nothing"), "--row", ROW)
    assert code == 1
    assert lines[-1].startswith("parasitics FAIL: cannot read the pending list")


# FAILURES TO RUN
# Each is run with the row listed, which must not excuse it.
def listed(run, tmp_path, document=None, netlist=NETLIST, cell="small_gm"):
    code, lines = run(document, netlist, "--pending", str(pending_file(tmp_path, [ROW])), "--row", ROW, cell=cell)
    assert code == 1
    assert len([line for line in lines if line.startswith("parasitics FAIL: ")]) == 1
    return lines[-1]


@pytest.mark.parametrize("remove, says", [
    (lambda document: document.pop("coefficients"), "the tool's figures has no coefficients"),
    (lambda document: device(document, "M5").pop("gate_ohm"), "device M5 has no gate_ohm"),
    (lambda document: device(document, "M6").pop("ps_um"), "device M6 has no ps_um"),
    (lambda document: net(document, "SA").pop("total_ff"), "net SA has no total_ff"),
    (lambda document: net(document, "A").pop("substrate_ff"), "net A has no substrate_ff"),
    (lambda document: document["arrays"][0].pop("ground"), "small_gm has no ground"),
])
def test_missing_json_field_fails(run, tmp_path, remove, says):
    document = ours()
    remove(document)
    assert says in listed(run, tmp_path, document)


def asymmetric(document, name, other, femtofarads):
    entry = net(document, name)
    entry["coupling_ff"][other] = entry["coupling_ff"].get(other, 0.0) + femtofarads
    entry["total_ff"] += femtofarads


@pytest.mark.parametrize("change, says", [
    (lambda document: device(document, "M5").update(drain_ohm="4"), "drain_ohm is '4', not a number"),
    (lambda document: device(document, "M5").update(ad_um2=-1.4), "ad_um2 is -1.4, not a number"),
    (lambda document: net(document, "A").update(total_ff=46.0), "total_ff is 46 but its substrate and coupling"),
    (lambda document: asymmetric(document, "B", "A", 0.5), "the coupling of A and B is 3 fF in A's entry but 3.5 fF in B's"),
    (lambda document: asymmetric(document, "A", "VTAIL", 1.0), "A couples to vtail, which has no entry"),
    (lambda document: document["arrays"][0].update(devices={}), "devices is not a list"),
])
def test_garbled_json_fails(run, tmp_path, change, says):
    document = ours()
    change(document)
    assert says in listed(run, tmp_path, document)


def test_unreadable_json_fails(run, tmp_path):
    assert "cannot read the tool's figures" in listed(run, tmp_path, '{"arrays": [')


def test_missing_json_file_fails(tmp_path, capsys):
    code = parasitics.main(["--json", str(tmp_path / "none.json"), "--netlist", f"small_gm={NETLIST}"])
    assert code == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("parasitics FAIL: cannot read the tool's figures")


@pytest.mark.parametrize("line", [
    "Cw3 A__label0xn1 B__label1xn1 3x-15",
    "Q1 A B SA npn",
    "Rw0 A A__label0xn1",
])
def test_garbled_netlist_line_fails(run, tmp_path, extraction, line):
    netlist = extraction(("Cw3 A__label0xn1 B__label1xn1 3e-15", line))
    assert f"{netlist} line " in listed(run, tmp_path, netlist=netlist)


def test_missing_netlist_fails(run, tmp_path):
    assert "cannot read" in listed(run, tmp_path, netlist=tmp_path / "none.spice")


def test_other_subcircuit_fails(run, tmp_path, extraction):
    netlist = extraction((".subckt small_gm", ".subckt other_gm"), (".ends small_gm", ".ends other_gm"))
    assert "holds the subcircuit other_gm, not small_gm" in listed(run, tmp_path, netlist=netlist)


def test_terminal_without_a_path_fails(run, tmp_path, extraction):
    netlist = extraction(("Rw4 SA SA__label4xt2 2\n", ""))
    assert "has no resistive path to sa" in listed(run, tmp_path, netlist=netlist)


def test_resistor_between_nets_fails(run, tmp_path, extraction):
    netlist = extraction(extra=["Rx A__label0xn1 B__label1xn1 1"])
    assert "pieces of two nets" in listed(run, tmp_path, netlist=netlist)


def test_crash_fails_even_if_listed(run, tmp_path, monkeypatch):
    def crash(*_):
        raise ZeroDivisionError("float division by zero")

    monkeypatch.setattr(parasitics, "figures_of", crash)
    assert listed(run, tmp_path).startswith("parasitics FAIL: the check crashed: ZeroDivisionError")


# NETS AND DEVICES ON ONE SIDE ONLY
def test_device_without_a_match_fails(run, tmp_path):
    document = ours()
    device(document, "M6")["gate"] = "RF_GP"
    assert "no merged device has the drain B, gate RF_GP and source SB of the tool's M6" in listed(run, tmp_path,
                                                                                                    document)


def test_merged_device_without_a_match_fails(run, tmp_path):
    document = ours()
    document["arrays"][0]["devices"] = [device(document, "M5")]
    assert "X2 matches none of the tool's devices in small_gm" in listed(run, tmp_path, document)


def test_ambiguous_match_fails(run, tmp_path, extraction):
    # another length keeps X3 apart from X2 when the fingers are merged
    netlist = extraction(("as=0.7 ps=5.28 w=5 l=0.15\nX4", "as=0.7 ps=5.28 w=5 l=0.3\nX4"))
    assert "of the tool's M6 match X2, X3" in listed(run, tmp_path, netlist=netlist)


def test_net_missing_from_the_json_fails(run, tmp_path):
    document = ours()
    document["arrays"][0]["nets"] = [entry for entry in document["arrays"][0]["nets"] if entry["net"] != "RF_GN"]
    net(document, "RF_GP")["coupling_ff"].pop("RF_GN")
    net(document, "RF_GP")["total_ff"] = 45.0
    net(document, "SB")["coupling_ff"].pop("RF_GN")
    net(document, "SB")["total_ff"] = 70.0
    assert "has the net RF_GN, which the tool's small_gm lacks" in listed(run, tmp_path, document)


def test_net_missing_from_the_extraction_fails(run, tmp_path):
    document = ours()
    document["arrays"][0]["nets"].append({"net": "VTAIL", "substrate_ff": 1.0, "coupling_ff": {}, "total_ff": 1.0})
    assert "the tool's small_gm has the net VTAIL, which" in listed(run, tmp_path, document)


def test_array_without_a_netlist_fails(run, tmp_path):
    document = ours()
    document["arrays"].append(copy.deepcopy(document["arrays"][0]))
    document["arrays"][1]["name"] = "quad_array"
    assert listed(run, tmp_path, document).endswith("no --netlist for the tool's array quad_array")


def test_netlist_of_an_unknown_array_fails(run, tmp_path):
    assert "the tool's figures have no array quad_array" in listed(run, tmp_path, cell="quad_array")


def test_ground_node_and_tie_count_as_ground(run, extraction):
    netlist = extraction(("Cw2 A VSS 4e-15", "Cw2 A 0 4e-15"))
    assert run(None, netlist)[0] == 0


def test_low_resistor_to_ground_fails(run, tmp_path, extraction):
    netlist = extraction(("Rw16 VSS 0 1e15", "Rw16 VSS 0 1e3"))
    assert "ohm to ground is no wiring" in listed(run, tmp_path, netlist=netlist)


# COMMAND
def test_command_line_from_another_folder(tmp_path):
    result = subprocess.run([sys.executable, str(CHECK), "--json", str(FIGURES), "--netlist",
                             f"small_gm={NETLIST}"], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1].startswith("parasitics PASS: 31 figures")


@pytest.mark.parametrize("options", [["--cap-tolerance", "-0.1"], ["--res-floor-ohm", "nan"]])
def test_bad_options_fail(run, options):
    code, lines = run(None, NETLIST, *options)
    assert code == 1
    assert lines[-1].startswith("parasitics FAIL: --")
