"""Calibration bench figures from synthetic waveforms."""

import importlib.util
import math
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("cal_post", ROOT / "benches" / "cal_post.py")
cal_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cal_post)

TONES = cal_post.read_tones(ROOT / "benches" / "multitone.inc")
SUPPLY = 1.8
STEP = 0.5e-9


def butterworth(frequency, cutoff):
    """Fourth-order Butterworth low-pass as two sections."""
    s = 1j * frequency / cutoff
    response = 1.0
    for q in (0.5412, 1.3066):
        response /= s * s + s / q + 1
    return response


def synthetic(cutoff=2.0e6, busy_current=2e-3, signal_current=1e-3, skew=0.4e-9, offset=3e-3,
              tail_dip=0.15):
    time = np.arange(0, 20e-6, STEP)
    busy = np.where((time > 1e-6) & (time < 5e-6), SUPPLY, 0.0)
    vin = np.zeros_like(time)
    vout = np.full_like(time, offset)
    for frequency in TONES:
        gain = butterworth(frequency, cutoff)
        vin += 0.03 * np.sin(2 * math.pi * frequency * time)
        vout += 0.03 * abs(gain) * np.sin(2 * math.pi * frequency * time + np.angle(gain))
    idd = np.where(busy > 0, busy_current, signal_current)
    period = 92e-9
    ramp = 2e-9
    edges = np.arange(0, time[-1], period)
    phase = time % period
    clkb = SUPPLY * np.minimum(np.clip(phase / ramp + 0.5, 0, 1),
                               np.clip((period / 2 - phase) / ramp + 0.5, 0, 1))
    clkb[phase > period - ramp / 2] = SUPPLY * ((phase[phase > period - ramp / 2] - period) / ramp + 0.5)
    states = np.where(np.arange(len(edges)) % 3 == 0, 0.2, -0.2)
    corners = np.column_stack([edges + skew - ramp / 2, edges + skew + ramp / 2]).ravel()
    values = np.column_stack([np.roll(states, 1), states]).ravel()
    level = np.interp(time, corners, values)
    tail = np.full_like(time, 0.30)
    tail[(time > 2e-6) & (time < 2.1e-6)] = tail_dip
    tail[(time > 9e-6) & (time < 9.1e-6)] = 0.05
    return {"time": time, "vin": vin, "vout": vout, "busy": busy, "idd": idd,
            "clkb": clkb, "level": level, "tail1": tail, "tail2": np.full_like(time, 0.25),
            "d": comparator(time, vout, edges)}


def comparator(time, vout, edges, flips=(), delay=2e-9):
    """Decision of the sign of vout at each strobe edge, held from just after it; flips inverts those edges."""
    decisions = (np.interp(edges, time, vout) > 0).astype(float)
    for index in flips:
        decisions[index] = 1 - decisions[index]
    held = np.searchsorted(edges + delay, time, side="right") - 1
    return np.where(held >= 0, SUPPLY * decisions[np.clip(held, 0, None)], 0.0)


def strobes_in_busy(waves):
    """Indices of the strobe edges that the check judges, with |vout| at each."""
    edges = np.arange(0, waves["time"][-1], 92e-9)
    inside = np.nonzero((edges > 1e-6) & (edges < 5e-6))[0][1:]
    return edges, inside, np.abs(np.interp(edges, waves["time"], waves["vout"]))


def write(path, waves):
    data = np.column_stack([waves[name] for name in cal_post.COLUMNS])
    header = " ".join(cal_post.COLUMNS)
    np.savetxt(path, data, header=header, comments="")


def test_cutoff_known_answer():
    print("cutoff at 2.0 MHz and 2.2 MHz")
    low = cal_post.figures(synthetic(cutoff=2.0e6), TONES, SUPPLY)
    high = cal_post.figures(synthetic(cutoff=2.2e6), TONES, SUPPLY)
    assert low["f3db_mhz"] == pytest.approx(2.0, rel=3e-3)
    assert high["f3db_mhz"] == pytest.approx(2.2, rel=3e-3)
    assert low["f3db_err_pct"] == pytest.approx(100 * (2.0 / 2.11 - 1), abs=0.3)
    assert high["f3db_err_pct"] > 0 > low["f3db_err_pct"]


def test_power_takes_the_larger_mode_in_both_orders():
    busy_high = cal_post.figures(synthetic(busy_current=2e-3, signal_current=1e-3), TONES, SUPPLY)
    signal_high = cal_post.figures(synthetic(busy_current=1e-3, signal_current=2e-3), TONES, SUPPLY)
    assert busy_high["power_mw"] == pytest.approx(3.6, rel=1e-3)
    assert signal_high["power_mw"] == pytest.approx(3.6, rel=1e-3)
    assert busy_high["power_busy_mw"] == pytest.approx(3.6, rel=1e-3)
    assert signal_high["power_busy_mw"] == pytest.approx(1.8, rel=1e-3)


