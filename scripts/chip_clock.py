#!/usr/bin/env python3
"""Chip clock of the baton-tune calibration."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import model_network  # noqa: E402

TARGET_HZ = 2.11e6
PERIOD = 63
LAG = 5
SETTLE = 10
LENGTH = SETTLE + PERIOD
SEED = (1, 1, 1, 1, 1, 1)
CODES = 64
NODES = 8
NO_POLE = 1e11
STREAM_PATH = ROOT / "build" / "rtl" / "baton_chips.txt"
STREAM_HEADER = "# baton_ctrl chip stream: chop fine cycle chip code busy"

# Modes of the clock choice, both with chop high
CHOICE_MODES = ((1, "fine"), (0, "five"))


def report(message):
    print(message, flush=True)


def lfsr(count):
    """Chips a[n] = a[n-5] xor a[n-6], seeded with all ones."""
    chips = list(SEED)
    while len(chips) < count:
        chips.append(chips[-5] ^ chips[-6])
    return np.array(chips[:count], dtype=int)


def estimates(fine):
    """Estimates of one search: code[5] to code[0], or to code[1] with fine low."""
    return 6 if fine else 5


def calibration_cycles(fine, chop):
    return estimates(fine) * (2 if chop else 1) * LENGTH


def own_stream(fine, chop):
    """Chip level (0 or 1) per cycle from the calibration start edge.

    Cycle 0 carries the idle chip, cycle m >= 1 carries LFSR chip m-1, and the
    second search of chop high runs on the complement.
    """
    cycles = calibration_cycles(fine, chop)
    chips = np.zeros(cycles, dtype=int)
    chips[1:] = lfsr(cycles - 1)
    if chop:
        chips ^= (np.arange(cycles) >= estimates(fine) * LENGTH).astype(int)
    return chips


# ---- Channel ----------------------------------------------------------------

def read_params(path):
    """Model parameters of the model bench, with every six-bit code present."""
    try:
        values = model_network.read_params(path)
    except OSError as error:
        raise ValueError(f"cannot read model parameters: {error}") from None
    except model_network.NetworkError as error:
        raise ValueError(str(error)) from None
    names = ["stim_level", "stim_r", "mux_r", "bench_r", "cmp_offset"]
    for cell in (1, 2):
        names += [f"b{cell}_{name}" for name in ("r1", "r2", "r3", "a0")]
        names += [f"b{cell}_{name}_{code}" for name in ("c1", "c2", "cs", "wp", "we") for code in range(CODES)]
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path} holds no {', '.join(missing[:3])}{' ...' if len(missing) > 3 else ''}")
    return values


def params_corner(path):
    """Corner named in the first line of a model.params file."""
    first = Path(path).read_text().splitlines()[:1]
    words = first[0].split() if first else []
    return words[words.index("corner") + 1].rstrip(",") if "corner" in words else "unnamed"


def per_code(values, name):
    return np.array([values[f"{name}_{code}"] for code in range(CODES)])


def cal_matrices(values, codes, scale):
    """A and B of the channel in calibration, the node equations of model/baton_channel.sv.

    State per biquad: X, sum, first stage, output. The RC product scale is split
    evenly between R and C, and the input is the stimulus level.
    """
    codes = np.asarray(codes, dtype=int)
    side = np.sqrt(np.asarray(scale, dtype=float))
    count = codes.size
    a = np.zeros((count, NODES, NODES))
    b = np.zeros((count, NODES))
    for k in range(2):
        prefix = f"b{k + 1}_"
        x, s, amp, o = 4 * k, 4 * k + 1, 4 * k + 2, 4 * k + 3
        g2 = 1.0 / (values[prefix + "r2"] * side)
        g3 = 1.0 / (values[prefix + "r3"] * side)
        c1 = per_code(values, prefix + "c1")[codes] * side
        c2 = per_code(values, prefix + "c2")[codes] * side
        csum = c2 + per_code(values, prefix + "cs")[codes]
        wp = per_code(values, prefix + "wp")[codes]
        we = per_code(values, prefix + "we")[codes]
        gin = 1.0 / (values[prefix + "r1"] * side) if k else 1.0 / (values["stim_r"] * side)

        # X: C1 dvx/dt = Gin (vin - vx) + G2 (vs - vx) + G3 (vo - vx)
        a[:, x, x] = -(gin + g2 + g3) / c1
        a[:, x, s] = g2 / c1
        a[:, x, o] = g3 / c1
        if k:
            a[:, x, 3] = gin / c1
        else:
            b[:, x] = gin / c1

        # amplifier: dva/dt = wp (-a0 vs - va), dvo/dt = we (va - vo)
        a[:, amp, s] = -wp * values[prefix + "a0"]
        a[:, amp, amp] = -wp
        second = we < NO_POLE
        a[:, o, amp] = np.where(second, we, a[:, amp, amp])
        a[:, o, o] = np.where(second, -we, 0.0)
        a[:, o, s] = np.where(second, 0.0, a[:, amp, s])

        # sum: (C2 + Cs) dvs/dt = G2 (vx - vs) + C2 dvo/dt
        a[:, s, x] = g2 / csum
        a[:, s, s] = -g2 / csum
        a[:, s, :] += (c2 / csum)[:, None] * a[:, o, :]
    return a, b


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


def discretise(values, codes, scale, chip_hz):
    """Phi and Gamma over one chip, the stimulus level held."""
    a, b = cal_matrices(values, codes, scale)
    count = b.shape[0]
    augmented = np.zeros((count, NODES + 1, NODES + 1))
    augmented[:, :NODES, :NODES] = a
    augmented[:, :NODES, NODES] = b * values["stim_level"]
    exp = expm(augmented / chip_hz)
    return exp[:, :NODES, :NODES], exp[:, :NODES, NODES]


def decide(values, state, offset):
    """Comparator decisions on the differential output 2 vo2."""
    return 2.0 * state[..., 7] + offset - values["cmp_offset"] > 0


def periodic_r5(values, chips, chip_hz, code=26, scale=1.0, offset=0.0):
    """1-bit R(5) over one period in periodic steady state, per chip clock."""
    x = 2.0 * np.asarray(chips[:PERIOD], dtype=float) - 1.0
    chip_hz = np.atleast_1d(np.asarray(chip_hz, dtype=float))
    phi = np.zeros((chip_hz.size, NODES, NODES))
    gamma = np.zeros((chip_hz.size, NODES))
    for index, clock in enumerate(chip_hz):
        phi[index], gamma[index] = (part[0] for part in discretise(values, [code], [scale], clock))

    # Solve for the state that repeats after one period
    forced = np.zeros((chip_hz.size, NODES))
    power = np.broadcast_to(np.eye(NODES), phi.shape).copy()
    for chip in x:
        forced = np.einsum("nij,nj->ni", phi, forced) + gamma * chip
        power = phi @ power
    state = np.linalg.solve(np.eye(NODES) - power, forced[..., None])[..., 0]

    # Correlate the decisions with the chip five earlier
    total = np.zeros(chip_hz.size, dtype=int)
    for n in range(PERIOD):
        total += np.where(decide(values, state, offset), 1, -1) * int(x[(n - LAG) % PERIOD])
        state = np.einsum("nij,nj->ni", phi, state) + gamma * x[n]
    return total


def crossing(values, chips, code=26, scale=1.0, low=9.5e6, high=12.0e6, steps=101):
    """Chip clock where R(5) at one code turns from < 0 to >= 0."""
    grid = np.linspace(low, high, steps)
    found = periodic_r5(values, chips, grid, code, scale)
    turns = np.nonzero((found[:-1] < 0) & (found[1:] >= 0))[0]
    if turns.size == 0:
        raise ValueError(f"R(5) has no sign change between {low / 1e6:.2f} and {high / 1e6:.2f} MHz")
    lower, upper = grid[turns[0]], grid[turns[0] + 1]
    for _ in range(30):
        middle = 0.5 * (lower + upper)
        if periodic_r5(values, chips, [middle], code, scale)[0] < 0:
            lower = middle
        else:
            upper = middle
    return upper


# ---- Search and result rules of the RTL -------------------------------------

def search_result(prefix, low_r, high_r, fine):
    """Code and oor of one search from its last kept code and the R(5) around it.

    Codes step by two with fine low. Code 0 is never estimated and counts as
    R(5) = -1, and the upper code wins a tie.
    """
    step = 1 if fine else 2
    if prefix == CODES - step:
        return prefix, True
    if prefix == 0:
        low_r = -1
    code = prefix + step if high_r + low_r <= 0 else prefix
    return code, code == 0


def combine(first, second, fine):
    """Average of the two chopped searches in steps of the mode, halves rounding up."""
    step = 1 if fine else 2
    return ((first + second + step) // 2) & ~(step - 1)


def calibrate(values, rc, chip_hz, fine, chop, offset=0.0, chips=None, record=False):
    """Run whole calibrations chip by chip, one per RC product."""
    rc = np.atleast_1d(np.asarray(rc, dtype=float))
    cycles = calibration_cycles(fine, chop)
    per_search = estimates(fine)
    chips = own_stream(fine, chop) if chips is None else np.asarray(chips)
    if chips.size < cycles:
        raise ValueError(f"the chip stream holds {chips.size} cycles, a calibration needs {cycles}")
    x = 2.0 * chips[:cycles] - 1.0

    # Discretise every code at every RC product
    codes = np.tile(np.arange(CODES), rc.size)
    phi, gamma = discretise(values, codes, np.repeat(rc, CODES), chip_hz)
    phi = phi.reshape(rc.size, CODES, NODES, NODES)
    gamma = gamma.reshape(rc.size, CODES, NODES)
    rows = np.arange(rc.size)

    state = np.zeros((rc.size, NODES))
    trial = np.full(rc.size, 32)
    prefix = np.zeros(rc.size, dtype=int)
    low_r = np.zeros(rc.size, dtype=int)
    high_r = np.zeros(rc.size, dtype=int)
    total = np.zeros(rc.size, dtype=int)
    decisions = np.zeros((rc.size, cycles), dtype=int)
    searches, history = [], []

    for m in range(cycles):
        decision = decide(values, state, offset)
        decisions[:, m] = decision
        step = m % LENGTH
        if step >= SETTLE:
            total += np.where(decision, 1, -1) * int(x[m - LAG])
        state = np.einsum("nij,nj->ni", phi[rows, trial], state) + gamma[rows, trial] * x[m]
        if step != LENGTH - 1:
            continue

        # Close the estimate and move the trial code
        bit = 5 - (m // LENGTH) % per_search
        history.append((trial.copy(), total.copy()))
        keep = total < 0
        prefix = np.where(keep, trial, prefix)
        low_r = np.where(keep, total, low_r)
        high_r = np.where(keep, high_r, total)
        total[:] = 0
        if bit > 6 - per_search:
            trial = prefix | (1 << (bit - 1))
            continue
        searches.append([search_result(prefix[i], low_r[i], high_r[i], fine) + (prefix[i],)
                         for i in range(rc.size)])
        prefix[:] = 0
        trial[:] = 32

    codes = np.array([[result[0] for result in search] for search in searches])
    flags = np.array([[result[1] for result in search] for search in searches])
    bottom = np.array([[result[2] == 0 for result in search] for search in searches])
    if chop:
        outcome = {"code": combine(codes[0], codes[1], fine), "oor": flags[0] | flags[1]}
    else:
        outcome = {"code": codes[0], "oor": flags[0]}
    outcome.update(searches=codes, bottom=bottom.any(axis=0))
    if record:
        outcome.update(decisions=decisions, history=history)
    return outcome


# ---- Cutoff of the model ----------------------------------------------------

class Cutoffs:
    """Signal-mode f-3dB of the model equations, computed once per RC product and code."""

    def __init__(self, values):
        self.values = values
        self.known = {}

    def error(self, rc, code):
        """Cutoff error against 2.11 MHz in percent."""
        key = (round(float(rc), 6), int(code))
        if key not in self.known:
            side = math.sqrt(key[0])
            values = model_network.scaled(self.values, side, side)
            self.known[key] = 100.0 * (model_network.channel_f3db(values, key[1]) / TARGET_HZ - 1.0)
        return self.known[key]

    def errors(self, rc, codes):
        return np.array([self.error(product, code) for product, code in zip(rc, codes)])


def judged_errors(cutoffs, rc, outcome):
    """Errors of the calibrations that the clock can centre.

    Searches that end below the lowest estimated code rest on the assumed
    R(5) of code 0, and results out of range are left out.
    """
    kept = ~outcome["oor"] & ~outcome["bottom"]
    return cutoffs.errors(rc[kept], outcome["code"][kept]), kept


def worst(errors):
    """Error of largest magnitude, keeping its sign."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise ValueError("no calibration to judge")
    return float(errors[np.argmax(np.abs(errors))])


