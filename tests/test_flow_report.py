"""Tests of the reader of the controller's OpenROAD flow reports."""

import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from meas import flow_report

STEP = "sky130hd/bist_marchc/base"


def work_dir(tmp_path, paths="flow_paths_slow_first.rpt", route="flow_route.json", sdc="flow_final.sdc", drc="3\n"):
    """A WORK_HOME laid out as ORFS leaves it, from the cases."""
    for folder in ("logs", "reports", "results"):
        (tmp_path / folder / STEP).mkdir(parents=True)
    shutil.copy(CASES / paths, tmp_path / "reports" / STEP / "6_finish_corners.rpt")
    shutil.copy(CASES / route, tmp_path / "logs" / STEP / "5_2_route.json")
    shutil.copy(CASES / sdc, tmp_path / "results" / STEP / "6_final.sdc")
    (tmp_path / "reports" / STEP / "6_drc_count.rpt").write_text(drc)
    return tmp_path


def run(*arguments):
    result = subprocess.run([sys.executable, "-m", "meas.flow_report", *map(str, arguments)],
                            capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_known_figures(tmp_path):
    # 2 route markers, 1 antenna net and 3 KLayout markers
    code, figures = run("report", work_dir(tmp_path))
    assert code == 0
    assert figures == {
        "violations": 6,
        "derate_pct": pytest.approx(5.0),
        "setup_slack_slow_ns": pytest.approx(-0.42),
        "hold_slack_slow_ns": pytest.approx(0.05),
        "setup_slack_fast_ns": pytest.approx(0.88),
        "hold_slack_fast_ns": pytest.approx(0.19),
    }


@pytest.mark.parametrize("case", ["flow_paths_slow_first.rpt", "flow_paths_fast_first.rpt"])
def test_worst_in_either_order(case):
    # the slow corner has a clock and an asynchronous path of each type
    slacks = flow_report.worst_slacks((CASES / case).read_text())
    assert slacks == {
        ("slow", "setup"): pytest.approx(-0.42),
        ("slow", "hold"): pytest.approx(0.05),
        ("fast", "setup"): pytest.approx(0.88),
        ("fast", "hold"): pytest.approx(0.19),
    }


def test_smaller_derate_counts():
    text = "set_timing_derate -early 0.9700\nset_timing_derate -late 1.0500\n"
    assert flow_report.derate_pct(text) == pytest.approx(3.0)


@pytest.mark.parametrize("case", [
    {"paths": "flow_paths_no_fast_hold.rpt"},
    {"paths": "flow_paths_garbled.rpt"},
    {"route": "flow_route_no_antenna.json"},
    {"sdc": "flow_final_early_only.sdc"},
    {"drc": "no markers\n"},
    {"drc": ""},
])
def test_missing_or_garbled_section_fails(tmp_path, case):
    code, figures = run("report", work_dir(tmp_path, **case))
    assert code != 0
    assert figures == {}


def test_missing_report_fails(tmp_path):
    work = work_dir(tmp_path)
    (work / "reports" / STEP / "6_drc_count.rpt").unlink()
    code, figures = run("report", work)
    assert code != 0
    assert figures == {}


def test_shortest_period():
    result = subprocess.run([sys.executable, "-m", "meas.flow_report", "period", str(CASES / "flow_min_period.md")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0
    assert float(result.stdout) == pytest.approx(3.688)


def test_period_without_table_fails(tmp_path):
    record = tmp_path / "record.md"
    record.write_text("# Shortest clock period\n\nnot recorded yet\n")
    result = subprocess.run([sys.executable, "-m", "meas.flow_report", "period", str(record)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert result.stdout == ""
