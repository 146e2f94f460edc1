import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "arrays" / "tail_drop.py"
CASES = ROOT / "tests" / "cases"
ONE_FINGER = CASES / "tail_drop_one_finger.spice"
ONE_FINGER_SCHEMATIC = CASES / "tail_drop_schematic_one_finger.spice"
COLUMNS = CASES / "tail_drop_columns.spice"
COLUMNS_SCHEMATIC = CASES / "tail_drop_schematic_columns.spice"
FIGURES = ("vtail_v", "tail_current_schematic_ma", "tail_current_m7_ma", "tail_current_m8_ma",
           "tail_current_loss_pct", "drop_min_mv", "drop_mean_mv", "drop_max_mv", "contact_drop_mean_mv",
           "wiring_drop_mean_mv")


def load_bench():
    spec = importlib.util.spec_from_file_location("tail_drop", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def swapped_tails(directory):
    text = ONE_FINGER.read_text()
    text = text.replace("X2 SA__label2xt1 VTAIL VSS__label7xt0 VSS", "X2 SA__label2xt1 VTAIL VSS VSS")
    text = text.replace("X3 VSS VTAIL SB VSS", "X3 VSS__label7xt0 VTAIL SB VSS")
    path = directory / "swapped.spice"
    path.write_text(text)
    return path


def unknown_model(directory):
    path = directory / "nokit.spice"
    path.write_text(ONE_FINGER.read_text().replace("X3 VSS VTAIL SB VSS sky130_fd_pr__nfet_01v8",
                                                   "X3 VSS VTAIL SB VSS sky130_fd_pr__nfet_nokit"))
    return path


def parse(output):
    lines = output.splitlines()
    figures = {}
    for line in lines:
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return lines, figures


def launch(directory, extracted, schematic, *options):
    command = [sys.executable, str(BENCH), "--extracted", str(extracted), "--schematic", str(schematic),
               "--run-dir", str(directory), *options]
    return subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def collect(processes):
    results = {}
    for name, process in processes.items():
        output, _ = process.communicate()
        results[name] = (process.returncode, *parse(output))
    return results


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every bench run with ngspice, started side by side since each one loads the kit's models."""
    folder = tmp_path_factory.mktemp("tail_drop")
    cases = {
        "one_finger": (ONE_FINGER, ONE_FINGER_SCHEMATIC, "--current-ma", "0.1"),
        "swapped": (swapped_tails(folder), ONE_FINGER_SCHEMATIC, "--current-ma", "0.1"),
        "columns": (COLUMNS, COLUMNS_SCHEMATIC, "--current-ma", "0.2"),
        "unknown_model": (unknown_model(folder), ONE_FINGER_SCHEMATIC, "--current-ma", "0.1"),
        "unreachable": (ONE_FINGER, ONE_FINGER_SCHEMATIC, "--current-ma", "100"),
    }
    results = collect({name: launch(folder / name, *case) for name, case in cases.items()})

    # limits either side of the measured drop
    drop = results["one_finger"][2]["drop_max_mv"]
    limits = {"just_under": f"{drop * 0.995:.6g}", "just_over": f"{drop * 1.005:.6g}"}
    results.update(collect({
        name: launch(folder / name, ONE_FINGER, ONE_FINGER_SCHEMATIC, "--current-ma", "0.1", "--max-drop-mv", limit)
        for name, limit in limits.items()
    }))
    results["limits"] = limits
    return results


# HAND CALCULATIONS
def test_one_finger_drop_is_current_times_resistance(runs):
    code, lines, figures = runs["one_finger"]
    assert code == 0, lines
    assert set(FIGURES) <= set(figures), lines
    assert figures["tail_current_schematic_ma"] == pytest.approx(0.1, rel=1e-3)
    assert figures["tail_current_m8_ma"] == pytest.approx(0.1, rel=1e-3)
    assert figures["drop_max_mv"] == pytest.approx(figures["tail_current_m7_ma"] * 10, rel=0.01)
    assert figures["drop_min_mv"] == 0
    assert figures["drop_mean_mv"] == pytest.approx(figures["drop_max_mv"] / 2, rel=1e-4)
    assert figures["contact_drop_mean_mv"] == pytest.approx(figures["drop_mean_mv"], rel=1e-4)
    assert figures["wiring_drop_mean_mv"] == 0
    loss = 100 * (1 - figures["tail_current_m7_ma"] / figures["tail_current_schematic_ma"])
    assert figures["tail_current_loss_pct"] == pytest.approx(loss, abs=0.01)
    assert 0.5 < figures["vtail_v"] < 1.2
    assert lines[-1] == f"tail_drop PASS gm_array: worst drop {figures['drop_max_mv']:.4f} mV"


def test_worst_finger_found_on_either_tail(runs):
    _, _, first = runs["one_finger"]
    code, lines, figures = runs["swapped"]
    assert code == 0, lines
    assert figures["drop_max_mv"] == pytest.approx(figures["tail_current_m8_ma"] * 10, rel=0.01)
    assert figures["drop_min_mv"] == 0
    assert figures["tail_current_m7_ma"] == pytest.approx(0.1, rel=1e-3)
    loss = 100 * (1 - figures["tail_current_m8_ma"] / figures["tail_current_schematic_ma"])
    assert figures["tail_current_loss_pct"] == pytest.approx(loss, abs=0.01)
    assert figures["tail_current_loss_pct"] == pytest.approx(first["tail_current_loss_pct"], abs=0.05)
    assert figures["drop_max_mv"] == pytest.approx(first["drop_max_mv"], rel=1e-3)


def test_contact_and_wiring_shares_of_columns(runs):
    code, lines, figures = runs["columns"]
    assert code == 1
    current = (figures["tail_current_m7_ma"] + figures["tail_current_m8_ma"]) / 2
    assert figures["tail_current_m7_ma"] == pytest.approx(figures["tail_current_m8_ma"], rel=1e-4)
    assert figures["contact_drop_mean_mv"] == pytest.approx(current / 2 * 20, rel=0.01)
    assert figures["wiring_drop_mean_mv"] == pytest.approx(current * 5, rel=0.01)
    assert figures["drop_mean_mv"] == pytest.approx(
        figures["contact_drop_mean_mv"] + figures["wiring_drop_mean_mv"], rel=1e-4)
    columns = {line.split()[0]: line.split()[3] for line in lines if re.match(r"X\d+ ", line)}
    assert columns == {"X2": "VSS__label7xn1", "X3": "VSS__label7xn1", "X4": "VSS__label7xn2", "X5": "VSS__label7xn2"}
    assert lines[-1] == f"tail_drop FAIL gm_array: worst drop {figures['drop_max_mv']:.4f} mV, above 2 mV"


# DROP LIMIT
@pytest.mark.parametrize("name, code", [("just_under", 1), ("just_over", 0)])
def test_drop_at_the_limit(runs, name, code):
    result, lines, figures = runs[name]
    assert result == code, lines
    limit = runs["limits"][name]
    worst = f"{figures['drop_max_mv']:.4f}"
    if code:
        assert lines[-1] == f"tail_drop FAIL gm_array: worst drop {worst} mV, above {float(limit):g} mV"
    else:
        assert lines[-1] == f"tail_drop PASS gm_array: worst drop {worst} mV"


# FAILED RUNS
def test_ngspice_error_fails(runs):
    code, lines, figures = runs["unknown_model"]
    assert code == 1
    assert lines[-1].startswith("tail_drop FAIL gm_array: ngspice: Error: unknown subckt")
    assert "drop_max_mv" not in figures


def test_unreachable_current_fails(runs):
    code, lines, figures = runs["unreachable"]
    assert code == 1
    assert lines[-1].startswith("tail_drop FAIL gm_array: ngspice: Error: measure")
    assert "drop_max_mv" not in figures


@pytest.fixture
def run_bench(capsys, tmp_path):
    bench = load_bench()

    def run(extracted=ONE_FINGER, schematic=ONE_FINGER_SCHEMATIC, *options):
        code = bench.main(["--extracted", str(extracted), "--schematic", str(schematic),
                           "--run-dir", str(tmp_path / "run"), *options])
        return code, capsys.readouterr().out.splitlines()

    return run


def fake_ngspice(directory, script):
    directory.mkdir(parents=True, exist_ok=True)
    program = directory / "ngspice"
    program.write_text("#!/bin/sh\n" + script + "\n")
    program.chmod(0o755)
    return str(directory)


@pytest.mark.parametrize("script, message", [
    ("exit 0", "ngspice printed no current_sa_schematic_ma"),
    ("echo 'vtail_v = 0.9'; exit 1", "ngspice exited with 1"),
])
def test_broken_ngspice_run_fails(run_bench, tmp_path, monkeypatch, script, message):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", script))
    code, lines = run_bench()
    assert code == 1
    assert lines[-1].startswith(f"tail_drop FAIL gm_array: {message}")


def test_missing_ngspice_fails(run_bench, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    code, lines = run_bench()
    assert code == 1
    assert lines == ["tail_drop FAIL gm_array: ngspice is not installed"]


def test_missing_kit_fails(run_bench, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code, lines = run_bench()
    assert code == 1
    assert lines == ["tail_drop FAIL gm_array: PDK_ROOT is not set"]


def test_unknown_corner_fails(run_bench):
    code, lines = run_bench(ONE_FINGER, ONE_FINGER_SCHEMATIC, "--corner", "nokit")
    assert code == 1
    assert lines == ["tail_drop FAIL gm_array: the kit's models have no corner nokit"]


@pytest.mark.parametrize("options", [["--max-drop-mv", "0"], ["--current-ma", "-0.1"], ["--current-ma", "nan"]])
def test_bad_options_fail(run_bench, options):
    code, lines = run_bench(ONE_FINGER, ONE_FINGER_SCHEMATIC, *options)
    assert code == 1
    assert len(lines) == 1 and lines[0].startswith("tail_drop FAIL gm_array: --")


# BROKEN NETLISTS
def broken(tmp_path, old, new, source=ONE_FINGER):
    text = source.read_text()
    assert old in text
    path = tmp_path / "broken.spice"
    path.write_text(text.replace(old, new))
    return path


def test_missing_netlist_fails(run_bench, tmp_path):
    code, lines = run_bench(tmp_path / "absent.spice")
    assert code == 1
    assert lines[0].startswith("tail_drop FAIL gm_array: cannot read netlist")


@pytest.mark.parametrize("content", [b"", b"\x00\x9f\xff" * 300, b"garbage line\n"])
def test_empty_or_garbled_netlist_fails(run_bench, tmp_path, content):
    path = tmp_path / "garbled.spice"
    path.write_bytes(content)
    for extracted, schematic in ((path, ONE_FINGER_SCHEMATIC), (ONE_FINGER, path)):
        code, lines = run_bench(extracted, schematic)
        assert code == 1
        assert len(lines) == 1 and lines[0].startswith("tail_drop FAIL gm_array:")


@pytest.mark.parametrize("old, new, message", [
    ("Rw0 VSS__label7xt0 VSS 10", "Rw0 VSS__label7xt0 VSS", "cannot parse 'Rw0 VSS__label7xt0 VSS'"),
    ("Rw0 VSS__label7xt0 VSS 10", "L0 VSS__label7xt0 VSS 1n", "cannot parse 'L0 VSS__label7xt0 VSS 1n'"),
    ("Cw1 SB VSS 1e-15", "Cw1 SB VSS -1e-15", "cannot parse 'Cw1 SB VSS -1e-15'"),
    ("gm_array", "gm_other", "no .subckt gm_array"),
    ("RF_GN SA SB VTAIL VSS\n", "RF_GN SA SB VSS\n", "has ports A B RF_GP RF_GN SA SB VSS"),
    ("X3 VSS VTAIL SB VSS", "X3 VSS RF_GN SB VSS", "no device with its gate on VTAIL between SB and VSS"),
    ("X3 VSS VTAIL SB VSS", "X3 SA VTAIL SB VSS", "X3 has its gate on VTAIL but joins SA and SB"),
    ("Rw0 VSS__label7xt0 VSS 10", "Rw0 VSS__label7xt0 SB 10", "Rw0 joins VSS__label7xt0 to SB"),
    (".ends gm_array\n", "", ".subckt gm_array has no .ends"),
])
def test_broken_extracted_netlist_fails(run_bench, tmp_path, old, new, message):
    code, lines = run_bench(broken(tmp_path, old, new))
    assert code == 1
    assert len(lines) == 1 and message in lines[0], lines


def test_netlist_without_wire_resistance_fails(run_bench, tmp_path):
    path = broken(tmp_path, "X2 SA__label2xt1 VTAIL VSS__label7xt0 VSS", "X2 SA__label2xt1 VTAIL VSS VSS")
    path.write_text(path.read_text().replace("Rw0 VSS__label7xt0 VSS 10\n", ""))
    code, lines = run_bench(path)
    assert code == 1
    assert lines == [f"tail_drop FAIL gm_array: {path}: no resistor on VSS,"
                     " the netlist was extracted without wire resistance"]


def test_schematic_with_one_tail_on_both_sides_fails(run_bench, tmp_path):
    schematic = broken(tmp_path, "XM8_0 SB VTAIL", "XM7_1 SB VTAIL", ONE_FINGER_SCHEMATIC)
    code, lines = run_bench(ONE_FINGER, schematic)
    assert code == 1
    assert lines == [f"tail_drop FAIL gm_array: {schematic}: one device, M7, feeds both SA and SB"]


def test_netlists_of_different_arrays_fail(run_bench):
    code, lines = run_bench(ONE_FINGER, COLUMNS_SCHEMATIC)
    assert code == 1
    assert lines == ["tail_drop FAIL gm_array: the extracted SA tail has 1 finger 5 um wide in all, L 0.5 um,"
                     " the schematic's M7 2 fingers 10 um wide in all, L 0.5 um"]


def test_tail_without_size_fails(run_bench, tmp_path):
    path = broken(tmp_path, "X3 VSS VTAIL SB VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.32 as=0.8 ps=5.32 w=5 l=0.5",
                  "X3 VSS VTAIL SB VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.32 as=0.8 ps=5.32 l=0.5")
    code, lines = run_bench(path)
    assert code == 1
    assert lines == [f"tail_drop FAIL gm_array: {path}: X3 has no w and l"]
