"""Trim figures: the held output of the core at each of the 64 trim codes."""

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
CODE_BITS = [f"v(code{bit})" for bit in range(5, -1, -1)]
COLUMNS = ["v(clk)", "v(out)", "v(vref)"] + CODE_BITS
CODES = 64
NEUTRAL = 32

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


def held_codes(table):
    """OUT and VREF at the last rising CLK edge that shows each code, by code."""
    time, clk = table["time"], table["v(clk)"]
    threshold = logic_threshold(table)
    edges = crossings(time, clk, threshold, rising=True)
    if len(edges) == 0:
        raise MeasurementError("CLK never rises")
    codes = bits_at(time, [table[name] for name in CODE_BITS], edges, threshold)
    out = value_at(time, table["v(out)"], edges)
    vref = value_at(time, table["v(vref)"], edges)

    # later edges win, so the warm-up holds give way to the sweep
    held = {}
    for code, level, reference in zip(codes, out, vref):
        held[code] = (level, reference)
    missing = [code for code in range(CODES) if code not in held]
    if missing:
        raise MeasurementError(f"no hold at codes {missing}")
    levels = np.array([held[code] for code in range(CODES)])
    return levels[:, 0], levels[:, 1]


def trim_figures(out, vref):
    steps = np.diff(out)
    return {
        "step_mv": 1e3 * np.abs(steps).max(),
        "step_min_mv": 1e3 * steps.min(),
        "range_mv": 1e3 * min(out[-1] - out[NEUTRAL], out[NEUTRAL] - out[0]),
        "pedestal_mv": 1e3 * (out[NEUTRAL] - vref[NEUTRAL]),
    }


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
    out, vref = held_codes(load_table(str(table), COLUMNS))
    write_codes(folder / "trim_codes.txt", out)
    report(trim_figures(out, vref))


if __name__ == "__main__":
    run(main)
