import importlib.util
import os

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
TOOL = os.path.join(ROOT, "tools", "flow_figures.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")

spec = importlib.util.spec_from_file_location("flow_figures", TOOL)
flow_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_figures)


def case(name):
    return os.path.join(CASES, f"flow_{name}")


def text(name):
    with open(case(name)) as handle:
        return handle.read()


def figures(drc, route, *judges):
    return flow_figures.figures(text(drc), text(route), [text(name) for name in judges])


def run(*names):
    return flow_figures.main(["flow_figures"] + [case(name) for name in names])


# known answers

def test_clean_route_at_both_corners(capsys):
    result = figures("drc_clean.rpt", "route_clean.json", "judge_slow.log", "judge_fast.log")
    assert result["violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(18.6436)
    assert result["hold_slack_ns"] == pytest.approx(0.1269)

    assert run("drc_clean.rpt", "route_clean.json", "judge_slow.log", "judge_fast.log") == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["violations = 0", "setup_slack_ns = 18.6436", "hold_slack_ns = 0.1269"]


def test_router_and_antenna_violations_add_up():
    result = figures("drc_two.rpt", "route_two.json", "judge_antennas.log", "judge_fast_antennas.log")
    assert result["violations"] == 2 + 3


def test_tree_dummy_loads_need_no_parasitics():
    corner = flow_figures.judge(text("judge_slow.log"))
    assert corner["corner"] == "slow"
    assert corner["antenna_pins"] == 0


# setup against hold, and signs

def test_negative_hold_stays_hold_and_negative():
    corner = flow_figures.judge(text("judge_fast_negative_hold.log"))
    assert corner["setup_ns"] == pytest.approx(2.5)
    assert corner["hold_ns"] == pytest.approx(-0.0312)


def test_negative_setup_stays_setup_and_negative():
    result = figures("drc_clean.rpt", "route_clean.json",
                     "judge_slow_negative_setup.log", "judge_fast.log")
    assert result["setup_slack_ns"] == pytest.approx(-0.75)
    assert result["hold_slack_ns"] == pytest.approx(0.1269)


# worst of unequal values, in both orders

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_each_from_either_corner(order):
    logs = {"slow": "judge_slow.log", "fast": "judge_fast_negative_hold.log"}
    result = figures("drc_clean.rpt", "route_clean.json", *(logs[corner] for corner in order))
    assert result["setup_slack_ns"] == pytest.approx(2.5)
    assert result["hold_slack_ns"] == pytest.approx(-0.0312)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_setup_from_slow_and_hold_from_fast(order):
    logs = {"slow": "judge_slow_negative_setup.log", "fast": "judge_fast_negative_hold.log"}
    result = figures("drc_clean.rpt", "route_clean.json", *(logs[corner] for corner in order))
    assert result["setup_slack_ns"] == pytest.approx(-0.75)
    assert result["hold_slack_ns"] == pytest.approx(-0.0312)


# missing or garbled input fails

@pytest.mark.parametrize("names", [
    ("drc_clean.rpt", "route_clean.json", "judge_slow.log", "judge_no_hold.log"),
    ("drc_clean.rpt", "route_clean.json", "judge_infinite.log", "judge_fast.log"),
    ("drc_clean.rpt", "route_clean.json", "judge_unannotated.log", "judge_fast.log"),
    ("drc_clean.rpt", "route_clean.json", "judge_slow.log", "judge_error.log"),
    ("drc_clean.rpt", "route_clean.json", "judge_slow.log"),
    ("drc_clean.rpt", "route_clean.json", "judge_slow.log", "judge_slow.log"),
    ("drc_clean.rpt", "route_no_count.json", "judge_slow.log", "judge_fast.log"),
    ("drc_clean.rpt", "route_truncated.json", "judge_slow.log", "judge_fast.log"),
    ("drc_garbled.rpt", "route_clean.json", "judge_slow.log", "judge_fast.log"),
    ("drc_two.rpt", "route_clean.json", "judge_slow.log", "judge_fast.log"),
    ("drc_clean.rpt", "route_clean.json", "judge_antennas.log", "judge_fast.log"),
])
def test_bad_reports_fail(names, capsys):
    with pytest.raises(flow_figures.FlowReportError):
        figures(*names)
    assert run(*names) == 1
    assert capsys.readouterr().out == ""


def test_missing_report_fails(capsys):
    assert run("drc_absent.rpt", "route_clean.json", "judge_slow.log", "judge_fast.log") == 1
    assert capsys.readouterr().out == ""
