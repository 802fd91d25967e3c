import shutil
import sys
from pathlib import Path

import pytest

from meas import baseline
from helpers import scan_table, write_table

LEVELS = [0.3 + 0.5 * k / 15 for k in range(16)]
CASES = Path(__file__).parent / "cases"


def frame_run(runs, bench, corner, offset):
    folder = baseline.run_output(runs, bench, corner, "frame.txt").parent
    folder.mkdir(parents=True)
    columns = scan_table(25, lambda n: n % 16, lambda n: LEVELS[n % 16] + offset, LEVELS, done_from=2)
    write_table(str(folder / "frame.txt"), columns)


def test_each_circuit_and_corner_in_its_own_column(tmp_path):
    frame_run(tmp_path, "baseline_frame", "tt", 0.002)
    frame_run(tmp_path, "frame", "tt", 0.0005)
    frame_run(tmp_path, "frame", "ss_cold", -0.001)
    figures = baseline.measure(tmp_path)
    assert figures["frame", "tt", "baseline"]["pretrim_mv"] == pytest.approx(2.0, rel=1e-6)
    assert figures["frame", "tt", "richold"]["pretrim_mv"] == pytest.approx(0.5, rel=1e-6)
    assert figures["frame", "ss_cold", "richold"]["pretrim_mv"] == pytest.approx(-1.0, rel=1e-6)
    assert isinstance(figures["frame", "ss_cold", "baseline"], str)
    lines = baseline.table(figures, baseline.limits()).splitlines()
    assert "| pretrim_mv | reported | tt | 2 | 0.5 |" in lines


def test_limits_come_from_the_locked_rows():
    bounds = baseline.limits()
    assert bounds["frame.error_mv"] == "1 max mV"
    assert bounds["residual.residual_mv"] == "0.5 max mV"
    assert bounds["thd.thd_dbc"] == "-60 max dBc"


def test_garbled_output_is_not_read(tmp_path):
    frame_run(tmp_path, "frame", "tt", 0.0)
    shutil.copy(CASES / "record_garbled.csv", baseline.run_output(tmp_path, "frame", "tt", "frame.txt"))
    assert isinstance(baseline.measure(tmp_path)["frame", "tt", "richold"], str)


def test_missing_runs_fail_and_are_written(tmp_path, monkeypatch):
    out = tmp_path / "results.md"
    monkeypatch.setattr(sys, "argv", ["baseline", str(tmp_path / "runs"), "--out", str(out)])
    with pytest.raises(SystemExit) as stop:
        baseline.main()
    assert stop.value.code == 1
    assert out.read_text().count("not read") == 16
