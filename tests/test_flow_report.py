# Tests of the stock-flow figures

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import flow_report  # noqa: E402

STAGES = Path("sky130hd") / "decoder" / "base"


def work_folder(folder, corners, metrics="flow_route_clean.json", drc="flow_route_drc_clean.rpt"):
    """Lay out a flow's WORK_HOME with the named case files in its report places."""
    reports = folder / "reports" / STAGES
    logs = folder / "logs" / STAGES
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name, place in ((corners, reports / "6_corners.rpt"), (metrics, logs / "5_2_route.json"),
                        (drc, reports / "5_route_drc.rpt")):
        if name:
            shutil.copy(CASES / name, place)
    return folder


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_known_answer(tmp_path, capsys):
    assert flow_report.main([str(work_folder(tmp_path, "flow_corners_known.rpt"))]) == 0
    output = capsys.readouterr().out
    assert output.splitlines() == ["setup_slack_ns = 0.432", "hold_slack_ns = 0.235", "violations = 0"]


def test_worse_corner_in_the_other_order(tmp_path, capsys):
    work = work_folder(tmp_path, "flow_corners_fast_first.rpt", "flow_route_two.json", "flow_route_drc_two.rpt")
    assert flow_report.main([str(work)]) == 0
    found = figures(capsys.readouterr().out)
    assert found == {"setup_slack_ns": -0.061, "hold_slack_ns": 0.312, "violations": 2}


@pytest.mark.parametrize("corners", [
    "flow_corners_missing_fast.rpt",
    "flow_corners_garbled.rpt",
    "flow_corners_unconstrained.rpt",
    None,
])
def test_bad_corner_report_fails(tmp_path, capsys, corners):
    assert flow_report.main([str(work_folder(tmp_path, corners))]) == 1
    captured = capsys.readouterr()
    print(captured.err.strip())
    assert captured.out == ""


@pytest.mark.parametrize("metrics, drc", [
    ("flow_route_no_count.json", "flow_route_drc_clean.rpt"),
    ("flow_route_two.json", "flow_route_drc_clean.rpt"),
    ("flow_route_clean.json", None),
    (None, "flow_route_drc_clean.rpt"),
    ("flow_corners_known.rpt", "flow_route_drc_clean.rpt"),
])
def test_bad_route_report_fails(tmp_path, capsys, metrics, drc):
    assert flow_report.main([str(work_folder(tmp_path, "flow_corners_known.rpt", metrics, drc))]) == 1
    captured = capsys.readouterr()
    print(captured.err.strip())
    assert captured.out == ""
