#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
NETLISTS = ROOT / "benches" / "netlists"
CONFIG = Path("signoff/gilbert_mixer.toml")
CELL = "gilbert_mixer"
ARRAYS = ("quad_array", "gm_array")
BENCHES = ("conversion", "quiescent")
VARIANTS = ("schematic", "rc", "lumped")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
PARAMETER = re.compile(r"^\.param (\w+)=([-+0-9.eE]+)\s*$", re.M)
POST = re.compile(r"bash -e -o pipefail -c '([^']+)'")

# BOUNDS OF THE LUMPED NETLIST AGAINST MAGIC'S RC NETLIST
# figure: largest difference, and whether it is taken in percent of the rc figure
BOUNDS = {
    "gain_db": (0.1, False),
    "iip3_dbm": (0.3, False),
    "supply_ma": (1.0, True),
    "lo_if_isolation_db": (1.0, False),
}
PRINTED = {
    "conversion": ("gain_db", "iip3_dbm", "iip2_dbm", "gain_int_db"),
    "quiescent": ("supply_ma", "offset_mv", "lo_if_isolation_db"),
}


class StudyError(Exception):
    pass


# NETLISTS
def netlists(extracted, folder):
    """The block flat with Magic's rc arrays, and the same reduced by lump_wiring.py."""
    folder.mkdir(parents=True, exist_ok=True)
    rc, lumped = folder / f"{CELL}_rc.spice", folder / f"{CELL}_lumped.spice"
    arrays = [f"--array=build/spice/{array}.spice={extracted / (array + '.spice')}" for array in ARRAYS]
    for command in ([sys.executable, str(NETLISTS / "substitute_arrays.py"), f"build/spice/{CELL}.spice", str(rc),
                     *arrays],
                    [sys.executable, str(NETLISTS / "lump_wiring.py"), str(rc), str(lumped)]):
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        if result.returncode:
            raise StudyError(f"{Path(command[1]).name}: {(result.stdout + result.stderr).strip()}")
        print(result.stdout.strip())
    return {"rc": rc, "lumped": lumped}


def with_block(cells_text, block_text, where):
    """The run's cells with the block's subcircuit replaced."""
    pattern = re.compile(rf"^\.subckt {CELL} .*?^\.ends {CELL}[ \t]*$", re.M | re.S | re.I)
    found = pattern.findall(cells_text)
    if len(found) != 1:
        raise StudyError(f"{where} holds {len(found)} subcircuits {CELL}, not one")
    block = pattern.findall(block_text)
    if len(block) != 1:
        raise StudyError(f"the substituted netlist holds {len(block)} subcircuits {CELL}, not one")
    return cells_text.replace(found[0], block[0])


# ONE RUN
def environment_of(run_sp, corner, folder):
    variables = {f"SIGNOFF_{name.upper()}": value for name, value in PARAMETER.findall(run_sp)}
    return os.environ | variables | {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner, "OMP_NUM_THREADS": "1"}


def cpu_seconds(command, folder, environment, log):
    """User and system CPU of the command and every child it waited for."""
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode:
        raise StudyError(f"{' '.join(command)} exited with {process.returncode}, see {log}")
    return usage.ru_utime + usage.ru_stime


def figures_of(text, where):
    figures, errors = {}, []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise StudyError(f"{where}: cannot read '{line}'") from None
        elif line.startswith("error"):
            errors.append(line)
    if errors or not figures:
        raise StudyError(f"{where}: {errors[0] if errors else 'no figures'}")
    return figures


def simulated(template, folder, cells, run_sp, corner, spiceinit, reuse):
    """CPU seconds of ngspice on a copy of the template with its cells and deck replaced, or of the kept
    run of the same cells and deck."""
    timed = folder / "cpu_s"
    kept = reuse and timed.is_file() and all((folder / name).is_file() for name in ("cells.spice", "run.sp")) and \
        (folder / "cells.spice").read_text() == cells and (folder / "run.sp").read_text() == run_sp
    if not kept:
        environment = environment_of(run_sp, corner, folder) | {"SPICE_USERINIT_DIR": str(spiceinit)}
        if folder.exists():
            shutil.rmtree(folder)
        shutil.copytree(template, folder, ignore=shutil.ignore_patterns("*.dat", "*.log"))
        (folder / "cells.spice").write_text(cells)
        (folder / "run.sp").write_text(run_sp)
        timed.write_text(f"{cpu_seconds(['ngspice', '-b', 'run.sp'], folder, environment, folder / 'run.log')}\n")
    try:
        return float(timed.read_text())
    except ValueError:
        raise StudyError(f"{timed} holds no number") from None


