#!/usr/bin/env python3
"""Calibration of the channel model over R and C."""

import argparse
import concurrent.futures
import pathlib
import resource
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import model_network  # noqa: E402

SOURCES = ("model/tb_model.sv", "model/baton_channel.sv", "rtl/baton_ctrl.sv")
SPREAD_PCT = tuple(range(-20, 21, 5))
INNER_PCT = 15
LIMIT_PCT = 5.0
AIM_PCT = 1.0
TYPICAL = "tt"
COLUMNS = ("corner", "r_pct", "c_pct", "fine", "chop", "offset_mv", "code", "oor", "done", "chips", "f3db_mhz", "error_pct",
           "verdict")
MODES = ((1, 1, "fine, chop high"), (1, 0, "fine, chop low"), (0, 1, "five bits, chop high"),
         (0, 0, "five bits, chop low"))
CASES_PER_POINT = 12


class SweepError(Exception):
    pass


def parse_case(line, r_ratio=1.0, c_ratio=1.0):
    """One 'case' line of the model testbench as a dict, its R and C spread referred to the typical values."""
    fields = line.split()
    if len(fields) != 12 or fields[0] != "case":
        raise SweepError(f"garbled case line: {line.strip()}")
    try:
        r_scale, c_scale, offset, f3db, error = (float(fields[index]) for index in (1, 2, 5, 10, 11))
        fine, chop, code, oor, done, chips = (int(fields[index]) for index in (3, 4, 6, 7, 8, 9))
    except ValueError:
        raise SweepError(f"garbled case line: {line.strip()}") from None
    flags = (fine, chop, oor, done)
    if not (0 <= code <= 63 and all(flag in (0, 1) for flag in flags) and chips > 0 and f3db > 0):
        raise SweepError(f"case out of range: {line.strip()}")
    if not fine and not chop and code % 2:
        raise SweepError(f"odd code {code} from one five-bit search: {line.strip()}")
    return {"r_pct": round(100 * (r_scale * r_ratio - 1)), "c_pct": round(100 * (c_scale * c_ratio - 1)),
            "fine": fine, "chop": chop,
            "offset_mv": offset, "code": code, "oor": oor, "done": done, "chips": chips, "f3db_mhz": f3db / 1e6,
            "error_pct": error}


def verdict(case):
    """Pass when the calibration finished in range within the specification's 5 %."""
    if not case["done"]:
        return "no done"
    if case["oor"]:
        return "oor"
    return "pass" if abs(case["error_pct"]) <= LIMIT_PCT else "fail"


def worst(cases):
    """The case of largest error magnitude."""
    if not cases:
        raise SweepError("no cases")
    return max(cases, key=lambda case: abs(case["error_pct"]))


class Corner:
    """One corner's parameter file and its R and C over the typical corner's."""

    def __init__(self, path, typical):
        self.path = path
        self.title = path.read_text().splitlines()[0].lstrip("# ")
        words = self.title.replace(",", " ").split()
        self.name = words[words.index("corner") + 1] if "corner" in words[:-1] else None
        if not self.name:
            raise SweepError(f"{path} names no corner in its first line")
        try:
            self.r_ratio, self.c_ratio = model_network.spread(model_network.read_params(path), typical)
        except model_network.NetworkError as error:
            raise SweepError(f"{path}: {error}") from None


def read_corners(paths):
    """Corners of the sweep, the typical one among them, each named once."""
    try:
        titles = {path: path.read_text().splitlines()[:1] for path in paths}
        typical = [path for path, first in titles.items() if first and f"corner {TYPICAL}," in first[0]]
        if len(typical) != 1:
            raise SweepError(f"no single {TYPICAL} parameter file among {', '.join(str(path) for path in paths)}")
        values = model_network.read_params(typical[0])
    except OSError as error:
        raise SweepError(f"cannot read model parameters: {error}") from None
    except model_network.NetworkError as error:
        raise SweepError(str(error)) from None
    corners = [Corner(path, values) for path in paths]
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise SweepError(f"a corner is given twice: {', '.join(names)}")
    return corners


def run_point(image, corner, r_pct, c_pct, folder):
    """Calibrate the model of one corner at one R and C spread, every chop and offset."""
    command = ["vvp", "-n", str(image), f"+params={corner.path}", "+mode=sweep",
               f"+r_scale={(1 + r_pct / 100) / corner.r_ratio:.6f}",
               f"+c_scale={(1 + c_pct / 100) / corner.c_ratio:.6f}"]
    run = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{corner.name}_r{r_pct:+d}_c{c_pct:+d}.log").write_text(run.stdout + run.stderr)
    label = f"{corner.name} at R {r_pct:+d} % C {c_pct:+d} %"
    if run.returncode != 0 or "error" in run.stdout:
        raise SweepError(f"model run of {label} failed")
    cases = [dict(parse_case(line, corner.r_ratio, corner.c_ratio), corner=corner.name)
             for line in run.stdout.splitlines() if line.startswith("case ")]
    if len(cases) != CASES_PER_POINT:
        raise SweepError(f"model run of {label} gave {len(cases)} cases, {CASES_PER_POINT} expected")
    if any((case["r_pct"], case["c_pct"]) != (r_pct, c_pct) for case in cases):
        raise SweepError(f"model run of {label} ran another spread")
    return cases


def mode_cases(cases, fine, chop):
    return [case for case in cases if case["fine"] == fine and case["chop"] == chop]


