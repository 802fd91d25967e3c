"""Pedestal after trim over many seeded calibrations of the model with noise, at each corner."""

import argparse

import numpy as np

from meas.records import CORNERS, OFFSET_SIGMA_MV, SOURCES, load_record, model_plusargs, run_record, write_summary
from meas.sampling import MeasurementError, report, run

LIMIT_MV = 1.0
MIN_RUNS = 10000
CODES = 64


def pedestal_after_trim_mv(codes, p0_mv, step_mv):
    """Held OUT - VREF of the reference level at each trimmed code, noise left out."""
    codes = np.asarray(codes)
    if np.any((codes < 0) | (codes >= CODES) | (codes != np.round(codes))):
        raise MeasurementError("a trim code is outside 0 to 63")
    return p0_mv + (codes - 32) * step_mv


def tail_fraction(values, limit):
    """Fraction of values whose magnitude is beyond the limit."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no values")
    return np.count_nonzero(np.abs(values) > limit) / values.size


def spread_figures(table, p0_mv, step_mv, runs):
    if len(table["code"]) != runs:
        raise MeasurementError(f"{len(table['code'])} calibrations, the record needs {runs}")
    pedestal = pedestal_after_trim_mv(table["code"], p0_mv, step_mv)
    return {
        "mean_mv": pedestal.mean(),
        "sigma_mv": pedestal.std(),
        "worst_mv": np.abs(pedestal).max(),
        "beyond_limit": float(np.count_nonzero(np.abs(pedestal) > LIMIT_MV)),
        "fraction_beyond_limit": tail_fraction(pedestal, LIMIT_MV),
        "clocks_max": table["clocks"].max(),
    }


def histogram_lines(codes, p0_mv, step_mv):
    values, counts = np.unique(np.asarray(codes).astype(int), return_counts=True)
    pedestal = pedestal_after_trim_mv(values, p0_mv, step_mv)
    return [f"    code {code}, {level:+.4f} mV: {count}" for code, level, count in zip(values, pedestal, counts)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/model/calibration_spread")
    parser.add_argument("--runs", type=int, default=MIN_RUNS)
    args = parser.parse_args()
    if args.runs < MIN_RUNS:
        raise MeasurementError(f"{args.runs} runs, the record needs at least {MIN_RUNS}")
    lines = [
        f"Calibration of the real-number model with the logic, {args.runs} runs a corner, comparator and sample noise on",
        f"Each run draws a comparator offset of sigma {OFFSET_SIGMA_MV} mV (offset_seed) and calibrates with the model's",
        "noise (seed). The pedestal after trim is p0 + (code - 32) step at the reference level, without sample noise.",
        "Parameters:",
    ] + [f"  {line}" for line in SOURCES]
    figures = {}
    for number, corner in enumerate(CORNERS):
        plusargs = model_plusargs(corner, noise=True)
        plusargs.update(runs=args.runs, offset_sigma_mv=OFFSET_SIGMA_MV, seed=number + 1, offset_seed=number + 101)
        data = run_record("calibration", f"{args.out}_{corner}.csv", plusargs)
        table = load_record(data, ["run", "offset_mv", "code", "clocks"])
        parameters = CORNERS[corner]
        corner_figures = spread_figures(table, parameters["p0_mv"], parameters["step_mv"], args.runs)
        lines += [
            f"{corner}: p0 {parameters['p0_mv']} mV, step {parameters['step_mv']} mV,"
            f" sample noise {parameters['sample_noise_uv']} uV, seed {number + 1}, offset_seed {number + 101}",
            f"  mean {corner_figures['mean_mv']:.4f} mV, sigma {corner_figures['sigma_mv']:.4f} mV,"
            f" worst {corner_figures['worst_mv']:.4f} mV, beyond 1 mV {int(corner_figures['beyond_limit'])}"
            f" of {args.runs} ({corner_figures['fraction_beyond_limit']:.3g}), at most {int(corner_figures['clocks_max'])} clocks",
            "  trim code, pedestal after trim: runs",
        ] + histogram_lines(table["code"], parameters["p0_mv"], parameters["step_mv"]) + [f"  record: {data}"]
        for name, value in corner_figures.items():
            figures[f"{corner}.{name}"] = value
    write_summary(args.out + ".txt", lines)
    report(figures)


if __name__ == "__main__":
    run(main)