def run(template, folder, block, corner, spiceinit, reuse):
    cells = (template / "cells.spice").read_text()
    if block is not None:
        cells = with_block(cells, block.read_text(), template / "cells.spice")

    # a kept run of the same netlist is post-processed again, so a change of the post-processing
    # needs no new simulation
    run_sp = (template / "run.sp").read_text()
    cpu = simulated(template, folder, cells, run_sp, corner, spiceinit, reuse)
    environment = environment_of(run_sp, corner, folder) | {"SPICE_USERINIT_DIR": str(spiceinit)}

    command = POST.search((template / "post.log.cmd").read_text())
    if not command:
        raise StudyError(f"{template / 'post.log.cmd'} names no post-processing command")
    result = subprocess.run(shlex.split(command[1]), cwd=ROOT, env=environment, capture_output=True, text=True)
    (folder / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise StudyError(f"{folder / 'post.log'}: the post-processing exited with {result.returncode}")
    figures = figures_of(result.stdout, folder / "post.log")
    figures["cpu_s"] = cpu
    return figures


# COMPARISON
def deltas(figures, reference):
    """Each bounded figure's difference from the rc netlist, and whether it lies inside its bound."""
    found = {}
    for name, (bound, percent) in BOUNDS.items():
        if name in reference or name in figures:
            if name not in figures or name not in reference:
                raise StudyError(f"{name} is missing from one of two runs of the same bench")
            delta = figures[name] - reference[name]
            if percent:
                if reference[name] == 0:
                    raise StudyError(f"{name} of the rc netlist is 0, so no share can be taken of it")
                delta *= 100 / reference[name]
            found[name] = (delta, abs(delta) <= bound)
    return found


def table(results, corners):
    lines, failed = [], []
    for bench in BENCHES:
        names = PRINTED[bench]
        lines += [f"| Bench | Corner | Netlist | {' | '.join(names)} | CPU s | Against rc |",
                  "|---" * (len(names) + 5) + "|"]
        for corner in corners:
            reference = results[bench, corner, "rc"]
            for variant in VARIANTS:
                figures = results[bench, corner, variant]
                cells = [f"{figures[name]:.4f}" if name in figures else "" for name in names]
                compared = "" if variant == "rc" else ", ".join(
                    f"{name} {delta:+.3f}{' %' if BOUNDS[name][1] else ''}{'' if inside else ' OUT'}"
                    for name, (delta, inside) in deltas(figures, reference).items())
                if variant == "lumped":
                    failed += [f"{bench} {corner} {name}" for name, (_, inside) in
                               deltas(figures, reference).items() if not inside]
                lines.append(f"| {bench} | {corner} | {variant} | {' | '.join(cells)} | {figures['cpu_s']:.1f} | "
                             f"{compared} |")
        lines.append("")
    return lines, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="The block's benches on the schematic, on Magic's rc arrays and on "
                                                 "the lumped arrays, with the lumped netlist's bounds.")
    parser.add_argument("--extracted", type=Path, default=Path(f"build/signoff/{CELL}/netlists"),
                        help="the arrays' rc netlists from 'signoff run --only pex'")
    parser.add_argument("--corners", default="tt,ff_hot_1v89")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=Path("build/studies/lumped_bounds"))
    parser.add_argument("--reuse", action="store_true",
                        help="keep the runs whose netlist and deck are unchanged, and post-process them again")
    args = parser.parse_args(argv)

    corners = args.corners.split(",")
    out = ROOT / args.out
    missing = [array for array in ARRAYS if not (ROOT / args.extracted / f"{array}.spice").is_file()]
    if missing:
        raise StudyError(f"{args.extracted} lacks {missing[0]}.spice; run 'signoff run {CONFIG} --only pex' first")
    blocks = netlists(args.extracted, out / "netlists")

    # TEMPLATE RUNS
    # signoff writes each run folder with the corner's header and runs the schematic once; this is
    # repeated under --reuse as well, so that the schematic's row always follows the present sizing
    command = ["signoff", "sim", str(CONFIG), *BENCHES, "--schematic", "--samples", "0", "--corner", args.corners,
               "-j", str(args.jobs), "--out", str(args.out / "signoff")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise StudyError(f"{' '.join(command)}: {(result.stdout + result.stderr).strip().splitlines()[-1:]}")
    spiceinit = out / "signoff" / "spice"

    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for bench in BENCHES:
            for corner in corners:
                template = out / "signoff" / "spec" / bench / corner
                if not (template / "run.sp").is_file():
                    raise StudyError(f"signoff left no run folder {template}")
                for variant in VARIANTS:
                    jobs[bench, corner, variant] = pool.submit(run, template, out / "runs" / bench / corner / variant,
                                                               blocks.get(variant), corner, spiceinit, args.reuse)
        results = {key: job.result() for key, job in jobs.items()}

    lines, failed = table(results, corners)
    print("\n".join(lines))
    for line in failed:
        print(f"outside its bound: {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"error: {error}")
        sys.exit(1)
