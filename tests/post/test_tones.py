import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]

# LOCKED CONDITIONS
F_LO, F_RF1, F_RF2 = 910e6, 914e6, 915e6
R_LOAD, C_LOAD = 50e3, 0.5e-12
C_COUPLE = 5e-12
TAU = R_LOAD * (C_COUPLE + C_LOAD)
SETTLED = 8 * TAU
END = SETTLED + 1.1e-6
OPTIONS = ("--f-lo", F_LO, "--f-rf1", F_RF1, "--f-rf2", F_RF2, "--r-if-load", R_LOAD, "--c-if-load", C_LOAD)

# BINS IN HZ
IF_TONES = (4e6, 5e6)
IM3 = (3e6, 6e6)
IM2 = 1e6
FLOOR = (2e6, 7e6)

# RECORD CONTENT IN V PEAK, DIFFERENTIAL
RF = (0.010, 0.012)
PORT_GAIN = 0.9
BALANCED = {4e6: 0.04, 5e6: 0.05, 3e6: 2e-5, 6e6: 3e-5, 1e6: 1e-5, 2e6: 1e-7, 7e6: 2e-7}


def phase(frequency):
    return 1e-7 * frequency


def tone_sum(time, tones, phases=phase):
    return sum(amplitude * np.cos(2 * np.pi * frequency * time + phases(frequency))
               for frequency, amplitude in tones.items())


# Tones switched on at t = 0 into the coupling capacitor and the load, both at rest. The port jumps by
# the capacitive divider's share of the internal step, and the rest of the difference decays with TAU.
def through_network(time, tones, phases):
    divider = C_COUPLE / (C_COUPLE + C_LOAD)
    port = np.zeros_like(time)
    for frequency, amplitude in tones.items():
        response = divider * 2j * np.pi * frequency * TAU / (1 + 2j * np.pi * frequency * TAU)
        start = amplitude * np.exp(1j * phases(frequency))
        port += np.real(start * response * np.exp(2j * np.pi * frequency * time))
        port += (divider * start.real - (start * response).real) * np.exp(-time / TAU)
    return port


def gain_at(frequency):
    divider = C_COUPLE / (C_COUPLE + C_LOAD)
    omega_tau = 2 * np.pi * frequency * TAU
    return divider * omega_tau / math.hypot(1, omega_tau)


def expected(tones, rf=RF, gain=PORT_GAIN):
    fundamental = gain * np.mean([tones[frequency] for frequency in IF_TONES])
    pin = 10 * math.log10(np.mean(np.square(rf)) / 100 / 1e-3)
    im3 = gain * max(tones[frequency] for frequency in IM3)
    im2 = gain * tones[IM2]
    return {
        "gain_db": 20 * math.log10(fundamental / np.mean(rf)),
        "gain_int_db": 20 * math.log10(fundamental / gain / np.mean(rf)),
        "coupling_loss_db": -20 * math.log10(gain),
        "pin_dbm": pin,
        "iip3_dbm": pin + 10 * math.log10(fundamental / im3),
        "iip2_dbm": pin + 20 * math.log10(fundamental / im2),
        "im3_dbv": 20 * math.log10(im3),
        "im2_dbv": 20 * math.log10(im2),
        "floor_dbv": 20 * math.log10(gain * max(tones[frequency] for frequency in FLOOR)),
    }


@pytest.fixture
def sizing(tmp_path):
    def write(content=None):
        path = tmp_path / "sizing.json"
        content = {"passives": {"if_coupling": {"capacitance_pf": C_COUPLE * 1e12}}} if content is None else content
        path.write_text(json.dumps(content))
        return path

    return write


