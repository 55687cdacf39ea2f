#!/usr/bin/env python3
"""Nominal parameters of the channel model."""

import argparse
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RESISTANCE = 20e3
CELLS = ((6.12e-12, 2.33e-12), (14.79e-12, 0.96e-12))
FIXED_SHARE = 0.70
BITS_SHARE = 0.75
DC_GAIN = 1000.0
CROSSOVER_HZ = 130e6
PHASE_MARGIN_DEG = 55.0
SWITCH_R = 100.0
BENCH_R = 100.0
CHIP_LEVEL = 0.2


def chip_period(include):
    """tchip of the bench's chip-clock include."""
    match = re.search(r"\.param\s+tchip\s*=\s*(\S+)", include.read_text())
    if not match:
        raise ValueError(f"{include} sets no tchip")
    return float(match.group(1))


def amplifier_poles(crossover_hz, margin_deg, dc_gain):
    """wp and we of a two-pole amplifier whose unity-feedback loop crosses
    0 dB at crossover_hz with margin_deg of phase margin."""
    crossover = 2 * math.pi * crossover_hz
    lag = math.radians(180.0 - margin_deg)
    dominant = crossover / dc_gain
    # Share the lag between the poles until the gain is 1 at the crossover
    for _ in range(100):
        second = crossover / math.tan(lag - math.atan(crossover / dominant))
        rest = dc_gain / math.hypot(1.0, crossover / second)
        dominant = crossover / math.sqrt(rest * rest - 1.0)
    return dominant, second


def parameters(period, crossover_hz=CROSSOVER_HZ, dc_gain=DC_GAIN):
    values = {"chip_period": period, "vdd": 1.8, "temp": 27.0, "stim_level": CHIP_LEVEL,
              "stim_r": RESISTANCE, "mux_r": SWITCH_R, "bench_r": BENCH_R, "cmp_offset": 0.0}
    dominant, second = amplifier_poles(crossover_hz, PHASE_MARGIN_DEG, dc_gain)
    for cell, (c1, c2) in enumerate(CELLS, start=1):
        prefix = f"b{cell}_"
        for name in ("r1", "r2", "r3"):
            values[prefix + name] = RESISTANCE
        values[prefix + "a0"] = dc_gain
        for code in range(64):
            ratio = FIXED_SHARE + BITS_SHARE * code / 64
            values[f"{prefix}c1_{code}"] = c1 * ratio
            values[f"{prefix}c2_{code}"] = c2 * ratio
            values[f"{prefix}cs_{code}"] = 0.0
            values[f"{prefix}wp_{code}"] = dominant
            values[f"{prefix}we_{code}"] = second
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--clock", type=pathlib.Path, default=ROOT / "benches" / "chip_clock.inc")
    args = parser.parse_args()
    try:
        values = parameters(chip_period(args.clock))
    except (OSError, ValueError) as error:
        print(f"model_nominal: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    lines = ["# nominal channel model, written by model/model_nominal.py"]
    lines += [f"{name} {value:.9g}" for name, value in values.items()]
    args.out.write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