def test_skew_sign():
    late = cal_post.figures(synthetic(skew=0.4e-9), TONES, SUPPLY)
    early = cal_post.figures(synthetic(skew=-0.3e-9), TONES, SUPPLY)
    assert late["skew_ns"] == pytest.approx(0.4, abs=0.02)
    assert early["skew_ns"] == pytest.approx(-0.3, abs=0.02)


def test_tail_only_inside_the_first_estimate():
    print("tail dip inside and outside the first estimate")
    result = cal_post.figures(synthetic(tail_dip=0.15), TONES, SUPPLY)
    assert result["tail1_first_estimate_mv"] == pytest.approx(150, abs=1)
    assert result["tail2_first_estimate_mv"] == pytest.approx(250, abs=1)
    result = cal_post.figures(synthetic(tail_dip=0.40), TONES, SUPPLY)
    assert result["tail1_first_estimate_mv"] == pytest.approx(300, abs=1)


def test_offset():
    result = cal_post.figures(synthetic(offset=-4e-3), TONES, SUPPLY)
    assert result["output_offset_mv"] == pytest.approx(-4.0, abs=0.05)


def test_file_round_trip(tmp_path):
    path = tmp_path / "cal_waves.txt"
    write(path, synthetic())
    result = cal_post.figures(cal_post.read_waves(path), TONES, SUPPLY)
    assert result["f3db_mhz"] == pytest.approx(2.0, rel=3e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(cal_post.BenchError):
        cal_post.read_waves(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "cal_waves.txt"
    path.write_text("time vin\n0 1\n1 2\n2 x\n")
    with pytest.raises(cal_post.BenchError):
        cal_post.read_waves(path)
    path.write_text("time vin\n0 1\n1 2\n2 3\n")
    with pytest.raises(cal_post.BenchError):
        cal_post.read_waves(path)


def test_unfinished_calibration_fails():
    waves = synthetic()
    waves["busy"] = np.where(waves["time"] > 1e-6, SUPPLY, 0.0)
    with pytest.raises(cal_post.BenchError):
        cal_post.figures(waves, TONES, SUPPLY)


def test_swapped_input_and_output_fail():
    waves = synthetic()
    waves["vin"], waves["vout"] = waves["vout"], waves["vin"]
    with pytest.raises(cal_post.BenchError):
        cal_post.figures(waves, TONES, SUPPLY)


def test_estimates_known_answer_in_order(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("estimate2_code = 8\nestimate1_code = 16\nestimate1_r5 = 5\nnoise\nestimate2_r5 = -3\n")
    assert cal_post.read_estimates(log) == [(16, 5), (8, -3)]


def test_estimates_missing_or_garbled_fail(tmp_path):
    log = tmp_path / "run.log"
    for text in ("", "estimate1_code = 16\n", "estimate1_code = 16\nestimate1_r5 = 5\nestimate3_code = 4\nestimate3_r5 = 1\n"):
        log.write_text(text)
        with pytest.raises(ValueError):
            cal_post.read_estimates(log)
    with pytest.raises(OSError):
        cal_post.read_estimates(tmp_path / "none.log")


def test_decisions_known_answer():
    print("decisions against the sign of the output")
    waves = synthetic()
    result = cal_post.figures(waves, TONES, SUPPLY)
    edges, inside, size = strobes_in_busy(waves)
    judged = inside[size[inside] >= cal_post.DECISION_MARGIN_V]
    assert result["decision_errors"] == 0
    assert result["decisions_checked"] == len(judged)
    assert result["least_strobe_mv"] == pytest.approx(1e3 * size[inside].min(), rel=1e-3)

    # two wrong decisions on large outputs are counted, one on a small output is not
    large = judged[np.argsort(size[judged])[-2:]]
    small = [index for index in inside if size[index] < cal_post.DECISION_MARGIN_V]
    assert small, "the synthetic output has no strobe under the margin"
    waves["d"] = comparator(waves["time"], waves["vout"], edges, flips=[*large, small[0]])
    assert cal_post.figures(waves, TONES, SUPPLY)["decision_errors"] == 2


def test_decisions_inverted_comparator_fails_every_strobe():
    waves = synthetic()
    waves["d"] = SUPPLY - waves["d"]
    result = cal_post.figures(waves, TONES, SUPPLY)
    assert result["decision_errors"] == result["decisions_checked"] > 10


def test_decisions_need_a_strobe():
    waves = synthetic()
    waves["clkb"] = np.zeros_like(waves["time"])
    with pytest.raises(cal_post.BenchError):
        cal_post.decisions(waves["time"], waves["vout"], waves["clkb"], waves["d"], SUPPLY, 1e-6, 5e-6)