@pytest.fixture
def conversion(tmp_path, write_record, steps):
    def build(tones=BALANCED, rf=RF, end=END, network=False, phases=phase, names=None, precise=True):
        # steps of 6 to 18 ps take 0.004 dB off the RF tones in the resampling, and 25 to 75 ps take 0.08 dB
        shortest, longest = (6e-12, 18e-12) if precise else (25e-12, 75e-12)
        fine_from = max(0.0, end - 1e-6 - 20e-9)
        time = steps(fine_from, end, shortest, longest, seed=4)
        if fine_from > 0:
            time = np.concatenate([steps(0.0, fine_from, 0.5e-9, 1.5e-9, seed=3)[:-1], time])
        rf_difference = rf[0] * np.cos(2 * np.pi * F_RF1 * time + 0.3) + rf[1] * np.cos(2 * np.pi * F_RF2 * time + 1.1)
        internal = tone_sum(time, tones, phases)
        port = through_network(time, tones, phases) if network else PORT_GAIN * internal
        columns = {
            "V(RFP)": 0.5 * rf_difference,
            "V(RFN)": -0.5 * rf_difference,
            "V(IFP)": 0.9 + 0.5 * port,
            "V(IFN)": 0.9 - 0.5 * port,
            "V(IFP_INT)": 1.3 + 0.5 * internal,
            "V(IFN_INT)": 1.3 - 0.5 * internal,
        }
        if names is not None:
            columns = dict(zip(names, columns.values()))
        return write_record(tmp_path / "conversion.dat", time, columns)

    return build


def floor_plus(decibels, tones=BALANCED):
    return max(tones[frequency] for frequency in FLOOR) * 10 ** (decibels / 20)


# FIGURES
@pytest.mark.parametrize("rf", [RF, (0.02, 0.015)])
def test_known_amplitudes_give_known_figures(tones, run_post, conversion, sizing, rf):
    conversion(rf=rf)
    code, lines, figures = run_post(tones, *OPTIONS, "--sizing", sizing())
    assert code == 0, lines
    for name, value in expected(BALANCED, rf).items():
        assert figures[name] == pytest.approx(value, abs=0.01), name
    assert figures["settle_us"] == pytest.approx((END - 1e-6) * 1e6)
    assert figures["tau_ns"] == pytest.approx(TAU * 1e9)
    assert not [line for line in lines if line.startswith(("note:", "error:"))]


def test_vector_names_match_in_any_case(tones, run_post, conversion, sizing):
    conversion(names=["v(rfp)", "V(rfn)", "v(IFP)", "V(Ifn)", "v(ifp_int)", "V(IFN_int)"], precise=False)
    code, lines, figures = run_post(tones, *OPTIONS, "--sizing", sizing())
    assert code == 0, lines
    assert figures["gain_db"] == pytest.approx(expected(BALANCED)["gain_db"], abs=0.2)


def test_parameters_come_from_the_environment_after_the_command_line(tones, run_post, conversion, sizing,
                                                                      monkeypatch):
    conversion(precise=False)
    monkeypatch.setenv("SIGNOFF_F_LO", str(F_LO))
    monkeypatch.setenv("SIGNOFF_F_RF1", str(F_RF1))
    monkeypatch.setenv("SIGNOFF_F_RF2", "not a number")
    monkeypatch.setenv("SIGNOFF_R_IF_LOAD", str(R_LOAD))
    monkeypatch.setenv("SIGNOFF_C_IF_LOAD", str(C_LOAD))
    code, lines, figures = run_post(tones, "--f-rf2", F_RF2, "--sizing", sizing())
    assert code == 0, lines
    assert figures["iip3_dbm"] == pytest.approx(expected(BALANCED)["iip3_dbm"], abs=0.2)

    code, lines, figures = run_post(tones, "--sizing", sizing())
    assert code == 1
    assert lines == ["error: parameter f_rf2 from SIGNOFF_F_RF2 is not a number: 'not a number'"]


# SETTLING THROUGH THE IF COUPLING NETWORK
# IM3 64 dB under the IF tones at -30 dBm, so the intercept is +2 dBm at IFP_INT - IFN_INT
def network_tones():
    return {4e6: 0.04, 5e6: 0.04, 3e6: 2.5e-5, 6e6: 2.5e-5, 1e6: 1e-6, 2e6: 1e-8, 7e6: 1e-8}


def network_iip3(tones):
    fundamental = np.mean([gain_at(frequency) * tones[frequency] for frequency in IF_TONES])
    im3 = max(gain_at(frequency) * tones[frequency] for frequency in IM3)
    return -30 + 10 * math.log10(fundamental / im3)


def sine_start(frequency):
    return -np.pi / 2


