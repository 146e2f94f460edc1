#!/usr/bin/env python3
import json
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent))
from records import (RecordError, Parser, add_parameters, decibels, parameters,  # noqa: E402
                     read_record, resample, run, run_folder)

RECORD = "conversion.dat"
VECTORS = ("v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)", "v(ifp_int)", "v(ifn_int)")
PARAMETERS = ("f_lo", "f_rf1", "f_rf2", "r_if_load", "c_if_load")

WINDOW = 1e-6
RESOLVED_DB = 20

# FIT
# Lines at every bin up to BAND_HZ and within NEAR_HZ of each LO harmonic, DC, and the decay of the
# IF port network. The decay is fitted from FIT_TAU time constants, the plain transform only after
# PLAIN_TAU, when the decay has left the bins.
BAND_HZ = 100e6
NEAR_HZ = 20e6
FIT_TAU = 2
PLAIN_TAU = 8

# The floor is read in the bins that no RF product of this order or lower reaches.
FLOOR_ORDER = 7
FLOOR_BINS = 8

# A line among the floor bins that stands this far above their median is noted.
LINE_DB = 30

# The coupling capacitors leave no DC between the ports once settled, so the time constant is solved
# for the fit that finds none, within this share of the network's own.
TAU_RANGE = 0.1
TAU_SHARE = 0.5     # of what the solved time constant moved a bin, held as its uncertainty

# A decay is fitted only where it stands above the floor and this many of its own standard errors. The
# error comes from the bins outside the lines, which on the bench's records leave it 3 to 5 dB above the
# floor, so the floor alone would keep a decay of numerical noise on a record that has none.
STANDARD_ERRORS = 5


def corner_network(path, corner):
    try:
        value = json.loads(Path(path).read_text())
    except OSError as error:
        raise RecordError(f"cannot read sizing {path}: {error.strerror}") from None
    except ValueError as error:
        raise RecordError(f"sizing {path} is not JSON: {error}") from None

    corners = value.get("corners") if isinstance(value, dict) else None
    if not isinstance(corners, list):
        raise RecordError(f"sizing {path} has no corners")
    found = [entry for entry in corners if isinstance(entry, dict) and entry.get("name") == corner]
    if len(found) != 1:
        raise RecordError(f"sizing {path} has {len(found)} corners named {corner!r}, not one")
    figures = {}
    # A coupling of 0 pF marks DC-coupled IF ports, and a load of 0 ohm is an ideal source, as in a
    # behavioural test deck.
    for key, unit in (("if_coupling_pf", "pF"), ("load_ohm", "ohm")):
        number = found[0].get(key)
        valid = not isinstance(number, bool) and isinstance(number, (int, float)) and math.isfinite(number)
        if not valid or number < 0:
            raise RecordError(f"sizing {path} gives {key} at {corner} as {number!r}, not a number of at least "
                              f"0 {unit}")
        figures[key] = number
    return figures["if_coupling_pf"] * 1e-12, figures["load_ohm"]


def time_constant(coupling, load, values):
    """The slow pole of the coupling capacitor into the port load, fed from the load resistor."""
    return values["r_if_load"] * (coupling + values["c_if_load"]) + load * coupling


def fitted_bins(count, step, f_lo):
    bins = count // 2 + 1
    period = count * step
    mask = np.zeros(bins, dtype=bool)
    mask[:round(BAND_HZ * period) + 1] = True
    near = round(NEAR_HZ * period)
    harmonic = 1
    while harmonic * f_lo - NEAR_HZ < 0.5 / step:
        centre = round(harmonic * f_lo * period)
        mask[max(centre - near, 0):min(centre + near + 1, bins)] = True
        harmonic += 1
    return mask


def floor_bins(values):
    """Bins of the IF band, in MHz of a 1 us window, that no RF product up to FLOOR_ORDER reaches."""
    f_lo, f_rf1, f_rf2 = values["f_lo"], values["f_rf1"], values["f_rf2"]
    band = round(BAND_HZ / 1e6)
    reached = set()
    for first in range(-FLOOR_ORDER, FLOOR_ORDER + 1):
        for second in range(-FLOOR_ORDER + abs(first), FLOOR_ORDER - abs(first) + 1):
            rf = first * f_rf1 + second * f_rf2
            harmonic = round(rf / f_lo)
            for lo in (harmonic - 1, harmonic, harmonic + 1):
                reached.add(round(abs(rf - lo * f_lo) / 1e6))
    return [frequency for frequency in range(1, band + 1) if frequency not in reached]