def choose_clock(values, rc, centre, span=0.04, steps=161):
    """Chip clock with the least worst error over both modes, chop high."""
    cutoffs = Cutoffs(values)
    grid = centre * np.linspace(1 - span, 1 + span, steps)
    table = []
    for index, chip_hz in enumerate(grid):
        row = {}
        for fine, name in CHOICE_MODES:
            errors, _ = judged_errors(cutoffs, rc, calibrate(values, rc, chip_hz, fine, 1))
            row[name] = abs(worst(errors))
        table.append(row)
        if index % 16 == 0:
            report(f"  clock {chip_hz / 1e6:.4f} MHz: worst {row['fine']:.2f} % fine, {row['five']:.2f} % five-bit")
    larger = np.array([max(row.values()) for row in table])
    flat = np.nonzero(larger <= larger.min() + 0.02)[0]
    choice = flat[len(flat) // 2]
    return grid[choice], table[choice], cutoffs


# ---- RTL chip stream --------------------------------------------------------

def read_stream(path):
    """Chip streams that the controller testbench dumps, keyed by (fine, chop)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no RTL chip stream at {path} (run make logic first)")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != STREAM_HEADER:
        raise ValueError(f"{path} does not start with the chip stream header")
    streams = {}
    for number, line in enumerate(lines[1:], start=2):
        try:
            chop, fine, cycle, chip, code, busy = (int(field) for field in line.split())
        except ValueError:
            raise ValueError(f"{path} line {number} is not six integers: {line!r}") from None
        if not (chop in (0, 1) and fine in (0, 1) and chip in (0, 1) and busy in (0, 1) and 0 <= code < CODES):
            raise ValueError(f"{path} line {number} is out of range: {line!r}")
        stream = streams.setdefault((fine, chop), [])
        if cycle != len(stream):
            raise ValueError(f"{path} line {number}: cycle {cycle} out of order")
        stream.append(chip)
    for fine in (0, 1):
        for chop in (0, 1):
            held = len(streams.get((fine, chop), ()))
            if held < calibration_cycles(fine, chop):
                raise ValueError(f"{path} holds {held} cycles for fine {fine} chop {chop}, "
                                 f"a calibration needs {calibration_cycles(fine, chop)}")
    return {key: np.array(chips) for key, chips in streams.items()}


def check_streams(streams):
    """Every RTL stream must be the model's own, and repeat every 63 chips."""
    for (fine, chop), chips in sorted(streams.items()):
        own = own_stream(fine, chop)
        if not np.array_equal(chips[:own.size], own):
            first = int(np.nonzero(chips[:own.size] != own)[0][0])
            raise ValueError(f"the RTL stream of fine {fine} chop {chop} departs from the model's at cycle {first}")
    body = streams[(1, 0)][1:]
    if not np.array_equal(body[PERIOD:], body[:-PERIOD]):
        raise ValueError(f"the RTL chip stream does not repeat every {PERIOD} chips")
    return body[LAG - 1:LAG - 1 + PERIOD]


# ---- Outputs ----------------------------------------------------------------

def write_case(path, values, corner, rc, offset, fine, chop, chip_hz, chips):
    """Decision table of one calibration for the controller testbench."""
    outcome = calibrate(values, [rc], chip_hz, fine, chop, offset, chips=chips, record=True)
    decisions = outcome["decisions"][0]
    searches = ", ".join(str(code) for code in outcome["searches"][:, 0])
    lines = [f"# generated by scripts/chip_clock.py (make cases): model at corner {corner}, RC {rc:.3f}, "
             f"output offset {offset * 1e3:+.1f} mV, fine {fine}, chop {chop}, chip clock {chip_hz / 1e6:.4f} MHz, "
             f"searches {searches}, one decision per strobe from the calibration start edge",
             f"code {outcome['code'][0]}",
             f"oor {int(outcome['oor'][0])}",
             f"chop {chop}",
             f"fine {fine}",
             f"cycles {decisions.size}"]
    lines += [str(value) for value in decisions]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    estimates_r = " ".join(f"{trial[0]}:{total[0]:+d}" for trial, total in outcome["history"])
    report(f"wrote {path}: code {outcome['code'][0]}, oor {int(outcome['oor'][0])}, searches {searches}")
    report(f"  R(5) by code: {estimates_r}")


def write_include(path, corner, chip_hz):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(f"* generated by scripts/chip_clock.py (make chip-clock) from the model at corner {corner}\n"
                          f".param tchip={1.0 / chip_hz:.6g}\n")
    report(f"wrote {path}")


def read_clock(path):
    """Chip clock of an include written by write_include."""
    for line in Path(path).read_text().splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) == 3 and fields[:2] == [".param", "tchip"]:
            return 1.0 / float(fields[2])
    raise ValueError(f"{path} sets no tchip")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="model.params of the model bench")
    parser.add_argument("--stream", default=str(STREAM_PATH), help="chip stream dumped by the RTL bench")
    parser.add_argument("--clock", type=float, help="use this chip clock in Hz instead of choosing one")
    parser.add_argument("--clock-include", help="use the chip clock of this include instead of choosing one")
    parser.add_argument("--include", help="write the chosen clock as an ngspice .param line to this path")
    parser.add_argument("--case", help="write a decision table for the RTL bench to this path")
    parser.add_argument("--case-rc", type=float, default=1.0)
    parser.add_argument("--case-offset-mv", type=float, default=0.0, help="output offset in mV")
    parser.add_argument("--case-chop", type=int, default=1, choices=(0, 1))
    parser.add_argument("--case-fine", type=int, default=1, choices=(0, 1))
    args = parser.parse_args(argv)

    # Read the model and the RTL streams
    try:
        values = read_params(args.params)
        corner = params_corner(args.params)
        streams = read_stream(args.stream)
        period = check_streams(streams)
        fixed = args.clock or (read_clock(args.clock_include) if args.clock_include else None)
    except (OSError, ValueError) as error:
        report(f"error: {error}")
        return 1
    report(f"model at corner {corner}, RTL chip streams of both modes match the LFSR")
    try:
        centre = crossing(values, period)
    except ValueError as error:
        report(f"error: {error}")
        return 1
    report(f"crossing_code26_mhz = {centre / 1e6:.4f}")

    # Choose the chip clock over the trim range
    rc = np.round(np.arange(0.70, 1.4301, 0.005), 4)
    if fixed:
        chip_hz, cutoffs = fixed, Cutoffs(values)
    else:
        report("choosing the chip clock over RC 0.70 to 1.43, fine high and low, chop high")
        chip_hz, _, cutoffs = choose_clock(values, rc, centre)
    report("mode  RC     code  searches  error %")
    for fine, name in CHOICE_MODES:
        outcome = calibrate(values, rc, chip_hz, fine, 1, chips=streams[(fine, 1)])
        errors, kept = judged_errors(cutoffs, rc, outcome)
        for index in np.nonzero(kept)[0][::8]:
            report(f"{name}  {rc[index]:.3f}  {outcome['code'][index]:4d}  {outcome['searches'][0, index]:3d} "
                   f"{outcome['searches'][1, index]:3d}   {cutoffs.error(rc[index], outcome['code'][index]):+6.2f}")
        left = rc[~kept]
        report(f"{name}: {len(left)} of {rc.size} left out (oor or below the lowest estimated code)"
               + (f", RC {left.min():.2f} to {left.max():.2f}" if left.size else ""))
        report(f"worst_{name}_pct = {worst(errors):+.2f}")
    report(f"chip_clock_mhz = {chip_hz / 1e6:.4f}")
    report(f"tchip_ns = {1e9 / chip_hz:.4f}")

    if args.case:
        fine, chop = args.case_fine, args.case_chop
        write_case(args.case, values, corner, args.case_rc, args.case_offset_mv * 1e-3, fine, chop, chip_hz,
                   streams[(fine, chop)])
    if args.include:
        write_include(args.include, corner, chip_hz)
    return 0


if __name__ == "__main__":
    sys.exit(main())
