import importlib.util
import pathlib
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("flow_figures", ROOT / "bench" / "flow.py")
flow = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flow)


def work_folder(tmp_path, flow_report, final_report, slow="flow_timing_slow.rpt"):
    """A work folder as flow/run.sh leaves it, from the cases."""
    reports = tmp_path / flow.FLOW_REPORTS
    reports.mkdir(parents=True)
    shutil.copy(CASES / flow_report, reports / "5_route_drc.rpt")
    if final_report is not None:
        shutil.copy(CASES / final_report, tmp_path / "route_final.rpt")
    shutil.copy(CASES / slow, tmp_path / "timing_slow.rpt")
    shutil.copy(CASES / "flow_timing_fast_setup.rpt", tmp_path / "timing_fast.rpt")
    return tmp_path


# ROUTING REPORT

def test_three_violations():
    assert flow.route_violations(CASES / "flow_drc_three.rpt") == 3


def test_empty_report_has_no_violations():
    assert flow.route_violations(CASES / "flow_drc_empty.rpt") == 0


def test_missing_report_fails(tmp_path):
    with pytest.raises(OSError):
        flow.route_violations(tmp_path / "5_route_drc.rpt")


@pytest.mark.parametrize("case", ["flow_drc_cut.rpt", "flow_drc_garbled.rpt"])
def test_broken_report_fails(case):
    with pytest.raises(ValueError):
        flow.route_violations(CASES / case)


# TIMING REPORT

def test_hold_is_the_worst():
    assert flow.worst_slack(CASES / "flow_timing_slow.rpt", "slow") == pytest.approx(0.336)


def test_negative_setup_is_the_worst():
    assert flow.worst_slack(CASES / "flow_timing_fast_setup.rpt", "fast") == pytest.approx(-0.25)


def test_other_corner_fails():
    with pytest.raises(ValueError, match="corner"):
        flow.worst_slack(CASES / "flow_timing_slow.rpt", "fast")


@pytest.mark.parametrize("case", ["flow_timing_no_hold.rpt", "flow_timing_garbled.rpt",
                                  "flow_timing_untimed.rpt"])
def test_broken_timing_fails(case):
    with pytest.raises(ValueError):
        flow.worst_slack(CASES / case, "slow")


# FIGURES

@pytest.mark.parametrize("flow_report, final_report", [
    ("flow_drc_three.rpt", "flow_drc_empty.rpt"),
    ("flow_drc_empty.rpt", "flow_drc_three.rpt"),
])
def test_more_violations_win(tmp_path, flow_report, final_report):
    result = flow.figures(work_folder(tmp_path, flow_report, final_report))
    assert result == {"route_violations": 3, "slack_slow_ns": pytest.approx(0.336),
                      "slack_fast_ns": pytest.approx(-0.25)}


def test_printed_figures(tmp_path, capsys):
    work = work_folder(tmp_path, "flow_drc_empty.rpt", "flow_drc_empty.rpt")
    assert flow.main([str(work)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0", "slack_slow_ns = 0.3360", "slack_fast_ns = -0.2500"]


def test_missing_final_check_fails(tmp_path, capsys):
    work = work_folder(tmp_path, "flow_drc_empty.rpt", None)
    assert flow.main([str(work)]) == 1
    assert capsys.readouterr().out == ""


def test_broken_timing_fails_the_bench(tmp_path, capsys):
    work = work_folder(tmp_path, "flow_drc_empty.rpt", "flow_drc_empty.rpt",
                       slow="flow_timing_garbled.rpt")
    assert flow.main([str(work)]) == 1
    assert capsys.readouterr().out == ""
