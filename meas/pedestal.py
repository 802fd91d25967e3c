"""Pedestal figures: worst held error after calibration, pre-trim pedestal, calibration time."""

import argparse

import numpy as np

from meas.held import COLUMNS, held_samples
from meas.sampling import (MeasurementError, bits_at, crossings, load_table, logic_threshold, report, run, run_file,
                           value_at)

TRIM_BITS = [f"v(trim{bit})" for bit in range(5, -1, -1)]
NEUTRAL = 32
PEDESTAL_COLUMNS = COLUMNS + ["v(vref)", "v(rst_n)"] + TRIM_BITS


def pretrim_mv(table, release):
    """OUT - VREF at the decision of the first search step, whose trial code is the neutral 32.

    The code first leaves 32 at the hold after that decision, so the decision
    is the last rising CLK edge before the code is seen to move.
    """
    time, clk = table["time"], table["v(clk)"]
    threshold = logic_threshold(table)
    rises = crossings(time, clk, threshold, rising=True)
    rises = rises[rises > release]
    codes = bits_at(time, [table[name] for name in TRIM_BITS], rises, threshold)
    moved = np.nonzero(codes != NEUTRAL)[0]
    if len(moved) == 0:
        raise MeasurementError("the trim code never leaves 32 after reset release")
    if moved[0] == 0:
        raise MeasurementError(f"the trim code is {codes[0]}, not 32, at the first edge after reset release")
    decision = rises[moved[0] - 1]
    held = value_at(time, table["v(out)"], decision) - value_at(time, table["v(vref)"], decision)
    return 1e3 * held[0]


def check_levels(channel, vin, levels, tolerance=0.001):
    """Every channel is held at every level of the bench."""
    for name in range(16):
        mine = vin[channel == name]
        for level in levels:
            if not np.any(np.abs(mine - level) < tolerance):
                raise MeasurementError(f"channel {name} is never held at {level} V")


def check_static(channel, vin, holds, tolerance=1e-6):
    """Every channel is held the given number of times, at one level."""
    for name in range(16):
        mine = vin[channel == name]
        if len(mine) != holds:
            raise MeasurementError(f"channel {name} is held {len(mine)} times, the bench holds each {holds} times")
        if np.ptp(mine) > tolerance:
            raise MeasurementError(f"channel {name} moves by {1e3 * np.ptp(mine):.3g} mV, its level is static")


def pedestal_figures(table, expected, check=None):
    """Worst held error, pre-trim pedestal, calibration clocks and code; check(channel, vin) vets the holds first."""
    edges, channel, out, vin = held_samples(table)
    if check is not None:
        check(channel, vin)
    if len(edges) < expected:
        raise MeasurementError(f"{len(edges)} valid samples, the bench needs {expected}")
    time, clk = table["time"], table["v(clk)"]
    threshold = logic_threshold(table)
    release = crossings(time, table["v(rst_n)"], threshold, rising=True)
    done = crossings(time, table["v(cal_done)"], threshold, rising=True)
    if len(release) != 1:
        raise MeasurementError(f"RST_N rises {len(release)} times, the bench releases it once")
    if len(done) == 0:
        raise MeasurementError("CAL_DONE never rises")
    rises = crossings(time, clk, threshold, rising=True)
    clocks = np.count_nonzero((rises > release[0]) & (rises < done[0]))
    code = bits_at(time, [table[name] for name in TRIM_BITS], [edges[-1]], threshold)[0]
    return {
        "worst_mv": 1e3 * np.abs(out - vin).max(),
        "mean_mv": 1e3 * (out - vin).mean(),
        "pretrim_mv": pretrim_mv(table, release[0]),
        "cal_clocks": float(clocks),
        "trim_code": float(code),
    }


def scan_figures(table, expected, levels):
    """Pedestal figures of a bench that holds every channel at every level."""
    return pedestal_figures(table, expected, lambda channel, vin: check_levels(channel, vin, levels))


def static_figures(table, expected):
    """Pedestal figures of a bench whose channels each stay at one level."""
    return pedestal_figures(table, expected, lambda channel, vin: check_static(channel, vin, expected // 16))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=run_file("pedestal.txt"))
    parser.add_argument("--expect", type=int, required=True, help="valid samples the bench must give")
    levels = parser.add_mutually_exclusive_group(required=True)
    levels.add_argument("--levels", type=lambda text: [float(item) for item in text.split(",")],
                        help="input levels at which every channel is held, V")
    levels.add_argument("--static", action="store_true", help="every channel stays at one level of its own")
    args = parser.parse_args()
    table = load_table(args.data, PEDESTAL_COLUMNS)
    if args.static:
        report(static_figures(table, args.expect))
    else:
        report(scan_figures(table, args.expect, args.levels))


if __name__ == "__main__":
    run(main)
