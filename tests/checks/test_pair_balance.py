import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CHECKER = ROOT / "checks" / "pair_balance.py"
SMALL = ROOT / "tests" / "cases" / "pair_balance_small.spice"


def load_checker():
    spec = importlib.util.spec_from_file_location("pair_balance", CHECKER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def run_check(capsys):
    checker = load_checker()

    def run(netlist, cell, *options):
        code = checker.main(["--netlist", str(netlist), "--cell", cell, *options])
        return code, capsys.readouterr().out.splitlines()

    return run


@pytest.fixture
def netlist(tmp_path):
    def write(*lines, cell="pair", ports="P N X Y VSS", name="pair.spice"):
        path = tmp_path / name
        path.write_text("\n".join([f"* {cell}", f".subckt {cell} {ports}", *lines, f".ends {cell}"]) + "\n")
        return path

    return write


def failures(lines):
    return [line for line in lines if line.startswith("balance FAIL")]


def pair_row(lines, name):
    return next(line.split()[1:] for line in lines if line.startswith(name + " "))


def mirror_row(lines, text):
    return next(line.split()[1:] for line in lines if line.startswith(text + " "))


# HAND-MADE EXTRACTED NETLIST
def test_pieces_are_summed_by_net(run_check):
    code, lines = run_check(SMALL, "pair_balance_small", "--pair", "A:B", "--pair", "LOP:LON",
                            "--mirror", "A:B,LOP:LON", "--pair-tolerance", "0.05")
    assert code == 0, lines
    assert pair_row(lines, "A/B") == ["3.250", "3.150", "3.08", "5.050", "4.950", "1.98"]
    assert pair_row(lines, "LOP/LON") == ["4.000", "4.000", "0.00", "5.800", "5.800", "0.00"]
    assert lines[-1] == ("balance PASS pair_balance_small: worst pair A/B 3.08 %,"
                         " worst coupling A-VSS/B-VSS 3.2500/3.1500 fF, d 0.1000 fF 3.08 %")


def test_capacitors_within_one_net_are_ignored(run_check, tmp_path):
    inflated = tmp_path / "inflated.spice"
    text = SMALL.read_text()
    inflated.write_text(text.replace("Cw5 A__label0xn1 A__label0xt2 5e-15", "Cw5 A__label0xn1 A__label0xt2 5e-12"))
    results = [run_check(path, "pair_balance_small", "--pair", "A:B", "--pair-tolerance", "0.05")
               for path in (SMALL, inflated)]
    assert [code for code, _ in results] == [0, 0]
    assert pair_row(results[0][1], "A/B") == pair_row(results[1][1], "A/B")


def ngspice_capacitance(folder, net, ports):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    sources = [f"V{port} {port} 0 dc 0" + (" ac 1" if port == net else "") for port in ports]
    deck = [
        "* every net but one at AC ground",
        f".include {SMALL}",
        f"X1 {' '.join(ports)} pair_balance_small",
        *sources,
        ".ac lin 1 1meg 1meg",
        ".control",
        "set num_threads=1",
        "run",
        f"let c_ff = -imag(i(v{net})) / (2 * pi * 1e6) * 1e15",
        "print c_ff",
        ".endc",
        ".end",
    ]
    (folder / "ac.sp").write_text("\n".join(deck) + "\n")
    environment = os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)}
    result = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = re.findall(r"(?m)^c_ff\s*=\s*(\S+)", result.stdout)
    assert len(values) == 1, result.stdout
    return float(values[0])


@pytest.mark.parametrize("net", ["A", "B", "LOP", "LON"])
def test_total_matches_an_ac_simulation(tmp_path, net):
    checker = load_checker()
    ports = ["A", "B", "LOP", "LON", "VSS"]
    total = checker.read_netlist(SMALL, "pair_balance_small", "VSS").total_capacitance(net) / 1e-15
    simulated = ngspice_capacitance(tmp_path / net, net, ports)
    assert simulated == pytest.approx(total, rel=0.005)
    assert total > 4


