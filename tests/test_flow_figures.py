import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402


def text(name):
    return (CASES / name).read_text()


def run(capsys, **overrides):
    paths = {
        "route-log": "route_clean.txt",
        "drc-report": "drc_empty.rpt",
        "antenna-report": "antenna_empty.txt",
        "slow": "timing_hold_worse.rpt",
        "fast": "timing_setup_worse.rpt",
    }
    paths.update({key.replace("_", "-"): value for key, value in overrides.items()})
    argv = []
    for option, name in paths.items():
        argv += [f"--{option}", str(CASES / name)]
    status = figures.main(argv)
    return status, capsys.readouterr()


# routing and antennas

def test_clean_route_has_no_violation():
    assert figures.route_violations(text("route_clean.txt"), text("drc_empty.rpt")) == 0
    assert figures.antenna_violations(text("route_clean.txt")) == 0


def test_last_iteration_and_last_antenna_check_count():
    assert figures.route_violations(text("route_dirty.txt"), text("drc_six.rpt")) == 6
    assert figures.antenna_violations(text("route_dirty.txt")) == 2


def test_route_count_must_match_drc_report():
    with pytest.raises(figures.ReportError):
        figures.route_violations(text("route_clean.txt"), text("drc_six.rpt"))
    with pytest.raises(figures.ReportError):
        figures.route_violations(text("route_dirty.txt"), text("drc_empty.rpt"))


def test_log_without_counts_fails():
    with pytest.raises(figures.ReportError):
        figures.route_violations("Design area 16179 um^2 39% utilization.\n", "")
    with pytest.raises(figures.ReportError):
        figures.antenna_violations(text("timing_hold_worse.rpt"))


# slack

def test_hold_worse_than_setup():
    assert figures.worst_slack(text("timing_hold_worse.rpt"), "slow") == pytest.approx(0.639)


def test_setup_worse_than_hold_keeps_its_sign():
    assert figures.worst_slack(text("timing_setup_worse.rpt"), "fast") == pytest.approx(-0.412)


@pytest.mark.parametrize("name", [
    "timing_unconstrained.rpt",
    "timing_no_path.rpt",
    "timing_cut.rpt",
    "timing_garbled.rpt",
    "drc_empty.rpt",
])
def test_unusable_timing_report_fails(name):
    with pytest.raises(figures.ReportError):
        figures.worst_slack(text(name), "slow")


def test_slack_given_twice_fails():
    with pytest.raises(figures.ReportError):
        figures.worst_slack(text("timing_hold_worse.rpt") + "worst slack min 5.000\n", "slow")


# command line

def test_prints_exactly_the_three_figures(capsys):
    status, output = run(capsys)
    assert status == 0
    assert output.out.splitlines() == [
        "violations = 0",
        "slack_slow_ns = 0.639",
        "slack_fast_ns = -0.412",
    ]


def test_corners_are_not_swapped(capsys):
    status, output = run(capsys, slow="timing_setup_worse.rpt", fast="timing_hold_worse.rpt")
    assert status == 0
    assert "slack_slow_ns = -0.412" in output.out.splitlines()
    assert "slack_fast_ns = 0.639" in output.out.splitlines()


def test_routing_and_antennas_add(capsys):
    status, output = run(capsys, route_log="route_dirty.txt", drc_report="drc_six.rpt",
                         antenna_report="antenna_two.txt")
    assert status == 0
    assert output.out.splitlines()[0] == "violations = 8"


@pytest.mark.parametrize("overrides", [
    {"slow": "missing.rpt"},
    {"drc_report": "missing.rpt"},
    {"antenna_report": "missing.txt"},
    {"fast": "timing_cut.rpt"},
    {"antenna_report": "antenna_two.txt"},
])
def test_bad_input_prints_no_figure(capsys, overrides):
    status, output = run(capsys, **overrides)
    assert status == 1
    assert output.out == ""
    assert "flow figures:" in output.err
