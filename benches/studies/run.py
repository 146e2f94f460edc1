#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
LIBRARY = Path("sky130A/libs.tech/combined/sky130.lib.spice")
SIDE_MA = 0.8
TOTAL_MA = 1.9
LIMIT_MA = 3.0
REVIEW_RATIO = 1.28
BRANCHES = ("w10", "w40")
TAIL_BRANCH = "w40"
UNITS = ("w60", "w180")

# process, passives, temperature, supply
CORNERS = {
    "tt": ("tt", "typ", 27, 1.8),
    "ff_hot_1v71": ("ff", "low", 125, 1.71),
    "ff_hot": ("ff", "low", 125, 1.8),
    "ff_hot_1v89": ("ff", "low", 125, 1.89),
    "ss_cold": ("ss", "high", -40, 1.8),
}


def models(process, passives):
    """The kit's section for the process, with the passive corner swapped in as signoff does."""
    text = Path(os.environ["PDK_ROOT"], LIBRARY).read_text()
    section = re.search(rf"^\.lib {process}[ \t]*$(.*?)^\.endl", text, re.S | re.M)[1]
    lines = []
    for line in section.splitlines():
        if line.startswith(".include"):
            path = line.split()[1].strip("\"'")
            if passives != "typ":
                path = path.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
                path = path.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
            lines.append(f".include $PDK_ROOT/{LIBRARY.parent}/{path}")
        elif line.startswith("."):
            lines.append(line)
    return lines


