"""Flow figure tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import flow_figures as figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


# Route violations

def test_clean_route_reads_zero():
    assert figures.route_violations(CASES / "route_clean.json", CASES / "drc_clean.rpt") == 0


def test_route_count_matches_report():
    assert figures.route_violations(CASES / "route_three.json", CASES / "drc_three.rpt") == 3


@pytest.mark.parametrize("metrics, report", [
    ("route_clean.json", "drc_three.rpt"),
    ("route_three.json", "drc_clean.rpt"),
])
def test_route_count_disagreeing_with_report_fails(metrics, report):
    with pytest.raises(figures.FigureError, match="lists"):
        figures.route_violations(CASES / metrics, CASES / report)


@pytest.mark.parametrize("metrics", ["route_no_count.json", "route_cut.json", "route_text_count.json"])
def test_unreadable_route_count_fails(metrics):
    with pytest.raises(figures.FigureError):
        figures.route_violations(CASES / metrics, CASES / "drc_clean.rpt")


def test_missing_route_files_fail():
    with pytest.raises(figures.FigureError, match="cannot read"):
        figures.route_violations(CASES / "nothing.json", CASES / "drc_clean.rpt")
    with pytest.raises(figures.FigureError, match="cannot read"):
        figures.route_violations(CASES / "route_clean.json", CASES / "nothing.rpt")


# Worst slacks

def test_worst_slack_after_other_group():
    worst = figures.worst_slacks(CASES / "timing_async_first.rpt")
    assert worst == {"setup": pytest.approx(17.3667, abs=1e-9), "hold": pytest.approx(0.6734, abs=1e-9)}


def test_worst_slack_before_other_group():
    worst = figures.worst_slacks(CASES / "timing_clk_first.rpt")
    assert worst == {"setup": pytest.approx(27.6132, abs=1e-9), "hold": pytest.approx(0.3011, abs=1e-9)}


def test_violated_slack_keeps_its_sign():
    worst = figures.worst_slacks(CASES / "timing_violated.rpt")
    assert worst == {"setup": pytest.approx(-0.4210, abs=1e-9), "hold": pytest.approx(0.1500, abs=1e-9)}


@pytest.mark.parametrize("report, message", [
    ("timing_cut.rpt", "no single path type and slack"),
    ("timing_no_hold.rpt", "no min paths"),
    ("timing_ps.rpt", "time unit"),
    ("timing_sign.rpt", "marked MET"),
    ("nothing.rpt", "cannot read"),
])
def test_unreadable_timing_fails(report, message):
    with pytest.raises(figures.FigureError, match=message):
        figures.worst_slacks(CASES / report)


# Command line

def test_command_prints_every_figure(capsys):
    status = figures.main([
        "--route-metrics", str(CASES / "route_clean.json"),
        "--drc-report", str(CASES / "drc_clean.rpt"),
        "--timing", f"slow={CASES / 'timing_async_first.rpt'}",
        "--timing", f"fast={CASES / 'timing_clk_first.rpt'}",
    ])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0",
        "setup_slack_slow_ns = 17.3667",
        "hold_slack_slow_ns = 0.6734",
        "setup_slack_fast_ns = 27.6132",
        "hold_slack_fast_ns = 0.3011",
    ]


def test_command_prints_nothing_when_a_corner_fails(capsys):
    status = figures.main([
        "--route-metrics", str(CASES / "route_clean.json"),
        "--drc-report", str(CASES / "drc_clean.rpt"),
        "--timing", f"slow={CASES / 'timing_async_first.rpt'}",
        "--timing", f"fast={CASES / 'timing_cut.rpt'}",
    ])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out == ""
    assert "timing_cut.rpt" in captured.err


def test_command_refuses_a_corner_twice():
    with pytest.raises(SystemExit) as stop:
        figures.main([
            "--route-metrics", str(CASES / "route_clean.json"),
            "--drc-report", str(CASES / "drc_clean.rpt"),
            "--timing", f"slow={CASES / 'timing_async_first.rpt'}",
            "--timing", f"slow={CASES / 'timing_clk_first.rpt'}",
        ])
    assert stop.value.code != 0
