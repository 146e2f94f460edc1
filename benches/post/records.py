import argparse
import io
import math
import os
import warnings
from pathlib import Path

import numpy as np


class RecordError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    # argparse would write its usage to stderr and exit 2, but signoff reads the error line from stdout
    def error(self, message):
        raise RecordError(message)


def add_parameters(parser, names):
    for name in names:
        parser.add_argument("--" + name.replace("_", "-"), dest=name, metavar="VALUE")


def parameters(args, names):
    values = {}
    for name in names:
        option = "--" + name.replace("_", "-")
        variable = "SIGNOFF_" + name.upper()
        text, source = getattr(args, name), option
        if text is None:
            text, source = os.environ.get(variable, ""), variable
        if not text.strip():
            raise RecordError(f"parameter {name} is missing, give {option} or set {variable}")
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"parameter {name} from {source} is not a number: '{text}'") from None
        if not math.isfinite(value):
            raise RecordError(f"parameter {name} from {source} is not finite: '{text}'")
        values[name] = value
    return values


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise RecordError("SIGNOFF_DIR is not set, so the record cannot be found")
    return Path(folder)


# WRDATA RECORD
def read_record(path, names):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"cannot read record {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise RecordError(f"record {path} is not text") from None

    if not text.strip():
        raise RecordError(f"record {path} is empty")
    # ngspice ends every row with a newline, and a cut inside the last number can still parse
    if not text.endswith("\n"):
        raise RecordError(f"record {path} ends inside a row, so it is truncated")
    header_line, _, body = text.partition("\n")
    header = header_line.lower().split()
    if not header or header[0] != "time":
        raise RecordError(f"record {path} has no header line starting with time")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            rows = np.loadtxt(io.StringIO(body), comments=None, ndmin=2)
    except ValueError as error:
        raise RecordError(f"record {path} has a garbled row: {error}") from None
    if len(rows) < 2:
        raise RecordError(f"record {path} holds {len(rows)} rows of data")
    if rows.shape[1] != len(header):
        raise RecordError(f"record {path} has {rows.shape[1]} columns under a header of {len(header)} names")
    if not np.isfinite(rows).all():
        row = int(np.flatnonzero(~np.isfinite(rows).all(axis=1))[0])
        raise RecordError(f"record {path} has a value that is not finite in data row {row + 1}")

    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise RecordError(f"record {path} lacks the vectors {' '.join(missing)}")
    repeated = [name for name in names if header.count(name.lower()) > 1]
    if repeated:
        raise RecordError(f"record {path} holds the vectors {' '.join(repeated)} more than once")

    time = rows[:, 0]
    stalled = np.flatnonzero(np.diff(time) <= 0)
    if len(stalled):
        row = int(stalled[0]) + 2
        raise RecordError(f"record {path} has a time column that does not increase at data row {row}")
    return time, {name: rows[:, header.index(name.lower())] for name in names}


# UNIFORM WINDOW
def resample(time, column, start, step, count):
    grid = start + step * np.arange(count)
    slack = 1e-6 * step
    if grid[0] < time[0] - slack or grid[-1] > time[-1] + slack:
        raise RecordError(f"window {grid[0] * 1e9:.3f} to {grid[-1] * 1e9:.3f} ns lies outside the record "
                          f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    return np.interp(grid, time, column)


def amplitude(samples, step, frequency):
    count = len(samples)
    cycles = frequency * step * count
    if not 0 < frequency < 0.5 / step:
        raise RecordError(f"{frequency / 1e6:g} MHz lies outside the band of a {step * 1e12:g} ps step")
    if abs(cycles - round(cycles)) > 1e-6:
        raise RecordError(f"{frequency / 1e6:g} MHz is not a whole number of cycles in the window "
                          f"({cycles:.6f})")
    phase = np.exp(-2j * np.pi * round(cycles) * np.arange(count) / count)
    return 2 * abs(samples @ phase) / count


def decibels(ratio, what):
    if not (math.isfinite(ratio) and ratio > 0):
        raise RecordError(f"{what} is {ratio:g}, so it has no value in dB")
    return 20 * math.log10(ratio)


# FIGURES OR ONE ERROR LINE
def run(measure, argv):
    try:
        figures, notes = measure(argv)
    except RecordError as error:
        print(f"error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(f"note: {note}")
    return 0
