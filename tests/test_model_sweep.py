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
    print("reading five-bit cases: an odd code only as the mean of two searches")
    case = model_sweep.parse_case(case_line(fine=0, code=62, oor=1, chips=730))
    assert case["fine"] == 0 and case["code"] == 62 and case["oor"] == 1
    assert model_sweep.parse_case(case_line(fine=0, code=25, chips=730))["code"] == 25
    with pytest.raises(model_sweep.SweepError):
        model_sweep.parse_case(case_line(fine=0, chop=0, code=25, chips=365))


def test_spread_referred_to_typical():
    print("a corner with R 10 % and C 20 % above typical runs the typical spread at its own scales")
    case = model_sweep.parse_case(case_line(r_scale=0.85 / 1.1, c_scale=1.05 / 1.2), 1.1, 1.2)
    assert case["r_pct"] == -15 and case["c_pct"] == 5
    swapped = model_sweep.parse_case(case_line(r_scale=0.85 / 1.1, c_scale=1.05 / 1.2), 1.2, 1.1)
    assert (swapped["r_pct"], swapped["c_pct"]) != (-15, 5)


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


def corner_case(corner, r_pct, c_pct, offset, hz, fine=1, chop=1, oor=0):
    case = model_sweep.parse_case(case_line(r_scale=1 + r_pct / 100, c_scale=1 + c_pct / 100, fine=fine, chop=chop,
                                            offset=offset, oor=oor, hz=hz))
    return dict(case, corner=corner)


def test_summary_of_one_corner_and_mode():
    print("worst inside +-15 % per corner, mode and offset, and the count within 1 %")
    cases = [corner_case("tt", 0, 0, 0.0, 2.12e6), corner_case("tt", 15, -15, 10.0, 2.08e6),
             corner_case("tt", -15, 0, -10.0, 2.13e6), corner_case("tt", 20, 0, 0.0, 1.90e6),
             corner_case("tt", 0, 5, 0.0, 2.11e6, oor=1), corner_case("ss_cold", 0, 0, 0.0, 2.30e6),
             corner_case("tt", 0, 0, 0.0, 2.40e6, chop=0)]
    line = model_sweep.summary(cases, "tt", 1, 1, "fine, chop high")
    assert line.startswith("tt, fine, chop high: worst -1.42 % inside +-15 % at R +15 % C -15 % offset 10 mV")
    assert "+0.47 % at 0 mV, +0.95 % at -10 mV, -1.42 % at 10 mV" in line
    assert "2 of 4 within 1 %" in line
    reversed_line = model_sweep.summary(cases[::-1], "tt", 1, 1, "fine, chop high")
    assert reversed_line == line


def test_corners_need_one_typical_file(tmp_path):
    print("refusing corners without tt, with tt twice, or with a garbled file")
    body = "".join(f"b{cell}_r{index} 20000\n" for cell in (1, 2) for index in (1, 2, 3))
    body += "".join(f"b{cell}_c{index}_26 1e-12\n" for cell in (1, 2) for index in (1, 2))
    typical = tmp_path / "tt.params"
    typical.write_text("# channel model parameters at corner tt, 1.8 V, 27 C\n" + body)
    slow = tmp_path / "ss.params"
    slow.write_text("# channel model parameters at corner ss_cold, 1.62 V, -20 C\n"
                    + body.replace("20000", "22000").replace("1e-12", "1.2e-12"))
    corners = model_sweep.read_corners([slow, typical])
    assert [corner.name for corner in corners] == ["ss_cold", "tt"]
    assert corners[0].r_ratio == pytest.approx(1.1) and corners[0].c_ratio == pytest.approx(1.2)
    with pytest.raises(model_sweep.SweepError):
        model_sweep.read_corners([slow])
    with pytest.raises(model_sweep.SweepError):
        model_sweep.read_corners([typical, typical])
    garbled = tmp_path / "garbled.params"
    garbled.write_text("# channel model parameters at corner ff_hot, 1.98 V, 85 C\nb1_r1 twenty\n")
    with pytest.raises(model_sweep.SweepError):
        model_sweep.read_corners([typical, garbled])
    with pytest.raises(model_sweep.SweepError):
        model_sweep.read_corners([typical, tmp_path / "none.params"])