def test_node_zero_is_ground(run_check, netlist):
    path = netlist("C1 P 0 1e-15", "C2 N VSS 1e-15")
    code, lines = run_check(path, "pair", "--pair", "P:N")
    assert code == 0, lines
    assert pair_row(lines, "P/N") == ["1.000", "1.000", "0.00", "1.000", "1.000", "0.00"]


# PAIR TOLERANCE
@pytest.mark.parametrize("value, code, percent", [("0.9801e-15", 0, "1.99"), ("0.9799e-15", 1, "2.01")])
@pytest.mark.parametrize("order", ["positive larger", "negative larger"])
def test_ground_at_the_pair_tolerance(run_check, netlist, value, code, percent, order):
    values = ("1e-15", value) if order == "positive larger" else (value, "1e-15")
    path = netlist(f"C1 P VSS {values[0]}", f"C2 N VSS {values[1]}")
    result, lines = run_check(path, "pair", "--pair", "P:N")
    assert result == code, lines
    assert pair_row(lines, "P/N")[2] == percent
    if code:
        assert failures(lines) == [
            f"balance FAIL pair: pair P/N ground {percent} % (limit 2 %)",
            f"balance FAIL pair: pair P/N total {percent} % (limit 2 %)",
        ]
    else:
        assert lines[-1] == f"balance PASS pair: worst pair P/N {percent} %"


@pytest.mark.parametrize("value, code, percent", [("0.9602e-15", 0, "1.99"), ("0.9598e-15", 1, "2.01")])
def test_total_at_the_pair_tolerance(run_check, netlist, value, code, percent):
    path = netlist("C1 P VSS 1e-15", "C2 N VSS 1e-15", "C3 P X 1e-15", f"C4 N X {value}")
    result, lines = run_check(path, "pair", "--pair", "P:N")
    assert result == code, lines
    assert pair_row(lines, "P/N")[2] == "0.00"
    assert pair_row(lines, "P/N")[5] == percent
    if code:
        assert failures(lines) == [f"balance FAIL pair: pair P/N total {percent} % (limit 2 %)"]


@pytest.mark.parametrize("first, second, worst", [("0.985e-15", "0.99e-15", "P/N 1.50 %"),
                                                  ("0.99e-15", "0.985e-15", "X/Y 1.50 %")])
def test_worst_pair_reported(run_check, netlist, first, second, worst):
    path = netlist("C1 P VSS 1e-15", f"C2 N VSS {first}", "C3 X VSS 1e-15", f"C4 Y VSS {second}")
    code, lines = run_check(path, "pair", "--pair", "P:N", "--pair", "X:Y")
    assert code == 0, lines
    assert lines[-1] == f"balance PASS pair: worst pair {worst}"


def test_every_failing_pair_is_listed(run_check, netlist):
    path = netlist("C1 P VSS 1e-15", "C2 N VSS 0.9e-15", "C3 X VSS 0.5e-15", "C4 Y VSS 1e-15")
    code, lines = run_check(path, "pair", "--pair", "P:N", "--pair", "X:Y")
    assert code == 1
    assert [line.split(": ", 1)[1] for line in failures(lines)] == [
        "pair P/N ground 10.00 % (limit 2 %)", "pair P/N total 10.00 % (limit 2 %)",
        "pair X/Y ground 50.00 % (limit 2 %)", "pair X/Y total 50.00 % (limit 2 %)",
    ]


# COUPLING TOLERANCE AND FLOOR
@pytest.mark.parametrize("value, code, percent", [("9.51e-15", 0, "4.90"), ("9.49e-15", 1, "5.10")])
def test_coupling_at_the_tolerance(run_check, netlist, value, code, percent):
    path = netlist("C1 P X 10e-15", f"C2 N X {value}")
    result, lines = run_check(path, "pair", "--mirror", "P:N")
    assert result == code, lines
    assert mirror_row(lines, "P:N")[-1] == percent
    if code:
        assert failures(lines) == [
            "balance FAIL pair: coupling P-X 10.0000 fF against N-X 9.4900 fF,"
            f" d 0.5100 fF {percent} % (limits 0.05 fF, 5 %)"
        ]


