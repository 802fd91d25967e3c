"""THD of a coherent record of held values."""

import argparse

import numpy as np

from meas.held import COLUMNS, held_samples
from meas.sampling import MeasurementError, load_table, report, run, run_file


def thd_dbc(record, cycles, harmonics=10):
    """Harmonic power over the fundamental, in dB, for a coherent record."""
    record = np.asarray(record, dtype=float)
    points = len(record)
    spectrum = np.abs(np.fft.rfft(record - record.mean())) ** 2
    fundamental = spectrum[cycles]
    if fundamental <= 0 or np.argmax(spectrum) != cycles:
        raise MeasurementError(f"bin {cycles} does not hold the fundamental")
    power = 0.0
    for order in range(2, harmonics + 1):
        index = (order * cycles) % points
        if index > points // 2:
            index = points - index
        power += spectrum[index]
    return 10 * np.log10(power / fundamental) if power > 0 else -300.0


def record_gain(record, source):
    """Least-squares gain of the held record against its source."""
    record = np.asarray(record, dtype=float)
    source = np.asarray(source, dtype=float)
    swing = source - source.mean()
    if np.sqrt(np.mean(swing ** 2)) < 1e-6:
        raise MeasurementError("the source does not move over the record")
    return float(np.sum((record - record.mean()) * swing) / np.sum(swing ** 2))


def thd_figures(table, channel_wanted, points, skip, cycles, gain_tolerance=0.01):
    edges, channel, out, vin = held_samples(table)
    if np.any(channel != channel_wanted):
        raise MeasurementError(f"a held sample is not from channel {channel_wanted}")
    if len(out) < skip + points:
        raise MeasurementError(f"{len(out)} held values, the record needs {skip + points}")
    record = out[skip:skip + points]

    # a record at the wrong gain can still have low THD
    gain = record_gain(record, vin[skip:skip + points])
    if abs(gain - 1) > gain_tolerance:
        raise MeasurementError(f"record gain {gain:.4f} against the source, more than {gain_tolerance:.0%} from 1")

    return {
        "thd_dbc": thd_dbc(record, cycles),
        "amplitude_mv": 1e3 * (record.max() - record.min()) / 2,
        "gain": gain,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=run_file("thd.txt"))
    parser.add_argument("--channel", type=int, required=True)
    parser.add_argument("--points", type=int, default=128)
    parser.add_argument("--skip", type=int, default=5)
    parser.add_argument("--cycles", type=int, default=3)
    args = parser.parse_args()
    report(thd_figures(load_table(args.data, COLUMNS), args.channel, args.points, args.skip, args.cycles))


if __name__ == "__main__":
    run(main)
