"""Capacitor array generator."""

import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("carray_netlist", ROOT / "scripts" / "carray_netlist.py")
carray = importlib.util.module_from_spec(spec)
spec.loader.exec_module(carray)


def drawn_capacitance(text, node):
    """Sum of the MIM elements from top to a node, in fF at nominal."""
    total = 0.0
    for line in text.splitlines():
        match = re.match(r"xc\S+ top (\S+) sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)", line)
        if match and match.group(1) == node:
            total += carray.element_capacitance(float(match.group(3)))
    return total


@pytest.mark.parametrize("name,nominal", sorted(carray.ARRAYS.items()))
def test_code_law(name, nominal):
    print(f"checking carray_{name}")
    text = carray.netlist(name, nominal)
    fixed = drawn_capacitance(text, "bot") + carray.WIRING.get(name, 0.0)
    bits = [drawn_capacitance(text, f"plate{bit}") for bit in range(5)]
    for code in (0, 13, 31):
        total = fixed + sum(bit for index, bit in enumerate(bits) if code >> index & 1)
        expected = nominal * 1000 * (0.70 + 0.75 * code / 32)
        assert total == pytest.approx(expected, rel=1e-3)


def test_wiring_leaves_only_the_biquad2_arrays():
    assert set(carray.WIRING) == {"14p79", "0p96"}
    plain = carray.netlist("6p12", 6.12)
    assert "wiring" not in plain
    text = carray.netlist("14p79", 14.79)
    shortened = drawn_capacitance(text, "bot")
    assert shortened == pytest.approx(0.70 * 14790 - carray.WIRING["14p79"], rel=1e-3)


def test_bit_order():
    text = carray.netlist("14p79", 14.79)
    bits = [drawn_capacitance(text, f"plate{bit}") for bit in range(5)]
    for lower, upper in zip(bits, bits[1:]):
        assert upper == pytest.approx(2 * lower, rel=1e-3)


def test_one_width():
    widths = set()
    for name, nominal in carray.ARRAYS.items():
        widths.update(re.findall(r"cap_mim_m3_1 w=(\S+)", carray.netlist(name, nominal)))
    assert widths == {str(carray.WIDTH)}


def test_too_small_element_fails():
    with pytest.raises(ValueError):
        carray.element_split(5.0)


def test_committed_files_match():
    for name, nominal in carray.ARRAYS.items():
        path = ROOT / "ip" / f"carray_{name}.spice"
        assert path.read_text() == carray.netlist(name, nominal), f"{path} is stale"
