#!/usr/bin/env python3
"""Channel model parameters from block simulations."""

import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import model_network  # noqa: E402

FREQUENCY = 2.11e6
CODES = range(64)
LOOP_CODES = (0, 26, 63)
REFERENCE_CODE = 26
BENCH_R = 100.0
NO_POLE = 1e12
NODES = ("in", "x", "out", "sum")
DRIVES = ("x", "sum")
STIM_FIGURES = ("stim_current_high", "stim_current_low", "stim_current_stepped", "stim_step", "mux_current")
CELLS = ("ota", "carray_6p12", "carray_2p33", "carray_14p79", "carray_0p96", "stim", "cmp", "bias", "biquad2")
LIBRARY = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
WORKERS = 3

# Give the decks the settings that signoff gives its own
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
NETWORK_INSTANCE = ("* biquad under test, its amplifier ports on cm and its bias input on 0\n"
                    "xdut inp inn xp xn outp outn cm cm sump sumn cm cm c0 c1 c2 c3 c4 c5 vocm 0 vdd 0 {cell}\n")


class ParamsError(Exception):
    pass


def finite(name, text):
    """A number read from a log, which must be finite."""
    try:
        value = float(text)
    except ValueError:
        raise ParamsError(f"garbled value of {name}: {text}") from None
    if not math.isfinite(value):
        raise ParamsError(f"{name} is {text}")
    return value


