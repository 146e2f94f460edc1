#!/usr/bin/env python3
import itertools
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from records import (RecordError, Parser, add_parameters, amplitude, decibels, parameters,  # noqa: E402
                     read_record, resample, run, run_folder)

RECORD = "conversion.dat"
VECTORS = ("v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)", "v(ifp_int)", "v(ifn_int)")
PARAMETERS = ("f_lo", "f_rf1", "f_rf2", "r_if_load", "c_if_load")
COUPLING_KEY = ("passives", "if_coupling", "capacitance_pf")

WINDOW = 1e-6
SETTLING_TAU = 8
RESOLVED_DB = 20
DISTINCT_HZ = 1e3


def coupling_capacitance(path):
    try:
        value = json.loads(Path(path).read_text())
    except OSError as error:
        raise RecordError(f"cannot read sizing {path}: {error.strerror}") from None
    except ValueError as error:
        raise RecordError(f"sizing {path} is not JSON: {error}") from None

    for key in COUPLING_KEY:
        if not isinstance(value, dict) or key not in value:
            raise RecordError(f"sizing {path} has no {'.'.join(COUPLING_KEY)}")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
        raise RecordError(f"sizing {path} gives {'.'.join(COUPLING_KEY)} as {value!r}, not a positive number")
    return value * 1e-12


def bins(values, floor_mhz):
    f_lo, f_rf1, f_rf2 = values["f_lo"], values["f_rf1"], values["f_rf2"]
    named = {
        "IF tone": (abs(f_rf1 - f_lo), abs(f_rf2 - f_lo)),
        "IM3": (abs(2 * f_rf1 - f_rf2 - f_lo), abs(2 * f_rf2 - f_rf1 - f_lo)),
        "IM2": (abs(f_rf2 - f_rf1),),
        "floor": tuple(mhz * 1e6 for mhz in floor_mhz),
    }
    listed = [(kind, frequency) for kind, frequencies in named.items() for frequency in frequencies]
    for (kind, frequency), (other, clash) in itertools.combinations(listed, 2):
        if abs(frequency - clash) < DISTINCT_HZ:
            raise RecordError(f"the {kind} bin at {frequency / 1e6:g} MHz falls on the {other} bin "
                              f"at {clash / 1e6:g} MHz")
    return named


def measure(argv):
    parser = Parser(prog="tones.py", description="Gain and intercepts of the conversion bench's record.")
    parser.add_argument("--sizing", required=True)
    parser.add_argument("--step-ps", type=float, default=50.0)
    parser.add_argument("--floor-mhz", type=float, nargs=2, default=[2.0, 7.0])
    add_parameters(parser, PARAMETERS)
    args = parser.parse_args(argv)

    values = parameters(args, PARAMETERS)
    for name in ("f_lo", "f_rf1", "f_rf2", "r_if_load"):
        if values[name] <= 0:
            raise RecordError(f"parameter {name} must be positive, not {values[name]:g}")
    if values["c_if_load"] < 0:
        raise RecordError(f"parameter c_if_load must not be negative, not {values['c_if_load']:g}")
    step = args.step_ps * 1e-12
    count = round(WINDOW / step) if math.isfinite(step) and step > 0 else 0
    if count < 2 or abs(count * step - WINDOW) > 1e-9 * WINDOW:
        raise RecordError(f"--step-ps {args.step_ps:g} does not divide the 1 us window")
    named = bins(values, args.floor_mhz)
    tau = values["r_if_load"] * (coupling_capacitance(args.sizing) + values["c_if_load"])

    # WINDOW
    time, columns = read_record(run_folder() / RECORD, VECTORS)
    start = time[-1] - WINDOW
    if start < time[0]:
        raise RecordError(f"record spans {(time[-1] - time[0]) * 1e6:.4f} us, shorter than the 1 us window")
    if start < SETTLING_TAU * tau:
        raise RecordError(f"window opens at {start * 1e6:.4f} us, before {SETTLING_TAU} time constants of "
                          f"the IF port network ({SETTLING_TAU} x {tau * 1e9:.1f} ns)")

    def difference(positive, negative):
        return resample(time, columns[positive] - columns[negative], start, step, count)

    rf = difference("v(rfp)", "v(rfn)")
    port = difference("v(ifp)", "v(ifn)")
    internal = difference("v(ifp_int)", "v(ifn_int)")

    # BINS
    rf_tones = [amplitude(rf, step, values[name]) for name in ("f_rf1", "f_rf2")]
    port_tones = [amplitude(port, step, frequency) for frequency in named["IF tone"]]
    internal_tones = [amplitude(internal, step, frequency) for frequency in named["IF tone"]]
    im3 = [amplitude(port, step, frequency) for frequency in named["IM3"]]
    im2 = amplitude(port, step, named["IM2"][0])
    floor = [amplitude(port, step, frequency) for frequency in named["floor"]]

    # FIGURES
    rf_mean = np.mean(rf_tones)
    fundamental = np.mean(port_tones)
    power_w = np.mean(np.square(rf_tones)) / 100
    if not power_w > 0:
        raise RecordError("the RF tones of V(RFP) - V(RFN) are zero")
    pin_dbm = 10 * math.log10(power_w / 1e-3)
    gain_db = decibels(fundamental / rf_mean, "the IF tone amplitude at the ports")
    gain_int_db = decibels(np.mean(internal_tones) / rf_mean, "the IF tone amplitude at IFP_INT - IFN_INT")
    floor_dbv = decibels(max(floor), "the floor")
    im3_dbv = [decibels(level, f"the IM3 bin at {frequency / 1e6:g} MHz")
               for level, frequency in zip(im3, named["IM3"])]
    im2_dbv = decibels(im2, f"the IM2 bin at {named['IM2'][0] / 1e6:g} MHz")

    for level, frequency in zip(im3_dbv, named["IM3"]):
        if level < floor_dbv + RESOLVED_DB:
            raise RecordError(f"IM3 bin at {frequency / 1e6:g} MHz ({level:.1f} dBV) is {level - floor_dbv:.1f} dB "
                              f"above the floor ({floor_dbv:.1f} dBV), under the {RESOLVED_DB} dB that "
                              f"resolves the intercept")

    figures = {
        "gain_db": gain_db,
        "gain_int_db": gain_int_db,
        "coupling_loss_db": gain_int_db - gain_db,
        "pin_dbm": pin_dbm,
        "iip3_dbm": pin_dbm + decibels(fundamental / max(im3), "the IM3 ratio") / 2,
    }
    notes = []

    # A balanced schematic without mismatch has no IM2, so voiding the run here would void every
    # corner's gain. The figure is left out instead, and signoff fails a row that has no figure.
    if im2_dbv < floor_dbv + RESOLVED_DB:
        notes.append(f"iip2_dbm unresolved, IM2 bin {im2_dbv - floor_dbv:.1f} dB above the floor")
    else:
        figures["iip2_dbm"] = pin_dbm + decibels(fundamental / im2, "the IM2 ratio")

    figures.update({
        "im3_dbv": max(im3_dbv),
        "im2_dbv": im2_dbv,
        "floor_dbv": floor_dbv,
        "settle_us": start * 1e6,
        "tau_ns": tau * 1e9,
    })
    return figures, notes


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
