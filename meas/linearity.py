"""INL of the held output over the input range, from the model's linearity record."""

import argparse

import numpy as np

from meas.records import SOURCES, load_record, model_plusargs, run_record, write_summary
from meas.sampling import MeasurementError, report, run

LSB = 0.5 / 512
MIN_LEVELS = 100


def inl_lsb(level, out):
    """INL against the line through the end points, in LSB of the 9-bit SAR over 0.5 V."""
    level = np.asarray(level, dtype=float)
    out = np.asarray(out, dtype=float)
    order = np.argsort(level)
    level, out = level[order], out[order]
    if len(level) < 2 or level[-1] <= level[0]:
        raise MeasurementError("the record needs at least two distinct levels")
    slope = (out[-1] - out[0]) / (level[-1] - level[0])
    line = out[0] + slope * (level - level[0])
    return (out - line) / LSB


def linearity_figures(table):
    channels = np.unique(table["channel"]).astype(int)
    if len(channels) != 16:
        raise MeasurementError(f"the record holds {len(channels)} channels, not 16")
    worst = 0.0
    levels = None
    for channel in channels:
        mine = table["channel"] == channel
        count = len(np.unique(table["level_v"][mine]))
        if count < MIN_LEVELS:
            raise MeasurementError(f"channel {channel} has {count} levels, fewer than {MIN_LEVELS}")
        if count != np.count_nonzero(mine):
            raise MeasurementError(f"channel {channel} holds a level twice")
        levels = count if levels is None else min(levels, count)
        worst = max(worst, np.abs(inl_lsb(table["level_v"][mine], table["out_v"][mine])).max())
    return {"inl_max_lsb": worst, "levels": float(levels), "channels": float(len(channels))}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/model/linearity")
    parser.add_argument("--levels", type=int, default=501)
    args = parser.parse_args()
    plusargs = model_plusargs("tt", noise=False)
    plusargs["levels"] = args.levels
    data = run_record("linearity", args.out + ".csv", plusargs)
    figures = linearity_figures(load_record(data, ["level_v", "channel", "code", "out_v"]))
    write_summary(args.out + ".txt", [
        "Linearity of the real-number model with the logic, scan mode, noise off, tt parameters",
        f"levels 0.3 to 0.8 V: {int(figures['levels'])} on each of {int(figures['channels'])} channels",
        f"INL (end-point line, LSB of 0.5 V / 512): {figures['inl_max_lsb']:.4g} LSB at most",
        "The model holds no nonlinear term, so the INL checks the record's path rather than the circuit.",
        "Parameters:",
    ] + [f"  {line}" for line in SOURCES[:4]] + [f"record: {data}"])
    report(figures)


if __name__ == "__main__":
    run(main)