def read_figures(log, names):
    """The values of the named 'name = value' lines of a log."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match and match.group(1) in names:
            values[match.group(1)] = finite(match.group(1), match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise ParamsError(f"no figure {', '.join(missing)} in the log")
    return values


def header_setting(header, pattern, name):
    match = re.search(pattern, header, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise ParamsError(f"the header sets no {name}")
    return finite(name, match.group(1))


def chip_period(include):
    """tchip of the chip clock include."""
    match = re.search(r"^\.param\s+tchip\s*=\s*(\S+)", include, re.MULTILINE)
    if not match:
        raise ParamsError("the chip clock include sets no tchip")
    return finite("tchip", match.group(1))


def cell_library(header):
    """The kit's standard cell netlist, found beside the models that the header includes."""
    match = re.search(r"^\.(?:include|lib)\s+\"?(\S+?)/libs\.tech/", header, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise ParamsError("the header includes no kit models")
    library = pathlib.Path(match.group(1)) / LIBRARY
    if not library.is_file():
        raise ParamsError(f"no standard cells at {library}")
    return library


def defined_cells(netlist):
    return {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", netlist, re.IGNORECASE | re.MULTILINE)}


# ---- Network ----------------------------------------------------------------

def network_matrix(log):
    """Admittances {code: {(node, drive): complex}} from the network lines of a log."""
    matrix = {}
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != "network":
            continue
        if len(fields) != 6 or fields[2] not in NODES or fields[3] not in NODES:
            raise ParamsError(f"garbled network line: {line.strip()}")
        code = int(finite("code", fields[1]))
        value = complex(finite("conductance", fields[4]), finite("susceptance", fields[5]))
        matrix.setdefault(code, {})[(fields[3], fields[2])] = value
    for code in CODES:
        entries = matrix.get(code, {})
        if len(entries) != len(NODES) * len(DRIVES):
            raise ParamsError(f"the network log holds {len(entries)} admittances at code {code}, "
                              f"{len(NODES) * len(DRIVES)} expected")
    return matrix


def network_values(admittance, frequency):
    """r1, r2, r3, c1, c2 and cs of one code from its admittances, (node, drive) keyed."""
    omega = 2 * math.pi * frequency
    values = {}
    for name, node in (("r1", "in"), ("r2", "sum"), ("r3", "out")):
        conductance = -admittance[(node, "x")].real
        if not conductance > 0:
            raise ParamsError(f"{name} has conductance {conductance:g} S")
        values[name] = 1.0 / conductance
    values["c1"] = admittance[("x", "x")].imag / omega
    values["c2"] = -admittance[("out", "sum")].imag / omega
    values["cs"] = admittance[("sum", "sum")].imag / omega - values["c2"]
    for name in ("c1", "c2"):
        if not values[name] > 0:
            raise ParamsError(f"{name} is {values[name]:g} F")
    return values


def reciprocity_error(admittance):
    """Relative mismatch of the X to sum admittance measured from either end."""
    forward, backward = admittance[("sum", "x")], admittance[("x", "sum")]
    return abs(forward - backward) / abs(forward)


# ---- Amplifier loop ---------------------------------------------------------

def read_response(path):
    """Frequency and complex response from a wrdata file of one complex vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ParamsError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 4 or data.shape[1] != 3:
        raise ParamsError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, "
                          "frequency and a complex value expected")
    if not np.all(np.isfinite(data)):
        raise ParamsError(f"{path} holds a value that is not finite")
    order = np.argsort(data[:, 0])
    return data[order, 0], data[order, 1] + 1j * data[order, 2]


def downward_crossings(frequency, magnitude, level):
    """Log frequencies where magnitude falls through level, interpolated in dB."""
    above = np.log(magnitude) - math.log(level)
    crossings = []
    for index in np.nonzero((above[:-1] >= 0) & (above[1:] < 0))[0]:
        share = above[index] / (above[index] - above[index + 1])
        low, high = math.log(frequency[index]), math.log(frequency[index + 1])
        crossings.append(low + share * (high - low))
    return crossings


def fit_amplifier(frequency, loop, beta, a0=None):
    """a0, wp and we of the two-pole amplifier that gives the loop's gain and phase at its crossover.

    loop is the loop gain T, positive at low frequency, and beta the network's vs/vo. The
    amplifier T/beta is read at the first downward 0 dB crossing of T. a0 defaults to its
    magnitude at the lowest frequency.
    """
    order = np.argsort(frequency)
    frequency, loop, beta = (np.asarray(array)[order] for array in (frequency, loop, beta))
    if not np.all(np.isfinite(loop)) or not np.all(np.isfinite(beta)):
        raise ParamsError("the loop gain or the feedback factor is not finite")
    if abs(loop[0]) <= 1 or abs(np.angle(loop[0])) >= math.pi / 2:
        raise ParamsError(f"the loop is not negative feedback at {frequency[0]:g} Hz")
    crossings = downward_crossings(frequency, np.abs(loop), 1.0)
    if not crossings:
        raise ParamsError("the loop gain never falls through 0 dB")
    crossover = crossings[0]

    # Read T and A = T/beta at the crossover, phases unwrapped from low frequency
    gain = loop / beta
    logs = np.log(frequency)
    loop_phase = np.interp(crossover, logs, np.unwrap(np.angle(loop)))
    gain_magnitude = math.exp(np.interp(crossover, logs, np.log(np.abs(gain))))
    gain_phase = np.interp(crossover, logs, np.unwrap(np.angle(gain)))
    if a0 is None:
        a0 = abs(gain[0])
    omega = 2 * math.pi * math.exp(crossover)
    lag = -gain_phase
    result = {"a0": a0, "crossover_hz": math.exp(crossover), "pm_deg": 180 + math.degrees(loop_phase),
              "excess_deg": math.degrees(lag) - 90, "crossings": len(crossings)}

    # One pole when there is no excess phase, else split the lag between two poles
    ratio = gain_magnitude / a0
    if not 0 < ratio < 1:
        raise ParamsError(f"|A| at the crossover is {ratio:g} of a0")
    if lag <= math.pi / 2:
        result["wp"] = omega * ratio / math.sqrt(1 - ratio * ratio)
        result["we"] = NO_POLE
        return result
    if lag >= math.pi:
        raise ParamsError(f"the amplifier lags {math.degrees(lag):.1f} deg at the crossover")
    spread = 2 * ratio - math.cos(lag)
    if spread > 1:
        raise ParamsError(f"no two real poles give {ratio:g} of a0 at {math.degrees(lag):.1f} deg of lag")
    difference = math.acos(spread)
    result["wp"] = omega / math.tan((lag + difference) / 2)
    result["we"] = omega / math.tan((lag - difference) / 2)
    return result


def sampled_f3db(frequency, response):
    """First frequency where |response| falls to its value at the lowest frequency over sqrt(2)."""
    order = np.argsort(frequency)
    frequency, magnitude = np.asarray(frequency, dtype=float)[order], np.abs(np.asarray(response)[order])
    if len(frequency) < 2 or not np.all(np.isfinite(magnitude)) or not magnitude[0] > 0:
        raise ParamsError("the response is empty, zero or not finite")
    crossings = downward_crossings(frequency, magnitude, magnitude[0] / math.sqrt(2.0))
    if not crossings:
        raise ParamsError(f"the response stays above -3 dB up to {frequency[-1]:g} Hz")
    return math.exp(crossings[0])


def interpolate(codes, values):
    """A value for every code, linear between the codes given."""
    return [float(value) for value in np.interp(list(CODES), codes, values)]


# ---- Stimulus and comparator ------------------------------------------------

def stim_values(figures):
    """stim_level, stim_r and mux_r from the stimulus currents, per side."""
    change = figures["stim_current_low"] - figures["stim_current_stepped"]
    if not change > 0:
        raise ParamsError("the stimulus current does not fall when X is raised")
    resistance = figures["stim_step"] / change
    level = 0.5 * (figures["stim_current_high"] - figures["stim_current_low"]) * resistance
    if not level > 0:
        raise ParamsError("the stimulus level does not rise with chip")
    if not figures["mux_current"] > 0:
        raise ParamsError("no current through the input mux")
    return {"stim_level": level, "stim_r": resistance, "mux_r": 1.0 / figures["mux_current"]}


def read_decisions(log, supply):
    """Input and decision (0 or 1) at every strobe of the comparator log."""
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if fields and fields[0] == "decision" and len(fields) == 4:
            rows.append([finite("strobe", fields[1]), finite("input", fields[2]), finite("decision", fields[3])])
    if len(rows) < 4 or len(rows) % 2:
        raise ParamsError(f"the comparator log holds {len(rows)} decisions, an even number of 4 or more expected")
    rows = np.array(rows)
    if not np.array_equal(rows[:, 0], np.arange(1, len(rows) + 1)):
        raise ParamsError("the comparator decisions are not numbered in order")
    levels = rows[:, 2] / supply
    if np.any((levels > 0.1) & (levels < 0.9)):
        raise ParamsError("a comparator decision was not settled when it was read")
    return rows[:, 1], (levels > 0.5).astype(int)


def switches(decisions):
    """How often a run of decisions changes its value."""
    return int(np.count_nonzero(np.diff(np.asarray(decisions)) != 0))


def threshold(inputs, decisions):
    """Input at which half of the decisions are ones, from inputs spread over the threshold."""
    inputs, decisions = np.asarray(inputs, dtype=float), np.asarray(decisions)
    zeros = int(np.count_nonzero(decisions == 0))
    if zeros == 0 or zeros == len(decisions):
        raise ParamsError(f"the comparator decided {decisions[0]} over the whole ramp, "
                          f"{inputs.min() * 1e3:.2f} to {inputs.max() * 1e3:.2f} mV")
    ordered = np.sort(inputs)
    return 0.5 * (ordered[zeros - 1] + ordered[zeros])


def resolution(inputs, decisions):
    """Input below which the comparator may still decide against its sign, offset and memory included.

    inputs holds both ways of the ramp in the order strobed. The largest input decided the
    wrong way is read up one ramp step, because the edge may lie anywhere up to the next strobe."""
    inputs, decisions = np.asarray(inputs, dtype=float), np.asarray(decisions)
    half = len(inputs) // 2
    steps = np.abs(np.concatenate([np.diff(inputs[:half]), np.diff(inputs[half:])]))
    if len(inputs) < 4 or len(decisions) != len(inputs) or not np.all(steps > 0):
        raise ParamsError("the comparator ramp does not move at every strobe")
    wrong = (decisions == 1) != (inputs > 0)
    return float(np.max(np.abs(inputs[wrong]), initial=0.0) + np.max(steps))


# ---- Simulation -------------------------------------------------------------

def simulate(folder, name, text):
    """Run one deck in ngspice, returning its output and CPU seconds."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"running {deck}", file=sys.stderr, flush=True)
    with open(folder / f"{name}.log", "w") as output, open(folder / f"{name}.err", "w") as errors:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=output, stderr=errors)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = (folder / f"{name}.log").read_text()
    failures = [line for line in (folder / f"{name}.err").read_text().splitlines()
                if re.search(r"error|fatal|abort", line, re.IGNORECASE)]
    if process.returncode != 0 or failures:
        detail = failures[0] if failures else f"exit status {process.returncode}"
        raise ParamsError(f"ngspice failed on {deck.name} ({detail}), see {folder / (name + '.log')}")
    cpu = usage.ru_utime + usage.ru_stime
    print(f"{deck.name} took {cpu:.1f} s of CPU", file=sys.stderr, flush=True)
    return log, cpu


def decks(header, netlist, library):
    """Text of every deck, by name."""
    def bench(name):
        return (ROOT / "benches" / name).read_text().replace("$ROOT", str(ROOT))

    def top(title, *parts, biquad1=False, channel=False):
        lines = [title, f".include {header}", f".include {library}", f".include {netlist}"]
        if biquad1:
            lines.append(f".include {ROOT / 'ip' / 'biquad1.spice'}")
        if channel:
            lines.append(f".include {ROOT / 'ip' / 'channel.spice'}")
        return "\n".join(lines) + "\n" + "".join(parts) + ".end\n"

    network = bench("model_network.inc")
    return {
        "model_loop": top("amplifier loops of the channel for its model", bench("model_loop.inc"), biquad1=True),
        "model_network_b2": top("network of biquad2 for the channel model",
                                NETWORK_INSTANCE.format(cell="biquad2"), network),
        "model_f3db": top("channel cutoff for the channel model", bench("model_f3db.inc"),
                          biquad1=True, channel=True),
        "model_cmp": top("comparator offset for the channel model", bench("model_cmp.inc")),
        "model_network_b1": top("network of biquad1 for the channel model",
                                NETWORK_INSTANCE.format(cell="biquad1"), network, biquad1=True),
        "model_stim": top("stimulus for the channel model", bench("model_stim.inc")),
    }


def run_all(folder, texts):
    """Run the decks three at a time, returning logs and the total CPU seconds."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(simulate, folder, name, text) for name, text in texts.items()}
        results = {name: future.result() for name, future in futures.items()}
    return {name: log for name, (log, _) in results.items()}, sum(cpu for _, cpu in results.values())


# ---- Extraction -------------------------------------------------------------

def info(message):
    print(f"info: {message}", flush=True)


def extract(folder, header, netlist):
    """Measure the channel model's parameters, write folder/model.params and return every figure."""
    folder = pathlib.Path(folder).resolve()
    header, netlist = pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve()
    try:
        header_text = header.read_text()
        missing = [cell for cell in CELLS if cell not in defined_cells(netlist.read_text())]
        clock = (ROOT / "benches" / "chip_clock.inc").read_text()
    except OSError as error:
        raise ParamsError(str(error)) from None
    if missing:
        raise ParamsError(f"the netlist holds no {', '.join(missing)}")
    library = cell_library(header_text)
    values = {"chip_period": chip_period(clock),
              "vdd": header_setting(header_text, r"^\.param\s+vdd\s*=\s*(\S+)", "vdd"),
              "temp": header_setting(header_text, r"^\.temp\s+(\S+)", "temp")}

    # Simulate every block, clearing the data files of an earlier run
    for stale in [*folder.glob("loop?_code*.txt"), *folder.glob("response_code*.txt")]:
        stale.unlink()
    (folder / ".spiceinit").write_text(SPICEINIT)
    logs, cpu = run_all(folder, decks(header, netlist, library))
    info(f"ngspice used {cpu:.1f} s of CPU over {len(logs)} runs")

    # Read the stimulus first, because the mux sets biquad1's source
    values.update(stim_values(read_figures(logs["model_stim"], STIM_FIGURES)))
    values["bench_r"] = BENCH_R
    for cell in (1, 2):
        values.update(measure_network(cell, logs[f"model_network_b{cell}"]))
    figures = {}
    for cell in (1, 2):
        figures.update(measure_amplifier(cell, folder, values))
    values["cmp_offset"] = measure_offset(logs["model_cmp"], values["vdd"])
    figures["cmp_resolution_mv"] = 1e3 * measure_resolution(logs["model_cmp"], values["vdd"])

    # Compare the model equations with the transistors
    for code in LOOP_CODES:
        frequency, response = read_response(folder / f"response_code{code}.txt")
        values[f"f3db_transistor_hz_code{code}"] = sampled_f3db(frequency, response)
    write_params(folder / "model.params", values)
    for code in LOOP_CODES:
        try:
            equations = model_network.channel_f3db(values, code)
        except model_network.NetworkError as error:
            raise ParamsError(f"model equations at code {code}: {error}") from None
        transistor = values[f"f3db_transistor_hz_code{code}"]
        figures[f"f3db_equations_hz_code{code}"] = equations
        info(f"model equations at code {code} are {100 * (equations / transistor - 1):+.3f} % from the transistors")
    return {**values, **figures}


def measure_network(cell, log):
    """r1, r2, r3 at the middle code and c1, c2, cs at every code of one biquad."""
    prefix = f"b{cell}_"
    matrix = network_matrix(log)
    measured = {code: network_values(matrix[code], FREQUENCY) for code in CODES}
    values = {}
    for name in ("r1", "r2", "r3"):
        spread = [measured[code][name] for code in CODES]
        values[prefix + name] = measured[REFERENCE_CODE][name]
        info(f"b{cell} {name} {values[prefix + name]:.2f} Ohm at code {REFERENCE_CODE}, "
             f"spread {100 * (max(spread) - min(spread)) / values[prefix + name]:.4f} % over the codes")
    for name in ("c1", "c2", "cs"):
        for code in CODES:
            values[f"{prefix}{name}_{code}"] = measured[code][name]
    worst = max(reciprocity_error(matrix[code]) for code in CODES)
    info(f"b{cell} X to sum admittance differs by {100 * worst:.4f} % between its two ends")
    return values


def measure_amplifier(cell, folder, values):
    """Fit one amplifier to its loops, store a0, wp and we in values and return the loop figures."""
    prefix = f"b{cell}_"
    source = values["bench_r"] + values["mux_r"] if cell == 1 else 0.0

    # Fit the middle code first, whose a0 the other codes share
    fits, own = {}, {}
    for code in sorted(LOOP_CODES, key=lambda code: code != REFERENCE_CODE):
        frequency, loop = read_response(folder / f"loop{cell}_code{code}.txt")
        try:
            beta = model_network.feedback(values, prefix, code, frequency, source)
        except model_network.NetworkError as error:
            raise ParamsError(f"feedback of b{cell} at code {code}: {error}") from None
        a0 = fits[REFERENCE_CODE]["a0"] if fits else None
        fits[code] = fit_amplifier(frequency, loop, beta, a0=a0)
        own[code] = abs(loop[0] / beta[0])
    values[prefix + "a0"] = fits[REFERENCE_CODE]["a0"]
    info(f"b{cell} a0 {values[prefix + 'a0']:.1f} at code {REFERENCE_CODE}, "
         f"{min(own.values()):.1f} to {max(own.values()):.1f} over codes {', '.join(map(str, LOOP_CODES))}")
    for name in ("wp", "we"):
        for code, value in zip(CODES, interpolate(LOOP_CODES, [fits[code][name] for code in LOOP_CODES])):
            values[f"{prefix}{name}_{code}"] = value

    # Report the loops
    figures = {}
    for code in LOOP_CODES:
        fit = fits[code]
        figures[f"b{cell}_crossover_mhz_code{code}"] = fit["crossover_hz"] / 1e6
        figures[f"b{cell}_pm_deg_code{code}"] = fit["pm_deg"]
        figures[f"b{cell}_excess_deg_code{code}"] = fit["excess_deg"]
        if fit["we"] == NO_POLE:
            info(f"b{cell} code {code} has {fit['excess_deg']:.2f} deg of excess phase, we set to {NO_POLE:g} rad/s")
        if fit["crossings"] > 1:
            info(f"b{cell} code {code} loop crosses 0 dB downwards {fit['crossings']} times, the first is used")
    return figures


def measure_offset(log, supply):
    """Comparator threshold from both ways of the ramp."""
    inputs, decisions = read_decisions(log, supply)
    half = len(inputs) // 2
    rising, falling = threshold(inputs[:half], decisions[:half]), threshold(inputs[half:], decisions[half:])
    step = np.median(np.abs(np.diff(inputs[:half])))
    info(f"cmp threshold {1e3 * rising:.4f} mV rising, {1e3 * falling:.4f} mV falling, "
         f"read on a {1e3 * step:.3f} mV ramp step")
    for name, leg in (("rising", decisions[:half]), ("falling", decisions[half:])):
        if switches(leg) > 1:
            info(f"cmp decisions on the {name} ramp change {switches(leg)} times, not once")
    return threshold(inputs, decisions)


def measure_resolution(log, supply):
    """Comparator resolution from both ways of the ramp."""
    inputs, decisions = read_decisions(log, supply)
    wrong = np.count_nonzero((decisions == 1) != (inputs > 0))
    value = resolution(inputs, decisions)
    info(f"cmp resolution {1e3 * value:.3f} mV, {wrong} of {len(inputs)} decisions against the input's sign")
    return value


def write_params(path, values):
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    lines = [f"# channel model parameters at corner {corner}, {values['vdd']:g} V, {values['temp']:g} C",
             "# measured by model/model_params.py, SI units"]
    lines += [f"{name} {value:.9g}" for name, value in ordered(values)]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def ordered(values):
    """Parameters in the order of the model's file."""
    names = ["chip_period", "vdd", "temp"]
    for cell in (1, 2):
        names += [f"b{cell}_{name}" for name in ("r1", "r2", "r3", "a0")]
        names += [f"b{cell}_{name}_{code}" for name in ("c1", "c2", "cs", "wp", "we") for code in CODES]
    names += ["stim_level", "stim_r", "mux_r", "bench_r", "cmp_offset"]
    names += [f"f3db_transistor_hz_code{code}" for code in LOOP_CODES]
    return [(name, values[name]) for name in names]


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"model_params: {missing} is not set", file=sys.stderr)
        return 1
    try:
        values = extract(folder, header, netlist)
    except (ParamsError, OSError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