def tone_amplitudes(time, samples, frequencies):
    if len(time) < 2 * len(frequencies) + 1:
        raise RecordError(f"the window holds {len(time)} points, too few for {len(frequencies)} tones")
    columns = [np.ones_like(time)]
    for frequency in frequencies:
        columns += [np.cos(2 * np.pi * frequency * time), np.sin(2 * np.pi * frequency * time)]
    coefficients = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)[0]
    return [math.hypot(*coefficients[1 + 2 * index:3 + 2 * index]) for index in range(len(frequencies))]


class Fit:
    def __init__(self, samples, step, tau, f_lo):
        self.count = len(samples)
        self.step = step
        mask = fitted_bins(self.count, step, f_lo)

        decay = np.exp(-step * np.arange(self.count) / tau) if tau else np.zeros(self.count)
        self.decay_spectrum = np.fft.rfft(decay)
        apart = decay - np.fft.irfft(self.decay_spectrum * mask, n=self.count)
        weight = apart @ apart
        self.decay_amplitude = (apart @ samples) / weight if weight > 0 else 0.0
        cleaned = samples - self.decay_amplitude * decay
        self.spectrum = np.fft.rfft(cleaned)
        self.dc = self.spectrum[0].real / self.count

        # STANDARD ERROR OF THE DECAY
        # The amplitude is read from the bins outside the lines, so what is left in each of them is taken
        # as that bin's noise, weighted by the decay's own power there.
        outside = np.square(np.abs(self.decay_spectrum[~mask]))
        left = np.square(np.abs(self.spectrum[~mask]))
        total = outside.sum()
        self.decay_error = math.sqrt(outside @ left / 2) / total if total > 0 else 0.0

    def index(self, frequency):
        index = frequency * self.step * self.count
        if abs(index - round(index)) > 1e-6:
            raise RecordError(f"{frequency / 1e6:g} MHz is not a whole number of cycles in the window "
                              f"({index:.6f})")
        return round(index)

    def amplitude(self, frequency):
        return 2 * abs(self.spectrum[self.index(frequency)]) / self.count

    def difference(self, other, frequency):
        index = self.index(frequency)
        return abs(self.spectrum[index] - other.spectrum[index]) / self.count

    def decay_share(self, frequency):
        """What a decay of unit amplitude puts into the bin, with DC counted as 2 |mean|."""
        return 2 * abs(self.decay_spectrum[self.index(frequency)]) / self.count


def solve_tau(signal, step, network_tau, f_lo, resolution):
    def dc(factor):
        return Fit(signal, step, network_tau * factor, f_lo).dc

    low, high = dc(1 - TAU_RANGE), dc(1 + TAU_RANGE)
    if low * high <= 0:
        return network_tau * brentq(dc, 1 - TAU_RANGE, 1 + TAU_RANGE, xtol=1e-7)
    # a decay too small to leave DC above its resolution keeps the network's own time constant
    if 2 * abs(dc(1.0)) <= resolution:
        return network_tau
    raise RecordError(f"no time constant within {TAU_RANGE:.0%} of the IF port network's "
                      f"{network_tau * 1e9:.1f} ns leaves the ports without DC, so the record decays in a "
                      f"way that the network does not explain")


def floor_of(fit, floor_mhz):
    levels = np.array([fit.amplitude(frequency * 1e6) for frequency in floor_mhz])
    return math.sqrt(np.mean(np.square(levels))), levels


