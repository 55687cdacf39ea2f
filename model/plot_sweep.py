#!/usr/bin/env python3
"""Error map of the model sweep."""

import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


def read_table(path):
    """Rows of the sweep table, comments skipped."""
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise ValueError(f"{path} holds no cases")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", type=pathlib.Path, default=ROOT / "doc" / "model_sweep.csv")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "model_sweep.png")
    parser.add_argument("--label", required=True, help="the run that made the table")
    args = parser.parse_args()
    try:
        rows = read_table(args.table)
    except (OSError, ValueError) as error:
        print(f"plot_sweep: {error}", file=sys.stderr)
        return 1

    # Keep the error of largest magnitude over the offsets at each point
    spreads = sorted({int(row["r_pct"]) for row in rows} | {int(row["c_pct"]) for row in rows})
    figure, axes = plt.subplots(2, 2, figsize=(7.6, 6.6), sharex=True, sharey=True)
    for (fine, chop), axis in zip(((1, 1), (1, 0), (0, 1), (0, 0)), axes.flat):
        grid = np.full((len(spreads), len(spreads)), np.nan)
        for row in rows:
            if int(row["fine"]) != fine or int(row["chop"]) != chop:
                continue
            i = spreads.index(int(row["c_pct"]))
            j = spreads.index(int(row["r_pct"]))
            error = float(row["error_pct"])
            if np.isnan(grid[i, j]) or abs(error) > abs(grid[i, j]):
                grid[i, j] = error
        image = axis.imshow(grid, origin="lower", cmap="RdBu_r", vmin=-5, vmax=5,
                            extent=(spreads[0] - 2.5, spreads[-1] + 2.5, spreads[0] - 2.5, spreads[-1] + 2.5))
        for i, c_pct in enumerate(spreads):
            for j, r_pct in enumerate(spreads):
                axis.text(r_pct, c_pct, f"{grid[i, j]:.1f}", ha="center", va="center", fontsize=5)
        axis.set_title(f"{'fine' if fine else 'five bits'}, chop {'high' if chop else 'low'}", fontsize=8)
        axis.set_xticks(spreads)
        axis.set_yticks(spreads)
        axis.tick_params(labelsize=6)
    for axis in axes[1]:
        axis.set_xlabel("R spread (%)", fontsize=7)
    for axis in axes[:, 0]:
        axis.set_ylabel("C spread (%)", fontsize=7)
    figure.colorbar(image, ax=axes, label="f-3dB error after calibration, worst over offsets (%)", shrink=0.8)
    figure.suptitle(f"Model sweep, {args.label}", fontsize=8)
    figure.savefig(args.out, dpi=80)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
