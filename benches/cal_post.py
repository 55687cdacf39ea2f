#!/usr/bin/env python3
"""Calibration bench figures.

Reads the waveforms that benches/cal.sp writes into $SIGNOFF_DIR and prints
the cutoff error from the multi-tone response, the supply power in both
modes, the output offset and the skew between strobe and stimulus.
"""

import math
import os
import pathlib
import re
import sys

import numpy as np

TARGET_HZ = 2.11e6
WINDOW_S = 10e-6
SETTLE_S = 2e-6
SAMPLE_S = 1e-9
COLUMNS = ("time", "vin", "vout", "busy", "idd", "clkb", "level", "tail1", "tail2", "d")
FIRST_ESTIMATE_CHIPS = 73

# Strobes under the margin are not judged. The model bench's comparator ramp found no
# decision against the sign at tt, ss_cold or ff_hot, so its resolution, offset and memory
# included, is within the ramp's 0.25 mV step there (row cmp_resolution holds it under
# this margin). In a mismatch sample the comparator's own offset adds to it, and that
# row does not measure it.
DECISION_MARGIN_V = 3e-3
TONE = re.compile(r"^vtone\S*\s+\S+\s+\S+\s+.*sin\(\s*0\s+(\S+)\s+(\S+)", re.IGNORECASE)
SUFFIX = {"k": 1e3, "meg": 1e6, "m": 1e-3, "u": 1e-6, "n": 1e-9}


class BenchError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|k|m|u|n)?", text.strip().lower())
    if not match:
        raise BenchError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read_tones(path):
    """Tone frequencies of the multi-tone source, lowest first."""
    tones = []
    for line in pathlib.Path(path).read_text().splitlines():
        match = TONE.match(line.strip())
        if match:
            tones.append(spice_number(match.group(2)))
    if len(tones) < 3:
        raise BenchError(f"{path}: fewer than three tones")
    return sorted(tones)


def read_waves(path):
    """Columns of the wrdata file as a dict of arrays."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path} holds no data")
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(COLUMNS):
        raise BenchError(f"{path}: expected {len(COLUMNS)} columns")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def crossings(time, values, level, rising=True):
    """Times where values cross level, linearly interpolated."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def tone_response(time, vin, vout, tones, start, stop):
    """Complex gain at each tone over [start, stop], on a uniform grid."""
    grid = np.arange(start, stop, SAMPLE_S)
    x = np.interp(grid, time, vin)
    y = np.interp(grid, time, vout)
    gains = []
    for frequency in tones:
        phasor = np.exp(-2j * math.pi * frequency * grid)
        input_phasor = np.sum(x * phasor)
        if abs(input_phasor) < 1e-12 * len(grid):
            raise BenchError(f"no input at {frequency:g} Hz")
        gains.append(np.sum(y * phasor) / input_phasor)
    return np.array(gains)


def cutoff(tones, gains):
    """-3 dB frequency against the lowest tone, log-log interpolated."""
    magnitude = np.abs(gains) / abs(gains[0])
    limit = 1 / math.sqrt(2)
    for index in range(1, len(tones)):
        if magnitude[index] < limit:
            if index == 1:
                raise BenchError("the first tone above the reference is already below -3 dB")
            low, high = tones[index - 1], tones[index]
            ratio = (math.log(limit) - math.log(magnitude[index - 1])) / (
                math.log(magnitude[index]) - math.log(magnitude[index - 1]))
            return math.exp(math.log(low) + ratio * (math.log(high) - math.log(low)))
    raise BenchError("no tone falls below -3 dB")


def busy_window(time, busy, supply):
    """Start and end of the calibration, from the busy line."""
    rises = crossings(time, busy, supply / 2, rising=True)
    falls = crossings(time, busy, supply / 2, rising=False)
    if len(rises) == 0:
        raise BenchError("busy never rose")
    falls = falls[falls > rises[0]]
    if len(falls) == 0:
        raise BenchError("busy never fell: the calibration did not finish")
    return rises[0], falls[0]


