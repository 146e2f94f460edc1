#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = Path("benches/conversion.sp")
CONFIG = Path("signoff/gilbert_mixer.toml")
POST = "python3 benches/post/tones.py --sizing build/sizing/gilbert_mixer.json"
TRAN = re.compile(r"^tran .*$", re.M)
HELD = re.compile(r"^\.options trtol=100\n", re.M)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
COUNT = re.compile(r"^\s*(Accepted|Rejected) timepoints\s*=\s*(\d+)", re.M)
ANALYSIS = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*(\S+)", re.M)
FIGURES = ("gain_db", "iip3_dbm", "iip2_dbm", "im3_dbv", "floor_dbv", "im2_floor_dbv", "tau_ns")

# FORMS OF THE CONVERSION BENCH
# name: tran line, whether the step is held, whether KLU is left out, post-processing options
FORMS = {
    "short_50ps": ("tran 50p 1.65u 0 50p", True, False, ""),
    "short_50ps_sparse": ("tran 50p 1.65u 0 50p", True, True, ""),
    "short_10ps": ("tran 10p 1.65u 0 10p", False, False, "--step-ps 10"),
    "short_100ps": ("tran 100p 1.65u 0 100p", True, False, "--step-ps 100"),
    "short_125ps": ("tran 125p 1.65u 0 125p", True, False, "--step-ps 125"),
    "long_20ps": ("tran 20p 3.3u 0 20p", False, False, "--plain --step-ps 20"),
}


class StudyError(Exception):
    pass


def variant(deck_text, tran, held, sparse):
    if len(TRAN.findall(deck_text)) != 1:
        raise StudyError(f"{DECK} must hold exactly one tran line")
    if len(HELD.findall(deck_text)) != 1:
        raise StudyError(f"{DECK} must hold exactly one '.options trtol=100' line")
    text = TRAN.sub(tran, deck_text)
    if not held:
        text = HELD.sub("", text)
    if sparse:
        # the sign-off configuration selects KLU for every run, and the deck's own option comes after it
        text = text.replace(".control", ".options sparse\n.control", 1)
    return text


def configuration(forms, folder):
    lines = [f'include = "{CONFIG}"', ""]
    for name in forms:
        tran, held, sparse, options = FORMS[name]
        lines += ["[[bench]]", f'name = "{name}"', f'deck = "{folder / (name + ".sp")}"',
                  f'post = "{(POST + " " + options).strip()}"',
                  "minutes = 30", ""]
    return "\n".join(lines)


def read_run(folder):
    figures = {}
    post = folder / "post.log"
    if not post.is_file():
        raise StudyError(f"{post} is missing")
    for line in post.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
        elif line.startswith("error:"):
            figures["error"] = line[len("error: "):]
    log = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
    counts = dict(COUNT.findall(log))
    analysis = ANALYSIS.findall(log)
    if "Rejected" not in counts or not analysis:
        raise StudyError(f"{folder / 'run.log'} has no rusage lines")
    figures["rejected"] = int(counts["Rejected"])
    figures["analysis_s"] = float(analysis[-1])
    return figures


def usage_file(output):
    return output.parent / f"{output.name}.rusage"


def read_usage(output):
    path = usage_file(output)
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    usage = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if not match:
            raise StudyError(f"{path}: unreadable line '{line}'")
        try:
            usage[match[1]] = float(match[2])
        except ValueError:
            raise StudyError(f"{path}: {match[1]} is not a number") from None
    if set(usage) != {"cpu_s", "wall_s"}:
        raise StudyError(f"{path} must give cpu_s and wall_s")
    return usage


def measured(command, log):
    start = time.monotonic()
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)

    # The child is reaped here rather than by Popen, because only wait4 returns its rusage. That
    # rusage holds the descendants it waited for as well, which is where ngspice and the post-processing run.
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime, time.monotonic() - start


def simulate(config, out, name, corner, samples):
    # -j 1 runs the samples of a job one after the other, so --jobs bounds the ngspice runs at once
    command = ["signoff", "sim", str(config), name, "--corner", corner, "--samples", str(samples),
               "-j", "1", "--out", str(out)]
    log = ROOT / out.parent / f"{out.name}.log"
    _, cpu, wall = measured(command, log)
    (ROOT / usage_file(out)).write_text(f"cpu_s = {cpu:.3f}\nwall_s = {wall:.3f}\n")
    return name, corner, log.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Forms of the conversion bench against each other.")
    parser.add_argument("--forms", nargs="+", default=list(FORMS), choices=list(FORMS))
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    parser.add_argument("--samples", type=int, default=2, help="Monte Carlo samples at tt (0, or 2 or more)")
    parser.add_argument("--jobs", type=int, default=2, help="signoff sim jobs at once, each one ngspice run at a time")
    parser.add_argument("--table", action="store_true", help="print the table of the last runs and run nothing")
    args = parser.parse_args(argv)

    folder = Path("build/studies/conversion_forms")
    (ROOT / folder / "runs").mkdir(parents=True, exist_ok=True)
    deck_text = (ROOT / DECK).read_text()
    for name in args.forms:
        tran, held, sparse, _ = FORMS[name]
        (ROOT / folder / f"{name}.sp").write_text(variant(deck_text, tran, held, sparse))
    config = folder / "forms.toml"
    (ROOT / config).write_text(configuration(args.forms, folder))

    # RUNS
    # one output folder a job, because signoff empties and locks its own
    jobs = [(name, corner, 0) for name in args.forms for corner in args.corners]
    if args.samples:
        jobs += [(name, "tt", args.samples) for name in args.forms]
    outputs = [folder / "runs" / f"{name}_{corner}{'_samples' if samples else ''}" for name, corner, samples in jobs]
    failed = []
    if not args.table:
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            for name, corner, log in pool.map(lambda job: simulate(config, *job),
                                              [(out, *job) for out, job in zip(outputs, jobs)]):
                if "SIGNOFF ERROR" in log:
                    failed.append(f"{name} {corner}: {log.strip().splitlines()[-1]}")

    # TABLE
    # A job's CPU is shared equally among its runs, because the runs of one signoff process cannot be told apart.
    print("| Form | Run | " + " | ".join(FIGURES) + " | rejected | CPU s | analysis wall s |")
    print("|---" * (len(FIGURES) + 5) + "|")
    for output, (name, _, _) in zip(outputs, jobs):
        runs = ROOT / output / "spec" / name
        runs = sorted(path for path in runs.iterdir() if path.is_dir()) if runs.is_dir() else []
        usage = read_usage(ROOT / output) if runs else {}
        for run in runs:
            figures = read_run(run)
            cells = [f"{figures[key]:.4f}" if key in figures else "" for key in FIGURES[:3]]
            cells += [f"{figures[key]:.1f}" if key in figures else "" for key in FIGURES[3:]]
            if "error" in figures:
                cells[0] = "refused: " + figures["error"][:60]
            cpu = usage["cpu_s"] / len(runs)
            print(f"| {name} | {run.name} | " + " | ".join(cells) +
                  f" | {figures['rejected']} | {cpu:.1f} | {figures['analysis_s']:.1f} |")
    print()
    print("CPU s: user and system time of the signoff sim job and its children, from wait4, over the job's runs")
    print("analysis wall s: ngspice's Total analysis time, which is elapsed time")
    for line in failed:
        print(f"failed: {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"error: {error}")
        sys.exit(1)