def test_tones_from_rest_read_the_known_intercept_once_settled(tones, run_post, conversion, sizing):
    conversion(tones=network_tones(), rf=(0.01, 0.01), network=True, phases=sine_start, precise=False)
    code, lines, figures = run_post(tones, *OPTIONS, "--sizing", sizing())
    assert code == 0, lines
    assert figures["iip3_dbm"] == pytest.approx(network_iip3(network_tones()), abs=1.0)
    assert figures["coupling_loss_db"] == pytest.approx(-20 * math.log10(gain_at(4.5e6)), abs=0.01)


def test_a_window_that_opens_before_eight_time_constants_is_refused(tones, run_post, conversion, sizing,
                                                                    records_module):
    path = conversion(tones=network_tones(), rf=(0.01, 0.01), end=1.1e-6, network=True, phases=sine_start,
                      precise=False)
    code, lines, figures = run_post(tones, *OPTIONS, "--sizing", sizing())
    assert code == 1
    assert figures == {}
    assert len(lines) == 1 and lines[0].startswith("error: window opens at 0.1000 us, before 8 time constants")

    # the start-up term of this early window moves the intercept by more than the 1 dB held above
    time, columns = records_module.read_record(path, ["v(ifp)", "v(ifn)"])
    step = 50e-12
    port = records_module.resample(time, columns["v(ifp)"] - columns["v(ifn)"], 0.1e-6, step, 20000)
    fundamental = np.mean([records_module.amplitude(port, step, frequency) for frequency in IF_TONES])
    im3 = max(records_module.amplitude(port, step, frequency) for frequency in IM3)
    assert abs(-30 + 10 * math.log10(fundamental / im3) - network_iip3(network_tones())) > 1.0


@pytest.mark.parametrize("margin_ns, passes", [(-1, False), (1, True)])
def test_settling_limit(tones, run_post, conversion, sizing, margin_ns, passes):
    conversion(end=SETTLED + 1e-6 + margin_ns * 1e-9, precise=False)
    code, lines, figures = run_post(tones, *OPTIONS, "--sizing", sizing())
    assert (code == 0) == passes, lines
    assert ("iip3_dbm" in figures) == passes


# FLOOR
@pytest.mark.parametrize("frequency", IM3)
@pytest.mark.parametrize("margin_db, passes", [(20.1, True), (19.9, False)])
def test_im3_bin_near_the_floor_voids_the_run(tones, run_post, conversion, sizing, frequency, margin_db, passes):
    content = dict(BALANCED)
    content[frequency] = floor_plus(margin_db)
    conversion(tones=content, precise=False)
    code, lines, figures = run_post(tones, *OPTIONS, "--sizing", sizing())
    if passes:
        assert code == 0, lines
        assert figures["iip3_dbm"] == pytest.approx(expected(content)["iip3_dbm"], abs=0.1)
    else:
        assert code == 1
        assert figures == {}
        assert lines == [line for line in lines if line.startswith("error: IM3 bin at")]
        assert len(lines) == 1 and f"{frequency / 1e6:g} MHz" in lines[0]


@pytest.mark.parametrize("margin_db, resolved", [(20.1, True), (19.9, False)])
def test_im2_bin_near_the_floor_leaves_out_the_iip2_figure(tones, run_post, conversion, sizing, margin_db, resolved):
    content = dict(BALANCED)
    content[IM2] = floor_plus(margin_db)
    conversion(tones=content, precise=False)
    code, lines, figures = run_post(tones, *OPTIONS, "--sizing", sizing())
    assert code == 0, lines
    notes = [line for line in lines if line.startswith("note:")]
    assert figures["iip3_dbm"] == pytest.approx(expected(content)["iip3_dbm"], abs=0.1)
    if resolved:
        assert figures["iip2_dbm"] == pytest.approx(expected(content)["iip2_dbm"], abs=0.1)
        assert notes == []
    else:
        assert "iip2_dbm" not in figures
        assert notes == [f"note: iip2_dbm unresolved, IM2 bin {margin_db:.1f} dB above the floor"]


