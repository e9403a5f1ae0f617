"""Tests of the flow's report reader (rtl/flow/flow_report.py) on report excerpts in tests/cases/flow."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")
READER = os.path.join(ROOT, "rtl", "flow", "flow_report.py")
sys.path.insert(0, os.path.join(ROOT, "rtl", "flow"))
import flow_report  # noqa: E402
from flow_report import ReportError  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def set_slack(text, check, old, new):
    """The judge's report with one slack of the setup or hold section changed, in its path and in the worst."""
    head, rest = text.split(f"== {check}\n")
    section, tail = rest.split("\n== ", 1)
    side = "max" if check == "setup" else "min"
    state = "VIOLATED" if new.startswith("-") else "MET"
    assert f"{old}   slack (MET)" in section and f"worst slack {side} {old}" in section
    section = section.replace(f"{old}   slack (MET)", f"{new}   slack ({state})")
    section = section.replace(f"worst slack {side} {old}", f"worst slack {side} {new}")
    return f"{head}== {check}\n{section}\n== {tail}"


def figures(slow=None, fast=None, route="route.log", drc="drc_clean.rpt"):
    return flow_report.figures(case(route), case(drc), case("final_report.log"),
                               {"slow": slow or case("judge_slow.rpt"), "fast": fast or case("judge_fast.rpt")})


def run(tmp_path, **replaced):
    """The reader as the bench runs it, on the cases or on files written here."""
    files = {"route-log": "route.log", "drc": "drc_clean.rpt", "final-log": "final_report.log",
             "slow": "judge_slow.rpt", "fast": "judge_fast.rpt"}
    paths = {option: os.path.join(CASES, name) for option, name in files.items()}
    for option, text in replaced.items():
        option = option.replace("_", "-")
        if text is None:
            paths[option] = str(tmp_path / "missing.rpt")
        else:
            paths[option] = str(tmp_path / f"{option}.txt")
            (tmp_path / f"{option}.txt").write_text(text)
    command = [sys.executable, READER]
    for option, path in paths.items():
        command += [f"--{option}", path]
    return subprocess.run(command, capture_output=True, text=True)


# known answers

def test_known_answer():
    found = figures()
    assert found == {
        "router_violations": 0,
        "setup_slack_ns": 0.919,
        "hold_slack_ns": 0.121,
        "setup_slack_slow_ns": 0.919,
        "hold_slack_slow_ns": 0.164,
        "setup_slack_fast_ns": 0.975,
        "hold_slack_fast_ns": 0.121,
        "cell_count": 443,
    }


def test_printed_figures(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "router_violations = 0",
        "setup_slack_ns = 0.919",
        "hold_slack_ns = 0.121",
        "setup_slack_slow_ns = 0.919",
        "hold_slack_slow_ns = 0.164",
        "setup_slack_fast_ns = 0.975",
        "hold_slack_fast_ns = 0.121",
        "cell_count = 443",
    ]


def test_final_count_after_last_pass():
    # the first pass ends clean, the pass after antenna repair with 2 violations
    assert figures(route="route_stuck.log", drc="drc_two.rpt")["router_violations"] == 2


def test_cell_count_leaves_fillers_out():
    assert flow_report.cell_count(case("final_report.log")) == 3023 - 2580


def test_negative_slack_keeps_its_sign():
    slow = set_slack(case("judge_slow.rpt"), "setup", "0.919", "-0.234")
    found = figures(slow=slow)
    assert found["setup_slack_slow_ns"] == -0.234
    assert found["setup_slack_ns"] == -0.234


# the worst over the corners, each way round

def test_setup_worst_at_slow():
    found = figures()
    assert found["setup_slack_ns"] == found["setup_slack_slow_ns"] == 0.919


def test_setup_worst_at_fast():
    fast = set_slack(case("judge_fast.rpt"), "setup", "0.975", "0.500")
    found = figures(fast=fast)
    assert (found["setup_slack_ns"], found["setup_slack_slow_ns"], found["setup_slack_fast_ns"]) == (0.5, 0.919, 0.5)


def test_hold_worst_at_fast():
    found = figures()
    assert found["hold_slack_ns"] == found["hold_slack_fast_ns"] == 0.121


