import importlib.util
import os
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
POST = ROOT / "benches" / "post"
FIGURE = re.compile(r"(\w+) = (\S+)")


def load(name):
    spec = importlib.util.spec_from_file_location(name, POST / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def parse(output):
    lines = output.splitlines()
    figures = {}
    for line in lines:
        match = FIGURE.fullmatch(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return lines, figures


def write(path, time, columns, digits=8):
    data = np.column_stack([time, *columns.values()])
    row = " ".join([f"%.{digits}e"] * data.shape[1]) + "\n"
    Path(path).write_text(" ".join(["time", *columns]) + "\n" + (row * len(data)) % tuple(data.ravel()))
    return path


def ragged_steps(start, end, shortest, longest, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, size=int((end - start) / shortest) + 2)
    times = start + np.cumsum(steps)
    return np.concatenate([[start], times[times < end - shortest / 2], [end]])


@pytest.fixture
def parse_output():
    return parse


@pytest.fixture
def write_record():
    return write


@pytest.fixture
def steps():
    return ragged_steps


@pytest.fixture(scope="session")
def records_module():
    return load("records")


@pytest.fixture(scope="session")
def tones():
    return load("tones")


@pytest.fixture(scope="session")
def quiescent():
    return load("quiescent")


@pytest.fixture
def run_post(monkeypatch, capsys, tmp_path):
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def run(module, *argv):
        code = module.main([str(argument) for argument in argv])
        return (code, *parse(capsys.readouterr().out))

    return run
