"""Tests of the channel model's parameter extraction."""

import importlib.util
import math
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "model" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


params = load("model_params")
network = load("model_network")

FREQUENCY = 2.11e6
OMEGA = 2 * math.pi * FREQUENCY
PARTS = {"r1": 20.1e3, "r2": 19.8e3, "r3": 20.4e3, "c1": 6.2e-12, "c2": 2.3e-12, "cs": 0.06e-12}
SWEEP = np.logspace(3, math.log10(3e9), 131)


def admittances(parts, omega=OMEGA):
    """Half-circuit admittances (node, drive) of a network of known parts."""
    g1, g2, g3 = (1 / parts[name] for name in ("r1", "r2", "r3"))
    return {("x", "x"): g1 + g2 + g3 + 1j * omega * parts["c1"], ("in", "x"): -g1, ("sum", "x"): -g2,
            ("out", "x"): -g3, ("x", "sum"): -g2, ("in", "sum"): 0j,
            ("sum", "sum"): g2 + 1j * omega * (parts["c2"] + parts["cs"]), ("out", "sum"): -1j * omega * parts["c2"]}


def model_values(a0=1000.0, wp=2 * math.pi * 150e3, we=2 * math.pi * 600e6, code=26):
    values = {f"b1_{name}": PARTS[name] for name in ("r1", "r2", "r3")}
    values.update({f"b1_{name}_{code}": PARTS[name] for name in ("c1", "c2", "cs")})
    values.update({"b1_a0": a0, f"b1_wp_{code}": wp, f"b1_we_{code}": we})
    return values


# ---- Network ----------------------------------------------------------------

def test_network_values_recover_known_parts():
    values = params.network_values(admittances(PARTS), FREQUENCY)
    for name, value in PARTS.items():
        assert values[name] == pytest.approx(value, rel=1e-9), name


def test_network_values_catch_a_doubled_capacitance():
    doubled = dict(PARTS, c1=2 * PARTS["c1"])
    values = params.network_values(admittances(doubled), FREQUENCY)
    assert values["c1"] == pytest.approx(2 * PARTS["c1"], rel=1e-9)
    assert values["c2"] == pytest.approx(PARTS["c2"], rel=1e-9)


def test_network_values_reject_a_swapped_sign():
    swapped = admittances(PARTS)
    swapped[("out", "sum")] = -swapped[("out", "sum")]
    with pytest.raises(params.ParamsError):
        params.network_values(swapped, FREQUENCY)
    swapped = admittances(PARTS)
    swapped[("in", "x")] = -swapped[("in", "x")]
    with pytest.raises(params.ParamsError):
        params.network_values(swapped, FREQUENCY)


def network_log(codes, broken=None):
    lines = []
    for code in codes:
        for (node, drive), value in admittances(PARTS).items():
            susceptance = "nan" if (code, node, drive) == broken else f"{value.imag:.9g}"
            lines.append(f"network {code} {drive} {node} {value.real:.9g} {susceptance}")
    return "\n".join(lines) + "\n"


def test_network_log_reads_every_six_bit_code():
    matrix = params.network_matrix("Circuit: network\n" + network_log(range(64)))
    assert sorted(matrix) == list(range(64))
    assert params.network_values(matrix[63], FREQUENCY)["c2"] == pytest.approx(PARTS["c2"], rel=1e-6)


def test_network_log_of_five_bits_fails():
    with pytest.raises(params.ParamsError):
        params.network_matrix(network_log(range(32)))


def test_network_log_missing_a_code_fails():
    with pytest.raises(params.ParamsError):
        params.network_matrix(network_log([code for code in range(64) if code != 37]))


def test_network_log_with_nan_fails():
    with pytest.raises(params.ParamsError):
        params.network_matrix(network_log(range(64), broken=(7, "sum", "sum")))


def test_network_log_with_a_short_line_fails():
    with pytest.raises(params.ParamsError):
        params.network_matrix(network_log(range(64)) + "network 3 x x 1e-4\n")


# ---- Model equations --------------------------------------------------------