@pytest.mark.parametrize("value, code, difference", [("0.151e-15", 0, "0.0490"), ("0.149e-15", 1, "0.0510")])
def test_coupling_at_the_floor(run_check, netlist, value, code, difference):
    path = netlist("C1 P Y 0.2e-15", f"C2 N Y {value}")
    result, lines = run_check(path, "pair", "--mirror", "P:N")
    assert result == code, lines
    assert mirror_row(lines, "P:N")[-2] == difference
    assert len(failures(lines)) == code


def test_coupling_without_an_image_is_compared_with_zero(run_check, netlist):
    path = netlist("C1 P X 0.2e-15", "C2 Y VSS 1e-15")
    code, lines = run_check(path, "pair", "--mirror", "P:N")
    assert code == 1
    assert failures(lines) == [
        "balance FAIL pair: coupling P-X 0.2000 fF against N-X 0.0000 fF, d 0.2000 fF 100.00 % (limits 0.05 fF, 5 %)"
    ]


def test_swapped_couplings_are_not_compared(run_check, netlist):
    path = netlist("C1 P N 5e-15", "C2 X Y 1e-15", "C3 P VSS 1e-15", "C4 N VSS 1e-15")
    code, lines = run_check(path, "pair", "--mirror", "P:N,X:Y")
    assert code == 0, lines
    assert mirror_row(lines, "P:N,X:Y")[0] == "1"


@pytest.mark.parametrize("order", [0, 1])
def test_worst_coupling_reported(run_check, netlist, order):
    couplings = [["C1 P X 10e-15", "C2 N X 9.7e-15"], ["C3 P Y 10e-15", "C4 N Y 9.6e-15"]]
    path = netlist(*couplings[order], *couplings[1 - order])
    code, lines = run_check(path, "pair", "--mirror", "P:N")
    assert code == 0, lines
    assert mirror_row(lines, "P:N") == ["2", "P-Y", "10.0000", "N-Y", "9.6000", "0.4000", "4.00"]
    assert lines[-1] == "balance PASS pair: worst coupling P-Y/N-Y 10.0000/9.6000 fF, d 0.4000 fF 4.00 %"


def test_worst_coupling_of_each_mirror(run_check, netlist):
    path = netlist("C1 P X 10e-15", "C2 N X 9.7e-15", "C3 P Y 10e-15", "C4 N Y 9.9e-15")
    code, lines = run_check(path, "pair", "--mirror", "P:N", "--mirror", "X:Y")
    assert code == 0, lines
    assert mirror_row(lines, "P:N")[1:5] == ["P-X", "10.0000", "N-X", "9.7000"]
    assert mirror_row(lines, "X:Y")[1:5] == ["N-Y", "9.9000", "N-X", "9.7000"]


# COMMAND LINE
def test_command_line():
    result = subprocess.run(
        [sys.executable, str(CHECKER), "--netlist", str(SMALL), "--cell", "pair_balance_small",
         "--pair", "LOP:LON", "--mirror", "A:B,LOP:LON"],
        capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1].startswith("balance PASS pair_balance_small: worst pair LOP/LON 0.00 %")

    result = subprocess.run(
        [sys.executable, str(CHECKER), "--netlist", str(SMALL), "--cell", "pair_balance_small", "--pair", "A:B"],
        capture_output=True, text=True,
    )
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "balance FAIL pair_balance_small: pair A/B ground 3.08 % (limit 2 %)"


# BROKEN INPUTS
def test_missing_netlist_fails(run_check, tmp_path):
    code, lines = run_check(tmp_path / "absent.spice", "pair", "--pair", "P:N")
    assert code == 1
    assert failures(lines)[0].startswith("balance FAIL pair: cannot read netlist")


