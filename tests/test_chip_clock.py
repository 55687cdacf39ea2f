"""Chip clock model tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import chip_clock as model  # noqa: E402

CLOCK = 10.9525e6


def write_stream(path, flip=None, header=model.STREAM_HEADER):
    lines = [header]
    for chop, mode in ((0, "low"), (1, "high")):
        chips = model.own_stream(mode)
        for cycle, chip in enumerate(chips):
            if flip == (chop, cycle):
                chip ^= 1
            lines.append("%d %d %d 16 1" % (chop, cycle, chip))
    path.write_text("\n".join(lines) + "\n")
    return path


# LFSR and streams

def test_lfsr_first_chips():
    first = [1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 1, 1, 0, 0]
    assert list(model.lfsr(20)) == first


def test_lfsr_period_and_balance():
    chips = model.lfsr(126)
    assert np.array_equal(chips[:63], chips[63:])
    assert chips[:63].sum() == 32


def test_streams_complement_where_planned():
    low, high = model.own_stream("low"), model.own_stream("high")
    assert low.size == 365 and high.size == 730
    assert np.array_equal(low[:365], high[:365])
    assert np.array_equal(high[365:], 1 - model.lfsr(729)[364:])


# Channel

def test_nominal_cutoff():
    assert model.f3db([1.0])[0] == pytest.approx(2.109e6, rel=2e-3)
    assert model.f3db([2.0])[0] == pytest.approx(model.f3db([1.0])[0] / 2, rel=1e-6)


def test_finite_ugf_lowers_the_cutoff():
    assert model.f3db([1.0], 130e6)[0] < 0.99 * model.f3db([1.0])[0]


def test_lag_linear_zero_near_10p55_mhz():
    grid = np.linspace(9.0e6, 12.0e6, 301)
    values = model.lag_coefficient(grid)
    assert values[0] < 0 < values[-1]
    turn = np.nonzero(np.diff(np.sign(values)))[0]
    assert turn.size == 1
    assert grid[turn[0]] == pytest.approx(10.55e6, rel=5e-3)


def test_one_bit_crossing_and_bit_order():
    period = model.own_stream("low")[model.LAG:model.LAG + model.PERIOD]
    forward = model.crossing(period)
    assert forward == pytest.approx(10.85e6, rel=5e-3)
    reverse = model.crossing(period[::-1])
    assert abs(reverse / forward - 1) > 0.01


def test_r5_sign_follows_rc():
    period = model.own_stream("low")[model.LAG:model.LAG + model.PERIOD]
    assert model.periodic_r5(period, [CLOCK], scale=1.15)[0] > 0
    assert model.periodic_r5(period, [CLOCK], scale=0.87)[0] < 0


# Search and result rules

def test_bracket_rule_unequal_both_orders():
    assert model.search_result(12, -1, 3, "upper") == (12, False)
    assert model.search_result(12, -3, 1, "upper") == (13, False)
    assert model.search_result(12, -1, 1, "upper") == (13, False)
    assert model.search_result(12, -1, 1, "lower") == (12, False)


def test_range_ends():
    assert model.search_result(0, 0, 1, "upper") == (1, False)
    assert model.search_result(0, 0, 3, "upper") == (0, True)
    assert model.search_result(0, 0, 5, "upper") == (0, True)
    assert model.search_result(31, -1, 0, "upper") == (31, True)


def test_average_rounds_up_in_both_orders():
    assert model.combine(13, 18, "up") == 16
    assert model.combine(18, 13, "up") == 16
    assert model.combine(13, 18, "down") == 15


def test_worst_picks_largest_magnitude_both_orders():
    assert model.worst((-3.0, 1.0, 0)) == 3.0
    assert model.worst((-1.0, 3.0, 0)) == 3.0


def test_calibration_lands_on_the_nearest_code():
    rc = np.array([0.80, 1.0, 1.20])
    outcome = model.calibrate(rc, CLOCK, "low")
    assert np.abs(outcome["code"] - model.nearest_code(rc)).max() <= 1
    assert np.abs(model.cutoff_error(rc, outcome["code"])).max() < 2.0
    assert not outcome["oor"].any()


def test_chop_high_equals_chop_low_without_offset():
    rc = np.array([0.85, 1.1])
    low = model.calibrate(rc, CLOCK, "low")
    high = model.calibrate(rc, CLOCK, "high")
    assert np.array_equal(low["code"], high["code"])


def test_offset_pushes_chop_low_both_ways():
    rc = np.array([1.0])
    plus = model.calibrate(rc, CLOCK, "low", 15e-3)["code"][0]
    minus = model.calibrate(rc, CLOCK, "low", -15e-3)["code"][0]
    assert plus < minus


# RTL stream input

def test_missing_stream_fails(tmp_path):
    with pytest.raises(ValueError):
        model.read_stream(tmp_path / "none.txt")
    assert model.main(["--stream", str(tmp_path / "none.txt")]) == 1


def test_garbled_stream_fails(tmp_path):
    bad_header = write_stream(tmp_path / "header.txt", header="# something else")
    with pytest.raises(ValueError):
        model.read_stream(bad_header)
    text = write_stream(tmp_path / "text.txt").read_text().replace("0 5 1 16 1", "0 5 x 16 1", 1)
    (tmp_path / "text.txt").write_text(text)
    with pytest.raises(ValueError):
        model.read_stream(tmp_path / "text.txt")
    short = "\n".join(write_stream(tmp_path / "short.txt").read_text().splitlines()[:300])
    (tmp_path / "short.txt").write_text(short + "\n")
    with pytest.raises(ValueError):
        model.read_stream(tmp_path / "short.txt")


def test_stream_that_departs_from_the_lfsr_fails(tmp_path):
    for flip in ((0, 40), (1, 400)):
        path = write_stream(tmp_path / "flip.txt", flip=flip)
        assert model.main(["--stream", str(path), "--clock", str(CLOCK)]) == 1


def test_param_file(tmp_path):
    stream = write_stream(tmp_path / "stream.txt")
    include = tmp_path / "tchip.inc"
    assert model.main(["--stream", str(stream), "--clock", str(CLOCK), "--param", str(include)]) == 0
    lines = include.read_text().splitlines()
    assert lines[0] == "* generated by scripts/chip_clock.py"
    assert lines[1] == ".param tchip=%.6g" % (1 / CLOCK)
