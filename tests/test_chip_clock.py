"""Chip clock model tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))

import chip_clock as model  # noqa: E402
import model_nominal  # noqa: E402

CLOCK = 10.8e6
NOMINAL_RATIO = 0.70 + 0.75 * 26 / 64


@pytest.fixture(scope="module")
def ideal():
    """Nominal channel with amplifiers far faster than the filter."""
    return model_nominal.parameters(1 / CLOCK, crossover_hz=100e9, dc_gain=1e6)


@pytest.fixture(scope="module")
def nominal():
    """Nominal channel with the 130 MHz amplifiers of the budget."""
    return model_nominal.parameters(1 / CLOCK)


def write_stream(path, flip=None, header=model.STREAM_HEADER, code=32):
    lines = [header]
    for fine in (0, 1):
        for chop in (0, 1):
            for cycle, chip in enumerate(model.own_stream(fine, chop)):
                if flip == (fine, chop, cycle):
                    chip ^= 1
                lines.append(f"{chop} {fine} {cycle} {chip} {code} 1")
    path.write_text("\n".join(lines) + "\n")
    return path


def write_params(path, values):
    path.write_text("# channel model parameters at corner tt, 1.8 V, 27 C\n"
                    + "".join(f"{name} {value:.9g}\n" for name, value in values.items()))
    return path


# LFSR and streams

def test_lfsr_first_chips():
    print("first chips of the LFSR from all ones")
    first = [1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 1, 1, 0, 0]
    assert list(model.lfsr(20)) == first


def test_lfsr_period_and_balance():
    print("one period of 63 chips with 32 ones")
    chips = model.lfsr(126)
    assert np.array_equal(chips[:63], chips[63:])
    assert chips[:63].sum() == 32


def test_stream_lengths_of_every_mode():
    print("chips per calibration: 365, 730 five-bit and 438, 876 fine")
    lengths = {(fine, chop): model.own_stream(fine, chop).size for fine in (0, 1) for chop in (0, 1)}
    assert lengths == {(0, 0): 365, (0, 1): 730, (1, 0): 438, (1, 1): 876}


def test_second_search_runs_on_the_complement():
    print("the chopped second search starts on the complement at the end of the first")
    for fine, first in ((0, 365), (1, 438)):
        low, high = model.own_stream(fine, 0), model.own_stream(fine, 1)
        assert np.array_equal(high[:first], low)
        assert np.array_equal(high[first:], 1 - model.lfsr(high.size - 1)[first - 1:])


# Channel equations

def test_constant_stimulus_settles_at_unit_gain(ideal):
    print("a held chip of 1 settles at +2 stim_level differential, 0 at -2")
    phi, gamma = model.discretise(ideal, [26], [1.0], CLOCK)
    for chip, sign in ((1.0, 1), (-1.0, -1)):
        state = np.zeros(model.NODES)
        for _ in range(300):
            state = phi[0] @ state + gamma[0] * chip
        assert 2 * state[7] == pytest.approx(sign * 2 * ideal["stim_level"], rel=1e-3)
        assert model.decide(ideal, state, 0.0) == (sign > 0)


def test_comparator_offset_and_output_offset_cancel(ideal):
    print("an output offset equal to the comparator offset leaves the decision at zero input")
    values = dict(ideal, cmp_offset=2e-3)
    state = np.zeros(model.NODES)
    assert not model.decide(values, state, 1.9e-3)
    assert model.decide(values, state, 2.1e-3)


def test_one_bit_crossing_of_the_ideal_channel(ideal):
    print("R(5) of the ideal channel at nominal C changes sign near 10.85 MHz, and depends on the chip order")
    period = model.own_stream(1, 0)[model.LAG:model.LAG + model.PERIOD]
    forward = model.crossing(ideal, period, code=26, scale=1 / NOMINAL_RATIO)
    assert forward == pytest.approx(10.85e6, rel=5e-3)
    assert model.crossing(ideal, period, code=26) == pytest.approx(forward / NOMINAL_RATIO, rel=2e-3)
    reverse = model.crossing(ideal, period[::-1], code=26, scale=1 / NOMINAL_RATIO)
    assert abs(reverse / forward - 1) > 0.01


def test_finite_amplifiers_lower_the_crossing(ideal, nominal):
    print("130 MHz amplifiers move the sign change to a lower clock")
    period = model.own_stream(1, 0)[model.LAG:model.LAG + model.PERIOD]
    assert model.crossing(nominal, period) < 0.98 * model.crossing(ideal, period)


def test_r5_sign_follows_rc(ideal):
    print("R(5) > 0 where the cutoff is low, < 0 where it is high")
    period = model.own_stream(1, 0)[model.LAG:model.LAG + model.PERIOD]
    assert model.periodic_r5(ideal, period, [CLOCK], scale=1.1)[0] > 0
    assert model.periodic_r5(ideal, period, [CLOCK], scale=0.9)[0] < 0


def test_cutoff_error_of_the_nominal_code(ideal):
    print("cutoff error at code 26 against 2.11 MHz, and twice the RC halves the cutoff")
    cutoffs = model.Cutoffs(ideal)
    error = cutoffs.error(1.0, 26)
    assert -1.5 < error < 0.0
    assert (100 + cutoffs.error(2.0, 26)) == pytest.approx((100 + error) / 2, rel=2e-3)
    assert cutoffs.error(1.0, 0) > 35 and cutoffs.error(1.0, 63) < -25


# Search and result rules

def test_bracket_rule_unequal_both_orders():
    print("the smaller |R(5)| wins, the upper code on a tie")
    assert model.search_result(24, -1, 3, 1) == (24, False)
    assert model.search_result(24, -3, 1, 1) == (25, False)
    assert model.search_result(24, -1, 1, 1) == (25, False)
    assert model.search_result(24, -1, 3, 0) == (24, False)
    assert model.search_result(24, -3, 1, 0) == (26, False)


def test_range_ends_of_both_modes():
    print("code 0 counts as -1, and the top code is out of range")
    assert model.search_result(0, 0, 1, 1) == (1, False)
    assert model.search_result(0, 0, 3, 1) == (0, True)
    assert model.search_result(0, 0, 1, 0) == (2, False)
    assert model.search_result(0, 0, 3, 0) == (0, True)
    assert model.search_result(63, -1, 0, 1) == (63, True)
    assert model.search_result(62, -1, 0, 0) == (62, True)


def test_average_in_steps_of_the_mode_both_orders():
    print("the chopped average rounds up, in steps of two with fine low")
    assert model.combine(27, 34, 1) == model.combine(34, 27, 1) == 31
    assert model.combine(27, 28, 1) == 28
    assert model.combine(26, 36, 0) == model.combine(36, 26, 0) == 32
    assert model.combine(26, 34, 0) == 30


def test_worst_keeps_the_sign_in_both_orders():
    print("the worst error is the largest magnitude, with its sign")
    assert model.worst([-3.0, 1.0]) == model.worst([1.0, -3.0]) == -3.0
    assert model.worst([-1.0, 3.0]) == 3.0
    with pytest.raises(ValueError):
        model.worst([])


def test_calibration_lands_near_the_nearest_code(ideal):
    print("both modes end within one step of their code with the least error")
    rc = np.array([0.80, 1.0, 1.20])
    cutoffs = model.Cutoffs(ideal)
    for fine, step in ((1, 1), (0, 2)):
        outcome = model.calibrate(ideal, rc, 10.85e6, fine, 0)
        assert not outcome["oor"].any()
        assert all(code % step == 0 for code in outcome["code"])
        for product, code in zip(rc, outcome["code"]):
            nearest = min(range(0, 64, step), key=lambda candidate: abs(cutoffs.error(product, candidate)))
            assert abs(code - nearest) <= step
        assert np.abs(cutoffs.errors(rc, outcome["code"])).max() < 2.5 * step


def test_chop_high_equals_chop_low_without_offset(ideal):
    print("with no offset the complement search gives the same code")
    rc = np.array([0.85, 1.1])
    for fine in (0, 1):
        low = model.calibrate(ideal, rc, CLOCK, fine, 0)
        high = model.calibrate(ideal, rc, CLOCK, fine, 1)
        assert np.array_equal(low["code"], high["code"])
        assert np.array_equal(high["searches"][0], high["searches"][1])


def test_offset_pushes_the_two_searches_apart(ideal):
    print("an output offset moves chop low, and the chopped searches in opposite directions")
    rc = np.array([1.0])
    plus = model.calibrate(ideal, rc, CLOCK, 1, 0, 15e-3)["code"][0]
    minus = model.calibrate(ideal, rc, CLOCK, 1, 0, -15e-3)["code"][0]
    assert plus < minus
    searches = model.calibrate(ideal, rc, CLOCK, 1, 1, 15e-3)["searches"][:, 0]
    assert searches[0] < searches[1]


def test_out_of_range_and_bottom_are_not_judged(ideal):
    print("results out of range or below the lowest estimated code are left out of the clock choice")
    rc = np.array([0.5, 1.0, 1.8])
    outcome = model.calibrate(ideal, rc, CLOCK, 1, 1)
    errors, kept = model.judged_errors(model.Cutoffs(ideal), rc, outcome)
    assert list(kept) == [False, True, False]
    assert outcome["code"][0] == 63 and outcome["oor"][0]
    assert outcome["code"][2] == 0 and outcome["bottom"][2]
    assert errors.size == 1


# Inputs and outputs

def test_params_of_five_bits_fail(tmp_path, nominal):
    print("a parameter file without the six-bit codes, or garbled, is refused")
    five = {name: value for name, value in nominal.items() if not name.endswith(("_40", "_63"))}
    with pytest.raises(ValueError):
        model.read_params(write_params(tmp_path / "five.params", five))
    garbled = write_params(tmp_path / "garbled.params", nominal)
    garbled.write_text(garbled.read_text().replace("stim_level 0.2", "stim_level two"))
    with pytest.raises(ValueError):
        model.read_params(garbled)
    assert model.read_params(write_params(tmp_path / "good.params", nominal))["b2_c1_63"] > 0
    assert model.params_corner(tmp_path / "good.params") == "tt"


def test_missing_stream_fails(tmp_path, nominal):
    print("no stream, no clock")
    params = write_params(tmp_path / "model.params", nominal)
    with pytest.raises(ValueError):
        model.read_stream(tmp_path / "none.txt")
    assert model.main([str(params), "--stream", str(tmp_path / "none.txt")]) == 1


def test_garbled_stream_fails(tmp_path):
    print("refusing a wrong header, a letter, a seven-bit code and a short stream")
    with pytest.raises(ValueError):
        model.read_stream(write_stream(tmp_path / "header.txt", header="# baton_ctrl chip stream: chop cycle chip code busy"))
    text = write_stream(tmp_path / "text.txt").read_text()
    (tmp_path / "text.txt").write_text(text.replace("0 0 5 1 32 1", "0 0 5 x 32 1", 1))
    with pytest.raises(ValueError):
        model.read_stream(tmp_path / "text.txt")
    with pytest.raises(ValueError):
        model.read_stream(write_stream(tmp_path / "code.txt", code=64))
    short = "\n".join(write_stream(tmp_path / "short.txt").read_text().splitlines()[:2000])
    (tmp_path / "short.txt").write_text(short + "\n")
    with pytest.raises(ValueError):
        model.read_stream(tmp_path / "short.txt")


def test_stream_that_departs_from_the_lfsr_fails(tmp_path, nominal):
    print("a flipped chip in any mode's stream stops the run")
    params = write_params(tmp_path / "model.params", nominal)
    for flip in ((0, 0, 40), (0, 1, 400), (1, 0, 437), (1, 1, 800)):
        path = write_stream(tmp_path / "flip.txt", flip=flip)
        assert model.main([str(params), "--stream", str(path), "--clock", str(CLOCK)]) == 1


def test_include_and_case_files(tmp_path, nominal):
    print("the include holds tchip, and the case table its header and one decision a strobe")
    params = write_params(tmp_path / "model.params", nominal)
    stream = write_stream(tmp_path / "stream.txt")
    include = tmp_path / "tchip.inc"
    case = tmp_path / "case.txt"
    assert model.main([str(params), "--stream", str(stream), "--clock", str(CLOCK), "--include", str(include),
                       "--case", str(case), "--case-fine", "1", "--case-chop", "1", "--case-rc", "1.1",
                       "--case-offset-mv=10"]) == 0
    lines = include.read_text().splitlines()
    assert lines[0].startswith("* generated by scripts/chip_clock.py")
    assert lines[1] == ".param tchip=%.6g" % (1 / CLOCK)
    assert model.read_clock(include) == pytest.approx(CLOCK, rel=1e-6)

    lines = case.read_text().splitlines()
    assert lines[0].startswith("# generated by scripts/chip_clock.py") and "fine 1, chop 1" in lines[0]
    keys = [line.split()[0] for line in lines[1:6]]
    assert keys == ["code", "oor", "chop", "fine", "cycles"]
    header = {line.split()[0]: int(line.split()[1]) for line in lines[1:6]}
    assert header["cycles"] == 876 == len(lines) - 6
    assert header["fine"] == 1 and header["chop"] == 1 and 0 <= header["code"] < 64
    assert set(lines[6:]) == {"0", "1"}


def test_include_without_tchip_fails(tmp_path):
    print("refusing an include without tchip")
    bad = tmp_path / "bad.inc"
    bad.write_text("* generated\n.param tclock=9e-08\n")
    with pytest.raises(ValueError):
        model.read_clock(bad)
