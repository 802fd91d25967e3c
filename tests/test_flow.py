import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from meas import flow
from meas.sampling import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CORNERS = CASES / "flow_corners.rpt"
ROUTE = CASES / "flow_route.json"
FINAL = CASES / "flow_report.json"


def with_metrics(tmp_path, path, **values):
    data = json.loads(path.read_text())
    data.update(values)
    changed = tmp_path / path.name
    changed.write_text(json.dumps(data))
    return changed


def with_text(tmp_path, text, name="corners.rpt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def flow_tree(tmp_path):
    """A flow work folder holding the three known reports where the flow writes them."""
    targets = flow.report_paths(tmp_path / "work")
    for source, target in zip((CORNERS, ROUTE, FINAL), targets):
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, target)
    return tmp_path / "work", targets


# KNOWN REPORTS
def test_known_run():
    figures = flow.flow_figures(CORNERS, ROUTE, FINAL)
    assert figures["setup_slack_ns"] == pytest.approx(2.6934, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(0.1236, abs=1e-6)
    assert figures["setup_slack_fast_ns"] == pytest.approx(4.0866, abs=1e-6)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.2945, abs=1e-6)
    assert figures["violations"] == 0


@pytest.mark.parametrize("swapped", [False, True], ids=["slow_setup", "fast_setup"])
def test_worst_corner_in_either_order(tmp_path, swapped):
    text = CORNERS.read_text()
    if swapped:
        text = text.replace("corner slow", "corner other").replace("corner fast", "corner slow")
        text = text.replace("corner other", "corner fast")
    figures = flow.flow_figures(with_text(tmp_path, text), ROUTE, FINAL)
    assert figures["setup_slack_ns"] == pytest.approx(2.6934, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(0.1236, abs=1e-6)
    worst_setup = "fast" if swapped else "slow"
    assert figures[f"setup_slack_{worst_setup}_ns"] == pytest.approx(2.6934, abs=1e-6)


def test_worst_group_is_not_the_clock(tmp_path):
    text = CORNERS.read_text().replace("asynchronous                            9.2494",
                                       "asynchronous                           -0.5000")
    final = with_metrics(tmp_path, FINAL, finish__timing__setup__ws=-0.5)
    figures = flow.flow_figures(with_text(tmp_path, text), ROUTE, final)
    assert figures["setup_slack_ns"] == pytest.approx(-0.5, abs=1e-6)
    assert figures["setup_slack_fast_ns"] == pytest.approx(-0.5, abs=1e-6)


# VIOLATIONS
@pytest.mark.parametrize("path, name", [
    (ROUTE, "detailedroute__route__drc_errors"),
    (ROUTE, "detailedroute__antenna__violating__nets"),
    (FINAL, "finish__timing__drv__max_slew"),
    (FINAL, "finish__timing__drv__max_cap"),
    (FINAL, "finish__timing__drv__max_fanout"),
])
def test_each_violation_counts(tmp_path, path, name):
    changed = with_metrics(tmp_path, path, **{name: 3})
    route = changed if path == ROUTE else ROUTE
    final = changed if path == FINAL else FINAL
    assert flow.flow_figures(CORNERS, route, final)["violations"] == 3


def test_violations_add_up(tmp_path):
    route = with_metrics(tmp_path, ROUTE, detailedroute__route__drc_errors=2)
    final = with_metrics(tmp_path, FINAL, finish__timing__drv__max_fanout=1)
    figures = flow.flow_figures(CORNERS, route, final)
    assert (figures["violations"], figures["routing_violations"], figures["electrical_violations"]) == (3, 2, 1)


# BROKEN INPUTS
def test_missing_report(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        flow.flow_figures(tmp_path / "6_corners.rpt", ROUTE, FINAL)


def test_garbled_line():
    with pytest.raises(MeasurementError, match="unreadable line"):
        flow.flow_figures(CASES / "flow_corners_garbled.rpt", ROUTE, FINAL)


def test_truncated_report():
    with pytest.raises(MeasurementError, match="no max slack for corner fast"):
        flow.flow_figures(CASES / "flow_corners_truncated.rpt", ROUTE, FINAL)


def test_missing_metric(tmp_path):
    data = json.loads(ROUTE.read_text())
    del data["detailedroute__route__drc_errors"]
    route = with_text(tmp_path, json.dumps(data), "route.json")
    with pytest.raises(MeasurementError, match="no number for detailedroute__route__drc_errors"):
        flow.flow_figures(CORNERS, route, FINAL)


def test_garbled_metrics(tmp_path):
    final = with_text(tmp_path, FINAL.read_text()[:200], "final.json")
    with pytest.raises(MeasurementError, match="not a metrics file"):
        flow.flow_figures(CORNERS, ROUTE, final)


def test_unset_count(tmp_path):
    route = with_metrics(tmp_path, ROUTE, detailedroute__antenna__violating__nets=-1)
    with pytest.raises(MeasurementError, match="not a count"):
        flow.flow_figures(CORNERS, route, FINAL)


def test_report_against_metrics(tmp_path):
    final = with_metrics(tmp_path, FINAL, finish__timing__hold__ws=0.2473)
    with pytest.raises(MeasurementError, match="finish__timing__hold__ws"):
        flow.flow_figures(CORNERS, ROUTE, final)


# COMMAND
def command(work):
    return subprocess.run([sys.executable, "-m", "meas.flow", str(work)], cwd=ROOT,
                          capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))


def test_command_prints_figures(tmp_path):
    work, _ = flow_tree(tmp_path)
    result = command(work)
    assert result.returncode == 0, result.stderr
    assert "setup_slack_ns = 2.6934" in result.stdout
    assert "hold_slack_ns = 0.1236" in result.stdout
    assert "violations = 0" in result.stdout


def test_command_fails_on_a_missing_report(tmp_path):
    work, targets = flow_tree(tmp_path)
    targets[1].unlink()
    result = command(work)
    assert result.returncode != 0
    assert "5_2_route.json: flow report is missing" in result.stderr
