"""Tests of the model bench's comparison."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import model_bench  # noqa: E402


def test_worst_error_keeps_sign():
    print("largest model error over the codes, with its sign")
    transistor = {0: 3.0e6, 13: 2.1e6, 31: 1.5e6}
    model = {0: 3.03e6, 13: 2.1e6, 31: 1.44e6}
    error, code = model_bench.worst_error(model, transistor)
    assert code == 31 and error == pytest.approx(-4.0)


def test_worst_error_in_both_orders():
    print("the same worst whichever code comes first")
    transistor = {0: 2.0e6, 31: 2.0e6}
    for model in ({0: 2.02e6, 31: 1.95e6}, {31: 1.95e6, 0: 2.02e6}):
        error, code = model_bench.worst_error(model, dict(reversed(list(transistor.items()))))
        assert code == 31 and error == pytest.approx(-2.5)


def test_factor_of_two_is_seen():
    print("a model at twice the transistor cutoff")
    error, _ = model_bench.worst_error({13: 4.2e6}, {13: 2.1e6})
    assert error == pytest.approx(100.0)


@pytest.mark.parametrize("model, transistor", [
    ({}, {}),
    ({0: 2e6}, {13: 2e6}),
    ({0: 2e6}, {0: 0.0}),
    ({0: float("nan")}, {0: 2e6}),
])
def test_missing_or_bad_cutoffs_fail(model, transistor):
    print(f"refusing model {model} against {transistor}")
    with pytest.raises(model_bench.BenchError):
        model_bench.worst_error(model, transistor)


def test_figures():
    print("reading figures from a model log")
    values = model_bench.figures("info: 130 steps\nf3db_model_hz_code0 = 2.959156e+06\ncal_fine_code = 24\n")
    assert values == {"f3db_model_hz_code0": 2.959156e6, "cal_fine_code": 24.0}
    with pytest.raises(model_bench.BenchError):
        model_bench.figures("cal_fine_code = twelve\n")
