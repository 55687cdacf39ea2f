"""Reference calibration comparison on made-up run folders."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import refcal_compare  # noqa: E402

SCRIPT = ROOT / "scripts" / "refcal_compare.py"
ESTIMATES = [(32, 21), (16, -5), (24, 7), (20, -3), (22, 1), (21, -1),
             (32, 19), (16, -7), (24, 5), (20, -1), (22, 3), (21, 1)]


def write_run(folder, point, estimates=ESTIMATES, final_code=21, oor=0, error=0.12):
    """One run folder as signoff sim leaves it, the figures of the post script in post.log."""
    run = folder / point.split("_")[0] / "spec" / "cal" / point
    run.mkdir(parents=True)
    lines = [f"estimate{index}_code = {code}\nestimate{index}_r5 = {r5}\n"
             for index, (code, r5) in enumerate(estimates, 1)]
    (run / "run.log").write_text("Circuit: cal\n" + "".join(lines) + f"final_code = {final_code}\noor = {oor}\n")
    (run / "post.log").write_text(f"f3db_mhz = 2.11\nf3db_err_pct = {error}\n")
    return run


def compare(reference, trial):
    done = subprocess.run([sys.executable, str(SCRIPT), str(reference), str(trial)], capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done


def test_agreeing_runs_pass(tmp_path):
    print("same decisions at both settings, cutoff 0.02 % apart")
    write_run(tmp_path / "tight", "ss_cold_bypass_0.0_tmax_5n_xtrtol_1.0", error=0.14)
    write_run(tmp_path / "ci", "ss_cold")
    done = compare(tmp_path / "tight", tmp_path / "ci")
    assert done.returncode == 0
    row = next(line for line in done.stdout.splitlines() if line.startswith("ss_cold"))
    assert row.split() == ["ss_cold", "12", "none", "21", "/", "21", "0", "/", "0", "+0.140", "/", "+0.120",
                           "agrees", "/", "agrees"]


@pytest.mark.parametrize("order", ["tight first", "ci first"])
def test_one_estimate_differs_in_both_orders(tmp_path, order):
    print(f"estimate 5 flips, {order}")
    changed = list(ESTIMATES)
    changed[4] = (22, -1)
    write_run(tmp_path / "tight", "tt_sample_3_bypass_0.0_tmax_5n_xtrtol_1.0")
    write_run(tmp_path / "ci", "tt_sample_3", estimates=changed, final_code=22)
    folders = [tmp_path / "tight", tmp_path / "ci"]
    if order == "ci first":
        folders.reverse()
    done = compare(*folders)
    assert done.returncode == 1
    first, second = ("+1", "-1") if order == "tight first" else ("-1", "+1")
    assert f"estimate 5: code 22/22, R(5) {first}/{second}" in done.stdout
    assert "estimate 4" not in done.stdout and "estimate 6" not in done.stdout
    assert "final_code" in done.stdout


def test_missing_run_fails(tmp_path):
    print("the hot crossing ran at tight settings only")
    write_run(tmp_path / "tight", "ss_cold_bypass_0.0_temp_85.0_tmax_5n_xtrtol_1.0")
    write_run(tmp_path / "tight", "ss_cold_bypass_0.0_tmax_5n_xtrtol_1.0")
    write_run(tmp_path / "ci", "ss_cold")
    done = compare(tmp_path / "tight", tmp_path / "ci")
    assert done.returncode == 2 and "points differ" in done.stderr
    assert compare(tmp_path / "tight", tmp_path / "none").returncode == 2


def test_unfinished_and_garbled_runs_fail(tmp_path):
    print("a run that stopped after seven estimates, one with a garbled figure, one without post.log")
    write_run(tmp_path / "tight", "ss_cold")
    short = write_run(tmp_path / "ci", "ss_cold")
    text = "".join(f"estimate{index}_code = {code}\nestimate{index}_r5 = {r5}\n"
                   for index, (code, r5) in enumerate(ESTIMATES[:7], 1))
    (short / "run.log").write_text(text)
    assert compare(tmp_path / "tight", tmp_path / "ci").returncode == 2
    (short / "run.log").write_text((tmp_path / "tight/ss/spec/cal/ss_cold/run.log").read_text().replace("oor = 0", "oor = x"))
    assert compare(tmp_path / "tight", tmp_path / "ci").returncode == 2
    (short / "run.log").write_text((tmp_path / "tight/ss/spec/cal/ss_cold/run.log").read_text())
    (short / "post.log").unlink()
    done = compare(tmp_path / "tight", tmp_path / "ci")
    assert done.returncode == 2 and "f3db_err_pct" in done.stderr


def test_estimate_count_must_match():
    print("eleven estimates against twelve")
    run = {"estimates": ESTIMATES, "final_code": 21, "oor": 0}
    with pytest.raises(refcal_compare.CompareError):
        refcal_compare.differences(run, run | {"estimates": ESTIMATES[:11]})


def test_startup_known_answers():
    print("first estimate against the second search's first")
    assert refcal_compare.startup(ESTIMATES, 21) is True
    flipped = [(32, -21)] + ESTIMATES[1:]
    assert refcal_compare.startup(flipped, 21) is False
    print("a crossing within four codes of 32, where either sign may be right")
    assert refcal_compare.startup(flipped, 29) is None
    assert refcal_compare.startup(flipped, 28) is False
    print("one search, or a second search that opens elsewhere")
    assert refcal_compare.startup(ESTIMATES[:6], 21) is None
    assert refcal_compare.startup(ESTIMATES[:5], 21) is None
    assert refcal_compare.startup(ESTIMATES[:6] + [(16, 3)] + ESTIMATES[7:], 21) is None
