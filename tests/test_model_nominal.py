"""Tests of the nominal model parameters."""

import cmath
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import model_nominal  # noqa: E402


def test_amplifier_meets_its_crossover_and_margin():
    print("two-pole amplifier at 130 MHz and 55 degrees")
    dominant, second = model_nominal.amplifier_poles(130e6, 55.0, 1000.0)
    s = 2j * math.pi * 130e6
    gain = 1000.0 * dominant * second / ((s + dominant) * (s + second))
    assert abs(gain) == pytest.approx(1.0, rel=1e-9)
    assert 180 + math.degrees(cmath.phase(gain)) == pytest.approx(55.0, abs=1e-6)


def test_arrays_span_the_trim_range():
    print("six-bit arrays from 0.70 to 1.44 of nominal")
    values = model_nominal.parameters(93e-9)
    assert values["b1_c1_0"] == pytest.approx(0.70 * 6.12e-12)
    assert values["b2_c2_63"] == pytest.approx((0.70 + 0.75 * 63 / 64) * 0.96e-12)
    assert values["b1_c2_26"] == pytest.approx(1.0046875 * 2.33e-12)
    assert values["b2_c1_27"] / values["b2_c1_26"] == pytest.approx(1 + 0.75 / 64 / 1.0046875)
    assert "b1_c1_64" not in values


def test_clock_include(tmp_path):
    print("reading tchip, and refusing an include without it")
    good = tmp_path / "good.inc"
    good.write_text("* generated\n.param tchip=9.2994e-08\n")
    assert model_nominal.chip_period(good) == pytest.approx(92.994e-9)
    bad = tmp_path / "bad.inc"
    bad.write_text("* generated\n.param tclock=9e-08\n")
    with pytest.raises(ValueError):
        model_nominal.chip_period(bad)
