#!/usr/bin/env python3
"""Channel model equations in the frequency domain."""

import argparse
import math
import pathlib
import sys

import numpy as np

REFERENCE_HZ = 1e3
HIGHEST_HZ = 1e9
CODES = (0, 26, 63)


class NetworkError(Exception):
    pass


def scaled(values, r_scale=1.0, c_scale=1.0):
    """Parameters with the resistors and the arrays scaled, as the model's testbench scales them.

    The bench and mux resistances and the parasitic Cs stay as measured.
    """
    result = dict(values)
    for name in ("b1_r1", "b1_r2", "b1_r3", "b2_r1", "b2_r2", "b2_r3", "stim_r"):
        result[name] = values[name] * r_scale
    for name in values:
        if name[3:6] in ("c1_", "c2_"):
            result[name] = values[name] * c_scale
    return result


def network(values, prefix, code):
    """Conductances and capacitances of one biquad at one code."""
    try:
        return (1.0 / values[f"{prefix}r2"], 1.0 / values[f"{prefix}r3"], values[f"{prefix}c1_{code}"],
                values[f"{prefix}c2_{code}"], values[f"{prefix}cs_{code}"])
    except KeyError as missing:
        raise NetworkError(f"no parameter {missing.args[0]}") from None


def feedback(values, prefix, code, frequency, source):
    """vs/vo of one biquad with its input grounded through r1 and source."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    g2, g3, c1, c2, cs = network(values, prefix, code)
    gin = 1.0 / (values[f"{prefix}r1"] + source)
    x_node = gin + g2 + g3 + s * c1
    return (g2 * g3 / x_node + s * c2) / (g2 + s * (c2 + cs) - g2 * g2 / x_node)


def amplifier(a0, wp, we, frequency):
    """-vo/vs of the two-pole amplifier."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return a0 * wp * we / ((s + wp) * (s + we))


def biquad(values, prefix, code, frequency, source):
    """vo/vin of one biquad, vin behind r1 and source."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    g2, g3, c1, c2, cs = network(values, prefix, code)
    gin = 1.0 / (values[f"{prefix}r1"] + source)
    gain = amplifier(values[f"{prefix}a0"], values[f"{prefix}wp_{code}"], values[f"{prefix}we_{code}"],
                     frequency)
    x_node = gin + g2 + g3 + s * c1
    sum_node = g2 + s * (c2 + cs)

    # Put vs = -vo/gain in the sum node equation, then vx in the X node equation
    return gin / (g2 / gain - g3 - x_node * (sum_node / gain + s * c2) / g2)


def channel(values, code, frequency):
    """vo/vin of both biquads in signal mode, vin behind the bench resistance."""
    source = values["bench_r"] + values["mux_r"]
    return biquad(values, "b1_", code, frequency, source) * biquad(values, "b2_", code, frequency, 0.0)


def f3db(response, low=REFERENCE_HZ, high=HIGHEST_HZ):
    """First frequency above low where |response| falls to |response(low)|/sqrt(2)."""
    target = abs(response(low)) / math.sqrt(2.0)
    grid = np.geomspace(low, high, 2001)
    below = np.nonzero(np.abs(response(grid)) < target)[0]
    if len(below) == 0:
        raise NetworkError(f"the response stays above -3 dB up to {high:g} Hz")
    if below[0] == 0:
        raise NetworkError("the response falls below -3 dB at its own reference")

    # Bisect in log frequency between the grid points around the crossing
    lower, upper = math.log(grid[below[0] - 1]), math.log(grid[below[0]])
    for _ in range(60):
        middle = 0.5 * (lower + upper)
        if abs(response(math.exp(middle))) < target:
            upper = middle
        else:
            lower = middle
    return math.exp(0.5 * (lower + upper))


def channel_f3db(values, code):
    """-3 dB frequency of the model channel at one code."""
    return f3db(lambda frequency: channel(values, code, frequency))


def read_params(path):
    """A model.params file as a dict."""
    values = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise NetworkError(f"{path}:{number}: garbled line: {line.strip()}") from None
        if not math.isfinite(values[fields[0]]):
            raise NetworkError(f"{path}:{number}: {fields[0]} is not finite")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", type=pathlib.Path)
    args = parser.parse_args()
    try:
        values = read_params(args.params)
        for code in CODES:
            print(f"f3db_equations_hz_code{code} = {channel_f3db(values, code):.7g}")
    except (OSError, NetworkError) as error:
        print(f"model_network: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
