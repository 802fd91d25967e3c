"""THD and SFDR of a long coherent record of the model on one channel."""

import argparse

import numpy as np

from meas.records import SOURCES, load_record, model_plusargs, run_record, write_summary
from meas.sampling import MeasurementError, report, run
from meas.thd import thd_dbc


def sfdr_dbc(record, cycles):
    """Fundamental over the largest other bin (DC left out), in dB."""
    record = np.asarray(record, dtype=float)
    spectrum = np.abs(np.fft.rfft(record - record.mean())) ** 2
    if spectrum[cycles] <= 0 or np.argmax(spectrum) != cycles:
        raise MeasurementError(f"bin {cycles} does not hold the fundamental")
    others = np.delete(spectrum[1:], cycles - 1)
    spur = others.max()
    return 10 * np.log10(spectrum[cycles] / spur) if spur > 0 else 300.0


def spectrum_figures(table, points, cycles, channel):
    if len(table["out_v"]) != points:
        raise MeasurementError(f"{len(table['out_v'])} samples, the record needs {points}")
    if np.any(table["channel"] != channel):
        raise MeasurementError(f"a sample is not from channel {channel}")
    record = table["out_v"]
    return {
        "thd_dbc": thd_dbc(record, cycles),
        "sfdr_db": sfdr_dbc(record, cycles),
        "amplitude_mv": 1e3 * (record.max() - record.min()) / 2,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/model/spectrum")
    parser.add_argument("--points", type=int, default=1024)
    parser.add_argument("--cycles", type=int, default=24)
    parser.add_argument("--channel", type=int, default=3)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    plusargs = model_plusargs("tt", noise=True)
    plusargs.update(points=args.points, cycles=args.cycles, channel=args.channel, seed=args.seed)
    data = run_record("spectrum", args.out + ".csv", plusargs)
    table = load_record(data, ["sample", "channel", "code", "out_v"])
    figures = spectrum_figures(table, args.points, args.cycles, args.channel)
    tone_khz = args.cycles / args.points * 640
    write_summary(args.out + ".txt", [
        f"Spectrum of the real-number model with the logic, channel {args.channel} in single-channel mode, tt parameters",
        f"tone {tone_khz:g} kHz, 0.5 Vpp about VREF, {args.points} coherent points at 640 kS/s ({args.cycles} cycles),"
        f" sample and comparator noise on (seed {args.seed}), rectangular window",
        f"THD (harmonics 2 to 10): {figures['thd_dbc']:.2f} dBc",
        f"SFDR: {figures['sfdr_db']:.2f} dB",
        "The model holds no nonlinear term, so both figures are set by its seeded sample noise.",
        "Parameters:",
    ] + [f"  {line}" for line in SOURCES[:5]] + [f"record: {data}"])
    report(figures)


if __name__ == "__main__":
    run(main)
