"""Frame figures: held-output error over one scan, pre-trim pedestal."""

import argparse

import numpy as np

from meas.held import COLUMNS, held_samples
from meas.sampling import MeasurementError, load_table, report, run, run_file


def frame_figures(table, expected):
    edges, channel, out, vin = held_samples(table)
    if len(edges) < expected:
        raise MeasurementError(f"{len(edges)} valid samples, the frame needs {expected}")
    error = out - vin
    offset = error.mean()
    return {
        "error_mv": 1e3 * np.abs(error - offset).max(),
        "pretrim_mv": 1e3 * offset,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=run_file("frame.txt"))
    parser.add_argument("--expect", type=int, required=True, help="valid samples the frame must give")
    args = parser.parse_args()
    report(frame_figures(load_table(args.data, COLUMNS), args.expect))


if __name__ == "__main__":
    run(main)
