import math

import numpy as np
import pytest

F_LO = 910e6
PERIOD = 1 / F_LO
SETTLE = 40e-9
END = 150e-9
OPTIONS = ("--f-lo", F_LO)

# RECORD CONTENT
LO_PEAK = 0.6
ISOLATION_DB = 58.7
OFFSET = 3.2e-3
SUPPLY = 1.234e-3
DRIFT_TAU = 275e-9


@pytest.fixture
def record(tmp_path, write_record, steps):
    def build(end=END, source_current=-SUPPLY, drift=0.0, names=None):
        time = steps(0.0, end, 2e-12, 6e-12, seed=5)
        omega = 2 * np.pi * F_LO
        lo = LO_PEAK * np.cos(omega * time + 0.2)
        leak = LO_PEAK * 10 ** (-ISOLATION_DB / 20)
        port = leak * np.cos(omega * time + 0.7) + 0.3 * leak * np.cos(2 * omega * time)
        port = port + drift * np.exp(-time / DRIFT_TAU)

        # the offset settles before the window, which must leave this out
        internal = OFFSET + 1e-3 * np.cos(omega * time + 0.4) + 0.5e-3 * np.cos(2 * omega * time + 1.0)
        internal = internal + np.where(time < SETTLE - 0.2e-9, 0.1, 0.0)

        columns = {
            "v(LOP)": 0.9 + 0.5 * lo,
            "v(LON)": 0.9 - 0.5 * lo,
            "v(IFP)": 0.9 + 0.5 * port + 0.02 * np.exp(-time / DRIFT_TAU),
            "v(IFN)": 0.9 - 0.5 * port + 0.02 * np.exp(-time / DRIFT_TAU),
            "v(IFP_INT)": 1.3 + 0.5 * internal,
            "v(IFN_INT)": 1.3 - 0.5 * internal,
            "i(vvdd)": source_current * (1 + 0.1 * np.cos(2 * omega * time)),
        }
        if names is not None:
            columns = dict(zip(names, columns.values()))
        return write_record(tmp_path / "quiescent.dat", time, columns)

    return build


# FIGURES
def test_known_leak_offset_and_current(quiescent, run_post, record):
    record()
    code, lines, figures = run_post(quiescent, *OPTIONS)
    assert code == 0, lines
    assert figures["lo_if_isolation_db"] == pytest.approx(ISOLATION_DB, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(OFFSET * 1e3, abs=1e-3)
    assert figures["supply_ma"] == pytest.approx(SUPPLY * 1e3, rel=1e-4)
    assert figures["settle_ns"] == pytest.approx((END - 100 * PERIOD) * 1e9)


@pytest.mark.parametrize("source_current, supply_ma", [(-SUPPLY, SUPPLY * 1e3), (SUPPLY, -SUPPLY * 1e3)])
def test_supply_current_is_the_negative_of_the_source_current(quiescent, run_post, record, source_current, supply_ma):
    record(source_current=source_current)
    code, lines, figures = run_post(quiescent, *OPTIONS)
    assert code == 0, lines
    assert figures["supply_ma"] == pytest.approx(supply_ma, rel=1e-4)


def test_slow_drift_of_the_if_ports_leaves_the_isolation(quiescent, run_post, record, records_module):
    record()
    code, lines, steady = run_post(quiescent, *OPTIONS)
    assert code == 0, lines
    path = record(drift=50e-3)
    code, lines, drifting = run_post(quiescent, *OPTIONS)
    assert code == 0, lines
    assert drifting["lo_if_isolation_db"] == pytest.approx(steady["lo_if_isolation_db"], abs=0.1)

    # without the line removed, the same drift moves the LO bin by more than the 0.1 dB held above
    time, columns = records_module.read_record(path, ["v(lop)", "v(lon)", "v(ifp)", "v(ifn)"])
    start, step = END - 100 * PERIOD, PERIOD / 64
    lo = records_module.resample(time, columns["v(lop)"] - columns["v(lon)"], start, step, 6400)
    port = records_module.resample(time, columns["v(ifp)"] - columns["v(ifn)"], start, step, 6400)
    raw = 20 * math.log10(records_module.amplitude(lo, step, F_LO) / records_module.amplitude(port, step, F_LO))
    assert abs(raw - steady["lo_if_isolation_db"]) > 0.1


# WINDOW LIMIT
@pytest.mark.parametrize("cycles, passes", [(0.99, False), (1.01, True)])
def test_record_must_hold_one_lo_cycle_after_settling(quiescent, run_post, record, cycles, passes):
    record(end=SETTLE + cycles * PERIOD)
    code, lines, figures = run_post(quiescent, *OPTIONS)
    assert (code == 0) == passes, lines
    if passes:
        assert figures["settle_ns"] == pytest.approx((SETTLE + (cycles - 1) * PERIOD) * 1e9)
        # over a single cycle the line also takes a little of the second LO harmonic
        assert figures["lo_if_isolation_db"] == pytest.approx(ISOLATION_DB, abs=0.2)
    else:
        assert figures == {}
        assert lines[0].startswith("error: record ends at")


# REFUSED INPUTS
def refused(run_post, quiescent, *argv):
    code, lines, figures = run_post(quiescent, *argv)
    assert code != 0
    assert figures == {}
    assert len(lines) == 1 and lines[0].startswith("error: "), lines
    return lines[0]


def test_missing_record(quiescent, run_post):
    assert "cannot read record" in refused(run_post, quiescent, *OPTIONS)


def test_missing_vector(quiescent, run_post, record):
    record(names=["v(lop)", "v(lon)", "v(ifp)", "v(ifn)", "v(ifp_int)", "v(ifn_int)", "i(vdd)"])
    assert "lacks the vectors i(vvdd)" in refused(run_post, quiescent, *OPTIONS)


@pytest.mark.parametrize("damage, says", [("0.9x", "garbled row"), ("inf", "not finite"), ("--", "garbled row")])
def test_garbled_numbers(quiescent, run_post, record, damage, says):
    path = record()
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[1000].split()
    fields[7] = damage
    lines[1000] = " ".join(fields) + "\n"
    path.write_text("".join(lines))
    assert says in refused(run_post, quiescent, *OPTIONS)


def test_first_non_finite_data_row_is_named(quiescent, run_post, record):
    path = record()
    lines = path.read_text().splitlines(keepends=True)
    for number in (1000, 500):
        fields = lines[number].split()
        fields[3] = "nan"
        lines[number] = " ".join(fields) + "\n"
    path.write_text("".join(lines))
    assert refused(run_post, quiescent, *OPTIONS).endswith("not finite in data row 500")


def test_truncated_record(quiescent, run_post, record):
    path = record()
    text = path.read_text()
    path.write_text(text[: len(text) - 5])
    assert refused(run_post, quiescent, *OPTIONS).endswith("ends inside a row, so it is truncated")


def test_missing_parameter(quiescent, run_post, record):
    record()
    assert refused(run_post, quiescent) == "error: parameter f_lo is missing, give --f-lo or set SIGNOFF_F_LO"


def test_parameter_from_the_environment(quiescent, run_post, record, monkeypatch):
    record()
    monkeypatch.setenv("SIGNOFF_F_LO", "910000000.0")
    code, lines, figures = run_post(quiescent)
    assert code == 0, lines
    assert figures["lo_if_isolation_db"] == pytest.approx(ISOLATION_DB, abs=0.01)


def test_missing_run_folder(quiescent, run_post, record, monkeypatch):
    record()
    monkeypatch.delenv("SIGNOFF_DIR")
    assert "SIGNOFF_DIR is not set" in refused(run_post, quiescent, *OPTIONS)
