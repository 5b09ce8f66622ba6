# ==============================================================================
# test_meas_flow.py : report parsing of the flow command bench
# ==============================================================================
import shutil
from pathlib import Path

import pytest

from ossad_meas import flow
from ossad_meas.table import MeasureError
from meas_cli import printed, run_module

CASES = Path(__file__).resolve().parent / "cases" / "flow"
FILES = ["6_finish.rpt", "6_report.json", "5_route_drc.rpt", "5_2_route.json", "6_drc_count.rpt"]
KNOWN = {"setup_slack_ns": 7.9865, "hold_slack_ns": 0.154665, "violations": 6}


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "reports"
    shutil.copytree(CASES, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------
def test_known_answer(case):
    assert flow.figures(case, case) == KNOWN


def test_paths_of_each_section_only():
    text = (CASES / "6_finish.rpt").read_text()
    assert flow.path_slacks(text, "max", "case") == [("fast", 28.60), ("slow", 7.99)]
    assert flow.path_slacks(text, "min", "case") == [("slow", 0.42), ("fast", 0.15)]


@pytest.mark.parametrize("paths", [[("slow", 7.99), ("fast", 28.6)],
                                   [("fast", 28.6), ("slow", 7.99)]])
def test_setup_worst_in_either_order(paths):
    assert flow.corner_slack(paths, 7.9865, "slow", "case") == 7.9865


@pytest.mark.parametrize("paths", [[("slow", 0.42), ("fast", 0.15)],
                                   [("fast", 0.15), ("slow", 0.42)]])
def test_hold_worst_in_either_order(paths):
    assert flow.corner_slack(paths, 0.154665, "fast", "case") == 0.154665


def test_negative_slack_keeps_its_sign(case):
    edit(case / "6_finish.rpt", "7.99   slack (MET)", "-7.99   slack (VIOLATED)")
    edit(case / "6_report.json", "7.9865", "-7.9865")
    assert flow.figures(case, case)["setup_slack_ns"] == -7.9865


# ------------------------------------------------------------------------------
# Wrong corner or sign
# ------------------------------------------------------------------------------
def test_swapped_corners_fail(case):
    text = (case / "6_finish.rpt").read_text()
    text = text.replace("Corner: slow", "Corner: x").replace("Corner: fast", "Corner: slow")
    (case / "6_finish.rpt").write_text(text.replace("Corner: x", "Corner: fast"))
    with pytest.raises(MeasureError, match="worst path is not at corner slow"):
        flow.figures(case, case)


def test_no_path_at_corner_fails():
    with pytest.raises(MeasureError, match="no path at corner fast"):
        flow.corner_slack([("slow", 0.42)], 0.42, "fast", "case")


def test_metric_with_swapped_sign_fails(case):
    edit(case / "6_report.json", "0.154665", "-0.154665")
    with pytest.raises(MeasureError, match="in the metrics"):
        flow.figures(case, case)


# ------------------------------------------------------------------------------
# Missing or garbled reports
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", FILES)
def test_missing_report_fails(case, name):
    (case / name).unlink()
    with pytest.raises(MeasureError, match="no such file"):
        flow.figures(case, case)


@pytest.mark.parametrize("name, old, new, message", [
    ("6_finish.rpt", "0.15   slack (MET)", "0.15   slack", "one corner and one slack"),
    ("6_finish.rpt", "Corner: fast\n", "", "one corner and one slack"),
    ("6_finish.rpt", "finish report_checks -path_delay max", "finish report", "0 sections"),
    ("6_report.json", '"finish__timing__hold__ws"', '"hold"', "no metric"),
    ("6_report.json", "7.9865", "NaN", "not a number"),
    ("6_report.json", "}", "", "not JSON"),
    ("5_route_drc.rpt", "violation type: Short\n", "", "route log counts 3"),
    ("6_drc_count.rpt", "2", "DRC not supported on this platform", "not a count"),
])
def test_garbled_report_fails(case, name, old, new, message):
    edit(case / name, old, new)
    with pytest.raises(MeasureError, match=message):
        flow.figures(case, case)


# ------------------------------------------------------------------------------
# Command line, with a stand-in flow
# ------------------------------------------------------------------------------
def stand_in(folder, recipe):
    folder.mkdir()
    (folder.parent / "run").mkdir()
    (folder / "Makefile").write_text(f"finish:\n\t{recipe}\ndrc:\n\ttrue\n")
    return folder


def test_flow_output_is_read(tmp_path, monkeypatch):
    stages = "$(WORK_HOME)/reports/sky130hd/ossad_cal/base $(WORK_HOME)/logs/sky130hd/ossad_cal/base"
    copy = f"mkdir -p {stages} && for d in {stages}; do cp {CASES}/* $$d; done"
    monkeypatch.setenv("FLOW_HOME", str(stand_in(tmp_path / "flow", copy)))
    run = run_module("ossad_meas.flow", tmp_path / "run")
    assert run.returncode == 0, run.stderr
    assert printed(run.stdout) == KNOWN


@pytest.mark.parametrize("recipe, message", [("false", "flow failed"), ("true", "no such file")])
def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, recipe, message):
    monkeypatch.setenv("FLOW_HOME", str(stand_in(tmp_path / "flow", recipe)))
    run = run_module("ossad_meas.flow", tmp_path / "run")
    assert run.returncode == 1
    assert run.stdout == ""
    assert message in run.stderr


def test_without_run_folder():
    run = run_module("ossad_meas.flow", None)
    assert run.returncode == 2
    assert "SIGNOFF_DIR is not set" in run.stderr
