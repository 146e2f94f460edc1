#!/usr/bin/env python3
import argparse
import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = Path("benches/conversion.sp")
CONFIG = Path("signoff/gilbert_mixer.toml")
POST = "python3 benches/post/tones.py --sizing build/sizing/gilbert_mixer.json"
TRAN = re.compile(r"^tran .*$", re.M)
HELD = re.compile(r"^\.options trtol=100\n", re.M)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
COUNT = re.compile(r"^\s*(Accepted|Rejected) timepoints\s*=\s*(\d+)", re.M)
CPU = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*(\S+)", re.M)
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
    cpu = CPU.findall(log)
    if "Rejected" not in counts or not cpu:
        raise StudyError(f"{folder / 'run.log'} has no rusage lines")
    figures["rejected"] = int(counts["Rejected"])
    figures["cpu_s"] = float(cpu[-1])
    return figures


def simulate(config, out, name, corner, samples):
    command = ["signoff", "sim", str(config), name, "--corner", corner, "--samples", str(samples), "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return name, corner, result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Forms of the conversion bench against each other.")
    parser.add_argument("--forms", nargs="+", default=list(FORMS), choices=list(FORMS))
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    parser.add_argument("--samples", type=int, default=2, help="Monte Carlo samples at tt (0, or 2 or more)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--table", action="store_true", help="print the table of the last runs and run nothing")
    args = parser.parse_args(argv)

    folder = Path("build/studies/conversion_forms")
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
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
            for name, corner, result in pool.map(lambda job: simulate(config, *job),
                                                 [(out, *job) for out, job in zip(outputs, jobs)]):
                if "SIGNOFF ERROR" in result.stdout + result.stderr:
                    failed.append(f"{name} {corner}: {(result.stdout + result.stderr).strip().splitlines()[-1]}")

    # TABLE
    print("| Form | Run | " + " | ".join(FIGURES) + " | rejected | CPU s |")
    print("|---" * (len(FIGURES) + 4) + "|")
    for output, (name, _, _) in zip(outputs, jobs):
        runs = ROOT / output / "spec" / name
        for run in sorted(path for path in runs.iterdir() if path.is_dir()) if runs.is_dir() else []:
            figures = read_run(run)
            cells = [f"{figures[key]:.4f}" if key in figures else "" for key in FIGURES[:3]]
            cells += [f"{figures[key]:.1f}" if key in figures else "" for key in FIGURES[3:]]
            if "error" in figures:
                cells[0] = "refused: " + figures["error"][:60]
            print(f"| {name} | {run.name} | " + " | ".join(cells) + f" | {figures['rejected']} | {figures['cpu_s']:.1f} |")
    for line in failed:
        print(f"failed: {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"error: {error}")
        sys.exit(1)
