#!/usr/bin/env python3
"""Plots of one cal bench run.

Draws the channel output through the calibration and the multi-tone response
in signal mode from the cal_waves.txt of a run folder.
"""

import argparse
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import cal_post  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="run folder of the cal bench, holding cal_waves.txt")
    parser.add_argument("--supply", type=float, default=1.8)
    parser.add_argument("--label", required=True, help="run named in the titles")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()

    root = pathlib.Path(__file__).resolve().parents[1]
    print(f"reading {arguments.run}")
    waves = cal_post.read_waves(pathlib.Path(arguments.run) / "cal_waves.txt")
    tones = cal_post.read_tones(root / "benches" / "multitone.inc")
    time = waves["time"]
    start, done = cal_post.busy_window(time, waves["busy"], arguments.supply)
    stop = time[-1]
    gains = cal_post.tone_response(time, waves["vin"], waves["vout"], tones, stop - cal_post.WINDOW_S, stop)
    f3db = cal_post.cutoff(tones, gains)
    out = pathlib.Path(arguments.out)

    # draw the output through the calibration
    figure, axis = plt.subplots(figsize=(7, 3), dpi=90)
    axis.plot(time * 1e6, waves["vout"] * 1e3, linewidth=0.3, color="tab:blue")
    axis.axvspan(start * 1e6, done * 1e6, color="0.9", label="busy")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("outp - outn (mV)")
    axis.set_title(f"Calibration, {arguments.label}", fontsize=9)
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    path = out / "cal_output.png"
    figure.savefig(path)
    print(f"wrote {path}")

    # draw the signal-mode response
    magnitude = 20 * np.log10(np.abs(gains) / abs(gains[0]))
    figure, axis = plt.subplots(figsize=(5, 3), dpi=90)
    axis.plot(np.array(tones) / 1e6, magnitude, "o-", markersize=3)
    axis.axhline(-3.0103, color="0.5", linewidth=0.5)
    axis.axvline(f3db / 1e6, color="tab:red", linewidth=0.8, label=f"f-3dB {f3db / 1e6:.3f} MHz")
    axis.axvline(2.11, color="0.5", linewidth=0.5, linestyle="--", label="2.11 MHz")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain re 200 kHz (dB)")
    axis.set_title(f"Multi-tone response after calibration, {arguments.label}", fontsize=8)
    axis.legend(fontsize=8)
    figure.tight_layout()
    path = out / "cal_response.png"
    figure.savefig(path)
    print(f"wrote {path}")
    print(f"f3db = {f3db / 1e6:.4f} MHz ({100 * (f3db / cal_post.TARGET_HZ - 1):+.2f} %)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