def test_feedback_matches_a_direct_solve():
    values = model_values()
    source = 163.0
    s = 1j * 2 * math.pi * 40e6
    gin, g2, g3 = 1 / (PARTS["r1"] + source), 1 / PARTS["r2"], 1 / PARTS["r3"]

    # Drive vo = 1 with vin grounded, unknowns vx and vs
    matrix = np.array([[gin + g2 + g3 + s * PARTS["c1"], -g2],
                       [-g2, g2 + s * (PARTS["c2"] + PARTS["cs"])]])
    vx, vs = np.linalg.solve(matrix, np.array([g3, s * PARTS["c2"]]))
    assert network.feedback(values, "b1_", 26, 40e6, source) == pytest.approx(vs, rel=1e-12)


def test_biquad_with_a_fast_amplifier_is_the_ideal_mfb():
    values = model_values(a0=1e9, wp=1e3, we=1e14)
    r1, r2, r3, c1, c2 = (PARTS[name] for name in ("r1", "r2", "r3", "c1", "c2"))
    for frequency in (1e3, 1e6, 2.11e6, 5e6):
        s = 2j * math.pi * frequency
        ideal = -(r3 / r1) / (s * s * r2 * r3 * c1 * c2 + s * c2 * (r2 + r3 + r2 * r3 / r1) + 1)
        assert network.biquad(values, "b1_", 26, frequency, 0.0) == pytest.approx(ideal, rel=1e-4)


def test_equation_cutoff_of_a_butterworth():
    cutoff = 2.11e6
    found = network.f3db(lambda frequency: 1 / (1 - (frequency / cutoff) ** 2 + 1j * math.sqrt(2) * frequency / cutoff))
    assert found == pytest.approx(cutoff, rel=1e-9)


def test_equation_cutoff_of_a_flat_response_fails():
    with pytest.raises(network.NetworkError):
        network.f3db(lambda frequency: np.ones_like(frequency) if np.ndim(frequency) else 1.0)