@pytest.mark.parametrize("low, high", [(2e-5, 4e-5), (4e-5, 2e-5)])
def test_the_larger_im3_bin_sets_the_intercept(tones, run_post, conversion, sizing, low, high):
    content = dict(BALANCED)
    content[IM3[0]], content[IM3[1]] = low, high
    conversion(tones=content, precise=False)
    code, lines, figures = run_post(tones, *OPTIONS, "--sizing", sizing())
    assert code == 0, lines
    worse = dict(BALANCED)
    worse[IM3[0]] = worse[IM3[1]] = 4e-5
    assert figures["iip3_dbm"] == pytest.approx(expected(worse)["iip3_dbm"], abs=0.1)
    assert figures["im3_dbv"] == pytest.approx(20 * math.log10(PORT_GAIN * 4e-5), abs=0.01)


@pytest.mark.parametrize("low, high", [(1e-7, 3e-7), (3e-7, 1e-7)])
def test_the_larger_floor_bin_is_the_floor(tones, run_post, conversion, sizing, low, high):
    content = dict(BALANCED)
    content[FLOOR[0]], content[FLOOR[1]] = low, high
    conversion(tones=content, precise=False)
    code, lines, figures = run_post(tones, *OPTIONS, "--sizing", sizing())
    assert code == 0, lines
    assert figures["floor_dbv"] == pytest.approx(20 * math.log10(PORT_GAIN * 3e-7), abs=0.01)


# REFUSED INPUTS
def refused(run_post, tones, *argv):
    code, lines, figures = run_post(tones, *argv)
    assert code != 0
    assert figures == {}
    assert len(lines) == 1 and lines[0].startswith("error: "), lines
    return lines[0]


def test_missing_record(tones, run_post, sizing):
    assert "cannot read record" in refused(run_post, tones, *OPTIONS, "--sizing", sizing())


def test_truncated_record(tones, run_post, conversion, sizing):
    path = conversion(precise=False)
    text = path.read_text()
    path.write_text(text[: len(text) - 5])
    message = refused(run_post, tones, *OPTIONS, "--sizing", sizing())
    assert message.endswith("ends inside a row, so it is truncated")


def test_record_cut_inside_a_row_with_its_newline(tones, run_post, conversion, sizing):
    path = conversion(precise=False)
    text = path.read_text()
    path.write_text(text[: len(text) - 40] + "\n")
    assert "garbled row" in refused(run_post, tones, *OPTIONS, "--sizing", sizing())


@pytest.mark.parametrize("damage, says", [("1.2.3e-01", "garbled row"), ("nan", "not finite"), ("0,5", "garbled row")])
def test_garbled_record(tones, run_post, conversion, sizing, damage, says):
    path = conversion(precise=False)
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[5000].split()
    fields[3] = damage
    lines[5000] = " ".join(fields) + "\n"
    path.write_text("".join(lines))
    assert says in refused(run_post, tones, *OPTIONS, "--sizing", sizing())


def test_time_that_does_not_increase(tones, run_post, conversion, sizing):
    path = conversion(precise=False)
    lines = path.read_text().splitlines(keepends=True)
    lines[5001] = lines[5000]
    path.write_text("".join(lines))
    assert "does not increase at data row 5001" in refused(run_post, tones, *OPTIONS, "--sizing", sizing())


def test_record_without_a_header(tones, run_post, conversion, sizing):
    path = conversion(precise=False)
    path.write_text(path.read_text().split("\n", 1)[1])
    assert "no header line" in refused(run_post, tones, *OPTIONS, "--sizing", sizing())


def test_missing_vector(tones, run_post, conversion, sizing):
    conversion(names=["v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)", "v(ifp_int)", "v(ifn_internal)"], precise=False)
    assert "lacks the vectors v(ifn_int)" in refused(run_post, tones, *OPTIONS, "--sizing", sizing())


def test_record_shorter_than_the_window(tones, run_post, conversion, sizing):
    conversion(end=0.9e-6 + 20e-9, precise=False)
    assert "shorter than the 1 us window" in refused(run_post, tones, *OPTIONS, "--sizing", sizing())


@pytest.mark.parametrize("left_out", range(0, len(OPTIONS), 2))
def test_missing_parameter(tones, run_post, conversion, sizing, left_out):
    conversion(precise=False)
    options = OPTIONS[:left_out] + OPTIONS[left_out + 2:]
    name = OPTIONS[left_out][2:].replace("-", "_")
    message = refused(run_post, tones, *options, "--sizing", sizing())
    assert message == f"error: parameter {name} is missing, give {OPTIONS[left_out]} or set SIGNOFF_{name.upper()}"


