"""Tests of the finger merge of extracted netlists."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402

HEADER = [".subckt amp a b g vss\n"]
FOOTER = [".ends amp\n"]
FINGER_A = "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=2 l=0.5\n"
FINGER_B = "X2 b g a vss sky130_fd_pr__nfet_01v8 ad=5 pd=6 as=7 ps=8 w=2 l=0.5\n"
OTHER_W = "X3 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=1 l=0.5\n"
CAP = "Cw0 a b 1e-15\n"


def fields(line):
    parts = line.split()
    return parts[:6], dict(part.split("=") for part in parts[6:])


def test_two_fingers_become_one_device_with_terminal_sums():
    lines, fingers, devices = merge_fingers.merge(HEADER + [FINGER_A, CAP, FINGER_B] + FOOTER)
    assert (fingers, devices) == (2, 1)
    merged = [line for line in lines if "fet" in line]
    assert len(merged) == 1
    nodes, params = fields(merged[0])
    assert nodes[1:5] == ["a", "g", "b", "vss"]
    # drain a gets 1 (X1's drain) and 7 (X2's source), source b gets 3 and 5
    assert float(params["ad"]) == pytest.approx(4.0)
    assert float(params["as"]) == pytest.approx(4.0)
    assert float(params["pd"]) == pytest.approx(5.0)
    assert float(params["ps"]) == pytest.approx(5.0)
    assert params["m"] == "2" and params["mult"] == "2"
    assert CAP in lines


def test_reversed_order_keeps_the_totals():
    lines, _, _ = merge_fingers.merge(HEADER + [FINGER_B, FINGER_A] + FOOTER)
    nodes, params = fields([line for line in lines if "fet" in line][0])
    assert nodes[1:5] == ["b", "g", "a", "vss"]
    # drain b gets 5 and 3, source a gets 7 and 1
    assert float(params["ad"]) == pytest.approx(4.0)
    assert float(params["as"]) == pytest.approx(4.0)


def test_unequal_width_stays_apart():
    lines, fingers, devices = merge_fingers.merge(HEADER + [FINGER_A, OTHER_W] + FOOTER)
    assert (fingers, devices) == (2, 2)
    assert not any("m=" in line for line in lines)


@pytest.mark.parametrize("line", [
    "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=2\n",
    "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=x pd=2 as=3 ps=4 w=2 l=0.5\n",
    "X1 a g b sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=2 l=0.5\n",
    "X1 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2\n",
])
def test_garbled_transistor_fails(line):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(HEADER + [line] + FOOTER)


def test_command_fails_on_a_missing_file(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(tmp_path / "none.spice"),
                          "--out", str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode != 0
    assert not (tmp_path / "out.spice").exists()
