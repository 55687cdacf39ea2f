"""Tests of the amplifier noise shares."""

import importlib.util
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("noise_post", ROOT / "benches" / "noise_post.py")
noise_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_post)

FET = "msky130_fd_pr__nfet_01v8"


def raw_text(values):
    lines = ["Title: test", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(values)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(values)]
    lines += ["Values:"]
    lines += [(" 0" if index == 0 else "") + f"\t{value!r}" for index, value in enumerate(values.values())]
    return "\n".join(lines) + "\n"


SCHEMATIC = {
    "inoise_total": 5e-6,
    f"inoise_total.m.xdut.xbiquad1.xota.xm1p.{FET}": 3e-6,
    f"inoise_total.m.xdut.xbiquad1.xota.xm1p.{FET}.id": 2.9e-6,
    f"inoise_total.m.xdut.xbiquad1.xota.xm1n.{FET}": 4e-6,
    "inoise_total_r.xdut.xbiquad2.xota.xrzp.rbody": 6e-6,
    "inoise_total_r.xdut.xbiquad2.xota.xrzp.rbody_thermal": 6e-6,
    "inoise_total_r.xdut.xbiquad2.xota.xrzp.rhead": 8e-6,
    "inoise_total_r.xdut.xbiquad2.xr1p.rbody": 50e-6,
}

FLAT = """.subckt biquad2 inp inn xp xn
X1 vss xota_g7n driven vss sky130_fd_pr__nfet_01v8 w=8 l=0.3
X2 xp plate4 xc1p_gate4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X3 xota_x1p xota_czp vss sky130_fd_pr__res_high_po w=2.85 l=0.51
.ends
"""


def test_shares_of_a_schematic(tmp_path):
    path = tmp_path / "noise_devices.raw"
    path.write_text(raw_text(SCHEMATIC))
    first, second, rule = noise_post.shares(noise_post.read_raw(path), "")
    assert first == pytest.approx(5e-6)
    assert second == pytest.approx(10e-6)
    assert rule == "schematic"


def test_flat_rule_takes_devices_on_amplifier_nets(tmp_path):
    values = {
        "inoise_total": 1e-4,
        f"inoise_total.m.xdut.xbiquad1.xota.xm1p.{FET}": 1e-6,
        f"inoise_total.m.xdut.xbiquad2.x1.{FET}": 3e-6,
        f"inoise_total.m.xdut.xbiquad2.x2.{FET}": 40e-6,
        "inoise_total_r.xdut.xbiquad2.x3.rbody": 4e-6,
    }
    first, second, rule = noise_post.shares(values, FLAT)
    assert second == pytest.approx(5e-6)
    assert rule == "flat"


def test_larger_share_either_order():
    values = dict(SCHEMATIC)
    values[f"inoise_total.m.xdut.xbiquad1.xota.xm1n.{FET}"] = 20e-6
    first, second, _ = noise_post.shares(values, "")
    assert first == pytest.approx(math.hypot(3e-6, 20e-6))
    assert first > second


def test_missing_file_fails(tmp_path):
    with pytest.raises(noise_post.NoiseError):
        noise_post.read_raw(tmp_path / "noise_devices.raw")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "noise_devices.raw"
    path.write_text(raw_text(SCHEMATIC).replace("3e-06", "3e-06x"))
    with pytest.raises(noise_post.NoiseError):
        noise_post.read_raw(path)


def test_missing_amplifier_fails():
    values = {"inoise_total": 1e-4, "inoise_total_r.xdut.xbiquad2.xr1p.rbody": 1e-5}
    with pytest.raises(noise_post.NoiseError):
        noise_post.shares(values, "")