@pytest.mark.parametrize("content", [b"", b"\x00\x9f\xff" * 300, b"garbage line\n"])
def test_empty_or_garbled_netlist_fails(run_check, tmp_path, content):
    path = tmp_path / "broken.spice"
    path.write_bytes(content)
    code, lines = run_check(path, "pair", "--pair", "P:N")
    assert code == 1
    assert len(failures(lines)) == 1
    assert not any("PASS" in line for line in lines)


def test_other_subcircuit_fails(run_check, netlist):
    path = netlist("C1 P VSS 1e-15", cell="other")
    code, lines = run_check(path, "pair", "--pair", "P:N")
    assert code == 1
    assert failures(lines) == [f"balance FAIL pair: {path}: no .subckt pair"]


@pytest.mark.parametrize("line", ["Cw0 P N", "Cw0 P N 1x", "Cw0 P N -1e-15", "Rw0 P P__a", "Rw0 P P__a 0",
                                  "L1 P N 1n", "X0 __a", ".param w=1", "Cw0 P __a 1e-15"])
def test_unparsed_line_fails(run_check, netlist, line):
    path = netlist("C1 P VSS 1e-15", "C2 N VSS 1e-15", line)
    code, lines = run_check(path, "pair", "--pair", "P:N")
    assert code == 1
    assert failures(lines) == [f"balance FAIL pair: {path}:5: cannot parse '{line}'"]


def test_devices_and_resistors_are_read(run_check, netlist):
    path = netlist("X0 P__a X N VSS sky130_fd_pr__nfet_01v8 ad=0.8 w=5", "+ l=0.15", "Rw0 P P__a 8.41",
                   "C1 P__a VSS 1e-15", "C2 N VSS 1e-15")
    code, lines = run_check(path, "pair", "--pair", "P:N")
    assert code == 0, lines


