"""Trim figures and the model's agreement: the held output of the core at each of the 64 trim codes."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas.sampling import MeasurementError, bits_at, crossings, load_table, logic_threshold, report, run, value_at

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "benches" / "trim_core.sp"
MODEL = [ROOT / "sim" / "richold_model_trim.sv", ROOT / "rtl" / "richold_model.sv"]
CODE_BITS = [f"v(code{bit})" for bit in range(5, -1, -1)]
COLUMNS = ["v(clk)", "v(out)", "v(vref)", "v(sel0)", "v(vin0)"] + CODE_BITS
CODES = 64
NEUTRAL = 32
LEVELS = 3                      # channel 0 holds at code 32
MIN_SPREAD = 0.2                # V, between the lowest and highest of them

# ngspice in batch mode can exit 0 after an aborted analysis
FATAL = re.compile(r"^\s*error\b|error:|aborted|timestep too small|singular matrix", re.IGNORECASE)

DECK = """richold trim: held output at each trim code
.include {header}
.include {netlist}
.include {core}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* eight digits keep time to 1 ps past 100 us
option numdgt=8
save {columns}
run
wrdata {table} {columns}
.endc
.end
"""


def holds(table):
    """Every hold that ends at a rising CLK edge after a sampling instant.

    Returns the code, OUT and VREF at the rising edge, whether channel 0
    was selected at the falling edge before it, and VIN0 there.
    """
    time, clk = table["time"], table["v(clk)"]
    threshold = logic_threshold(table)
    rises = crossings(time, clk, threshold, rising=True)
    falls = crossings(time, clk, threshold, rising=False)
    if len(rises) == 0 or len(falls) == 0:
        raise MeasurementError("CLK never rises and falls")

    # the rising edge ends the hold that began at the last fall before it
    rises = rises[rises > falls[0]]
    if len(rises) == 0:
        raise MeasurementError("no hold ends after a sampling instant")
    sampled = falls[np.searchsorted(falls, rises) - 1]
    return {
        "code": bits_at(time, [table[name] for name in CODE_BITS], rises, threshold),
        "out": value_at(time, table["v(out)"], rises),
        "vref": value_at(time, table["v(vref)"], rises),
        "channel0": value_at(time, table["v(sel0)"], sampled) > threshold,
        "vin": value_at(time, table["v(vin0)"], sampled),
    }


def held_codes(record):
    """OUT and VREF of the reference channel at the last hold of each code."""
    held = {}
    for code, level, reference, channel0 in zip(record["code"], record["out"], record["vref"],
                                                record["channel0"]):
        if not channel0:
            held[code] = (level, reference)
    missing = [code for code in range(CODES) if code not in held]
    if missing:
        raise MeasurementError(f"no hold at codes {missing}")
    levels = np.array([held[code] for code in range(CODES)])
    return levels[:, 0], levels[:, 1]


def channel_gain(record):
    """Slope of channel 0's pedestal against vin - VREF over its holds at code 32."""
    chosen = record["channel0"]
    codes = record["code"][chosen]
    if len(codes) != LEVELS:
        raise MeasurementError(f"channel 0 is held {len(codes)} times, expected {LEVELS}")
    if np.any(codes != NEUTRAL):
        raise MeasurementError(f"channel 0 is held at codes {codes.tolist()}, expected {NEUTRAL}")
    vin = record["vin"][chosen]
    if vin.max() - vin.min() < MIN_SPREAD:
        raise MeasurementError(f"channel 0 inputs {vin.tolist()} span less than {MIN_SPREAD} V")
    pedestal = record["out"][chosen] - vin
    slope, _ = np.polyfit(vin - record["vref"][chosen], pedestal, 1)
    return slope


def model_parameters(out, vref, gain):
    """p0 at code 32, g, and s from the two ends of the staircase."""
    pedestal = out - vref
    return {
        "p0_mv": 1e3 * pedestal[NEUTRAL],
        "gain_error": gain,
        "step_mv": 1e3 * (pedestal[-1] - pedestal[0]) / (CODES - 1),
    }


def trim_figures(out):
    steps = np.diff(out)
    return {
        "step_mv": 1e3 * np.abs(steps).max(),
        "step_min_mv": 1e3 * steps.min(),
        "msb_step_mv": 1e3 * steps[NEUTRAL - 1],
        "range_mv": 1e3 * min(out[-1] - out[NEUTRAL], out[NEUTRAL] - out[0]),
    }


def model_error(model_mv, out, vref):
    """Largest distance in mV between the model's pedestal and the transistors' over all codes."""
    if len(model_mv) != CODES:
        raise MeasurementError(f"the model gives {len(model_mv)} codes, expected {CODES}")
    return np.abs(np.asarray(model_mv) - 1e3 * (out - vref)).max()


