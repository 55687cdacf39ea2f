#!/usr/bin/env python3
"""Chip clock of the baton-tune calibration."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

RESISTANCE = 20e3
CELLS = ((6.12e-12, 2.33e-12), (14.79e-12, 0.96e-12))
TARGET_HZ = 2.11e6
CHIP_LEVEL = 0.4
PERIOD = 63
LAG = 5
SETTLE = 10
SEED = (1, 1, 1, 1, 1, 1)
ROOT = Path(__file__).resolve().parent.parent
STREAM_PATH = ROOT / "build" / "rtl" / "baton_chips.txt"
STREAM_HEADER = "# baton_ctrl chip stream: chop cycle chip code busy"

# Calibration modes. "low" and "high" are the RTL's chop settings, "planned"
# is the complement-period estimator that the fixed chop-high mode replaced.
MODES = ("low", "planned", "high")


def report(message):
    print(message, flush=True)


def cap_ratio(code):
    return 0.70 + 0.75 * np.asarray(code, dtype=float) / 32


def lfsr(count):
    """Chips a[n] = a[n-5] xor a[n-6], seeded with all ones."""
    chips = list(SEED)
    while len(chips) < count:
        chips.append(chips[-5] ^ chips[-6])
    return np.array(chips[:count], dtype=int)


def estimate_plan(mode):
    """Return (cycles per estimate, estimates, window offsets)."""
    if mode == "planned":
        window = list(range(SETTLE, SETTLE + PERIOD))
        window += list(range(2 * SETTLE + PERIOD, 2 * (SETTLE + PERIOD)))
        return 2 * (SETTLE + PERIOD), 5, np.array(window)
    count = 10 if mode == "high" else 5
    return SETTLE + PERIOD, count, np.arange(SETTLE, SETTLE + PERIOD)


def own_stream(mode):
    """Analog chip level (0 or 1) per cycle from the calibration start edge.

    Cycle 0 carries the idle chip, cycle m >= 1 carries LFSR chip m-1,
    complemented where the mode drives the complement sequence.
    """
    length, count, _ = estimate_plan(mode)
    cycles = length * count
    chips = np.zeros(cycles, dtype=int)
    chips[1:] = lfsr(cycles - 1)
    index = np.arange(cycles)
    if mode == "planned":
        chips ^= ((index % length) >= SETTLE + PERIOD).astype(int)
    elif mode == "high":
        chips ^= (index >= 5 * length).astype(int)
    return chips


# Channel state space

def channel_matrices(scale, ugf=None):
    """A, B, C of both cells with every RC product multiplied by scale."""
    scale = np.atleast_1d(np.asarray(scale, dtype=float))
    count = scale.size
    per_cell = 2 if ugf is None else 3
    order = 2 * per_cell
    a = np.zeros((count, order, order))
    b = np.zeros((count, order))
    for cell, (c1, c2) in enumerate(CELLS):
        k1 = 1.0 / (RESISTANCE * c1 * scale)
        k2 = 1.0 / (RESISTANCE * c2 * scale)
        base = cell * per_cell
        source = base - 1
        if ugf is None:
            x, out = base, base + 1
            a[:, x, x] = -3 * k1
            a[:, x, out] = k1
            a[:, out, x] = -k2
        else:
            # Single pole at the origin, so the virtual ground is out - v2.
            x, v2, out = base, base + 1, base + 2
            wu = 2 * math.pi * ugf
            a[:, x, x] = -3 * k1
            a[:, x, out] = 2 * k1
            a[:, x, v2] = -k1
            a[:, v2, out] = k2
            a[:, v2, v2] = -k2
            a[:, v2, x] = -k2
            a[:, out, out] = -wu
            a[:, out, v2] = wu
        if cell == 0:
            b[:, x] = k1
        else:
            a[:, x, source] += k1
    c = np.zeros(order)
    c[-1] = 1.0
    return a, b, c


def expm(matrices):
    """Matrix exponential of a stack by scaling and squaring."""
    norm = np.abs(matrices).sum(axis=-2).max()
    squarings = max(0, int(math.ceil(math.log2(max(norm, 1e-30) / 0.25))))
    scaled = matrices / 2.0 ** squarings
    result = np.broadcast_to(np.eye(matrices.shape[-1]), matrices.shape).copy()
    term = result.copy()
    for k in range(1, 20):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def discretise(scale, chip_hz, ugf=None):
    """Zero-order-hold Ad, Bd, C over one chip."""
    a, b, c = channel_matrices(scale, ugf)
    count, order = b.shape
    period = np.broadcast_to(1.0 / np.asarray(chip_hz, dtype=float), (count,))
    augmented = np.zeros((count, order + 1, order + 1))
    augmented[:, :order, :order] = a
    augmented[:, :order, order] = b
    augmented *= period[:, None, None]
    exp = expm(augmented)
    return exp[:, :order, :order], exp[:, :order, order], c


def f3db(scale, ugf=None):
    """-3 dB frequency of the channel for each scale."""
    scale = np.atleast_1d(np.asarray(scale, dtype=float))
    a, b, c = channel_matrices(scale, ugf)
    order = b.shape[1]
    low = np.full(scale.size, 0.3 * TARGET_HZ) / scale
    high = np.full(scale.size, 3.0 * TARGET_HZ) / scale
    for _ in range(60):
        middle = 0.5 * (low + high)
        s = 2j * math.pi * middle
        response = np.linalg.solve(s[:, None, None] * np.eye(order) - a, b[..., None])[..., 0] @ c
        above = np.abs(response) ** 2 > 0.5
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    return 0.5 * (low + high)


def lag_coefficient(chip_hz, scale=1.0, ugf=None):
    """Linear coefficient of x[n-5] in y(nT), the integral of h over 4T to 5T."""
    ad, bd, c = discretise(np.full(np.size(chip_hz), scale), chip_hz, ugf)
    state = bd
    for _ in range(LAG - 1):
        state = np.einsum("nij,nj->ni", ad, state)
    return state @ c


def periodic_r5(chips, chip_hz, scale=1.0, offset=0.0, ugf=None):
    """1-bit R(5) over one period in periodic steady state, per chip clock."""
    x = 2.0 * np.asarray(chips[:PERIOD], dtype=float) - 1.0
    chip_hz = np.atleast_1d(np.asarray(chip_hz, dtype=float))
    ad, bd, c = discretise(np.full(chip_hz.size, scale), chip_hz, ugf)
    count, order = bd.shape

    # Solve for the state that repeats after one period
    forced = np.zeros((count, order))
    power = np.broadcast_to(np.eye(order), ad.shape).copy()
    for chip in x:
        forced = np.einsum("nij,nj->ni", ad, forced) + bd * chip
        power = ad @ power
    state = np.linalg.solve(np.eye(order) - power, forced[..., None])[..., 0]

    # Correlate the decisions with the chip five earlier
    total = np.zeros(count)
    for n in range(PERIOD):
        decision = np.where(CHIP_LEVEL * (state @ c) + offset > 0, 1.0, -1.0)
        total += x[(n - LAG) % PERIOD] * decision
        state = np.einsum("nij,nj->ni", ad, state) + bd * x[n]
    return total.astype(int)


def crossing(chips, ugf=None, low=10.0e6, high=11.8e6, steps=181):
    """Chip clock where R(5) of the nominal channel turns from < 0 to >= 0."""
    grid = np.linspace(low, high, steps)
    values = periodic_r5(chips, grid, ugf=ugf)
    turns = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    if turns.size == 0:
        raise ValueError("R(5) has no sign change between %.2f and %.2f MHz" % (low / 1e6, high / 1e6))
    lower, upper = grid[turns[0]], grid[turns[0] + 1]
    for _ in range(40):
        middle = 0.5 * (lower + upper)
        if periodic_r5(chips, [middle], ugf=ugf)[0] < 0:
            lower = middle
        else:
            upper = middle
    return upper


# Search and result rules of the RTL

def search_result(code, low_r, high_r, tie):
    """Pick between the bracketing codes after one five-estimate search.

    Code 0 is never estimated and counts as R(5) = -1.
    """
    if code == 31:
        return 31, True
    if code == 0:
        low_r = -1
    if abs(high_r) < abs(low_r) or (abs(high_r) == abs(low_r) and tie == "upper"):
        return code + 1, False
    return code, code == 0


def combine(first, second, rounding):
    total = first + second
    return (total + 1) // 2 if rounding == "up" else total // 2


def calibrate(rc, chip_hz, mode="low", offset=0.0, chips=None, ugf=None,
              tie="upper", rounding="up", record=False):
    """Run whole calibrations chip by chip with real settling, one per rc."""
    rc = np.atleast_1d(np.asarray(rc, dtype=float))
    length, count, window = estimate_plan(mode)
    cycles = length * count
    if chips is None:
        chips = own_stream(mode)
    if len(chips) < cycles:
        raise ValueError("chip stream holds %d cycles, calibration needs %d" % (len(chips), cycles))
    x = 2.0 * np.asarray(chips[:cycles], dtype=float) - 1.0
    in_window = np.zeros(length, dtype=bool)
    in_window[window] = True

    # Discretise every code at every rc
    scale = (rc[:, None] * cap_ratio(np.arange(32))[None, :]).ravel()
    ad, bd, c = discretise(scale, chip_hz, ugf)
    order = bd.shape[1]
    ad = ad.reshape(rc.size, 32, order, order)
    bd = bd.reshape(rc.size, 32, order)
    rows = np.arange(rc.size)

    state = np.zeros((rc.size, order))
    prefix = np.zeros(rc.size, dtype=int)
    trial = np.full(rc.size, 16)
    low_r = np.zeros(rc.size, dtype=int)
    high_r = np.zeros(rc.size, dtype=int)
    total = np.zeros(rc.size, dtype=int)
    results = []
    decisions = np.zeros((rc.size, cycles), dtype=int)
    history = []

    for m in range(cycles):
        decision = CHIP_LEVEL * (state @ c) + offset > 0
        decisions[:, m] = decision
        step = m % length
        if in_window[step]:
            total += np.where(decision, 1, -1) * int(x[m - LAG])
        state = np.einsum("nij,nj->ni", ad[rows, trial], state) + bd[rows, trial] * x[m]
        if step != length - 1:
            continue

        # Close the estimate and move the trial code
        estimate = m // length
        bit = 4 - estimate % 5
        if record:
            history.append((trial.copy(), total.copy()))
        keep = total < 0
        prefix = np.where(keep, trial, prefix)
        low_r = np.where(keep, total, low_r)
        high_r = np.where(keep, high_r, total)
        total[:] = 0
        if bit > 0:
            trial = prefix | (1 << (bit - 1))
            continue
        results.append([search_result(prefix[i], low_r[i], high_r[i], tie) for i in range(rc.size)])
        prefix[:] = 0
        trial[:] = 16

    codes = np.array([[r[0] for r in search] for search in results])
    flags = np.array([[r[1] for r in search] for search in results])
    if mode == "high":
        code = combine(codes[0], codes[1], rounding)
        oor = flags[0] | flags[1]
    else:
        code, oor = codes[0], flags[0]
    outcome = {"code": code, "oor": oor, "searches": codes}
    if record:
        outcome["decisions"] = decisions
        outcome["history"] = history
    return outcome


def cutoff_error(rc, code, ugf=None, _cache={}):
    """Calibrated f-3dB error against 2.11 MHz, in percent."""
    rc = np.atleast_1d(np.asarray(rc, dtype=float))
    scale = rc * cap_ratio(code)
    if ugf is None:
        if "ideal" not in _cache:
            _cache["ideal"] = f3db([1.0])[0]
        return 100.0 * (_cache["ideal"] / scale / TARGET_HZ - 1.0)
    return 100.0 * (f3db(scale, ugf) / TARGET_HZ - 1.0)


def nearest_code(rc, ugf=None):
    rc = np.atleast_1d(np.asarray(rc, dtype=float))
    errors = np.stack([np.abs(cutoff_error(rc, np.full(rc.size, code), ugf)) for code in range(32)])
    return errors.argmin(axis=0)


# RTL chip stream

def read_stream(path):
    """Read the chip stream that the Icarus bench dumps, keyed by chop."""
    path = Path(path)
    if not path.is_file():
        raise ValueError("no RTL chip stream at %s (run rtl/run_logic.sh first)" % path)
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != STREAM_HEADER:
        raise ValueError("%s does not start with the chip stream header" % path)
    streams = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            chop, cycle, chip, code, busy = (int(field) for field in fields)
        except ValueError:
            raise ValueError("%s line %d is not five integers: %r" % (path, number, line)) from None
        if chop not in (0, 1) or chip not in (0, 1) or busy not in (0, 1) or not 0 <= code <= 31:
            raise ValueError("%s line %d is out of range: %r" % (path, number, line))
        stream = streams.setdefault(chop, [])
        if cycle != len(stream):
            raise ValueError("%s line %d: cycle %d out of order" % (path, number, cycle))
        stream.append(chip)
    for chop, mode in ((0, "low"), (1, "high")):
        length, count, _ = estimate_plan(mode)
        if len(streams.get(chop, ())) < length * count:
            raise ValueError("%s holds %d cycles for chop %d, a calibration needs %d"
                             % (path, len(streams.get(chop, ())), chop, length * count))
    return {"low": np.array(streams[0]), "high": np.array(streams[1])}


def check_period(chips):
    """The chop-low stream must repeat every 63 chips after the idle chip."""
    body = np.asarray(chips)[1:]
    if not np.array_equal(body[PERIOD:], body[:-PERIOD]):
        raise ValueError("the RTL chip stream does not repeat every %d chips" % PERIOD)
    return body[LAG - 1:LAG - 1 + PERIOD]


# Command line

def choose_clock(rc, centre, ugf, chips, span=0.05, steps=201):
    """Chip clock with the least worst cutoff error over rc, for each tie rule.

    Searches that end below code 1 are left out, because code 0 is never
    estimated and their result rests on its assumed R(5) = -1, so the clock
    cannot centre their error.
    """
    grid = centre * np.linspace(1 - span, 1 + span, steps)
    best = {"upper": [], "lower": []}
    for index, chip_hz in enumerate(grid):
        outcome = calibrate(rc, chip_hz, "low", chips=chips, ugf=ugf, record=True)
        for tie in best:
            codes, bottom = tie_codes(outcome, tie)
            best[tie].append(np.abs(cutoff_error(rc, codes, ugf))[~bottom].max())
        if index % 40 == 0:
            report("  clock %.4f MHz: worst %.2f %% with ties upper, %.2f %% with ties lower"
                   % (chip_hz / 1e6, best["upper"][-1], best["lower"][-1]))
    choice = {}
    for tie, worst in best.items():
        worst = np.array(worst)
        flat = np.nonzero(worst <= worst.min() + 0.02)[0]
        choice[tie] = (grid[flat[len(flat) // 2]], worst[flat[len(flat) // 2]])
    return choice


def tie_codes(outcome, tie):
    """Re-apply a tie rule to a recorded chop-low calibration.

    Returns the codes and a flag for each search that ended below code 1.
    """
    trials = [h[0] for h in outcome["history"]]
    totals = [h[1] for h in outcome["history"]]
    codes = []
    for i in range(trials[0].size):
        prefix, low_r, high_r = 0, 0, 0
        for trial, total in zip(trials, totals):
            if total[i] < 0:
                prefix, low_r = trial[i], total[i]
            else:
                high_r = total[i]
        codes.append((search_result(prefix, low_r, high_r, tie)[0], prefix == 0))
    return np.array([c[0] for c in codes]), np.array([c[1] for c in codes])


def offset_table(chip_hz, ugf, streams):
    """Worst cutoff error per output offset for each chop mode."""
    rc = np.round(np.arange(0.72, 1.3301, 0.005), 4)
    offsets = (0.0, 5e-3, -5e-3, 10e-3, -10e-3, 15e-3, -15e-3)
    table = {}
    for offset in offsets:
        row = {}
        for mode in MODES:
            roundings = ("down", "up") if mode == "high" else ("down",)
            for rounding in roundings:
                outcome = calibrate(rc, chip_hz, mode, offset, chips=streams.get(mode), ugf=ugf,
                                    rounding=rounding)
                errors = cutoff_error(rc, outcome["code"], ugf)[~outcome["oor"]]
                key = mode if mode != "high" else "high_" + rounding
                row[key] = (errors.min(), errors.max(), int(outcome["oor"].sum()))
        table[offset] = row
        report("  offset %+5.1f mV done" % (offset * 1e3))
    return table


def worst(pair):
    return max(abs(pair[0]), abs(pair[1]))


def write_case(path, rc, offset, chop, chip_hz, ugf, chips, rounding):
    mode = "high" if chop else "low"
    outcome = calibrate([rc], chip_hz, mode, offset, chips=chips, ugf=ugf,
                        rounding=rounding, record=True)
    decisions = outcome["decisions"][0]
    lines = ["# decisions from scripts/chip_clock.py at rc %.3f, offset %+.1f mV, chop %d, "
             "chip clock %.4f MHz, one per strobe from the calibration start edge"
             % (rc, offset * 1e3, chop, chip_hz / 1e6),
             "code %d" % outcome["code"][0],
             "oor %d" % int(outcome["oor"][0]),
             "chop %d" % chop,
             "cycles %d" % decisions.size]
    lines += ["%d" % value for value in decisions]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    report("wrote %s: code %d, oor %d" % (path, outcome["code"][0], int(outcome["oor"][0])))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stream", default=str(STREAM_PATH), help="chip stream dumped by the RTL bench")
    parser.add_argument("--ugf", type=float, help="ota unity-gain frequency in Hz (default ideal)")
    parser.add_argument("--clock", type=float, help="use this chip clock in Hz instead of choosing one")
    parser.add_argument("--offsets", action="store_true", help="sweep output offset with chop low and high")
    parser.add_argument("--param", "--include", dest="param",
                        help="write the chosen clock as an ngspice .param line to this path")
    parser.add_argument("--case", help="write a decision table for the RTL bench to this path")
    parser.add_argument("--case-rc", type=float, default=1.10)
    parser.add_argument("--case-offset-mv", type=float, default=10.0, help="output offset in mV")
    parser.add_argument("--case-chop", type=int, default=1, choices=(0, 1))
    parser.add_argument("--rounding", default="up", choices=("down", "up"),
                        help="rounding of the chop-high average")
    args = parser.parse_args(argv)

    # Read the RTL stream and check it against the model's own
    try:
        streams = read_stream(args.stream)
        rtl_period = check_period(streams["low"])
    except ValueError as error:
        report("error: %s" % error)
        return 1
    for mode in ("low", "high"):
        own = own_stream(mode)
        if not np.array_equal(streams[mode][:own.size], own):
            first = int(np.nonzero(streams[mode][:own.size] != own)[0][0])
            report("error: the RTL chop-%s stream departs from the model's at cycle %d" % (mode, first))
            return 1
    own_period = own_stream("low")[LAG:LAG + PERIOD]
    report("finding the R(5) sign change of the nominal channel")
    rtl_hz = crossing(rtl_period, args.ugf)
    own_hz = crossing(own_period, args.ugf)
    report("crossing_rtl_mhz = %.4f" % (rtl_hz / 1e6))
    report("crossing_lfsr_mhz = %.4f" % (own_hz / 1e6))
    if abs(rtl_hz / own_hz - 1) > 1e-3:
        report("error: the RTL stream and the model's LFSR disagree by more than 0.1 %")
        return 1

    # Choose the chip clock over the trim range
    rc = np.round(np.arange(0.70, 1.4301, 0.005), 4)
    if args.clock:
        chip_hz = args.clock
    else:
        report("choosing the chip clock over rc 0.70 to 1.43")
        choice = choose_clock(rc, rtl_hz, args.ugf, streams["low"])
        for rule, (hz, error) in choice.items():
            report("best with ties %s: %.4f MHz, worst %.2f %%" % (rule, hz / 1e6, error))
        chip_hz = choice["upper"][0]
    outcome = calibrate(rc, chip_hz, "low", chips=streams["low"], ugf=args.ugf)
    errors = cutoff_error(rc, outcome["code"], args.ugf)
    nearest = nearest_code(rc, args.ugf)
    report("rc     code  nearest  error %  nearest %  oor")
    for i in range(0, rc.size, 2):
        report("%.3f  %4d  %7d  %7.2f  %9.2f  %3d" % (
            rc[i], outcome["code"][i], nearest[i], errors[i],
            cutoff_error(rc[i], nearest[i], args.ugf)[0], outcome["oor"][i]))
    flagged = rc[outcome["oor"]]
    report("oor raised at rc %s" % (", ".join("%.3f" % value for value in flagged) or "none"))
    report("chip_clock_mhz = %.4f" % (chip_hz / 1e6))
    report("tchip_ns = %.4f" % (1e9 / chip_hz))
    report("worst_ideal_error_pct = %.2f" % np.abs(errors[~outcome["oor"]]).max())

    if args.offsets:
        report("sweeping output offset over rc 0.72 to 1.33")
        table = offset_table(chip_hz, args.ugf, streams)
        report("offset mV  chop low       chop high planned  chop high fixed, down  fixed, up")
        for offset, row in table.items():
            cells = ["%+5.2f %+5.2f" % row[key][:2] for key in ("low", "planned", "high_down", "high_up")]
            report("%+6.1f     %s" % (offset * 1e3, "    ".join(cells)))
        for key in ("low", "planned", "high_down", "high_up"):
            report("worst_%s_pct = %.2f" % (key, max(worst(row[key]) for row in table.values())))

    if args.case:
        write_case(args.case, args.case_rc, args.case_offset_mv * 1e-3, args.case_chop, chip_hz, args.ugf,
                   streams["high" if args.case_chop else "low"], args.rounding)

    if args.param:
        Path(args.param).parent.mkdir(parents=True, exist_ok=True)
        Path(args.param).write_text("* generated by scripts/chip_clock.py\n.param tchip=%.6g\n" % (1.0 / chip_hz))
        report("wrote %s" % args.param)
    return 0


if __name__ == "__main__":
    sys.exit(main())