def inner(cases):
    """Cases inside the specification's grid of R and C."""
    return [case for case in cases if abs(case["r_pct"]) <= INNER_PCT and abs(case["c_pct"]) <= INNER_PCT]


def within_aim(cases):
    """Cases that finished in range within 1 %."""
    return [case for case in cases if case["done"] and not case["oor"] and abs(case["error_pct"]) <= AIM_PCT]


def summary(cases, corner, fine, chop, label):
    """Worst error of one corner and mode inside the grid, overall and per offset, with its count within 1 %."""
    group = inner(mode_cases([case for case in cases if case["corner"] == corner], fine, chop))
    case = worst(group)
    offsets = sorted({item["offset_mv"] for item in group}, key=lambda offset: (abs(offset), offset))
    per_offset = ", ".join(f"{worst([item for item in group if item['offset_mv'] == offset])['error_pct']:+.2f} % "
                           f"at {offset:g} mV" for offset in offsets)
    chips = sorted({item["chips"] for item in mode_cases(cases, fine, chop)})
    return (f"{corner}, {label}: worst {case['error_pct']:+.2f} % inside +-{INNER_PCT} % at R {case['r_pct']:+d} % "
            f"C {case['c_pct']:+d} % offset {case['offset_mv']:g} mV (code {case['code']}, oor {case['oor']}); "
            f"{per_offset}; {len(within_aim(group))} of {len(group)} within {AIM_PCT:g} %, "
            f"{'/'.join(str(count) for count in chips)} chips per calibration")


def commit():
    """Commit of the tree, marked where it holds uncommitted changes."""
    described = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return described.stdout.strip() or "unknown"


def table(cases, header):
    """The CSV table, with its header lines."""
    lines = ["# calibration of the channel model over R and C in both modes, generated by model/model_sweep.py"]
    lines += [f"# {line}" for line in header]
    lines.append(",".join(COLUMNS))
    for case in cases:
        row = dict(case, verdict=verdict(case))
        lines.append(",".join(f"{row[name]:.4f}" if name in ("f3db_mhz", "error_pct")
                              else f"{row[name]:g}" if name != "corner" else row[name]
                              for name in COLUMNS[:-1]) + f",{row['verdict']}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", type=pathlib.Path, nargs="+", help="model.params of each corner, tt among them")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "model_sweep.csv")
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "sweep")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--run", default="model/model_sweep.py", help="the command that made the table")
    args = parser.parse_args()
    try:
        corners = read_corners(args.params)
    except SweepError as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        return 1

    # Compile once
    args.work.mkdir(parents=True, exist_ok=True)
    image = args.work / "tb_model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_model",
                               *(str(ROOT / name) for name in SOURCES)], capture_output=True, text=True)
    if compiled.returncode != 0:
        print(f"model_sweep: the model does not compile: {compiled.stderr}", file=sys.stderr)
        return 1

    # Sweep the grid of every corner
    started = time.time()
    points = [(corner, r_pct, c_pct) for corner in corners for r_pct in SPREAD_PCT for c_pct in SPREAD_PCT]
    cases = []
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {pool.submit(run_point, image, *point, args.work): point for point in points}
            for count, future in enumerate(concurrent.futures.as_completed(futures), start=1):
                cases += future.result()
                corner, r_pct, c_pct = futures[future]
                print(f"{count}/{len(points)}: {corner.name} R {r_pct:+d} % C {c_pct:+d} %", file=sys.stderr)
    except SweepError as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = (children.ru_utime + children.ru_stime) / 60
    order = [corner.name for corner in corners]
    cases.sort(key=lambda case: (order.index(case["corner"]), case["r_pct"], case["c_pct"], -case["fine"],
                                 case["chop"], case["offset_mv"]))

    # Write the table with its run and parameters
    header = [f"run: {args.run}", f"commit: {commit()}"]
    periods = set()
    for corner in corners:
        lines = corner.path.read_text().splitlines()
        periods |= {float(line.split()[1]) for line in lines if line.startswith("chip_period ")}
        header.append(f"parameters: {corner.title}, {corner.path}, R {corner.r_ratio:.4f} and C "
                      f"{corner.c_ratio:.4f} of typical, spread around typical")
    if len(periods) != 1:
        print(f"model_sweep: the corners hold {len(periods)} chip periods, one expected", file=sys.stderr)
        return 1
    header += [f"chip clock: {1e-6 / periods.pop():.4f} MHz", f"CPU time of the sweep: {cpu_minutes:.1f} min"]
    args.out.write_text(table(cases, header))

    # Report the worst error and the chips of each corner and mode
    for corner in order:
        for fine, chop, label in MODES:
            print(summary(cases, corner, fine, chop, label))
    case = worst(cases)
    print(f"worst over the whole grid: {case['error_pct']:+.2f} % at {case['corner']} R {case['r_pct']:+d} % "
          f"C {case['c_pct']:+d} % fine {case['fine']} chop {case['chop']} offset {case['offset_mv']:g} mV "
          f"(code {case['code']}, oor {case['oor']})")
    failing = [case for case in cases if verdict(case) != "pass"]
    print(f"{len(failing)} of {len(cases)} cases miss the 5 % limit or end out of range")
    print(f"wrote {args.out} after {time.time() - started:.0f} s, {cpu_minutes:.1f} CPU-min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
