"""SPICE statements of a file, with comments dropped and continuation lines joined, SPICE numbers, and batch runs."""
import math
import os
import re
import subprocess
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}


def statements(path, failure, what):
    """[line number, statement] pairs; `failure` is the exception raised, naming the file as `what`."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise failure(f"cannot read {what} {path}: {error}")

    found = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise failure(f"{path}:{number}: continuation line without a statement")
            found[-1][1] += " " + line[1:]
            continue
        found.append([number, line])
    return found


def value(word):
    """The number a SPICE word stands for, or None."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", word.lower())
    if not match:
        return None
    number = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    return number if math.isfinite(number) else None


def run(run_dir, deck, failure):
    """The log of a one-thread batch run of `deck` in `run_dir`; an error line or exit code raises `failure`."""
    run_dir = Path(run_dir)
    (run_dir / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    log = run_dir / "ngspice.log"
    environment = os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(run_dir)}
    try:
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=run_dir, env=environment,
                                    stdout=output, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise failure("ngspice is not installed")
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if re.search(r"(?i)\berror\b", line)]
    if errors:
        raise failure(f"ngspice: {errors[0]} (see {log})")
    if result.returncode != 0:
        raise failure(f"ngspice exited with {result.returncode} (see {log})")
    return text
