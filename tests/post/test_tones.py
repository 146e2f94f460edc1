import json
import math
import os
import re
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
OPTIONS = ("--f-lo", F_LO, "--f-rf1", F_RF1, "--f-rf2", F_RF2, "--r-if-load", R_LOAD, "--c-if-load", C_LOAD)

# CORNER OF THE TEST SIZING
C_COUPLE, R_SOURCE = 5e-12, 1000.0
TAU = R_LOAD * (C_COUPLE + C_LOAD) + R_SOURCE * C_COUPLE
STEP = 50e-12
END = 1.65e-6
RULE_END = 1e-6 + 2 * TAU

# BINS IN HZ
IF_TONES = (4e6, 5e6)
IM3 = (3e6, 6e6)
IM2 = 1e6
IM5 = (2e6, 7e6)
FLOOR_MHZ = range(36, 101)

# RECORD CONTENT IN V PEAK, DIFFERENTIAL
RF = (0.010, 0.012)
PORT_GAIN = 0.9
FLOOR = 1e-8
NOISE = 1e-8    # V rms, about the residual of a 20 ps run at tt
BALANCED = {4e6: 0.04, 5e6: 0.05, 3e6: 2e-5, 6e6: 3e-5, 1e6: 1e-5, 2e6: 1e-6, 7e6: 2e-6, 13e6: 1e-5}
DECAY = 1e-4


def phase(frequency):
    return 1e-7 * frequency


def tone_sum(time, tones):
    return sum(amplitude * np.cos(2 * np.pi * frequency * time + phase(frequency))
               for frequency, amplitude in tones.items())


def floor_lines(time, level=FLOOR):
    return sum(level * np.cos(2 * np.pi * mhz * 1e6 * time + 0.7 * mhz) for mhz in FLOOR_MHZ)


def expected(tones, rf=RF, gain=PORT_GAIN):
    fundamental = gain * np.mean([tones[frequency] for frequency in IF_TONES])
    pin = 10 * math.log10(np.mean(np.square(rf)) / 100 / 1e-3)
    im3 = gain * max(tones[frequency] for frequency in IM3)
    return {
        "gain_db": 20 * math.log10(fundamental / np.mean(rf)),
        "gain_int_db": 20 * math.log10(fundamental / gain / np.mean(rf)),
        "coupling_loss_db": -20 * math.log10(gain),
        "pin_dbm": pin,
        "iip3_dbm": pin + 10 * math.log10(fundamental / im3),
        "iip2_dbm": pin + 20 * math.log10(fundamental / (gain * tones[IM2])),
        "im3_dbv": 20 * math.log10(im3),
        "im2_dbv": 20 * math.log10(gain * tones[IM2]),
        "floor_dbv": 20 * math.log10(FLOOR),
    }


@pytest.fixture
def sizing(tmp_path):
    def write(content=None):
        path = tmp_path / "sizing.json"
        if content is None:
            content = {"corners": [{"name": "tt", "if_coupling_pf": C_COUPLE * 1e12, "load_ohm": R_SOURCE},
                                   {"name": "ss_cold", "if_coupling_pf": 5.6, "load_ohm": 1300.0}]}
        path.write_text(json.dumps(content))
        return path

    return write


@pytest.fixture
def conversion(tmp_path, write_record, steps):
    def build(tones=BALANCED, rf=RF, end=END, decays=((DECAY, TAU),), extra=None, names=None, ragged=False,
              offset=0.013e-12, floor=FLOOR, noise=NOISE, seed=7, step=STEP, begin=0.0):
        if ragged:
            time = steps(0.0, end, 25e-12, 75e-12, seed=4)
        else:
            time = np.append(offset + step * np.arange(int((end - offset) / step) + 1), end)
            time = time[np.concatenate([np.diff(time) > 1e-15, [True]])]
        # a late opening keeps a 10 ps record small
        time = time[time >= begin]
        rf_difference = rf[0] * np.cos(2 * np.pi * F_RF1 * time + 0.3) + rf[1] * np.cos(2 * np.pi * F_RF2 * time + 1.1)
        internal = tone_sum(time, tones)
        port = PORT_GAIN * internal + floor_lines(time, floor)
        port = port + noise * np.random.default_rng(seed).standard_normal(len(time))
        for amplitude, tau in decays:
            port = port + amplitude * np.exp(-time / tau)
            internal = internal + 0.02 * amplitude * np.exp(-time / tau)
        if extra is not None:
            port = port + extra(time)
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
        # ngspice writes 11 digits, and 9 put the rounding of the IF columns into the IM bins
        return write_record(tmp_path / "conversion.dat", time, columns, digits=11)

    return build


