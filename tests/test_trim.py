import os
import stat
from pathlib import Path

import numpy as np
import pytest

from meas import trim
from meas.sampling import MeasurementError, load_table, run
from helpers import SLOT, VDD, clock, write_table

CASES = Path(__file__).parent / "cases"
STEP = 0.394e-3
WARMUP = 3


def staircase(step=STEP, pedestal=0.5e-3, vref=0.55):
    return vref + pedestal + (np.arange(64) - 32) * step


def sweep(levels, order=range(64), vref=0.55):
    """Slot WARMUP + k holds code order[k] at levels[code]; warm-up slots show code 0 at 0.3 V."""
    codes = [0] * WARMUP + list(order)
    held = [0.3] * WARMUP + [levels[code] for code in order]
    slots = len(codes)
    time = np.linspace(0, slots * SLOT, slots * 200 + 1)
    index = np.minimum((time // SLOT).astype(int), slots - 1)
    code = np.array(codes)[index]
    columns = {"time": time, "v(clk)": clock(time), "v(out)": np.array(held)[index]}
    columns["v(vref)"] = np.full_like(time, vref)
    for bit in range(5, -1, -1):
        columns[f"v(code{bit})"] = VDD * ((code >> bit) & 1)
    return columns


def figures(tmp_path, levels, order=range(64), vref=0.55):
    path = write_table(str(tmp_path / "trim.txt"), sweep(levels, order, vref))
    return trim.trim_figures(*trim.held_codes(load_table(path, trim.COLUMNS)))


# STAIRCASES
@pytest.mark.parametrize("order", [range(64), range(63, -1, -1)], ids=["up", "down"])
def test_clean_staircase_in_either_code_order(tmp_path, order):
    result = figures(tmp_path, staircase(), order)
    assert result["step_mv"] == pytest.approx(0.394, rel=1e-5)
    assert result["step_min_mv"] == pytest.approx(0.394, rel=1e-5)
    assert result["range_mv"] == pytest.approx(31 * 0.394, rel=1e-5)
    assert result["pedestal_mv"] == pytest.approx(0.5, rel=1e-5)


def test_missing_step_shows_flat_and_double(tmp_path):
    levels = staircase()
    levels[21] = levels[20]
    result = figures(tmp_path, levels)
    assert result["step_min_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["step_mv"] == pytest.approx(0.788, rel=1e-5)


@pytest.mark.parametrize("size", [-0.6e-3, 0.6e-3])
def test_largest_step_of_either_sign(tmp_path, size):
    levels = staircase()
    levels[40:] += size - STEP
    result = figures(tmp_path, levels)
    assert result["step_mv"] == pytest.approx(0.6, rel=1e-5)
    assert result["step_min_mv"] == pytest.approx(min(size * 1e3, 0.394), rel=1e-5)


def test_swapped_trim_sign_gives_negative_steps_and_range(tmp_path):
    result = figures(tmp_path, staircase(step=-STEP))
    assert result["step_mv"] == pytest.approx(0.394, rel=1e-5)
    assert result["step_min_mv"] == pytest.approx(-0.394, rel=1e-5)
    assert result["range_mv"] == pytest.approx(-32 * 0.394, rel=1e-5)


@pytest.mark.parametrize("lower, upper, expected", [
    (0.35e-3, STEP, 32 * 0.35),
    (STEP, 0.35e-3, 31 * 0.35),
    (0.45e-3, STEP, 31 * 0.394),
])
def test_range_is_the_smaller_reach(tmp_path, lower, upper, expected):
    code = np.arange(64) - 32
    levels = 0.55 + np.where(code < 0, lower, upper) * code
    assert figures(tmp_path, levels)["range_mv"] == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("pedestal", [-2.1e-3, 3.3e-3])
def test_pedestal_against_the_reference_node(tmp_path, pedestal):
    result = figures(tmp_path, staircase(pedestal=pedestal, vref=0.5501), vref=0.5501)
    assert result["pedestal_mv"] == pytest.approx(pedestal * 1e3, rel=1e-4)


def test_codes_file_lists_every_code(tmp_path):
    levels = staircase()
    trim.write_codes(tmp_path / "trim_codes.txt", levels)
    written = np.loadtxt(tmp_path / "trim_codes.txt")
    assert written[:, 0].tolist() == list(range(64))
    assert written[:, 1] == pytest.approx(levels, abs=1e-7)


# BAD INPUTS
def test_code_never_held_fails(tmp_path):
    order = [code for code in range(64) if code != 17]
    with pytest.raises(MeasurementError, match=r"no hold at codes \[17\]"):
        figures(tmp_path, staircase(), order)


def test_flat_clock_fails(tmp_path):
    columns = sweep(staircase())
    columns["v(clk)"] = np.zeros_like(columns["time"])
    path = write_table(str(tmp_path / "trim.txt"), columns)
    with pytest.raises(MeasurementError, match="v\\(clk\\) swings only"):
        trim.held_codes(load_table(path, trim.COLUMNS))


def test_missing_output_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        load_table(str(tmp_path / "trim.txt"), trim.COLUMNS)


@pytest.mark.parametrize("name, message", [
    ("trim_garbled.txt", "not a number"),
    ("trim_truncated.txt", "fields"),
])
def test_garbled_output_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        load_table(str(CASES / name), trim.COLUMNS)


# COMMAND
def fake_ngspice(tmp_path, monkeypatch, script):
    binary = tmp_path / "bin"
    binary.mkdir()
    program = binary / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    return folder


def test_command_prints_figures_and_writes_codes(tmp_path, monkeypatch, capsys):
    source = write_table(str(tmp_path / "good.txt"), sweep(staircase()))
    folder = fake_ngspice(tmp_path, monkeypatch, f"cp {source} trim.txt\n")
    run(trim.main)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["step_mv", "step_min_mv", "range_mv", "pedestal_mv"]
    assert float(printed["step_mv"]) == pytest.approx(0.394, rel=1e-5)
    assert len((folder / "trim_codes.txt").read_text().splitlines()) == 64
    deck = (folder / "trim.cir").read_text()
    assert f".include {folder / 'header.spice'}" in deck
    assert f".include {trim.CORE}" in deck


@pytest.mark.parametrize("script, message", [
    ("echo 'Error: unknown subckt: richold_ota'\nexit 1\n", "exited with status 1"),
    ("echo 'doAnalyses: TRAN:  Timestep too small'\necho 'run simulation(s) aborted'\n", "Timestep too small"),
    ("exit 0\n", "missing"),
])
def test_failed_simulation_exits_nonzero(tmp_path, monkeypatch, capsys, script, message):
    stale = write_table(str(tmp_path / "stale.txt"), sweep(staircase()))
    folder = fake_ngspice(tmp_path, monkeypatch, script)
    os.link(stale, folder / "trim.txt")
    with pytest.raises(SystemExit) as stop:
        run(trim.main)
    assert stop.value.code == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert " = " not in captured.out