def test_missing_ends_fails(run_check, tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(".subckt pair P N VSS\nC1 P VSS 1e-15\n")
    code, lines = run_check(path, "pair", "--pair", "P:N")
    assert code == 1
    assert failures(lines) == [f"balance FAIL pair: {path}: .subckt pair has no .ends"]


@pytest.mark.parametrize("option, value, missing", [("--pair", "P:Q", "Q"), ("--mirror", "P:N,X:Z", "Z")])
def test_missing_net_fails(run_check, netlist, option, value, missing):
    path = netlist("C1 P VSS 1e-15", "C2 N VSS 1e-15", "C3 X VSS 1e-15")
    code, lines = run_check(path, "pair", option, value)
    assert code == 1
    assert failures(lines) == [f"balance FAIL pair: the netlist has no net {missing}"]


def test_pair_without_capacitance_fails(run_check, netlist):
    path = netlist("C1 P VSS 1e-15", "X0 N X Y VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15")
    code, lines = run_check(path, "pair", "--pair", "P:N")
    assert code == 1
    assert "balance FAIL pair: pair P/N: N has no capacitance" in failures(lines)


def test_netlist_without_capacitors_fails(run_check, netlist):
    path = netlist("Rw0 P P__a 8.41", "X0 N X Y VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15")
    code, lines = run_check(path, "pair", "--pair", "P:N")
    assert code == 1
    assert failures(lines) == [f"balance FAIL pair: {path}: .subckt pair has no capacitor"]


def test_missing_ground_fails(run_check, netlist):
    path = netlist("C1 P X 1e-15", "C2 N X 1e-15", ports="P N X")
    code, lines = run_check(path, "pair", "--pair", "P:N", "--ground", "GND")
    assert code == 1
    assert failures(lines) == [f"balance FAIL pair: {path}: .subckt pair has no ground net GND"]


@pytest.mark.parametrize("options", [
    [], ["--pair", "P:P"], ["--pair", "P"], ["--pair", "P:N,X:Y"], ["--mirror", "P:N,N:X"],
    ["--pair", "P:N", "--pair-tolerance", "-0.01"], ["--mirror", "P:N", "--coupling-floor-ff", "nan"],
])
def test_bad_options_fail(run_check, netlist, options):
    path = netlist("C1 P VSS 1e-15", "C2 N VSS 1e-15")
    code, lines = run_check(path, "pair", *options)
    assert code == 1
    assert len(failures(lines)) == 1
    assert not any("PASS" in line for line in lines)


# DIFFERENTIAL FEEDTHROUGH
FEEDTHROUGH_PORTS = "LOP LON IFP IFN VSS"


def feedthrough_netlist(netlist, lop_ifp, lon_ifp, lop_ifn, lon_ifn):
    return netlist(
        f"C1 LOP IFP {lop_ifp}f", f"C2 LON__x IFP__y {lon_ifp}f", f"C3 LOP IFN {lop_ifn}f", f"C4 LON IFN {lon_ifn}f",
        "C5 LOP VSS 1f", "C6 LON VSS 1f", "C7 IFP VSS 1f", "C8 IFN VSS 1f", cell="quad", ports=FEEDTHROUGH_PORTS,
    )


@pytest.mark.parametrize("lon_ifn, code", [(2.0095, 0), (2.0105, 1)])
def test_feedthrough_at_the_limit(run_check, netlist, lon_ifn, code):
    # (2.6 - 2.5) - (2.1 - 2.0105) = 10.5 aF against a 10 aF limit
    path = feedthrough_netlist(netlist, 2.6, 2.5, 2.1, lon_ifn)
    result, lines = run_check(path, "quad", "--feedthrough", "LOP:LON/IFP:IFN")
    assert result == code, lines
    expected = 1000 * ((2.6 - 2.5) - (2.1 - lon_ifn))
    row = next(line.split() for line in lines if line.startswith("LOP:LON/IFP:IFN "))
    assert float(row[1]) == pytest.approx(expected, abs=1e-3)
    if code:
        assert failures(lines) == [f"balance FAIL quad: feedthrough LOP:LON/IFP:IFN {expected:.3f} aF (limit 10 aF)"]


@pytest.mark.parametrize("values", [(2.5, 2.6, 2.1, 2.0), (2.6, 2.5, 2.0, 2.1)])
def test_feedthrough_of_either_sign_fails(run_check, netlist, values):
    result, lines = run_check(feedthrough_netlist(netlist, *values), "quad", "--feedthrough", "LOP:LON/IFP:IFN")
    assert result == 1
    assert "200.000 aF" in failures(lines)[0] or "-200.000 aF" in failures(lines)[0]


def test_common_coupling_is_no_feedthrough(run_check, netlist):
    # LOP couples more than LON to both IF nets alike, so nothing reaches the IF difference
    result, lines = run_check(feedthrough_netlist(netlist, 2.7, 2.5, 2.7, 2.5), "quad", "--feedthrough", "LOP:LON/IFP:IFN")
    assert result == 0, lines
    assert lines[-1] == "balance PASS quad: feedthrough LOP:LON/IFP:IFN 0.000 aF"


@pytest.mark.parametrize("text", ["LOP:LON", "LOP:LON/IFP", "LOP:LON/IFP:IFN/A:B", "LOP:LON/IFP:IFN,A:B"])
def test_garbled_feedthrough_fails(run_check, netlist, text):
    result, lines = run_check(feedthrough_netlist(netlist, 2.6, 2.5, 2.1, 2.0), "quad", "--feedthrough", text)
    assert result == 1
    assert failures(lines)[0].startswith("balance FAIL quad: --feedthrough")


def test_feedthrough_of_a_missing_net_fails(run_check, netlist):
    result, lines = run_check(feedthrough_netlist(netlist, 2.6, 2.5, 2.1, 2.0), "quad", "--feedthrough", "LOP:LON/IFP:IFX")
    assert result == 1
    assert failures(lines) == ["balance FAIL quad: the netlist has no net IFX"]
