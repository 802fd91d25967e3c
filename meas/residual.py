"""Residual of the previous channel: change of a held value between two frames."""

import argparse

import numpy as np

from meas.held import COLUMNS, held_samples
from meas.sampling import MeasurementError, load_table, report, run, run_file


def per_frame(channel, out, judged):
    """Held value of each judged channel in the first and the second frame."""
    values = {}
    for name in judged:
        mine = out[channel == name]
        if len(mine) < 2:
            raise MeasurementError(f"channel {name} is held {len(mine)} times, the bench needs 2")
        values[name] = (mine[0], mine[1])
    return values


def residual_figures(table, stepped, steady):
    edges, channel, out, vin = held_samples(table)
    values = per_frame(channel, out, list(stepped) + list(steady))
    change = {name: abs(second - first) for name, (first, second) in values.items()}
    return {
        "residual_mv": 1e3 * max(change[name] for name in stepped),
        "steady_mv": 1e3 * max(change[name] for name in steady),
    }


def channel_list(text):
    return [int(item) for item in text.split(",")]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=run_file("residual.txt"))
    parser.add_argument("--stepped", type=channel_list, required=True, help="channels after a 0.5 V step")
    parser.add_argument("--steady", type=channel_list, required=True, help="channels after no step")
    args = parser.parse_args()
    report(residual_figures(load_table(args.data, COLUMNS), args.stepped, args.steady))


if __name__ == "__main__":
    run(main)
