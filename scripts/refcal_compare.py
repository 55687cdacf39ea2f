#!/usr/bin/env python3
"""Reference calibration against CI's solver settings."""

import argparse
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import cal_post  # noqa: E402

SOLVER = re.compile(r"_(?:bypass|tmax|xtrtol)_[^_]+")
FIGURES = ("final_code", "oor", "f3db_err_pct")
SETTLED_CODES = 4


class CompareError(Exception):
    pass


def read_run(folder):
    """Estimates, final code, oor and cutoff error of one cal run, from its run.log and post.log."""
    folder = pathlib.Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise CompareError(f"{log} is missing")
    try:
        estimates = cal_post.read_estimates(log)
    except ValueError as error:
        raise CompareError(str(error)) from None
    text = "\n".join(path.read_text() for path in (log, folder / "post.log") if path.is_file())
    figures = {}
    for name, value in re.findall(rf"^\s*({'|'.join(FIGURES)}) = (\S+)\s*$", text, re.MULTILINE):
        try:
            figures[name] = float(value)
        except ValueError:
            raise CompareError(f"{folder}: garbled {name} = {value}") from None
        if not math.isfinite(figures[name]):
            raise CompareError(f"{folder}: {name} is {value}")
    if missing := [name for name in FIGURES if name not in figures]:
        raise CompareError(f"{folder}: no {', '.join(missing)}, so the run did not finish")
    return {"estimates": estimates, "final_code": int(figures["final_code"]), "oor": int(figures["oor"]),
            "f3db_err_pct": figures["f3db_err_pct"]}


def find_runs(folder):
    """Run folders of the cal bench below one settings folder, by point without the solver settings."""
    runs = {}
    for log in sorted(pathlib.Path(folder).glob("*/spec/cal/*/run.log")):
        runs[SOLVER.sub("", log.parent.name)] = log.parent
    if not runs:
        raise CompareError(f"no cal run below {folder}")
    return runs


def startup(estimates, final_code, codes=SETTLED_CODES):
    """Whether the first estimate's R(5) has the sign that the second search reads at the same code.

    None where the run has no second search that opens at the first code, or where the
    result lies within codes of it, so that either sign may be right."""
    half = len(estimates) // 2
    if half == 0 or len(estimates) % 2:
        return None
    (first_code, first_r5), (second_code, second_r5) = estimates[0], estimates[half]
    if first_code != second_code or abs(final_code - first_code) < codes:
        return None
    return (first_r5 > 0) == (second_r5 > 0)


def differences(reference, trial):
    """Estimates, numbered from 1, and results that differ between two runs."""
    if len(reference["estimates"]) != len(trial["estimates"]):
        raise CompareError(f"{len(reference['estimates'])} estimates against {len(trial['estimates'])}")
    found = [f"estimate {index}: code {a[0]}/{b[0]}, R(5) {a[1]:+d}/{b[1]:+d}"
             for index, (a, b) in enumerate(zip(reference["estimates"], trial["estimates"]), 1) if a != b]
    found += [f"{name} {reference[name]}/{trial[name]}" for name in ("final_code", "oor") if reference[name] != trial[name]]
    return found


def startup_word(run):
    return {None: "n/a", True: "agrees", False: "differs"}[startup(run["estimates"], run["final_code"])]


def table(points):
    """reStructuredText table of the points, each a (name, reference, trial, differences) tuple."""
    rows = [("Point", "Estimates", "Differ", "Final code", "oor", "f-3dB error (%)", "First estimate")]
    for name, reference, trial, found in points:
        rows.append((name, str(len(reference["estimates"])), "; ".join(found) or "none",
                     f"{reference['final_code']} / {trial['final_code']}", f"{reference['oor']} / {trial['oor']}",
                     f"{reference['f3db_err_pct']:+.3f} / {trial['f3db_err_pct']:+.3f}",
                     f"{startup_word(reference)} / {startup_word(trial)}"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join([rule, lines[0], rule, *lines[1:], rule])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("reference", help="out folder of the runs at tight settings")
    parser.add_argument("trial", help="out folder of the runs at CI's settings")
    arguments = parser.parse_args()

    # Pair the runs by point
    try:
        references, trials = find_runs(arguments.reference), find_runs(arguments.trial)
        if set(references) != set(trials):
            raise CompareError(f"points differ: {sorted(references)} against {sorted(trials)}")
        points = []
        for name in references:
            print(f"reading {references[name]} and {trials[name]}", file=sys.stderr)
            reference, trial = read_run(references[name]), read_run(trials[name])
            points.append((name, reference, trial, differences(reference, trial)))
    except CompareError as error:
        print(f"refcal_compare: {error}", file=sys.stderr)
        return 2

    # Report, reference first in every pair
    print(table(points))
    for name, reference, _, _ in points:
        print(f"{name} R(5) at tight settings: {' '.join(f'{code}:{r5:+d}' for code, r5 in reference['estimates'])}")
    if any(found for *_, found in points):
        print("refcal_compare: the settings decide differently", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