def window(time, start, stop):
    """Mask of the samples between start and stop, at least two of them."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"no samples between {start:g} and {stop:g} s")
    return inside


def mean_over(time, values, start, stop):
    inside = window(time, start, stop)
    return np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def skew(time, clkb, level, supply, start, stop):
    """Mean delay from a strobe edge to the stimulus crossing that it launches."""
    edges = crossings(time, clkb, supply / 2, rising=True)
    edges = edges[(edges > start) & (edges < stop)]
    switches = np.concatenate([crossings(time, level, 0.0, True), crossings(time, level, 0.0, False)])
    switches.sort()
    delays = []
    for edge in edges:
        after = switches[(switches > edge - 5e-9) & (switches < edge + 5e-9)]
        if len(after):
            delays.append(after[0] - edge)
    if not delays:
        raise BenchError("no stimulus switching near a strobe edge")
    return float(np.mean(delays))


def chip_period(time, clkb, supply, start, stop):
    """Mean period of the strobe clock during the calibration."""
    edges = crossings(time, clkb, supply / 2, rising=True)
    edges = edges[(edges > start) & (edges < stop)]
    if len(edges) < 3:
        raise BenchError("too few strobe edges during the calibration")
    return float(np.mean(np.diff(edges)))


def decisions(time, vout, clkb, d, supply, start, stop, margin=DECISION_MARGIN_V):
    """Strobes whose decision, read on the falling edge, differs from the sign of the output.

    The first strobe after start is left out, because d holds the previous state until
    the comparator has fired once. Strobes with |vout| under margin are not judged,
    since the comparator's own offset may decide them either way."""
    rises = crossings(time, clkb, supply / 2, rising=True)
    rises = rises[(rises > start) & (rises < stop)][1:]
    falls = crossings(time, clkb, supply / 2, rising=False)
    following = np.searchsorted(falls, rises, side="right")
    errors, checked, smallest = 0, 0, math.inf
    for edge, index in zip(rises, following):
        if index == len(falls):
            break
        value = float(np.interp(edge, time, vout))
        decided = float(np.interp(falls[index], time, d)) > supply / 2
        smallest = min(smallest, abs(value))
        if abs(value) < margin:
            continue
        checked += 1
        errors += decided != (value > 0)
    if checked == 0:
        raise BenchError("no strobe during the calibration to check a decision against")
    return errors, checked, smallest


def lowest_tail(time, tail, start, stop):
    """Lowest tail voltage of an amplifier between start and stop."""
    return float(np.min(tail[window(time, start, stop)]))


def figures(waves, tones, supply):
    time = waves["time"]
    start, done = busy_window(time, waves["busy"], supply)
    stop = time[-1]
    window_start = stop - WINDOW_S
    if window_start < done + SETTLE_S:
        raise BenchError("the run ends too soon after the calibration for the multi-tone window")

    first_end = start + FIRST_ESTIMATE_CHIPS * chip_period(time, waves["clkb"], supply, start, done)
    errors, checked, smallest = decisions(time, waves["vout"], waves["clkb"], waves["d"], supply, start, done)
    gains = tone_response(time, waves["vin"], waves["vout"], tones, window_start, stop)
    f3db = cutoff(tones, gains)
    busy_power = supply * mean_over(time, waves["idd"], start + 2e-6, done)
    signal_power = supply * mean_over(time, waves["idd"], done + SETTLE_S, stop)
    return {
        "f3db_mhz": f3db / 1e6,
        "f3db_err_pct": 100 * (f3db / TARGET_HZ - 1),
        "passband_gain_db": 20 * math.log10(abs(gains[0])),
        "power_busy_mw": busy_power * 1e3,
        "power_signal_mw": signal_power * 1e3,
        "power_mw": max(busy_power, signal_power) * 1e3,
        "output_offset_mv": 1e3 * mean_over(time, waves["vout"], window_start, stop),
        "skew_ns": 1e9 * skew(time, waves["clkb"], waves["level"], supply, start, done),
        "cal_time_us": 1e6 * (done - start),
        "tail1_first_estimate_mv": 1e3 * lowest_tail(time, waves["tail1"], start, first_end),
        "tail2_first_estimate_mv": 1e3 * lowest_tail(time, waves["tail2"], start, first_end),
        "decision_errors": errors,
        "decisions_checked": checked,
        "least_strobe_mv": 1e3 * smallest,
    }


def read_estimates(path):
    """Code and R(5) after each estimate, from the lines that the cal monitor prints."""
    found = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*estimate(\d+)_(code|r5) = (-?\d+)\s*", line)
        if match:
            found.setdefault(int(match.group(1)), {})[match.group(2)] = int(match.group(3))
    if not found or sorted(found) != list(range(1, len(found) + 1)):
        raise ValueError(f"{path}: estimates missing or out of order")
    if any(set(entry) != {"code", "r5"} for entry in found.values()):
        raise ValueError(f"{path}: an estimate lacks its code or R(5)")
    return [(found[index]["code"], found[index]["r5"]) for index in sorted(found)]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(supply):
        print("SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    root = pathlib.Path(__file__).resolve().parents[1]
    try:
        print(f"reading {folder / 'cal_waves.txt'}", file=sys.stderr)
        tones = read_tones(root / "benches" / "multitone.inc")
        results = figures(read_waves(folder / "cal_waves.txt"), tones, supply)
    except BenchError as error:
        print(f"cal_post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