def post(run_post, tones, sizing, *extra):
    return run_post(tones, *OPTIONS, "--sizing", sizing(), "--corner", "tt", *extra)


# FIGURES
@pytest.mark.parametrize("rf", [RF, (0.02, 0.015)])
def test_known_tones_and_decay_give_known_figures(tones, run_post, conversion, sizing, rf):
    conversion(rf=rf)
    code, lines, figures = post(run_post, tones, sizing)
    assert code == 0, lines
    for name, value in expected(BALANCED, rf).items():
        assert figures[name] == pytest.approx(value, abs=0.02), name
    assert figures["settle_us"] == pytest.approx(END * 1e6 - 1)
    assert figures["network_tau_ns"] == pytest.approx(TAU * 1e9)
    assert figures["tau_ns"] == pytest.approx(TAU * 1e9, rel=1e-3)
    assert not [line for line in lines if line.startswith(("note:", "error:"))]


def test_the_time_constant_by_hand(tones):
    values = {"r_if_load": 50e3, "c_if_load": 0.5e-12}
    # 50 kohm x (5.596 + 0.5) pF + 1350 ohm x 5.596 pF
    assert tones.time_constant(5.596e-12, 1350.0, values) == pytest.approx(304.8e-9 + 7.5546e-9, rel=1e-4)


def test_the_decay_is_taken_out_where_the_plain_transform_is_not(tones, run_post, conversion, sizing,
                                                                records_module):
    path = conversion(decays=((2e-3, TAU),))
    code, lines, figures = post(run_post, tones, sizing)
    assert code == 0, lines
    assert figures["iip2_dbm"] == pytest.approx(expected(BALANCED)["iip2_dbm"], abs=0.05)

    # the plain transform of the same window reads the decay's share of the IM2 bin
    time, columns = records_module.read_record(path, ["v(ifp)", "v(ifn)"])
    port = records_module.resample(time, columns["v(ifp)"] - columns["v(ifn)"], END - 1e-6, STEP, 20000)
    plain = records_module.amplitude(port, STEP, IM2)
    assert abs(20 * math.log10(plain / (PORT_GAIN * BALANCED[IM2]))) > 3


def test_a_ragged_record_reads_the_same(tones, run_post, conversion, sizing):
    conversion(ragged=True)
    code, lines, figures = post(run_post, tones, sizing)
    assert code == 0, lines
    for name in ("gain_db", "iip3_dbm", "pin_dbm"):
        assert figures[name] == pytest.approx(expected(BALANCED)[name], abs=0.02), name


def test_vector_names_match_in_any_case(tones, run_post, conversion, sizing):
    conversion(names=["v(rfp)", "V(rfn)", "v(IFP)", "V(Ifn)", "v(ifp_int)", "V(IFN_int)"])
    code, lines, figures = post(run_post, tones, sizing)
    assert code == 0, lines
    assert figures["gain_db"] == pytest.approx(expected(BALANCED)["gain_db"], abs=0.01)


def test_parameters_and_corner_come_from_the_environment_after_the_command_line(tones, run_post, conversion,
                                                                               sizing, monkeypatch):
    conversion()
    monkeypatch.setenv("SIGNOFF_F_LO", str(F_LO))
    monkeypatch.setenv("SIGNOFF_F_RF1", str(F_RF1))
    monkeypatch.setenv("SIGNOFF_F_RF2", "not a number")
    monkeypatch.setenv("SIGNOFF_R_IF_LOAD", str(R_LOAD))
    monkeypatch.setenv("SIGNOFF_C_IF_LOAD", str(C_LOAD))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    code, lines, figures = run_post(tones, "--f-rf2", F_RF2, "--sizing", sizing())
    assert code == 0, lines
    assert figures["iip3_dbm"] == pytest.approx(expected(BALANCED)["iip3_dbm"], abs=0.01)

    code, lines, figures = run_post(tones, "--sizing", sizing())
    assert code == 1
    assert lines == ["error: parameter f_rf2 from SIGNOFF_F_RF2 is not a number: 'not a number'"]


def test_the_corner_sets_the_time_constant(tones, run_post, conversion, sizing):
    slow = R_LOAD * (5.6e-12 + C_LOAD) + 1300 * 5.6e-12
    conversion(end=1.7e-6, decays=((DECAY, slow),))
    code, lines, figures = run_post(tones, *OPTIONS, "--sizing", sizing(), "--corner", "ss_cold")
    assert code == 0, lines
    assert figures["network_tau_ns"] == pytest.approx(slow * 1e9)
    assert figures["tau_ns"] == pytest.approx(slow * 1e9, rel=1e-3)

    # the same record read with the typical corner's time constant
    code, lines, figures = post(run_post, tones, sizing)
    assert code == 1 and "does not explain" in lines[0], lines


