"""Tests of the biquad2 shape bench script."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("core_shape", ROOT / "benches" / "core_shape.py")
shape = importlib.util.module_from_spec(spec)
spec.loader.exec_module(shape)

CELLS = """* two cells
.subckt biquad2 a b
r1 a b 1k
.ends biquad2
.subckt biquad2x a b
r1 a b 2k
.ends
"""


def test_rename_touches_only_the_named_cell():
    text = shape.renamed(CELLS, "biquad2", "biquad2_schematic")
    assert ".subckt biquad2_schematic a b" in text
    assert ".ends biquad2_schematic" in text
    assert ".subckt biquad2x a b" in text
    assert text.count(".ends biquad2_schematic") == 1


def test_rename_of_the_real_schematic():
    text = shape.renamed((ROOT / "ip" / "biquad2.spice").read_text(), "biquad2", "biquad2_schematic")
    assert ".subckt biquad2_schematic inp inn" in text
    assert ".subckt biquad2 " not in text


def test_rename_of_a_missing_cell_fails():
    with pytest.raises(shape.ShapeError):
        shape.renamed(CELLS, "biquad1", "other")


def test_figures_read_names_and_values():
    values = shape.figures("noise\nf0_shift_pct_code26 = -0.125\nq_drawn_code0 = 1.35\n")
    assert values == {"f0_shift_pct_code26": -0.125, "q_drawn_code0": 1.35}


def test_garbled_figure_fails():
    with pytest.raises(shape.ShapeError):
        shape.figures("f0_shift_pct_code26 = nan%\n")


def test_unclosed_cell_fails():
    with pytest.raises(shape.ShapeError):
        shape.renamed(".subckt biquad2 a b\nr1 a b 1k\n.subckt other a\n.ends\n", "biquad2", "new")


def test_reference_uses_whole_fixed_parts():
    text = shape.reference((ROOT / "ip" / "biquad2.spice").read_text())
    assert "carray_14p79_nominal\n" in text and "carray_0p96_nominal\n" in text
    assert "xc1p xp vocm c0 c1 c2 c3 c4 c5 vdd vss carray_14p79_nominal" in text
    assert "xc2n outn sumn c0 c1 c2 c3 c4 c5 vdd vss carray_0p96_nominal" in text
    assert "fixed part, 10353.0 fF as 26 x 38.509 um" in text
    assert "fixed part, 672.0 fF as 2 x 32.471 um" in text
    assert "less" not in text


def test_bench_sweeps_both_ends_and_the_nominal_code():
    bench = (ROOT / "benches" / "core_shape.inc").read_text()
    assert "foreach code 0 26 63\n" in bench


def test_reference_without_arrays_fails():
    with pytest.raises(shape.ShapeError):
        shape.reference(".subckt biquad2 a b\nr1 a b 1k\n.ends biquad2\n")


def shifts(code0, code26, code63):
    return {"f0_shift_pct_code0": code0, "f0_shift_pct_code26": code26, "f0_shift_pct_code63": code63,
            "q_shift_pct_code0": 5.0}


def test_worst_shift_known_answer():
    assert shape.worst_shift(shifts(-0.24, -0.001, 0.41)) == 0.41


def test_worst_shift_keeps_the_sign():
    assert shape.worst_shift(shifts(-0.41, 0.02, 0.24)) == -0.41


@pytest.mark.parametrize("order", [(0.1, -0.2, 0.3), (0.3, -0.2, 0.1)])
def test_worst_shift_in_both_orders(order):
    assert shape.worst_shift(shifts(*order)) == 0.3


def test_worst_shift_reads_only_the_f0_shifts():
    values = shifts(0.1, 0.0, -0.1)
    values["f0_drawn_mhz_code0"] = 2.85
    assert shape.worst_shift(values) == 0.1


def test_worst_shift_of_a_missing_code_fails():
    values = shifts(0.1, 0.0, 0.2)
    del values["f0_shift_pct_code63"]
    with pytest.raises(shape.ShapeError):
        shape.worst_shift(values)


def test_worst_shift_of_a_garbled_log_fails():
    values = shape.figures("f0_shift_pct_code0 = 0.1\nf0_shift_pct_code26 = nan\nf0_shift_pct_code63 = 0.2\n")
    with pytest.raises(shape.ShapeError):
        shape.worst_shift(values)


def test_worst_shift_codes_are_the_bench_codes():
    bench = (ROOT / "benches" / "core_shape.inc").read_text()
    assert f"foreach code {' '.join(str(code) for code in shape.CODES)}\n" in bench
