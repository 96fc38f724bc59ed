"""Counts the ngspice evaluations that crasize and Optuna's TPE need to meet the LNA's binding rows.

Both searches judge the binding rows at tt 27 C, ss 120 C and fs 120 C on the schematic, with the
extraction allowances of the committed points file, in one run. crasize starts from the sizes of
`crasize size lna` and refines them by Nelder-Mead; TPE starts from random points of the same box.
Where neither meets every row, each search's count to the best score that both reach is compared.
"""

import argparse
import subprocess
import sys
from pathlib import Path

from crasize.lna import netlist, refine

POINTS = (("tt", 27), ("ss", 120), ("fs", 120))


def points_file(folder):
    plan = refine.read_plan()
    lines = [f"# Benchmark points, with the allowances of {refine.POINTS.relative_to(netlist.ROOT)}", "met = []", ""]
    for corner, temperature in POINTS:
        lines += ["[[point]]", f'corner = "{corner}"', f"temp = {temperature}", ""]
    lines.append("[allowance]")
    lines += [f'"{key}" = {value:g}' for key, value in plan.allowance.items()]
    path = folder / "points.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def first_met(search):
    """The number of simulated evaluations up to the first that meets every row, or None."""
    simulated = 0
    for evaluation in search.evaluations:
        if evaluation.repeat_of is None:
            simulated += 1
        margins = evaluation.score.margins
        if margins and not evaluation.score.failure and min(margins.values()) >= 0:
            return simulated
    return None


def count_to(search, level):
    simulated = 0
    for evaluation in search.evaluations:
        if evaluation.repeat_of is None:
            simulated += 1
        if evaluation.score.value >= level:
            return simulated
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--evaluations", type=int, default=100, help="evaluations of each search")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--work", default="build/bench/refine")
    arguments = parser.parse_args()

    work = Path(arguments.work)
    work.mkdir(parents=True, exist_ok=True)
    points = points_file(work)
    configuration = work / "no_own_rows.toml"
    configuration.write_text("")
    # crasize size exits 1 while a device is out of saturation, and writes its sizes all the same.
    sized = work / "sized.toml"
    sized.unlink(missing_ok=True)
    subprocess.run([sys.executable, "-m", "crasize", "size", "lna", "--out", str(sized)], stdout=subprocess.DEVNULL)
    if not sized.is_file():
        raise SystemExit(f"crasize size lna wrote no {sized}")

    searches = {}
    for name, start, optimizer, from_start in (("crasize", sized, "nelder-mead", True),
                                                ("tpe", netlist.DESIGN / "sizes.toml", "tpe", False)):
        problem = refine.problem(start, points, configuration=configuration)
        searches[name] = refine.refine(problem, optimizer, arguments.evaluations, arguments.seed, work / name,
                                       work / f"{name}.csv", arguments.jobs, from_start=from_start)
        print(f"{name}: {refine.report(searches[name])}\n")

    found = {name: first_met(search) for name, search in searches.items()}
    for name, count in found.items():
        shown = f"{count} simulated evaluations" if count else f"not within {arguments.evaluations} evaluations"
        print(f"{name}: every binding row met at {', '.join(f'{c} {t} C' for c, t in POINTS)}: {shown}")
    if all(found.values()):
        print(f"ratio tpe/crasize: {found['tpe'] / found['crasize']:.2f}")
        return

    level = min(search.best.score.value for search in searches.values())
    counts = {name: count_to(search, level) for name, search in searches.items()}
    print(f"best score that both reach: {level:+.4f}; " + ", ".join(
        f"{name} reaches it in {count} simulated evaluations" for name, count in counts.items()))
    print(f"ratio tpe/crasize at that score: {counts['tpe'] / counts['crasize']:.2f}")


if __name__ == "__main__":
    main()