# WINDOW RULE
@pytest.mark.parametrize("steps_late, passes", [(-1, False), (0, True)])
def test_window_at_the_rule(tones, run_post, conversion, sizing, steps_late, passes):
    conversion(end=RULE_END + steps_late * STEP + 1e-15)
    code, lines, figures = post(run_post, tones, sizing)
    assert (code == 0) == passes, lines
    if not passes:
        assert len(lines) == 1 and lines[0].startswith("error: window opens at") and "before 2 time constants" in lines[0]


def test_the_plain_transform_waits_eight_time_constants(tones, run_post, conversion, sizing):
    conversion()
    code, lines, figures = post(run_post, tones, sizing, "--plain")
    assert code == 1
    assert lines[0].startswith("error: window opens at 0.6500 us, before 8 time constants")

    conversion(end=8 * TAU + 1e-6 + STEP, decays=())
    code, lines, figures = post(run_post, tones, sizing, "--plain")
    assert code == 0, lines
    assert figures["iip3_dbm"] == pytest.approx(expected(BALANCED)["iip3_dbm"], abs=0.01)


# WHAT THE MODEL LACKS
def second_decay(size, second_tau):
    """A second decay, size times the first at the window's start."""
    return ((DECAY, TAU), (size * DECAY * math.exp(0.65e-6 / second_tau - 0.65e-6 / TAU), second_tau))


@pytest.mark.parametrize("size, second_tau", [(1, 0.5 * TAU), (10, 0.5 * TAU), (0.1, 3 * TAU), (1, 3 * TAU),
                                              (10, 3 * TAU)])
def test_a_second_time_constant_is_refused(tones, run_post, conversion, sizing, size, second_tau):
    conversion(decays=second_decay(size, second_tau))
    code, lines, figures = post(run_post, tones, sizing)
    assert code == 1, lines
    assert figures == {}
    assert len(lines) == 1 and "the network does not explain" in lines[0]


def test_a_small_faster_second_time_constant_leaves_the_figures(tones, run_post, conversion, sizing):
    conversion(decays=second_decay(0.1, 0.5 * TAU))
    code, lines, figures = post(run_post, tones, sizing)
    assert code == 0, lines
    for name in ("gain_db", "iip3_dbm", "iip2_dbm"):
        assert figures[name] == pytest.approx(expected(BALANCED)[name], abs=0.05), name


def test_one_time_constant_of_any_size_is_taken(tones, run_post, conversion, sizing):
    conversion(decays=((1e-2, TAU),))
    code, lines, figures = post(run_post, tones, sizing)
    assert code == 0, lines
    assert figures["gain_db"] == pytest.approx(expected(BALANCED)["gain_db"], abs=0.01)
    assert figures["iip2_dbm"] == pytest.approx(expected(BALANCED)["iip2_dbm"], abs=0.05)
    assert figures["tau_ns"] == pytest.approx(TAU * 1e9, rel=1e-4)


@pytest.mark.parametrize("off", [0.97, 1.04])
def test_a_time_constant_off_the_networks_is_solved(tones, run_post, conversion, sizing, off):
    conversion(decays=((1e-3, off * TAU),))
    code, lines, figures = post(run_post, tones, sizing)
    assert code == 0, lines
    assert figures["tau_ns"] == pytest.approx(off * TAU * 1e9, rel=1e-3)
    assert figures["iip3_dbm"] == pytest.approx(expected(BALANCED)["iip3_dbm"], abs=0.01)


@pytest.mark.parametrize("where_mhz", [40, 90])
def test_an_unlisted_line_among_the_floor_bins_is_noted(tones, run_post, conversion, sizing, where_mhz):
    conversion(extra=lambda time: 1e-6 * np.cos(2 * np.pi * where_mhz * 1e6 * time))
    code, lines, figures = post(run_post, tones, sizing)
    assert code == 0, lines
    notes = [line for line in lines if line.startswith("note: the floor bin")]
    assert len(notes) == 1 and f"at {where_mhz} MHz" in notes[0]
    # the line raises the floor that the products are judged against
    assert figures["floor_dbv"] > 20 * math.log10(FLOOR) + 20