@pytest.mark.parametrize("content", [
    {"passives": {"if_coupling": {}}},
    {"passives": {}},
    {"arrays": []},
    {"passives": {"if_coupling": {"capacitance_pf": "5"}}},
    {"passives": {"if_coupling": {"capacitance_pf": 0}}},
])
def test_sizing_without_the_coupling_capacitance(tones, run_post, conversion, sizing, content):
    conversion(precise=False)
    message = refused(run_post, tones, *OPTIONS, "--sizing", sizing(content))
    assert "passives.if_coupling.capacitance_pf" in message


def test_garbled_or_missing_sizing(tones, run_post, conversion, sizing, tmp_path):
    conversion(precise=False)
    broken = tmp_path / "broken.json"
    broken.write_text('{"passives": {"if_coupling": {"capacitance_pf": 5.0')
    assert "is not JSON" in refused(run_post, tones, *OPTIONS, "--sizing", broken)
    assert "cannot read sizing" in refused(run_post, tones, *OPTIONS, "--sizing", tmp_path / "absent.json")
    assert "--sizing" in refused(run_post, tones, *OPTIONS)


def test_a_tone_that_is_not_coherent_in_the_window(tones, run_post, conversion, sizing):
    conversion(precise=False)
    options = list(OPTIONS)
    options[1] = F_LO + 0.5e6
    assert "not a whole number of cycles" in refused(run_post, tones, *options, "--sizing", sizing())


def test_a_step_that_does_not_divide_the_window(tones, run_post, conversion, sizing):
    conversion(precise=False)
    assert "does not divide" in refused(run_post, tones, *OPTIONS, "--sizing", sizing(), "--step-ps", 30)


def test_a_floor_bin_on_a_tone(tones, run_post, conversion, sizing):
    conversion(precise=False)
    message = refused(run_post, tones, *OPTIONS, "--sizing", sizing(), "--floor-mhz", 2, 3)
    assert message == "error: the IM3 bin at 3 MHz falls on the floor bin at 3 MHz"


# A SECOND SIMULATION
POLY_A1, POLY_A3 = 8.0, -100.0


def test_polynomial_mixer_against_the_hand_intercept(tmp_path, parse_output):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    deck = tmp_path / "poly_mixer.sp"
    shutil.copy(ROOT / "tests" / "cases" / "poly_mixer.sp", deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    simulation = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, env=environment,
                                capture_output=True, text=True)
    assert simulation.returncode == 0, simulation.stdout[-2000:] + simulation.stderr[-2000:]

    # run as signoff runs a post, from the project's root with the corner in the environment
    for name in [name for name in environment if name.startswith("SIGNOFF_")]:
        del environment[name]
    environment.update({
        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_F_LO": "910000000.0", "SIGNOFF_F_RF1": "914000000.0",
        "SIGNOFF_F_RF2": "915000000.0", "SIGNOFF_R_IF_LOAD": "50000.0", "SIGNOFF_C_IF_LOAD": "5e-13",
    })
    post = subprocess.run([sys.executable, "benches/post/tones.py", "--sizing", "tests/cases/poly_mixer_sizing.json"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    lines, figures = parse_output(post.stdout)
    assert post.returncode == 0, post.stdout + post.stderr

    hand_iip3 = 10 * math.log10(4 / 3 * abs(POLY_A1 / POLY_A3) / 100 / 1e-3)
    assert figures["iip3_dbm"] == pytest.approx(hand_iip3, abs=0.5)
    assert figures["gain_int_db"] == pytest.approx(20 * math.log10(POLY_A1 / 2), abs=0.1)
    assert figures["pin_dbm"] == pytest.approx(-30, abs=0.1)
    assert figures["settle_us"] >= figures["tau_ns"] * 8e-3

    # the polynomial has no even term, so IM2 stays within 20 dB of the floor
    assert "iip2_dbm" not in figures
    assert [line for line in lines if line.startswith("note: iip2_dbm unresolved")]
