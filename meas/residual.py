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


def check_steps(channel, vin, stepped, steady, step=0.5, tolerance=0.01):
    """The channel held before each judged one moves by step between frames, or not at all."""
    for name in list(stepped) + list(steady):
        places = np.flatnonzero(channel == name)[:2]
        if len(places) < 2 or places[0] == 0:
            raise MeasurementError(f"channel {name} has no held predecessor in two frames")
        if abs(vin[places[1]] - vin[places[0]]) > tolerance:
            raise MeasurementError(f"the source of channel {name} moves between frames")
        wanted = (0.0, step) if name in stepped else (0.0, 0.0)
        for frame, place in enumerate(places):
            if channel[place - 1] != (name - 1) % 16:
                raise MeasurementError(f"channel {channel[place - 1]} is held before channel {name}")
            gap = abs(vin[place - 1] - vin[place])
            if abs(gap - wanted[frame]) > tolerance:
                raise MeasurementError(
                    f"before channel {name} in frame {frame + 1} the source steps by {gap:.3f} V, "
                    f"the bench puts {wanted[frame]:.3f} V")


def residual_figures(table, stepped, steady):
    edges, channel, out, vin = held_samples(table)
    check_steps(channel, vin, stepped, steady)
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