def test_params_file_with_a_garbled_line_fails(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("# corner tt\nvdd 1.8\nb1_r1 nan\n")
    with pytest.raises(network.NetworkError):
        network.read_params(path)
    path.write_text("vdd 1.8 V\n")
    with pytest.raises(network.NetworkError):
        network.read_params(path)


# ---- Amplifier fit ----------------------------------------------------------

def loop_of(a0, wp, we, source=163.0):
    values = model_values()
    beta = network.feedback(values, "b1_", 26, SWEEP, source)
    return network.amplifier(a0, wp, we, SWEEP) * beta, beta


def test_fit_recovers_a_two_pole_amplifier():
    a0, wp, we = 1000.0, 2 * math.pi * 150e3, 2 * math.pi * 600e6
    loop, beta = loop_of(a0, wp, we)
    fit = params.fit_amplifier(SWEEP, loop, beta)
    assert fit["a0"] == pytest.approx(a0, rel=0.01)
    assert fit["wp"] == pytest.approx(wp, rel=0.01)
    assert fit["we"] == pytest.approx(we, rel=0.01)
    assert fit["excess_deg"] > 0


def test_fit_reads_the_same_from_a_descending_sweep():
    loop, beta = loop_of(1000.0, 2 * math.pi * 150e3, 2 * math.pi * 600e6)
    rising = params.fit_amplifier(SWEEP, loop, beta)
    falling = params.fit_amplifier(SWEEP[::-1], loop[::-1], beta[::-1])
    for name in ("a0", "wp", "we", "crossover_hz", "pm_deg"):
        assert falling[name] == pytest.approx(rising[name], rel=1e-12), name


def test_fit_with_a_given_a0_keeps_it():
    loop, beta = loop_of(1000.0, 2 * math.pi * 150e3, 2 * math.pi * 600e6)
    fit = params.fit_amplifier(SWEEP, loop, beta, a0=1100.0)
    assert fit["a0"] == 1100.0
    assert fit["wp"] < 2 * math.pi * 150e3


def test_fit_without_excess_phase_keeps_one_pole():
    a0, wp = 1000.0, 2 * math.pi * 150e3
    loop, beta = loop_of(a0, wp, 1e16)
    fit = params.fit_amplifier(SWEEP, loop, beta)
    assert fit["we"] == params.NO_POLE
    assert fit["excess_deg"] <= 0
    assert fit["wp"] == pytest.approx(wp, rel=0.01)


def test_fit_of_positive_feedback_fails():
    loop, beta = loop_of(1000.0, 2 * math.pi * 150e3, 2 * math.pi * 600e6)
    with pytest.raises(params.ParamsError):
        params.fit_amplifier(SWEEP, -loop, beta)


def test_fit_of_a_loop_that_never_crosses_fails():
    loop, beta = loop_of(1000.0, 2 * math.pi * 150e3, 2 * math.pi * 600e6)
    with pytest.raises(params.ParamsError):
        params.fit_amplifier(SWEEP[:60], loop[:60], beta[:60])


def test_fit_with_nan_fails():
    loop, beta = loop_of(1000.0, 2 * math.pi * 150e3, 2 * math.pi * 600e6)
    loop[80] = complex("nan")
    with pytest.raises(params.ParamsError):
        params.fit_amplifier(SWEEP, loop, beta)


def test_first_downward_crossing_is_the_crossover():
    magnitude = np.array([4.0, 2.0, 0.5, 0.8, 2.0, 0.5, 0.25])
    frequency = np.logspace(0, 6, 7)
    crossings = params.downward_crossings(frequency, magnitude, 1.0)
    assert len(crossings) == 2
    assert math.exp(crossings[0]) == pytest.approx(10 ** 1.5, rel=1e-9)


def test_interpolation_between_three_codes():
    values = params.interpolate((0, 26, 63), (1.0, 2.3, 4.1))
    assert len(values) == 64
    assert values[0] == 1.0 and values[26] == pytest.approx(2.3) and values[63] == pytest.approx(4.1)
    assert values[13] == pytest.approx(1.65)
    assert values[44] == pytest.approx(2.3 + 1.8 * 18 / 37)


# ---- Transistor cutoff ------------------------------------------------------

def butterworth_sweep(cutoff):
    frequency = np.logspace(3, 7, 201)
    s = 1j * frequency / cutoff
    return frequency, 0.99 / (s * s + math.sqrt(2) * s + 1)


def test_sampled_cutoff_of_a_butterworth():
    frequency, response = butterworth_sweep(2.11e6)
    assert params.sampled_f3db(frequency, response) == pytest.approx(2.11e6, rel=1e-3)


def test_sampled_cutoff_from_a_descending_sweep():
    frequency, response = butterworth_sweep(1.5e6)
    assert params.sampled_f3db(frequency[::-1], response[::-1]) == pytest.approx(
        params.sampled_f3db(frequency, response), rel=1e-12)


def test_sampled_cutoff_of_a_flat_response_fails():
    frequency, response = butterworth_sweep(50e6)
    with pytest.raises(params.ParamsError):
        params.sampled_f3db(frequency, response)


def test_sampled_cutoff_with_nan_fails():
    frequency, response = butterworth_sweep(2.11e6)
    response[10] = complex("nan")
    with pytest.raises(params.ParamsError):
        params.sampled_f3db(frequency, response)


def test_response_file_with_nan_fails():
    with pytest.raises(params.ParamsError):
        params.read_response(CASES / "loop_nan.txt")


def test_response_file_without_an_imaginary_part_fails():
    with pytest.raises(params.ParamsError):
        params.read_response(CASES / "loop_two_columns.txt")


def test_missing_response_file_fails(tmp_path):
    with pytest.raises(params.ParamsError):
        params.read_response(tmp_path / "response_code13.txt")


# ---- Stimulus and comparator ------------------------------------------------

def test_stimulus_from_its_thevenin_source():
    level, resistance, step = 0.2, 20e3, 0.01
    figures = {"stim_current_high": level / resistance, "stim_current_low": -level / resistance,
               "stim_current_stepped": (-level - step) / resistance, "stim_step": step,
               "mux_current": 1 / 63.0}
    values = params.stim_values(figures)
    assert values["stim_level"] == pytest.approx(level, rel=1e-12)
    assert values["stim_r"] == pytest.approx(resistance, rel=1e-12)
    assert values["mux_r"] == pytest.approx(63.0, rel=1e-12)


def test_stimulus_with_the_step_reversed_fails():
    figures = {"stim_current_high": 1e-5, "stim_current_low": -1e-5, "stim_current_stepped": -0.95e-5,
               "stim_step": 0.01, "mux_current": 1 / 63.0}
    with pytest.raises(params.ParamsError):
        params.stim_values(figures)


def test_stimulus_log_without_mux_figure_fails():
    with pytest.raises(params.ParamsError):
        params.read_figures((CASES / "stim_no_mux.log").read_text(), ("stim_current_high", "mux_current"))


def test_stimulus_log_with_nan_fails():
    with pytest.raises(params.ParamsError):
        params.read_figures((CASES / "stim_nan.log").read_text(), ("stim_current_high", "stim_current_low"))


def ramp(offset, count=64, span=8e-3):
    step = 2 * span / count
    rising = -span + (np.arange(count) + 0.5) * step
    falling = span - np.arange(count) * step
    inputs = np.concatenate([rising, falling])
    return inputs, (inputs > offset).astype(int), step


def test_threshold_on_the_rising_ramp():
    inputs, decisions, step = ramp(0.3e-3)
    assert params.threshold(inputs[:64], decisions[:64]) == pytest.approx(0.3e-3, abs=step / 2)


def test_threshold_on_the_falling_ramp():
    inputs, decisions, step = ramp(-1.1e-3)
    assert params.threshold(inputs[64:], decisions[64:]) == pytest.approx(-1.1e-3, abs=step / 2)


def test_threshold_of_both_ramps_halves_the_step():
    for offset in np.linspace(-1e-3, 1e-3, 17):
        inputs, decisions, step = ramp(offset)
        assert params.threshold(inputs, decisions) == pytest.approx(offset, abs=step / 4 + 1e-12)


def test_threshold_outside_the_ramp_fails():
    inputs, decisions, _ = ramp(9e-3)
    with pytest.raises(params.ParamsError):
        params.threshold(inputs, decisions)


def legs(rising_edge, falling_edge, count=64, span=8e-3):
    """Ramp up and down with an edge of its own on each way, as a comparator with memory decides."""
    inputs, _, step = ramp(0.0, count, span)
    decisions = np.concatenate([inputs[:count] > rising_edge, inputs[count:] > falling_edge]).astype(int)
    return inputs, decisions, step


def test_resolution_known_edges():
    print("edges at +0.6 mV up and -0.4 mV down read as 0.6 mV, within a step above")
    inputs, decisions, step = legs(0.6e-3, -0.4e-3)
    assert 0.6e-3 <= params.resolution(inputs, decisions) <= 0.6e-3 + step
    print("twice the memory reads twice")
    inputs, decisions, step = legs(1.2e-3, -0.8e-3)
    assert 1.2e-3 <= params.resolution(inputs, decisions) <= 1.2e-3 + step
    print("the wider edge on the way down")
    inputs, decisions, step = legs(0.2e-3, -1.3e-3)
    assert 1.3e-3 <= params.resolution(inputs, decisions) <= 1.3e-3 + step


def test_resolution_of_an_offset_without_memory():
    print("an offset of -0.9 mV on both ways")
    inputs, decisions, step = ramp(-0.9e-3)
    assert 0.9e-3 <= params.resolution(inputs, decisions) <= 0.9e-3 + step
    print("edges straddling zero read as one step")
    inputs, decisions, step = legs(0.01e-3, -0.01e-3)
    assert params.resolution(inputs, decisions) == pytest.approx(step)


def test_resolution_in_both_ramp_orders():
    print("the same edges with the ramp going down first")
    inputs, decisions, _ = legs(0.6e-3, -0.4e-3)
    swapped = np.concatenate([inputs[64:], inputs[:64]]), np.concatenate([decisions[64:], decisions[:64]])
    assert params.resolution(*swapped) == pytest.approx(params.resolution(inputs, decisions))


def test_resolution_of_an_inverted_comparator_is_the_whole_ramp():
    print("decisions against the sign everywhere")
    inputs, decisions, step = ramp(0.0)
    assert params.resolution(inputs, 1 - decisions) >= 8e-3 - step


def test_resolution_needs_a_moving_ramp():
    inputs, decisions, _ = ramp(0.0)
    for bad in (np.zeros_like(inputs), inputs[:3]):
        with pytest.raises(params.ParamsError):
            params.resolution(bad, decisions[:len(bad)])
    with pytest.raises(params.ParamsError):
        params.resolution(inputs, decisions[:-2])


def test_resolution_from_a_garbled_log_fails():
    log = "decision 1 -1e-3 0\ndecision 2 -0.5e-3 0\ndecision 3 0.5e-3 x\ndecision 4 1e-3 1.8\n"
    with pytest.raises(params.ParamsError):
        params.measure_resolution(log, 1.8)
    with pytest.raises(params.ParamsError):
        params.measure_resolution((CASES / "cmp_unsettled.log").read_text(), 1.8)


def test_switch_count_finds_chatter():
    assert params.switches([0, 0, 1, 1]) == 1
    assert params.switches([1, 1, 0, 1, 0, 0]) == 3


def test_unsettled_decision_fails():
    with pytest.raises(params.ParamsError):
        params.read_decisions((CASES / "cmp_unsettled.log").read_text(), 1.8)


def test_decisions_out_of_order_fail():
    log = "decision 1 -1e-3 0\ndecision 3 -0.5e-3 0\ndecision 2 0.5e-3 1.8\ndecision 4 1e-3 1.8\n"
    with pytest.raises(params.ParamsError):
        params.read_decisions(log, 1.8)


# ---- Setup and output -------------------------------------------------------

def test_header_without_the_kit_fails():
    with pytest.raises(params.ParamsError):
        params.cell_library((CASES / "header_nokit.spice").read_text())
    with pytest.raises(params.ParamsError):
        params.cell_library("* tt\n.temp 27\n")


def test_header_settings():
    header = (CASES / "header_nokit.spice").read_text()
    assert params.header_setting(header, r"^\.param\s+vdd\s*=\s*(\S+)", "vdd") == 1.8
    assert params.header_setting(header, r"^\.temp\s+(\S+)", "temp") == 27
    with pytest.raises(params.ParamsError):
        params.header_setting(header, r"^\.param\s+vocm\s*=\s*(\S+)", "vocm")


def test_chip_period_of_the_project_clock():
    assert params.chip_period((ROOT / "benches" / "chip_clock.inc").read_text()) > 0
    with pytest.raises(params.ParamsError):
        params.chip_period("* no clock\n")


def test_extract_fails_on_a_netlist_without_the_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota a b\n.ends\n")
    with pytest.raises(params.ParamsError):
        params.extract(tmp_path, CASES / "header_nokit.spice", netlist)


def test_main_fails_without_its_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert params.main() == 1


def test_params_file_holds_every_model_name_once(tmp_path):
    values = {"chip_period": 93e-9, "vdd": 1.8, "temp": 27.0, "stim_level": 0.2, "stim_r": 20e3,
              "mux_r": 63.0, "bench_r": 100.0, "cmp_offset": 0.0}
    for cell in (1, 2):
        values.update({f"b{cell}_{name}": 20e3 for name in ("r1", "r2", "r3")})
        values[f"b{cell}_a0"] = 1000.0
        values.update({f"b{cell}_{name}_{code}": 1.0 for name in ("c1", "c2", "cs", "wp", "we")
                       for code in range(64)})
    values.update({f"f3db_transistor_hz_code{code}": 2e6 for code in (0, 26, 63)})
    path = tmp_path / "model.params"
    params.write_params(path, values)
    names = [line.split()[0] for line in path.read_text().splitlines() if not line.startswith("#")]
    assert len(names) == len(set(names)) == 6 + 2 * (4 + 5 * 64) + 2 + 3
    assert network.read_params(path) == values


def test_scaled_parameters_move_the_cutoff():
    print("R and C scaled as the model's testbench scales them")
    values = dict(model_values(a0=1e9, wp=1e3, we=1e14), b1_cs_26=0.0, stim_r=20e3)
    for name in ("r1", "r2", "r3"):
        values[f"b2_{name}"] = values[f"b1_{name}"]
    for name in ("c1", "c2", "cs", "wp", "we"):
        values[f"b2_{name}_26"] = values[f"b1_{name}_26"]
    values.update(b2_a0=1e9, bench_r=0.0, mux_r=0.0)
    scaled = network.scaled(values, r_scale=1.25, c_scale=1.6)
    assert scaled["b1_r2"] == pytest.approx(1.25 * values["b1_r2"])
    assert scaled["stim_r"] == pytest.approx(1.25 * 20e3)
    assert scaled["b2_c1_26"] == pytest.approx(1.6 * values["b2_c1_26"])
    assert scaled["b1_cs_26"] == values["b1_cs_26"] and scaled["b2_a0"] == values["b2_a0"]
    assert network.channel_f3db(scaled, 26) == pytest.approx(network.channel_f3db(values, 26) / 2, rel=1e-4)