def write_codes(path, out):
    with open(path, "w") as handle:
        for code, level in enumerate(out):
            handle.write(f"{code} {level:.7f}\n")


def simulate(deck):
    log = deck.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(log, "w") as handle:
            result = subprocess.run(
                ["ngspice", "-b", deck.name],
                cwd=deck.parent,
                stdout=handle,
                stderr=subprocess.STDOUT,
                env={**os.environ, "OMP_NUM_THREADS": "1"},
            )
    except OSError as error:
        raise MeasurementError(f"cannot run ngspice: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"ngspice used {seconds:.1f} s of CPU time", file=sys.stderr)

    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with status {result.returncode}, see {log}")
    with open(log, errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            if FATAL.search(line):
                raise MeasurementError(f"{log}:{number}: {line.strip()}")


# MODEL
MODEL_LINE = re.compile(r"code (\d+) pedestal_mv (\S+)")
PARAMETER_LINE = re.compile(r"parameters p0_mv (\S+) gain_error (\S+) step_mv (\S+) noise (\d+)")


def parse_model(text, parameters):
    """The model's pedestal in mV at each code, from the harness's output.

    The harness echoes the parameters that the model read, which must be the
    ones passed, with noise off.
    """
    echoed = None
    pedestal = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("parameters"):
            match = PARAMETER_LINE.fullmatch(line.strip())
            if not match or echoed is not None:
                raise MeasurementError(f"model output line {number}: {line.strip()}")
            echoed = match.groups()
        elif line.startswith("code"):
            match = MODEL_LINE.fullmatch(line.strip())
            if not match:
                raise MeasurementError(f"model output line {number}: {line.strip()}")
            code = int(match.group(1))
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"model output line {number}: not a number: {line.strip()}") from None
            if code in pedestal or code >= CODES or not np.isfinite(value):
                raise MeasurementError(f"model output line {number}: {line.strip()}")
            pedestal[code] = value

    if echoed is None:
        raise MeasurementError("model output has no parameter line")
    try:
        read = [float(value) for value in echoed[:3]]
    except ValueError:
        raise MeasurementError(f"model parameters are not numbers: {echoed}") from None
    for name, value in zip(("p0_mv", "gain_error", "step_mv"), read):
        if not np.isclose(value, parameters[name], rtol=1e-6, atol=0):
            raise MeasurementError(f"model read {name} = {value}, passed {parameters[name]}")
    if echoed[3] != "0":
        raise MeasurementError("model ran with noise on")
    missing = [code for code in range(CODES) if code not in pedestal]
    if missing:
        raise MeasurementError(f"model output lacks codes {missing}")
    return np.array([pedestal[code] for code in range(CODES)])


def run_model(folder, parameters):
    """Compile and run the model's trim sweep in Icarus; its pedestal in mV by code."""
    binary = folder / "richold_model_trim.vvp"
    if binary.exists():
        binary.unlink()
    compile_log = folder / "model_compile.log"
    command = ["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in MODEL]
    arguments = ["+noise=0"] + [f"+{name}={value:.9g}" for name, value in parameters.items()]
    try:
        with open(compile_log, "w") as handle:
            compiled = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
        if compiled.returncode != 0:
            raise MeasurementError(f"iverilog exited with status {compiled.returncode}, see {compile_log}")
        result = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True)
    except OSError as error:
        raise MeasurementError(f"cannot run Icarus: {error}") from None
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"vvp exited with status {result.returncode}, see {folder / 'model.log'}")
    return parse_model(result.stdout, parameters)


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    table = folder / "trim.txt"
    if table.exists():
        table.unlink()
    deck = folder / "trim.cir"
    columns = " ".join(COLUMNS)
    deck.write_text(DECK.format(
        header=setting("SIGNOFF_HEADER"),
        netlist=setting("SIGNOFF_NETLIST"),
        core=CORE,
        columns=columns,
        table=table.name,
    ))

    simulate(deck)
    record = holds(load_table(str(table), COLUMNS))
    out, vref = held_codes(record)
    write_codes(folder / "trim_codes.txt", out)
    figures = trim_figures(out)
    parameters = model_parameters(out, vref, channel_gain(record))
    model_mv = run_model(folder, parameters)
    figures.update({
        "p0_mv": parameters["p0_mv"],
        "gain_error": parameters["gain_error"],
        "model_step_mv": parameters["step_mv"],
        "model_error_mv": model_error(model_mv, out, vref),
    })
    report(figures)


if __name__ == "__main__":
    run(main)