def test_an_unlisted_tone_off_the_bins_raises_the_floor(tones, run_post, conversion, sizing):
    conversion(extra=lambda time: 1e-5 * np.cos(2 * np.pi * 4.5e6 * time))
    code, lines, figures = post(run_post, tones, sizing)
    assert figures.get("floor_dbv", 0) > 20 * math.log10(FLOOR) + 10 or code == 1, lines


# RECORDS WITHOUT A DECAY
DROPPED = re.compile(r"note: no time constant, the decay at the IF port network's (\S+) ns puts (\S+) nV into "
                     r"the bins read, under its resolution of (\S+) nV, so it is left out of the fit")
LATE = END - 1.01e-6    # opening of a 10 ps record, 10 ns before the window
HEAVY = 1e-7    # V rms, which leaves the decay's standard error about 1.8 times the floor, as on the bench (1.4 to 1.8)


def window_level(amplitude, tau=TAU):
    """2 |mean| in the window of a decay of this amplitude at t = 0."""
    count = round(1e-6 / STEP)
    mean = (1 - math.exp(-count * STEP / tau)) / (count * (1 - math.exp(-STEP / tau)))
    return 2 * amplitude * math.exp(-(END - 1e-6) / tau) * mean


def dropped(lines):
    notes = [DROPPED.fullmatch(line) for line in lines if line.startswith("note: no time constant")]
    assert len(notes) <= 1 and all(notes), lines
    return [float(value) for value in notes[0].groups()] if notes else None


@pytest.mark.parametrize("step_ps", [50, 10])
def test_a_record_without_a_decay_prints_no_time_constant(tones, run_post, conversion, sizing, step_ps):
    conversion(decays=(), step=step_ps * 1e-12, begin=LATE)
    code, lines, figures = post(run_post, tones, sizing, "--step-ps", step_ps)
    assert code == 0, lines
    assert "tau_ns" not in figures and "if_dc_mv" not in figures
    assert figures["network_tau_ns"] == pytest.approx(TAU * 1e9)
    for name, value in expected(BALANCED).items():
        assert figures[name] == pytest.approx(value, abs=0.02), name
    network_tau_ns, level_nv, limit_nv = dropped(lines)
    assert network_tau_ns == pytest.approx(TAU * 1e9, abs=0.05)
    assert level_nv < limit_nv == pytest.approx(FLOOR * 1e9, rel=1e-3)