def measure(argv):
    parser = Parser(prog="tones.py", description="Gain and intercepts of the conversion bench's record.")
    parser.add_argument("--sizing", required=True)
    parser.add_argument("--corner", help="corner of the sizing file (default SIGNOFF_CORNER)")
    parser.add_argument("--step-ps", type=float, default=50.0)
    parser.add_argument("--plain", action="store_true",
                        help="the plain transform of a window opened after the decay, for a long record")
    add_parameters(parser, PARAMETERS)
    args = parser.parse_args(argv)

    values = parameters(args, PARAMETERS)
    for name in ("f_lo", "f_rf1", "f_rf2", "r_if_load"):
        if values[name] <= 0:
            raise RecordError(f"parameter {name} must be positive, not {values[name]:g}")
    if values["c_if_load"] < 0:
        raise RecordError(f"parameter c_if_load must not be negative, not {values['c_if_load']:g}")
    corner = args.corner or os.environ.get("SIGNOFF_CORNER", "")
    if not corner:
        raise RecordError("the corner is missing, give --corner or set SIGNOFF_CORNER")
    step = args.step_ps * 1e-12
    count = round(WINDOW / step) if math.isfinite(step) and step > 0 else 0
    if count < 2 or abs(count * step - WINDOW) > 1e-9 * WINDOW:
        raise RecordError(f"--step-ps {args.step_ps:g} does not divide the 1 us window")

    named = {
        "IF tone": [abs(values[name] - values["f_lo"]) for name in ("f_rf1", "f_rf2")],
        "IM3": [abs(2 * values["f_rf1"] - values["f_rf2"] - values["f_lo"]),
                abs(2 * values["f_rf2"] - values["f_rf1"] - values["f_lo"])],
        "IM2": [abs(values["f_rf2"] - values["f_rf1"])],
    }
    for kind, frequencies in named.items():
        for frequency in frequencies:
            if not 0 < frequency <= BAND_HZ:
                raise RecordError(f"the {kind} bin at {frequency / 1e6:g} MHz lies outside the fitted band "
                                  f"of {BAND_HZ / 1e6:g} MHz")
    floor_mhz = floor_bins(values)
    if len(floor_mhz) < FLOOR_BINS:
        raise RecordError(f"only {len(floor_mhz)} bins up to {BAND_HZ / 1e6:g} MHz are free of products up to "
                          f"order {FLOOR_ORDER}, under the {FLOOR_BINS} that make a floor")

    coupling, load = corner_network(args.sizing, corner)
    coupled = coupling > 0
    network_tau = time_constant(coupling, load, values) if coupled else 0.0
    settling = PLAIN_TAU if args.plain else FIT_TAU

    # WINDOW
    time, columns = read_record(run_folder() / RECORD, VECTORS)
    start = time[-1] - WINDOW
    if start < time[0]:
        raise RecordError(f"record spans {(time[-1] - time[0]) * 1e6:.4f} us, shorter than the 1 us window")
    if start < settling * network_tau:
        raise RecordError(f"window opens at {start * 1e6:.4f} us, before {settling} time constants of "
                          f"the IF port network ({settling} x {network_tau * 1e9:.1f} ns)")

    def difference(positive, negative):
        return resample(time, columns[positive] - columns[negative], start, step, count)

    # The RF tones are read on the record's own points, because a linear resampling of a 914 MHz tone
    # stepped at 50 ps takes up to 0.07 dB off it.
    inside = time >= start - 1e-6 * step
    rf_tones = tone_amplitudes(time[inside], (columns["v(rfp)"] - columns["v(rfn)"])[inside],
                               [values["f_rf1"], values["f_rf2"]])
    port_signal = difference("v(ifp)", "v(ifn)")
    internal_signal = difference("v(ifp_int)", "v(ifn_int)")

    # FIT
    notes = []
    read = [0.0, *named["IF tone"], *named["IM3"], *named["IM2"]]
    tau = fitted = None
    if not coupled:
        notes.append(f"the IF ports are DC-coupled at {corner} (if_coupling_pf = 0), so no decay is fitted "
                     f"and no time constant is printed")
    elif args.plain:
        tau = network_tau
    else:
        formula = Fit(port_signal, step, network_tau, values["f_lo"])
        share = max(formula.decay_share(frequency) for frequency in read)
        decay_level = abs(formula.decay_amplitude) * share
        decay_limit = max(floor_of(formula, floor_mhz)[0], STANDARD_ERRORS * formula.decay_error * share)
        if decay_level > decay_limit:
            tau = fitted = solve_tau(port_signal, step, network_tau, values["f_lo"], decay_limit)
        else:
            # The coupling capacitors leave no DC between the ports. The DC is read beside the network's decay,
            # because the raw mean also holds a decay under its resolution.
            if 2 * abs(formula.dc) > decay_limit:
                raise RecordError(f"V(IFP) - V(IFN) holds a steady DC of {formula.dc * 1e9:.4g} nV with no resolved "
                                  f"decay, and 2 |DC| is above the decay's resolution of {decay_limit * 1e9:.4g} "
                                  f"nV, but the coupling capacitors at {corner} ({coupling * 1e12:g} pF) leave "
                                  f"no DC between the ports")
            notes.append(f"no time constant, the decay at the IF port network's {network_tau * 1e9:.1f} ns puts "
                         f"{decay_level * 1e9:.4g} nV into the bins read, under its resolution of "
                         f"{decay_limit * 1e9:.4g} nV, so it is left out of the fit")
    port = Fit(port_signal, step, fitted, values["f_lo"])
    internal = Fit(internal_signal, step, fitted, values["f_lo"])
    floor, floor_levels = floor_of(port, floor_mhz)

    # FLOOR
    floor_dbv = decibels(floor, "the floor")
    median_dbv = decibels(float(np.median(floor_levels)), "the median floor bin")
    line = int(np.argmax(floor_levels))
    line_dbv = decibels(floor_levels[line], "the largest floor bin")
    if line_dbv > median_dbv + LINE_DB:
        notes.append(f"the floor bin at {floor_mhz[line]} MHz ({line_dbv:.1f} dBV) stands "
                     f"{line_dbv - median_dbv:.1f} dB above the median floor bin, a line that no listed "
                     f"product explains")

    # MISFIT OF THE DECAY
    # A share of what solving the time constant moved a bin is held as what the decay model may still
    # lack there. In the plain transform the decay's leakage falls off as one pole from the DC bin. A
    # decay left out may hold up to its resolution, shared among the bins as the decay's own spectrum.
    def resolution(frequency):
        if not coupled:
            moved = 0.0
        elif args.plain:
            moved = 2 * abs(port.dc) / abs(1 + 2j * math.pi * frequency * network_tau)
        elif fitted is None:
            moved = decay_limit * formula.decay_share(frequency) / share
        else:
            moved = TAU_SHARE * port.difference(formula, frequency)
        return max(floor, moved)

    # BINS
    port_tones = [port.amplitude(frequency) for frequency in named["IF tone"]]
    internal_tones = [internal.amplitude(frequency) for frequency in named["IF tone"]]
    im3 = [port.amplitude(frequency) for frequency in named["IM3"]]
    im2 = port.amplitude(named["IM2"][0])

    # FIGURES
    rf_mean = np.mean(rf_tones)
    fundamental = np.mean(port_tones)
    power_w = np.mean(np.square(rf_tones)) / 100
    if not power_w > 0:
        raise RecordError("the RF tones of V(RFP) - V(RFN) are zero")
    pin_dbm = 10 * math.log10(power_w / 1e-3)
    gain_db = decibels(fundamental / rf_mean, "the IF tone amplitude at the ports")
    gain_int_db = decibels(np.mean(internal_tones) / rf_mean, "the IF tone amplitude at IFP_INT - IFN_INT")
    im3_dbv = [decibels(level, f"the IM3 bin at {frequency / 1e6:g} MHz")
               for level, frequency in zip(im3, named["IM3"])]
    im2_dbv = decibels(im2, f"the IM2 bin at {named['IM2'][0] / 1e6:g} MHz")

    for level, frequency in zip(im3_dbv, named["IM3"]):
        limit_dbv = decibels(resolution(frequency), "the resolution")
        if level < limit_dbv + RESOLVED_DB:
            raise RecordError(f"IM3 bin at {frequency / 1e6:g} MHz ({level:.1f} dBV) is {level - limit_dbv:.1f} dB "
                              f"above the floor ({limit_dbv:.1f} dBV), under the {RESOLVED_DB} dB that "
                              f"resolves the intercept")

    figures = {
        "gain_db": gain_db,
        "gain_int_db": gain_int_db,
        "coupling_loss_db": gain_int_db - gain_db,
        "pin_dbm": pin_dbm,
        "iip3_dbm": pin_dbm + decibels(fundamental / max(im3), "the IM3 ratio") / 2,
    }

    # A balanced schematic without mismatch has no IM2, so voiding the run here would void every
    # corner's gain. The figure is left out instead, and signoff fails a row that has no figure.
    im2_limit_dbv = decibels(resolution(named["IM2"][0]), "the IM2 resolution")
    if im2_dbv < im2_limit_dbv + RESOLVED_DB:
        notes.append(f"iip2_dbm unresolved, IM2 bin {im2_dbv - im2_limit_dbv:.1f} dB above the floor")
    else:
        figures["iip2_dbm"] = pin_dbm + decibels(fundamental / im2, "the IM2 ratio")

    figures.update({
        "im3_dbv": max(im3_dbv),
        "im2_dbv": im2_dbv,
        "floor_dbv": floor_dbv,
        "im2_floor_dbv": im2_limit_dbv,
        "settle_us": start * 1e6,
    })
    if not coupled:
        figures["if_dc_mv"] = port.dc * 1e3
    if tau is not None:
        figures["tau_ns"] = tau * 1e9
    if coupled:
        figures["network_tau_ns"] = network_tau * 1e9
    return figures, notes


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
