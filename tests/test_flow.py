import shutil
from pathlib import Path

import pytest

from kokmod import flow

CASES = Path(__file__).resolve().parent / "cases"


def run_folder(tmp_path, corners="flow_corners.rpt", route="flow_route.json"):
    reports = tmp_path / "reports" / flow.STAGE
    logs = tmp_path / "logs" / flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if corners:
        shutil.copy(CASES / corners, reports / "6_corners.rpt")
    if route:
        shutil.copy(CASES / route, logs / "5_2_route.json")
    return tmp_path


@pytest.mark.parametrize("name", ["flow_corners.rpt", "flow_corners_swapped.rpt"])
def test_worst_corner_is_taken_in_either_order(name):
    figures = flow.worst_slacks((CASES / name).read_text())
    assert figures["setup_slack_ns"] == pytest.approx(-1.25)
    assert figures["hold_slack_ns"] == pytest.approx(0.21)


def test_every_group_of_a_corner_is_read():
    slacks = flow.corner_slacks((CASES / "flow_corners.rpt").read_text())
    assert slacks[("slow", "setup")] == pytest.approx([19.27, 0.41, -1.25])
    assert set(slacks) == {(corner, check) for corner in flow.CORNERS for check in flow.CHECKS}


def test_route_count_is_the_final_one():
    assert flow.route_violations((CASES / "flow_route.json").read_text()) == 3


def test_known_run_prints_bare_names(tmp_path, capsys):
    assert flow.main(["--run", str(run_folder(tmp_path)), "--no-make"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["setup_slack_ns = -1.25", "hold_slack_ns = 0.21", "route_violations = 3"]


def test_missing_corner_fails():
    with pytest.raises(ValueError, match="corner fast"):
        flow.worst_slacks((CASES / "flow_corners_one.rpt").read_text())


def test_garbled_slack_fails():
    with pytest.raises(ValueError, match="0.4G"):
        flow.corner_slacks((CASES / "flow_corners_garbled.rpt").read_text())


def test_unfinished_route_fails():
    with pytest.raises(ValueError):
        flow.route_violations((CASES / "flow_route_unfinished.json").read_text())


@pytest.mark.parametrize("missing", ["corners", "route"])
def test_missing_report_fails(tmp_path, missing):
    folder = run_folder(tmp_path, **{missing: None})
    assert flow.main(["--run", str(folder), "--no-make"]) != 0


def test_garbled_run_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, corners="flow_corners_garbled.rpt")
    assert flow.main(["--run", str(folder), "--no-make"]) != 0
    assert "slack_ns" not in capsys.readouterr().out