def run(scratch, deck, label, corner, parameters):
    process, passives, temperature, supply = CORNERS[corner]
    folder = scratch / deck.stem / label
    folder.mkdir(parents=True, exist_ok=True)
    header = models(process, passives) + [f".temp {temperature}", f".param vdd={supply} temp_c={temperature}"]
    header += [f".param {name}={value}" for name, value in parameters.items()]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    shutil.copy(deck, folder / deck.name)

    environment = os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)}
    with open(folder / "ngspice.log", "w") as log:
        subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT, check=True)
    figures = {name: float(value) for name, value in
               re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", (folder / "ngspice.log").read_text())}
    if not figures:
        raise SystemExit(f"{label}: no figures, see {folder / 'ngspice.log'}")
    return figures


def reference_study(scratch, pool):
    deck = HERE / "reference_branch.sp"
    jobs = {(corner, tc_on): pool.submit(run, scratch, deck, f"{corner}_tc{tc_on}", corner, {"tc_on": tc_on})
            for corner in CORNERS for tc_on in (0, 1)}
    results = {key: job.result() for key, job in jobs.items()}

    print("REFERENCE BRANCH")
    for branch in BRANCHES:
        current = {key: figures[f"i_{branch}_ua"] for key, figures in results.items()}
        base = current["tt", 0]
        print(f"{branch:<13} {'tc':>2} {'i_ua':>7} {'vgs_v':>7} {'r_kohm':>7} {'factor':>7} {'/tt':>6} {'total_ma':>8}")
        for (corner, tc_on), figures in results.items():
            ratio = current[corner, tc_on] / base
            print(f"{corner:<13} {tc_on:>2} {current[corner, tc_on]:7.2f} {figures[f'vgs_{branch}_v']:7.4f} "
                  f"{figures[f'r_{branch}_kohm']:7.3f} {figures['body_factor']:7.4f} {ratio:6.3f} {TOTAL_MA * ratio:8.3f}")

        worst = current["ff_hot_1v89", 1] / base
        print(f"  ff_hot/tt, simulated             {current['ff_hot', 0] / base:.3f}")
        print(f"  1.89 V/1.8 V at ff_hot           {current['ff_hot_1v89', 0] / current['ff_hot', 0]:.3f}")
        print(f"  silicon/simulated at ff_hot      {current['ff_hot', 1] / current['ff_hot', 0]:.3f}")
        print(f"  silicon/simulated at ss_cold     {current['ss_cold', 1] / current['ss_cold', 0]:.3f}")
        print(f"  ff_hot_1v89 silicon/tt simulated {worst:.3f}")
        print(f"  total there from {TOTAL_MA} mA at tt    {TOTAL_MA * worst:.3f} mA")
        print(f"  tt ceiling for {LIMIT_MA} mA there       {LIMIT_MA / worst:.3f} mA")
        print()
    return results


def gm_study(scratch, pool, reference):
    deck = HERE / "gm_over_id_hot.sp"
    base = reference["tt", 0][f"i_{TAIL_BRANCH}_ua"]

    def side(corner, tc_on):
        return SIDE_MA * reference[corner, tc_on][f"i_{TAIL_BRANCH}_ua"] / base

    # label: corner, simulated and silicon current per side in mA
    cases = {
        "tt_tracked": ("tt", side("tt", 0), side("tt", 1)),
        "ff_hot_review": ("ff_hot", SIDE_MA, SIDE_MA * REVIEW_RATIO),
        "ff_hot_1v71_tracked": ("ff_hot_1v71", side("ff_hot_1v71", 0), side("ff_hot_1v71", 1)),
        "ff_hot_tracked": ("ff_hot", side("ff_hot", 0), side("ff_hot", 1)),
        "ss_cold_tracked": ("ss_cold", side("ss_cold", 0), side("ss_cold", 1)),
    }
    jobs = {label: pool.submit(run, scratch, deck, label, corner, {"id_sim": f"{sim:.6f}m", "id_silicon": f"{silicon:.6f}m"})
            for label, (corner, sim, silicon) in cases.items()}

    # The load drop follows the drop across the reference resistor, VDD - Vgs, because R_L and R_ref are one kind.
    def drop_change_db(corner):
        supply = CORNERS[corner][3]
        drops = [supply - reference[corner, tc_on][f"vgs_{TAIL_BRANCH}_v"] for tc_on in (0, 1)]
        return 20 * math.log10(drops[1] / drops[0])

    print("GM/ID OF THE TRANSCONDUCTOR UNITS")
    print(f"{'case':<20} {'unit':<5} {'id_sim':>7} {'id_si':>7} {'vgs_sim':>8} {'gmid_sim':>8} {'gmid_si':>8} "
          f"{'gmid_db':>8} {'drop_db':>8} {'gain_db':>8}")
    for label, job in jobs.items():
        figures = job.result()
        drop = drop_change_db(cases[label][0]) if label.endswith("tracked") else 0.0
        for unit in UNITS:
            change = figures[f"gain_change_{unit}_db"]
            print(f"{label:<20} {unit:<5} {figures['id_sim_ma']:7.3f} {figures['id_silicon_ma']:7.3f} "
                  f"{figures[f'vgs_sim_{unit}']:8.4f} {figures[f'gmid_sim_{unit}']:8.3f} "
                  f"{figures[f'gmid_silicon_{unit}']:8.3f} {change:8.3f} {drop:8.3f} {change + drop:8.3f}")


def threshold_study(scratch, pool):
    """The kit's corner shift of the threshold follows the instance's width, not its finger's."""
    deck = HERE / "merged_threshold.sp"
    jobs = {corner: pool.submit(run, scratch, deck, corner, corner, {}) for corner in CORNERS}
    print("THRESHOLD OF THE MERGED M1 AGAINST ONE FINGER")
    print(f"{'corner':<13} {'merged_mv':>9} {'finger_mv':>9} {'merged-finger':>13}")
    for corner, job in jobs.items():
        figures = job.result()
        print(f"{corner:<13} {figures['merged_mv']:9.3f} {figures['finger_mv']:9.3f} "
              f"{figures['merged_mv'] - figures['finger_mv']:+13.3f}")
    print()


def main():
    parser = argparse.ArgumentParser(description="bare-branch studies of the resistor temperature coefficient")
    parser.add_argument("--scratch", type=Path, help="run folder, outside the repository (default: a new temporary folder)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--study", choices=("branches", "threshold"), default="branches",
                        help="the reference and gm/Id studies, or the merged device's threshold")
    arguments = parser.parse_args()

    scratch = (arguments.scratch or Path(tempfile.mkdtemp(prefix="studies_"))).resolve()
    print(f"runs in {scratch}\n")
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        if arguments.study == "threshold":
            threshold_study(scratch, pool)
            return
        reference = reference_study(scratch, pool)
        gm_study(scratch, pool, reference)


if __name__ == "__main__":
    main()
