#!/usr/bin/env python3
"""Plots of cal bench runs.

Draws the channel output through the calibration of the first run, and the
multi-tone response in signal mode and the code after each estimate of every
run, from the cal_waves.txt and run.log of each run folder.
"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import cal_post  # noqa: E402


def save(figure, axis, title, path, fontsize=8):
    """Title, legend and file of one plot."""
    axis.set_title(title, fontsize=fontsize)
    axis.legend(loc="best", fontsize=fontsize - 1)
    figure.tight_layout()
    figure.savefig(path)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+", help="run folders of the cal bench, holding cal_waves.txt and run.log")
    parser.add_argument("--names", nargs="+", required=True, help="one name a run, such as its corner")
    parser.add_argument("--supplies", nargs="+", type=float, required=True, help="one supply a run (V)")
    parser.add_argument("--label", required=True, help="run named in the titles")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    if not len(arguments.runs) == len(arguments.names) == len(arguments.supplies):
        parser.error("give one name and one supply for each run")

    root = pathlib.Path(__file__).resolve().parents[1]
    tones = cal_post.read_tones(root / "benches" / "multitone.inc")
    out = pathlib.Path(arguments.out)
    runs = []
    for folder, name, supply in zip(arguments.runs, arguments.names, arguments.supplies):
        print(f"reading {folder}")
        waves = cal_post.read_waves(pathlib.Path(folder) / "cal_waves.txt")
        time = waves["time"]
        start, done = cal_post.busy_window(time, waves["busy"], supply)
        stop = time[-1]
        gains = cal_post.tone_response(time, waves["vin"], waves["vout"], tones, stop - cal_post.WINDOW_S, stop)
        estimates = cal_post.read_estimates(pathlib.Path(folder) / "run.log")
        runs.append({"name": name, "waves": waves, "start": start, "done": done, "gains": gains,
                     "f3db": cal_post.cutoff(tones, gains), "estimates": estimates})

    # draw the output of the first run through the calibration
    first = runs[0]
    time = first["waves"]["time"]
    figure, axis = plt.subplots(figsize=(7, 3), dpi=90)
    axis.plot(time * 1e6, first["waves"]["vout"] * 1e3, linewidth=0.3, color="tab:blue")
    axis.axvspan(first["start"] * 1e6, first["done"] * 1e6, color="0.9", label="busy")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("outp - outn (mV)")
    save(figure, axis, f"Calibration at {first['name']}, {arguments.label}", out / "cal_output.png", 9)

    # draw the signal-mode response of every run
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=90)
    for run in runs:
        gains = run["gains"]
        magnitude = 20 * np.log10(np.abs(gains) / abs(gains[0]))
        axis.plot(np.array(tones) / 1e6, magnitude, "o-", markersize=3,
                  label=f"{run['name']}: f-3dB {run['f3db'] / 1e6:.3f} MHz")
    axis.axhline(-3.0103, color="0.5", linewidth=0.5)
    axis.axvline(2.11, color="0.5", linewidth=0.5, linestyle="--")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain re lowest tone (dB)")
    save(figure, axis, f"Response after calibration, {arguments.label}", out / "cal_response.png")

    # draw the code after each estimate of every run
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=90)
    for run in runs:
        codes = [code for code, _ in run["estimates"]]
        axis.plot(range(1, len(codes) + 1), codes, "o-", markersize=3, label=run["name"])
    axis.set_xlabel("estimate")
    axis.set_ylabel("code of the estimate")
    axis.set_ylim(-1, 64)
    save(figure, axis, f"Calibration trajectory, {arguments.label}", out / "cal_trajectory.png")

    for run in runs:
        print(f"{run['name']}: f3db = {run['f3db'] / 1e6:.4f} MHz "
              f"({100 * (run['f3db'] / cal_post.TARGET_HZ - 1):+.2f} %)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
