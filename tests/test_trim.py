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
LEVELS = [0.3, 0.8, 0.55]


def staircase(step=STEP, pedestal=0.5e-3, vref=0.55):
    return vref + pedestal + (np.arange(64) - 32) * step


def sweep(levels, order=range(64), vref=0.55, gain=1e-3, channel0=None):
    """Warm-up slots at code 32, then channel 0 at code 32 from each of LEVELS, then the sweep.

    Slot WARMUP + 3 + k holds code order[k] at levels[code]. channel0 lists
    (code, input) of channel 0's holds, and its output is the input plus
    0.2 mV plus gain times (input - vref).
    """
    if channel0 is None:
        channel0 = [(32, level) for level in LEVELS]
    slots = [(32, False, 0.55, 0.3)] * WARMUP
    slots += [(code, True, vin, vin + 0.2e-3 + gain * (vin - vref)) for code, vin in channel0]
    slots += [(code, False, 0.55, levels[code]) for code in order]
    count = len(slots)
    time = np.linspace(0, count * SLOT, count * 200 + 1)
    index = np.minimum((time // SLOT).astype(int), count - 1)
    # SEL0 and VIN0 change a quarter slot into the hold for the next hold
    ahead = np.minimum(((time - SLOT / 4) // SLOT).astype(int) + 1, count - 1)
    code = np.array([slot[0] for slot in slots])[index]
    columns = {"time": time, "v(clk)": clock(time), "v(out)": np.array([slot[3] for slot in slots])[index]}
    columns["v(vref)"] = np.full_like(time, vref)
    columns["v(sel0)"] = VDD * np.array([slot[1] for slot in slots])[ahead]
    columns["v(vin0)"] = np.array([slot[2] for slot in slots])[ahead]
    for bit in range(5, -1, -1):
        columns[f"v(code{bit})"] = VDD * ((code >> bit) & 1)
    return columns


def record(tmp_path, levels, order=range(64), vref=0.55, **options):
    path = write_table(str(tmp_path / "trim.txt"), sweep(levels, order, vref, **options))
    return trim.holds(load_table(path, trim.COLUMNS))


def figures(tmp_path, levels, order=range(64), vref=0.55):
    out, held_vref = trim.held_codes(record(tmp_path, levels, order, vref))
    result = trim.trim_figures(out)
    result["pedestal_mv"] = 1e3 * (out[32] - held_vref[32])
    return result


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


def test_msb_step_is_the_one_from_31_to_32(tmp_path):
    levels = staircase()
    levels[32:] += 0.05e-3
    levels[40:] += 0.2e-3
    result = figures(tmp_path, levels)
    assert result["msb_step_mv"] == pytest.approx(0.444, rel=1e-5)
    assert result["step_mv"] == pytest.approx(0.594, rel=1e-5)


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


# CHANNEL 0 AND MODEL PARAMETERS
@pytest.mark.parametrize("gain", [-1.5e-3, 2.5e-3])
def test_gain_from_channel_0(tmp_path, gain):
    held = record(tmp_path, staircase(), gain=gain)
    assert trim.channel_gain(held) == pytest.approx(gain, rel=1e-6)


def test_channel_0_holds_stay_out_of_the_staircase(tmp_path):
    held = record(tmp_path, staircase(), gain=0.1)
    assert held["channel0"].sum() == 3
    out, vref = trim.held_codes(held)
    assert out == pytest.approx(staircase(), abs=1e-9)


@pytest.mark.parametrize("channel0, message", [
    ([(32, 0.3), (32, 0.8)], "held 2 times"),
    ([(32, 0.3), (31, 0.55), (32, 0.8)], r"codes \[32, 31, 32\]"),
    ([(32, 0.5), (32, 0.55), (32, 0.6)], "span less than"),
])
def test_channel_0_holds_not_as_planned_fail(tmp_path, channel0, message):
    held = record(tmp_path, staircase(), channel0=channel0)
    with pytest.raises(MeasurementError, match=message):
        trim.channel_gain(held)


def test_parameters_of_a_linear_staircase():
    out = staircase(pedestal=-0.3e-3, vref=0.5501)
    result = trim.model_parameters(out, np.full(64, 0.5501), 2e-4)
    assert result["p0_mv"] == pytest.approx(-0.3, rel=1e-6)
    assert result["step_mv"] == pytest.approx(0.394, rel=1e-6)
    assert result["gain_error"] == 2e-4


def test_step_comes_from_the_two_ends():
    out = staircase()
    out[1:63] += 0.1e-3
    result = trim.model_parameters(out, np.full(64, 0.55), 0.0)
    assert result["step_mv"] == pytest.approx(0.394, rel=1e-6)
    assert result["p0_mv"] == pytest.approx(0.6, rel=1e-6)


def linear_model(out, vref):
    result = trim.model_parameters(out, vref, 0.0)
    return result["p0_mv"] + (np.arange(64) - 32) * result["step_mv"]


# MODEL AGREEMENT
def test_linear_staircase_agrees_exactly():
    out, vref = staircase(), np.full(64, 0.55)
    assert trim.model_error(linear_model(out, vref), out, vref) == pytest.approx(0.0, abs=1e-9)


def test_bits_2_and_3_swapped_miss_by_four_steps():
    code = np.arange(64)
    swapped = (code & ~0b1100) | ((code >> 1) & 0b0100) | ((code << 1) & 0b1000)
    out, vref = staircase()[swapped], np.full(64, 0.55)
    assert trim.model_error(linear_model(out, vref), out, vref) == pytest.approx(4 * 0.394, rel=1e-6)


@pytest.mark.parametrize("low, high", [(0.3e-3, -0.7e-3), (-0.7e-3, 0.3e-3)])
def test_largest_miss_of_either_sign_and_place(low, high):
    out, vref = staircase(), np.full(64, 0.55)
    model = linear_model(out, vref)
    out[10] += low
    out[50] += high
    assert trim.model_error(model, out, vref) == pytest.approx(0.7, rel=1e-6)


def test_model_with_too_few_codes_fails():
    out, vref = staircase(), np.full(64, 0.55)
    with pytest.raises(MeasurementError, match="63 codes"):
        trim.model_error(linear_model(out, vref)[:63], out, vref)


# MODEL OUTPUT
PARAMETERS = {"p0_mv": 0.0828, "gain_error": -1.5e-4, "step_mv": 0.3949}


def model_output(parameters=PARAMETERS, noise=0):
    lines = ["parameters p0_mv {p0_mv:.9g} gain_error {gain_error:.9g} step_mv {step_mv:.9g}".format(**parameters)
             + f" noise {noise}"]
    for code in range(64):
        lines.append(f"code {code} pedestal_mv {parameters['p0_mv'] + (code - 32) * parameters['step_mv']:.9f}")
    lines.append("sim/richold_model_trim.sv:43: $finish called at 152344750 (1ps)")
    return "\n".join(lines) + "\n"


def test_model_output_read_by_code():
    pedestal = trim.parse_model(model_output(), PARAMETERS)
    assert pedestal[0] == pytest.approx(0.0828 - 32 * 0.3949, abs=1e-9)
    assert pedestal[63] == pytest.approx(0.0828 + 31 * 0.3949, abs=1e-9)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("code 17 pedestal_mv", "code 17 pedestal_mV"), "line 19"),
    (lambda text: text.replace("code 40 ", "code 41 "), "line 43"),
    (lambda text: text.replace("code 5 pedestal_mv -10.579500000", "code 5 pedestal_mv nan"), "line 7"),
    (lambda text: "\n".join(line for line in text.splitlines() if line != "code 63 pedestal_mv 12.324700000"),
     r"lacks codes \[63\]"),
    (lambda text: text.split("\n", 1)[1], "no parameter line"),
    (lambda text: text.replace("step_mv 0.3949", "step_mv 0.395"), "read step_mv = 0.395"),
    (lambda text: text.replace("noise 0", "noise 1"), "noise on"),
    (lambda text: "", "no parameter line"),
])
def test_garbled_model_output_fails(edit, message):
    text = edit(model_output())
    with pytest.raises(MeasurementError, match=message):
        trim.parse_model(text, PARAMETERS)


def test_model_output_case_fails():
    with pytest.raises(MeasurementError, match="line 3"):
        trim.parse_model((CASES / "trim_model_garbled.txt").read_text(), PARAMETERS)


def test_icarus_model_gives_the_equation(tmp_path):
    pedestal = trim.run_model(tmp_path, PARAMETERS)
    expected = 0.0828 + (np.arange(64) - 32) * 0.3949
    assert pedestal == pytest.approx(expected, abs=1e-6)


def test_model_that_does_not_compile_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module richold_model_trim; initial begin $display(\"x\") end\n")
    monkeypatch.setattr(trim, "MODEL", [broken])
    with pytest.raises(MeasurementError, match="iverilog exited with status"):
        trim.run_model(tmp_path, PARAMETERS)


def test_model_that_stops_fails(tmp_path, monkeypatch):
    stopping = tmp_path / "stopping.sv"
    stopping.write_text("module richold_model_trim; initial $fatal(1, \"stopped\"); endmodule\n")
    monkeypatch.setattr(trim, "MODEL", [stopping])
    with pytest.raises(MeasurementError, match="vvp exited with status 1"):
        trim.run_model(tmp_path, PARAMETERS)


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
        trim.holds(load_table(path, trim.COLUMNS))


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
    assert list(printed) == ["step_mv", "step_min_mv", "msb_step_mv", "range_mv", "p0_mv", "gain_error", "model_step_mv",
                             "model_error_mv"]
    assert float(printed["step_mv"]) == pytest.approx(0.394, rel=1e-5)
    assert float(printed["p0_mv"]) == pytest.approx(0.5, rel=1e-5)
    assert float(printed["gain_error"]) == pytest.approx(1e-3, rel=1e-4)
    assert float(printed["model_step_mv"]) == pytest.approx(0.394, rel=1e-5)
    assert float(printed["model_error_mv"]) == pytest.approx(0.0, abs=1e-5)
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
