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
    """Sum of the MIM elements from top to a node, in fF at nominal, in either plate order."""
    total = 0.0
    for line in text.splitlines():
        nodes = carray.element_nodes(line)
        if nodes and {"top", node} == set(nodes[:2]):
            total += carray.element_capacitance(nodes[2])
    return total


@pytest.mark.parametrize("name,nominal", sorted(carray.ARRAYS.items()))
def test_code_law(name, nominal):
    print(f"checking carray_{name}")
    text = carray.netlist(name, nominal)
    fixed = drawn_capacitance(text, "bot") + carray.WIRING.get(name, 0.0)
    bits = [drawn_capacitance(text, f"plate{bit}") for bit in range(6)]
    for code in (0, 26, 31, 32, 63):
        total = fixed + sum(bit for index, bit in enumerate(bits) if code >> index & 1)
        expected = nominal * 1000 * (0.70 + 0.75 * code / 64)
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
    bits = [drawn_capacitance(text, f"plate{bit}") for bit in range(6)]
    for lower, upper in zip(bits, bits[1:]):
        assert upper == pytest.approx(2 * lower, rel=1e-3)


@pytest.mark.parametrize("name,x_plate", [("6p12", 1), ("14p79", 1), ("2p33", 0), ("0p96", 0)])
def test_x_plate_of_each_array(name, x_plate):
    print(f"checking which plate of carray_{name} is x")
    lines = [line for line in carray.netlist(name, carray.ARRAYS[name]).splitlines() if line.startswith("xc")]
    found = [carray.element_nodes(line) for line in lines]
    assert len(lines) >= 8 and None not in found
    for nodes in found:
        assert nodes[x_plate] == "top"
        assert nodes[1 - x_plate] == "bot" or nodes[1 - x_plate].startswith("plate")


def test_one_width():
    widths = set()
    for name, nominal in carray.ARRAYS.items():
        widths.update(re.findall(r"cap_mim_m3_1 w=(\S+)", carray.netlist(name, nominal)))
    assert widths == {str(carray.WIDTH)}


def test_too_small_element_fails():
    with pytest.raises(ValueError):
        carray.element_split(5.0)


def test_short_bit_drawn_at_kit_minimum():
    print("checking the LSB of carray_0p96")
    assert carray.element_split(11.25) == (1, carray.KIT_MIN_LENGTH)
    text = carray.netlist("0p96", 0.96)
    assert "xcb0_0 top plate0 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=1.0" in text
    lsb = 0.75 * 960 / 64
    excess = drawn_capacitance(text, "plate0") / lsb - 1
    assert 0.04 < excess < 0.07


def test_ports_carry_six_code_bits():
    text = carray.netlist("2p33", 2.33)
    assert ".subckt carray_2p33 top bot c0 c1 c2 c3 c4 c5 vdd vss" in text
    assert "xdrv5 c5 vss vss vdd vdd gate5" in text


def made_up_array(plates):
    """Six bits of exactly binary weight, each element's plates written as plates formats them."""
    return "\n".join(f"xcb{bit}_0 {plates.format(bit=bit)} sky130_fd_pr__cap_mim_m3_1 w=5.0 "
                     f"l={2**bit * 2.0 - 0.15:.3f}" for bit in range(6))


@pytest.mark.parametrize("plates", ["top plate{bit}", "plate{bit} top"])
def test_smallest_step_known_arrays(plates):
    print(f"checking the code step on made-up arrays written {plates}")
    text = made_up_array(plates)
    assert carray.smallest_step(text, carray.CA, carray.DW) == pytest.approx(1.0, abs=1e-3)

    # a half-size MSB goes backwards at code 32, a doubled LSB stands still at code 1 to 2
    half = text.replace("l=63.850", "l=31.850")
    assert carray.smallest_step(half, carray.CA, carray.DW) < 0
    double = text.replace("l=1.850", "l=3.850")
    assert carray.smallest_step(double, carray.CA, carray.DW) == pytest.approx(0.0, abs=1e-9)


def test_smallest_step_needs_x_on_every_element():
    # an element that does not reach x belongs to no bit
    stray = made_up_array("plate{bit} top").replace("xcb3_0 plate3 top", "xcb3_0 plate3 vss")
    with pytest.raises(ValueError):
        carray.smallest_step(stray, carray.CA, carray.DW)


def test_smallest_step_needs_every_bit():
    text = "xcb0_0 top plate0 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=2.0"
    with pytest.raises(ValueError):
        carray.smallest_step(text, carray.CA, carray.DW)


def test_every_array_monotonic_at_cap_corners():
    for name, nominal in carray.ARRAYS.items():
        for corner, (area, edge) in carray.CAP_CORNERS.items():
            step = carray.smallest_step(carray.netlist(name, nominal), area, edge)
            print(f"carray_{name} {corner}: {step:.3f} LSB")
            assert step > 0.5


def test_committed_files_match():
    for name, nominal in carray.ARRAYS.items():
        path = ROOT / "ip" / f"carray_{name}.spice"
        assert path.read_text() == carray.netlist(name, nominal), f"{path} is stale"
