#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from records import (RecordError, Parser, add_parameters, amplitude, decibels, parameters,  # noqa: E402
                     read_record, resample, run, run_folder)

RECORD = "quiescent.dat"
VECTORS = ("v(lop)", "v(lon)", "v(ifp)", "v(ifn)", "v(ifp_int)", "v(ifn_int)", "i(vvdd)")
PARAMETERS = ("f_lo",)


def measure(argv):
    parser = Parser(prog="quiescent.py", description="Supply current, offset and LO-to-IF isolation.")
    parser.add_argument("--settle-ns", type=float, default=40.0)
    parser.add_argument("--points-per-cycle", type=int, default=64)
    add_parameters(parser, PARAMETERS)
    args = parser.parse_args(argv)

    f_lo = parameters(args, PARAMETERS)["f_lo"]
    if f_lo <= 0:
        raise RecordError(f"parameter f_lo must be positive, not {f_lo:g}")
    if not (math.isfinite(args.settle_ns) and args.settle_ns >= 0):
        raise RecordError(f"--settle-ns must not be negative, not {args.settle_ns:g}")
    if args.points_per_cycle < 3:
        raise RecordError(f"--points-per-cycle must be at least 3, not {args.points_per_cycle}")
    period = 1 / f_lo
    settle = args.settle_ns * 1e-9

    # WHOLE LO CYCLES
    time, columns = read_record(run_folder() / RECORD, VECTORS)
    cycles = math.floor((time[-1] - settle) / period + 1e-9)
    if cycles < 1:
        raise RecordError(f"record ends at {time[-1] * 1e9:.3f} ns, less than one LO cycle "
                          f"({period * 1e9:.4f} ns) after the settling time of {args.settle_ns:g} ns")
    start = time[-1] - cycles * period
    step = period / args.points_per_cycle
    count = cycles * args.points_per_cycle

    def window(positive, negative=None):
        column = columns[positive] if negative is None else columns[positive] - columns[negative]
        return resample(time, column, start, step, count)

    lo = window("v(lop)", "v(lon)")
    port = window("v(ifp)", "v(ifn)")
    internal = window("v(ifp_int)", "v(ifn_int)")
    source_current = window("i(vvdd)")

    # The IF ports drift through their coupling network, and a ramp leaks into the LO bin. The line is
    # fitted together with the LO tone, because a line fitted alone takes part of the tone in a short window.
    index = np.arange(count)
    phase = 2 * np.pi * index / args.points_per_cycle
    basis = np.column_stack([np.ones(count), index, np.cos(phase), np.sin(phase)])
    line = np.linalg.lstsq(basis, port, rcond=None)[0][:2]
    port = port - basis[:, :2] @ line

    # FIGURES
    leak = amplitude(port, step, f_lo)
    if not leak > 0:
        raise RecordError("the LO component of V(IFP) - V(IFN) is zero")
    # ngspice gives the current into the source's positive node, so the block draws its negative
    figures = {
        "supply_ma": -1e3 * np.mean(source_current),
        "offset_mv": 1e3 * np.mean(internal),
        "lo_if_isolation_db": decibels(amplitude(lo, step, f_lo) / leak, "the LO amplitude at LOP - LON"),
        "settle_ns": start * 1e9,
    }
    return figures, []


def main(argv=None):
    return run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