@pytest.mark.parametrize("step_ps, dc", [(50, 1e-6), (10, -1e-6)])
def test_a_steady_dc_between_coupled_ports_is_refused(tones, run_post, conversion, sizing, step_ps, dc):
    conversion(decays=(), extra=lambda time: dc, step=step_ps * 1e-12, begin=LATE)
    message = refused(run_post, tones, *OPTIONS, "--sizing", sizing(), "--corner", "tt", "--step-ps", step_ps)
    match = re.fullmatch(r"error: V\(IFP\) - V\(IFN\) holds a steady DC of (\S+) nV with no resolved decay, and "
                         r"2 \|DC\| is above the decay's resolution of (\S+) nV, but the coupling capacitors at tt "
                         r"\(5 pF\) leave no DC between the ports", message)
    assert match, message
    assert float(match.group(1)) == pytest.approx(dc * 1e9, rel=1e-3)
    assert float(match.group(2)) == pytest.approx(FLOOR * 1e9, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("margin_db, passes", [(0.1, False), (-0.1, True)])
def test_a_steady_dc_at_the_floor(tones, run_post, conversion, sizing, sign, margin_db, passes):
    dc = sign * FLOOR * 10 ** (margin_db / 20) / 2
    conversion(decays=(), extra=lambda time: dc, noise=0)
    code, lines, figures = post(run_post, tones, sizing)
    if passes:
        assert code == 0, lines
        assert "tau_ns" not in figures and dropped(lines)
    else:
        assert code == 1 and figures == {}
        assert len(lines) == 1 and lines[0].startswith(f"error: V(IFP) - V(IFN) holds a steady DC of {dc * 1e9:.4g} nV")


@pytest.mark.parametrize("margin_db, solved", [(0.1, True), (-0.1, False)])
def test_a_decay_at_the_floor(tones, run_post, conversion, sizing, margin_db, solved):
    level = FLOOR * 10 ** (margin_db / 20)
    conversion(decays=((level / window_level(1.0), TAU),), noise=0)
    code, lines, figures = post(run_post, tones, sizing)
    assert code == 0, lines
    if solved:
        assert figures["tau_ns"] == pytest.approx(TAU * 1e9, rel=1e-3)
        assert dropped(lines) is None
    else:
        assert "tau_ns" not in figures
        network_tau_ns, level_nv, limit_nv = dropped(lines)
        assert level_nv == pytest.approx(level * 1e9, rel=1e-3)
        assert limit_nv == pytest.approx(FLOOR * 1e9, rel=1e-3)
    assert figures["iip2_dbm"] == pytest.approx(expected(BALANCED)["iip2_dbm"], abs=0.01)


def test_the_decay_error_matches_the_scatter_of_its_amplitude(tones):
    time = STEP * np.arange(20000)
    rng = np.random.default_rng(11)
    for shape in ("white", "falling"):
        amplitudes, errors = [], []
        for _ in range(40):
            noise = HEAVY * rng.standard_normal(len(time))
            if shape == "falling":
                spectrum = np.fft.rfft(noise)
                spectrum /= 1 + np.square(np.arange(len(spectrum)) / 100)
                noise = np.fft.irfft(spectrum, n=len(time))
            samples = 1e-5 * np.exp(-time / TAU) + 0.04 * np.cos(2 * np.pi * 4e6 * time) + noise
            fit = tones.Fit(samples, STEP, TAU, F_LO)
            amplitudes.append(fit.decay_amplitude)
            errors.append(fit.decay_error)
        # 40 draws know a standard deviation to about 11 %
        assert np.std(amplitudes) == pytest.approx(np.mean(errors), rel=0.3), shape
        assert np.mean(amplitudes) == pytest.approx(1e-5, abs=3 * np.mean(errors) / math.sqrt(40)), shape


def test_a_decay_of_noise_alone_is_left_out(tones, run_post, conversion, sizing):
    levels = []
    for seed in range(1, 7):
        conversion(decays=(), noise=HEAVY, seed=seed)
        code, lines, figures = post(run_post, tones, sizing)
        assert code == 0, lines
        assert "tau_ns" not in figures
        network_tau_ns, level_nv, limit_nv = dropped(lines)
        assert limit_nv > 5 * FLOOR * 1e9
        levels.append(level_nv)
        # the decay left out may hold its resolution, shared into the IM2 bin as one pole
        ratio = math.exp(-STEP / TAU)
        share = abs(1 - ratio) / abs(1 - ratio * np.exp(-2j * np.pi * IM2 * STEP))
        assert figures["im2_floor_dbv"] == pytest.approx(20 * math.log10(limit_nv * 1e-9 * share), abs=0.01)
    # the floor alone would have kept a decay of noise
    assert max(levels) > FLOOR * 1e9


@pytest.mark.parametrize("margin_db, solved", [(0.1, True), (-0.1, False)])
def test_a_decay_at_its_standard_error(tones, run_post, conversion, sizing, records_module, margin_db, solved):
    path = conversion(decays=(), noise=HEAVY, seed=3)
    time, columns = records_module.read_record(path, ["v(ifp)", "v(ifn)"])
    window = records_module.resample(time, columns["v(ifp)"] - columns["v(ifn)"], END - 1e-6, STEP, 20000)
    fit = tones.Fit(window, STEP, TAU, F_LO)
    limit = tones.STANDARD_ERRORS * fit.decay_error
    assert window_level(limit * math.exp((END - 1e-6) / TAU)) > 5 * FLOOR

    # the added decay leaves the bins outside the lines, and so the error, as they were
    amplitude = limit * 10 ** (margin_db / 20) - fit.decay_amplitude
    conversion(decays=((amplitude * math.exp((END - 1e-6) / TAU), TAU),), noise=HEAVY, seed=3)
    code, lines, figures = post(run_post, tones, sizing)
    assert code == 0, lines
    if solved:
        assert figures["tau_ns"] == pytest.approx(TAU * 1e9, rel=tones.TAU_RANGE)
        assert dropped(lines) is None
    else:
        assert "tau_ns" not in figures
        network_tau_ns, level_nv, limit_nv = dropped(lines)
        assert level_nv == pytest.approx(limit_nv * 10 ** (margin_db / 20), rel=1e-3)


# DC-COUPLED PORTS
DC_COUPLED = {"corners": [{"name": "tt", "if_coupling_pf": 0, "load_ohm": R_SOURCE}]}


@pytest.mark.parametrize("step_ps, dc, extra", [(50, -2.5e-3, ()), (50, 1.25e-3, ("--plain",)), (10, 0.8e-3, ())])
def test_dc_coupled_ports_report_the_offset(tones, run_post, conversion, sizing, step_ps, dc, extra):
    # the window opens at 0.1 us, before 2 time constants of any coupling network
    conversion(decays=(), extra=lambda time: dc, step=step_ps * 1e-12, end=1.1e-6, begin=0.09e-6)
    code, lines, figures = run_post(tones, *OPTIONS, "--sizing", sizing(DC_COUPLED), "--corner", "tt",
                                    "--step-ps", step_ps, *extra)
    assert code == 0, lines
    assert figures["if_dc_mv"] == pytest.approx(dc * 1e3, rel=1e-5)
    assert "tau_ns" not in figures and "network_tau_ns" not in figures
    assert figures["settle_us"] == pytest.approx(0.1)
    for name, value in expected(BALANCED).items():
        assert figures[name] == pytest.approx(value, abs=0.02), name
    assert [line for line in lines if line.startswith("note:")] == [
        "note: the IF ports are DC-coupled at tt (if_coupling_pf = 0), so no decay is fitted and no time "
        "constant is printed"]


# FLOOR
def test_the_floor_bins_skip_every_product_up_to_seventh_order(tones):
    bins = tones.floor_bins({"f_lo": F_LO, "f_rf1": F_RF1, "f_rf2": F_RF2})
    assert bins == list(FLOOR_MHZ)
    # 3 x 914 - 2 x 915 - 910 = 2 MHz, a fifth-order product
    assert 2 not in bins and 7 not in bins


@pytest.mark.parametrize("frequency", IM3)
@pytest.mark.parametrize("margin_db, passes", [(20.1, True), (19.9, False)])
def test_im3_bin_near_the_floor_voids_the_run(tones, run_post, conversion, sizing, frequency, margin_db, passes):
    content = dict(BALANCED)
    content[frequency] = FLOOR * 10 ** (margin_db / 20) / PORT_GAIN
    conversion(tones=content, decays=())
    code, lines, figures = post(run_post, tones, sizing)
    if passes:
        assert code == 0, lines
        assert figures["iip3_dbm"] == pytest.approx(expected(content)["iip3_dbm"], abs=0.05)
    else:
        assert code == 1
        assert figures == {}
        assert len(lines) == 1 and lines[0].startswith("error: IM3 bin at") and f"{frequency / 1e6:g} MHz" in lines[0]


@pytest.mark.parametrize("margin_db, resolved", [(20.1, True), (19.9, False)])
def test_im2_over_the_true_floor_resolves_with_im5_present(tones, run_post, conversion, sizing, margin_db, resolved):
    content = dict(BALANCED)
    content[IM2] = FLOOR * 10 ** (margin_db / 20) / PORT_GAIN
    # fifth-order products 30 dB above the floor, where the bins at 2 and 7 MHz used to be the floor
    content[2e6] = content[7e6] = FLOOR * 10 ** (30 / 20) / PORT_GAIN
    conversion(tones=content, decays=())
    code, lines, figures = post(run_post, tones, sizing)
    assert code == 0, lines
    notes = [line for line in lines if line.startswith("note:") and not line.startswith("note: no time constant")]
    if resolved:
        assert figures["iip2_dbm"] == pytest.approx(expected(content)["iip2_dbm"], abs=0.05)
        assert notes == []
    else:
        assert "iip2_dbm" not in figures
        assert notes == [f"note: iip2_dbm unresolved, IM2 bin {margin_db:.1f} dB above the floor"]


def test_im2_within_what_the_time_constant_moves_is_unresolved(tones, run_post, conversion, sizing):
    conversion(decays=((1e-2, 1.03 * TAU),))
    code, lines, figures = post(run_post, tones, sizing)
    assert code == 0, lines
    assert "iip2_dbm" not in figures
    assert figures["im2_floor_dbv"] > figures["floor_dbv"] + 20
    assert [line for line in lines if line.startswith("note: iip2_dbm unresolved")]


@pytest.mark.parametrize("low, high", [(2e-5, 4e-5), (4e-5, 2e-5)])
def test_the_larger_im3_bin_sets_the_intercept(tones, run_post, conversion, sizing, low, high):
    content = dict(BALANCED)
    content[IM3[0]], content[IM3[1]] = low, high
    conversion(tones=content)
    code, lines, figures = post(run_post, tones, sizing)
    assert code == 0, lines
    worse = dict(BALANCED)
    worse[IM3[0]] = worse[IM3[1]] = 4e-5
    assert figures["iip3_dbm"] == pytest.approx(expected(worse)["iip3_dbm"], abs=0.01)
    assert figures["im3_dbv"] == pytest.approx(20 * math.log10(PORT_GAIN * 4e-5), abs=0.01)


# REFUSED INPUTS
def refused(run_post, tones, *argv):
    code, lines, figures = run_post(tones, *argv)
    assert code != 0
    assert figures == {}
    assert len(lines) == 1 and lines[0].startswith("error: "), lines
    return lines[0]


def test_missing_record(tones, run_post, sizing):
    assert "cannot read record" in refused(run_post, tones, *OPTIONS, "--sizing", sizing(), "--corner", "tt")


def test_truncated_record(tones, run_post, conversion, sizing):
    path = conversion()
    text = path.read_text()
    path.write_text(text[: len(text) - 5])
    message = refused(run_post, tones, *OPTIONS, "--sizing", sizing(), "--corner", "tt")
    assert message.endswith("ends inside a row, so it is truncated")


def test_record_cut_inside_a_row_with_its_newline(tones, run_post, conversion, sizing):
    path = conversion()
    text = path.read_text()
    path.write_text(text[: len(text) - 40] + "\n")
    assert "garbled row" in refused(run_post, tones, *OPTIONS, "--sizing", sizing(), "--corner", "tt")


@pytest.mark.parametrize("damage, says", [("1.2.3e-01", "garbled row"), ("nan", "not finite"), ("0,5", "garbled row")])
def test_garbled_record(tones, run_post, conversion, sizing, damage, says):
    path = conversion()
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[5000].split()
    fields[3] = damage
    lines[5000] = " ".join(fields) + "\n"
    path.write_text("".join(lines))
    assert says in refused(run_post, tones, *OPTIONS, "--sizing", sizing(), "--corner", "tt")


def test_time_that_does_not_increase(tones, run_post, conversion, sizing):
    path = conversion()
    lines = path.read_text().splitlines(keepends=True)
    lines[5001] = lines[5000]
    path.write_text("".join(lines))
    assert "does not increase at data row 5001" in refused(run_post, tones, *OPTIONS, "--sizing", sizing(),
                                                           "--corner", "tt")


def test_record_without_a_header(tones, run_post, conversion, sizing):
    path = conversion()
    path.write_text(path.read_text().split("\n", 1)[1])
    assert "no header line" in refused(run_post, tones, *OPTIONS, "--sizing", sizing(), "--corner", "tt")


def test_missing_vector(tones, run_post, conversion, sizing):
    conversion(names=["v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)", "v(ifp_int)", "v(ifn_internal)"])
    assert "lacks the vectors v(ifn_int)" in refused(run_post, tones, *OPTIONS, "--sizing", sizing(), "--corner", "tt")


def test_record_shorter_than_the_window(tones, run_post, conversion, sizing):
    conversion(end=0.9e-6 + 20e-9)
    assert "shorter than the 1 us window" in refused(run_post, tones, *OPTIONS, "--sizing", sizing(), "--corner", "tt")


@pytest.mark.parametrize("left_out", range(0, len(OPTIONS), 2))
def test_missing_parameter(tones, run_post, conversion, sizing, left_out):
    conversion()
    options = OPTIONS[:left_out] + OPTIONS[left_out + 2:]
    name = OPTIONS[left_out][2:].replace("-", "_")
    message = refused(run_post, tones, *options, "--sizing", sizing(), "--corner", "tt")
    assert message == f"error: parameter {name} is missing, give {OPTIONS[left_out]} or set SIGNOFF_{name.upper()}"


def test_missing_corner(tones, run_post, conversion, sizing):
    conversion()
    assert "the corner is missing" in refused(run_post, tones, *OPTIONS, "--sizing", sizing())
    assert "corners named 'ff_hot'" in refused(run_post, tones, *OPTIONS, "--sizing", sizing(), "--corner", "ff_hot")


@pytest.mark.parametrize("content, says", [
    ({"passives": {}}, "has no corners"),
    ({"corners": {}}, "has no corners"),
    ({"corners": [{"name": "tt", "load_ohm": 1000.0}]}, "if_coupling_pf"),
    ({"corners": [{"name": "tt", "if_coupling_pf": "5", "load_ohm": 1000.0}]}, "if_coupling_pf"),
    ({"corners": [{"name": "tt", "if_coupling_pf": -5.0, "load_ohm": 1000.0}]}, "if_coupling_pf"),
    ({"corners": [{"name": "tt", "if_coupling_pf": 5.0, "load_ohm": -1.0}]}, "load_ohm"),
    ({"corners": [{"name": "tt", "if_coupling_pf": 5.0}]}, "load_ohm"),
    ({"corners": [{"name": "tt", "if_coupling_pf": 5.0, "load_ohm": 1.0}] * 2}, "2 corners named 'tt'"),
])
def test_sizing_without_the_corner_network(tones, run_post, conversion, sizing, content, says):
    conversion()
    assert says in refused(run_post, tones, *OPTIONS, "--sizing", sizing(content), "--corner", "tt")


@pytest.mark.parametrize("key, number, unit", [
    ("if_coupling_pf", -0.001, "pF"), ("if_coupling_pf", "5", "pF"), ("if_coupling_pf", True, "pF"),
    ("if_coupling_pf", None, "pF"), ("if_coupling_pf", float("inf"), "pF"),
    ("load_ohm", -0.001, "ohm"), ("load_ohm", "1000", "ohm"), ("load_ohm", None, "ohm"),
])
def test_the_refused_corner_network_names_key_corner_and_range(tones, run_post, sizing, key, number, unit):
    corner = {"name": "tt", "if_coupling_pf": C_COUPLE * 1e12, "load_ohm": R_SOURCE}
    if number is None:
        del corner[key]
    else:
        corner[key] = number
    path = sizing({"corners": [corner]})
    message = refused(run_post, tones, *OPTIONS, "--sizing", path, "--corner", "tt")
    assert message == f"error: sizing {path} gives {key} at tt as {number!r}, not a number of at least 0 {unit}"


def test_a_load_of_0_ohm_is_taken(tones, run_post, conversion, sizing):
    network = R_LOAD * (C_COUPLE + C_LOAD)
    conversion(decays=((DECAY, network),))
    content = {"corners": [{"name": "tt", "if_coupling_pf": C_COUPLE * 1e12, "load_ohm": 0}]}
    code, lines, figures = run_post(tones, *OPTIONS, "--sizing", sizing(content), "--corner", "tt")
    assert code == 0, lines
    assert figures["network_tau_ns"] == pytest.approx(network * 1e9)


def test_garbled_or_missing_sizing(tones, run_post, conversion, sizing, tmp_path):
    conversion()
    broken = tmp_path / "broken.json"
    broken.write_text('{"corners": [{"name": "tt", "if_coupling_pf": 5.0')
    assert "is not JSON" in refused(run_post, tones, *OPTIONS, "--sizing", broken, "--corner", "tt")
    assert "cannot read sizing" in refused(run_post, tones, *OPTIONS, "--sizing", tmp_path / "absent.json",
                                           "--corner", "tt")
    assert "--sizing" in refused(run_post, tones, *OPTIONS, "--corner", "tt")


def test_a_tone_that_is_not_coherent_in_the_window(tones, run_post, conversion, sizing):
    conversion()
    options = list(OPTIONS)
    options[1] = F_LO + 0.5e6
    assert "not a whole number of cycles" in refused(run_post, tones, *options, "--sizing", sizing(), "--corner", "tt")


def test_a_step_that_does_not_divide_the_window(tones, run_post, conversion, sizing):
    conversion()
    assert "does not divide" in refused(run_post, tones, *OPTIONS, "--sizing", sizing(), "--corner", "tt",
                                        "--step-ps", 30)


def test_tones_outside_the_fitted_band(tones, run_post, conversion, sizing):
    conversion()
    options = list(OPTIONS)
    options[3], options[5] = F_LO + 150e6, F_LO + 151e6
    assert "outside the fitted band" in refused(run_post, tones, *options, "--sizing", sizing(), "--corner", "tt")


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
        "SIGNOFF_CORNER": "tt",
    })
    post = subprocess.run([sys.executable, "benches/post/tones.py", "--sizing", "tests/cases/poly_mixer_sizing.json"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    lines, figures = parse_output(post.stdout)
    assert post.returncode == 0, post.stdout + post.stderr

    hand_iip3 = 10 * math.log10(4 / 3 * abs(POLY_A1 / POLY_A3) / 100 / 1e-3)
    assert figures["iip3_dbm"] == pytest.approx(hand_iip3, abs=0.5)
    assert figures["gain_int_db"] == pytest.approx(20 * math.log10(POLY_A1 / 2), abs=0.1)
    assert figures["pin_dbm"] == pytest.approx(-30, abs=0.01)
    assert figures["network_tau_ns"] == pytest.approx(275.0)
    assert figures["tau_ns"] == pytest.approx(275.0, rel=0.01)
    assert figures["settle_us"] == pytest.approx(0.65)

    # the polynomial has no even term, so IM2 stays within 20 dB of the floor
    assert "iip2_dbm" not in figures
    assert [line for line in lines if line.startswith("note: iip2_dbm unresolved")]
