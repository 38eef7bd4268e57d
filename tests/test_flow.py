import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import run  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_figures_known_answer():
    text = "[INFO ANT-0002] Found 0 net violations.\nsetup_slack_ns = 8.60788\nhold_slack_ns = -0.25\n"
    assert run.figures(text, ["setup_slack_ns", "hold_slack_ns"], "timing") == {
        "setup_slack_ns": pytest.approx(8.60788), "hold_slack_ns": -0.25}


def test_missing_figure_fails():
    with pytest.raises(run.FlowError, match="hold_slack_ns"):
        run.figures("setup_slack_ns = 1.0\n", ["setup_slack_ns", "hold_slack_ns"], "timing")


@pytest.mark.parametrize("value", ["INF", "1e+30", "nan", "1.0.2"])
def test_unconstrained_or_garbled_slack_fails(value):
    with pytest.raises(run.FlowError):
        run.figures(f"setup_slack_ns = {value}\n", ["setup_slack_ns"], "timing")


def test_constraint_problems():
    text = ("Warning: There are 44 input ports missing set_input_delay.\n  rst_n\n"
            "[WARNING STA-1212] something\nsetup_slack_ns = 8.6\n")
    assert run.constraint_problems(text) == ["Warning: There are 44 input ports missing set_input_delay.",
                                             "[WARNING STA-1212] something"]
    assert run.constraint_problems("setup_slack_ns = 8.6\nhold_slack_ns = 1.2\n") == []


def test_route_violations_take_the_last_count(tmp_path):
    assert run.route_violations(CASES / "route.log", CASES / "route_drc.rpt") == 3


def test_route_violations_clean(tmp_path):
    log, report = tmp_path / "5_2_route.log", tmp_path / "5_route_drc.rpt"
    log.write_text("[INFO DRT-0199]   Number of violations = 31.\n[INFO DRT-0199]   Number of violations = 0.\n")
    report.write_text("")
    assert run.route_violations(log, report) == 0


def test_route_count_and_report_must_agree(tmp_path):
    log, report = tmp_path / "5_2_route.log", tmp_path / "5_route_drc.rpt"
    log.write_text("[INFO DRT-0199]   Number of violations = 3.\n[INFO DRT-0199]   Number of violations = 31.\n")
    shutil.copy(CASES / "route_drc.rpt", report)
    with pytest.raises(run.FlowError, match="counted 31"):
        run.route_violations(log, report)


def test_route_log_without_count_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0194] Start detail routing.\n")
    with pytest.raises(run.FlowError, match="no violation count"):
        run.route_violations(log, CASES / "route_drc.rpt")


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(run.FlowError, match="no detailed route report"):
        run.route_violations(CASES / "route.log", tmp_path / "5_route_drc.rpt")
