"""Tests of the model sweep's case reader."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import model_sweep  # noqa: E402


def case_line(r_scale=1.0, c_scale=1.0, fine=1, chop=1, offset=0.0, code=25, oor=0, done=1, chips=876,
              hz=2.1176e6):
    error = 100 * (hz / 2.11e6 - 1)
    return (f"case {r_scale:.3f} {c_scale:.3f} {fine} {chop} {offset:.1f} {code} {oor} {done} {chips} "
            f"{hz:.6e} {error:.4f}")


def test_known_case():
    print("reading one case line")
    case = model_sweep.parse_case(case_line(r_scale=0.85, c_scale=1.2, chop=0, offset=-10.0, code=47, chips=438))
    assert case["r_pct"] == -15 and case["c_pct"] == 20
    assert case["fine"] == 1 and case["chop"] == 0 and case["offset_mv"] == -10.0
    assert case["code"] == 47 and case["chips"] == 438
    assert case["f3db_mhz"] == pytest.approx(2.1176, abs=1e-4)
    assert case["error_pct"] == pytest.approx(0.3602, abs=1e-3)


def test_five_bit_case():
    print("reading a five-bit case, and refusing an odd five-bit code")
    case = model_sweep.parse_case(case_line(fine=0, code=62, oor=1, chips=730))
    assert case["fine"] == 0 and case["code"] == 62 and case["oor"] == 1
    with pytest.raises(model_sweep.SweepError):
        model_sweep.parse_case(case_line(fine=0, code=25))


def test_cases_of_one_mode():
    print("picking the cases of one mode")
    cases = [model_sweep.parse_case(case_line(fine=fine, chop=chop, code=24)) for fine in (0, 1) for chop in (0, 1)]
    picked = model_sweep.mode_cases(cases, 0, 1)
    assert len(picked) == 1 and picked[0]["fine"] == 0 and picked[0]["chop"] == 1


def test_verdicts():
    print("judging cases against the 5 % limit")
    assert model_sweep.verdict(model_sweep.parse_case(case_line(hz=2.20e6))) == "pass"
    assert model_sweep.verdict(model_sweep.parse_case(case_line(hz=2.25e6))) == "fail"
    assert model_sweep.verdict(model_sweep.parse_case(case_line(hz=1.99e6))) == "fail"
    assert model_sweep.verdict(model_sweep.parse_case(case_line(oor=1))) == "oor"
    assert model_sweep.verdict(model_sweep.parse_case(case_line(done=0))) == "no done"


def test_worst_in_both_orders():
    print("picking the worst case in both orders")
    high = model_sweep.parse_case(case_line(hz=2.17e6))
    low = model_sweep.parse_case(case_line(hz=2.02e6))
    assert model_sweep.worst([high, low]) is low
    assert model_sweep.worst([low, high]) is low
    with pytest.raises(model_sweep.SweepError):
        model_sweep.worst([])


@pytest.mark.parametrize("line", [
    "case 1.000 1.000 1 1 0.0 25 0 1 876 2.1e6",
    "case 1.000 1.000 1 0.0 12 0 1 2.1e6 0.5",
    "case 1.000 1.000 1 1 0.0 twelve 0 1 876 2.1e6 0.5",
    "case 1.000 1.000 1 1 0.0 64 0 1 876 2.1e6 0.5",
    "case 1.000 1.000 1 1 0.0 25 0 1 876 nan 0.5",
    "case 1.000 1.000 2 1 0.0 25 0 1 876 2.1e6 0.5",
    "case 1.000 1.000 1 1 0.0 25 0 1 0 2.1e6 0.5",
    "cas 1.000 1.000 1 1 0.0 25 0 1 876 2.1e6 0.5",
])
def test_garbled_lines_fail(line):
    print(f"refusing {line!r}")
    with pytest.raises(model_sweep.SweepError):
        model_sweep.parse_case(line)