def test_hold_worst_at_slow():
    slow = set_slack(case("judge_slow.rpt"), "hold", "0.164", "0.050")
    found = figures(slow=slow)
    assert (found["hold_slack_ns"], found["hold_slack_slow_ns"], found["hold_slack_fast_ns"]) == (0.05, 0.05, 0.121)


def test_setup_and_hold_not_swapped():
    # the hold path of smallest slack is never read as setup, nor the other way
    found = figures()
    assert found["setup_slack_slow_ns"] != found["hold_slack_slow_ns"]
    slow = set_slack(case("judge_slow.rpt"), "hold", "0.164", "0.001")
    assert figures(slow=slow)["setup_slack_slow_ns"] == 0.919


# missing, garbled or inconsistent input fails

@pytest.mark.parametrize("option", ["route_log", "drc", "final_log", "slow", "fast"])
def test_missing_file_fails(tmp_path, option):
    result = run(tmp_path, **{option: None})
    assert result.returncode != 0
    assert result.stdout == ""
    assert "flow_report:" in result.stderr


def test_empty_report_fails(tmp_path):
    result = run(tmp_path, slow="")
    assert result.returncode != 0 and result.stdout == ""


def test_router_that_did_not_finish_fails():
    with pytest.raises(ReportError, match="did not finish"):
        figures(route="route_crashed.log")


def test_router_log_without_count_fails():
    with pytest.raises(ReportError, match="no violation count"):
        flow_report.router_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_garbled_last_count_fails():
    garbled = case("route.log").replace("Number of violations = 0.", "Number of violations = O.")
    with pytest.raises(ReportError, match="unparsed count"):
        flow_report.router_violations(garbled, case("drc_clean.rpt"))


def test_drc_report_disagreeing_with_log_fails():
    with pytest.raises(ReportError, match="lists 2"):
        figures(drc="drc_two.rpt")


def test_garbled_drc_report_fails():
    garbled = case("drc_two.rpt").replace("\tbbox = (40.1000", "\tbox (40.1000")
    with pytest.raises(ReportError, match="unparsed"):
        flow_report.router_violations(case("route_stuck.log"), garbled)


def test_cell_report_not_adding_up_fails():
    with pytest.raises(ReportError, match="add up"):
        flow_report.cell_count(case("final_report.log").replace("  316 ", "  315 "))


def test_cell_report_missing_fails():
    with pytest.raises(ReportError, match="no cell type report"):
        flow_report.cell_count("report_cell_usage\n")


def test_corner_swapped_fails():
    with pytest.raises(ReportError, match="corner fast"):
        figures(slow=case("judge_fast.rpt"))


def test_wrong_library_fails():
    slow = case("judge_slow.rpt").replace("sg13g2_stdcell_slow_1p08V_125C", "nokit_slow")
    with pytest.raises(ReportError, match="library nokit_slow"):
        figures(slow=slow)


def test_no_paths_fails():
    fast = case("judge_fast.rpt").replace("== hold\n", "== hold\nNo paths found.\n")
    with pytest.raises(ReportError, match="no paths"):
        figures(fast=fast)


def test_garbled_worst_slack_fails():
    fast = case("judge_fast.rpt").replace("worst slack max 0.975", "worst slack max 0,975")
    with pytest.raises(ReportError, match="no slack"):
        figures(fast=fast)


def test_worst_slack_disagreeing_with_paths_fails():
    fast = case("judge_fast.rpt").replace("worst slack min 0.121", "worst slack min 0.300")
    with pytest.raises(ReportError, match="path slack"):
        figures(fast=fast)


def test_missing_section_fails():
    slow = case("judge_slow.rpt").replace("== end\n", "")
    with pytest.raises(ReportError, match="sections"):
        figures(slow=slow)


def test_unconstrained_end_fails():
    slow = case("judge_slow.rpt").replace(
        "== check_setup\n", "== check_setup\nWarning: There is 1 unconstrained endpoint.\n  pred[0]\n")
    with pytest.raises(ReportError, match="check_setup"):
        figures(slow=slow)


def test_net_without_parasitics_fails():
    slow = case("judge_slow.rpt").replace("unconnected clkload1/Y\n", "")
    with pytest.raises(ReportError, match="without parasitics"):
        figures(slow=slow)
