"""Datasheet plots, generated from the benches' own output files of one signoff run."""

import argparse
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from meas.calibration_spread import pedestal_after_trim_mv  # noqa: E402
from meas.held import COLUMNS, held_samples  # noqa: E402
from meas.records import CORNERS as RECORD_CORNERS  # noqa: E402
from meas.sampling import MeasurementError, load_table, run  # noqa: E402
from meas.trim import COLUMNS as TRIM_COLUMNS, held_codes, holds  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
STYLE = {"figure.figsize": (5.0, 3.2), "figure.dpi": 100, "font.size": 8, "axes.grid": True, "grid.alpha": 0.3}


def bench_file(root, bench, corner, name):
    path = os.path.join(root, "spec", bench, corner, name)
    if not os.path.isfile(path):
        raise MeasurementError(f"{path} is missing")
    return path


def save(figure, path, source):
    figure.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# HELD OUTPUT AGAINST INPUT
def held_error(root, out_dir, label):
    figure, axes = plt.subplots()
    for sample in range(1, 11):
        table = load_table(bench_file(root, "pedestal", f"tt_sample_{sample}", "pedestal.txt"), COLUMNS)
        _, channel, out, vin = held_samples(table)
        axes.plot(vin - 0.01, 1e3 * (out - vin), "_", color="0.6", markersize=5,
                  label="tt, 10 mismatch seeds" if sample == 1 else None)
    for corner in CORNERS:
        table = load_table(bench_file(root, "pedestal", corner, "pedestal.txt"), COLUMNS)
        _, channel, out, vin = held_samples(table)
        axes.plot(vin, 1e3 * (out - vin), "o", markersize=3, label=corner)
    axes.axhline(1.0, color="0.3", linewidth=0.8)
    axes.axhline(-1.0, color="0.3", linewidth=0.8)
    axes.set_xlabel("input at the sampling instant (V)")
    axes.set_ylabel("held output - input (mV)")
    axes.set_title("Pedestal after trim, 16 channels at three levels")
    axes.legend(ncol=3, fontsize=7, loc="upper left")
    save(figure, os.path.join(out_dir, "held_error.png"), f"pedestal bench, {label}")


# TRIM TRANSFER
def trim_transfer(root, out_dir, label):
    figure, axes = plt.subplots()
    for corner in CORNERS:
        table = load_table(bench_file(root, "trim", corner, "trim.txt"), TRIM_COLUMNS)
        out, vref = held_codes(holds(table))
        axes.plot(np.arange(len(out)), 1e3 * (out - vref), ".-", markersize=3, linewidth=0.7, label=corner)
    axes.set_xlabel("trim code")
    axes.set_ylabel("held output - VREF (mV)")
    axes.set_title("Trim transfer of the extracted core")
    axes.legend(fontsize=7)
    save(figure, os.path.join(out_dir, "trim_transfer.png"), f"trim bench, {label}")


# THD SPECTRUM
def thd_spectrum(root, out_dir, label, corner="tt", skip=5, points=128, cycles=3):
    table = load_table(bench_file(root, "thd", corner, "thd.txt"), COLUMNS)
    _, channel, out, vin = held_samples(table)
    if len(out) < skip + points:
        raise MeasurementError(f"{len(out)} held values, the record needs {skip + points}")
    record = out[skip:skip + points]
    spectrum = np.abs(np.fft.rfft(record - record.mean())) ** 2
    dbc = 10 * np.log10(np.maximum(spectrum, 1e-30) / spectrum[cycles])
    frequency = np.arange(len(spectrum)) * 640.0 / points
    figure, axes = plt.subplots()
    axes.vlines(frequency, -200, dbc, linewidth=1.2)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBc")
    axes.set_title("Held record, 0.5 Vpp at 15 kHz, 128 points at 640 kS/s")
    save(figure, os.path.join(out_dir, "thd_spectrum.png"), f"thd bench, {corner}, {label}")


# CALIBRATION SPREAD
def calibration_spread(folder, out_dir):
    figure, axes = plt.subplots()
    width = 0.08
    for offset, corner in enumerate(CORNERS):
        path = os.path.join(folder, f"calibration_spread_{corner}.csv")
        if not os.path.isfile(path):
            raise MeasurementError(f"{path} is missing")
        codes = np.loadtxt(path, delimiter=",", skiprows=1, usecols=2)
        values, counts = np.unique(codes.astype(int), return_counts=True)
        parameters = RECORD_CORNERS[corner]
        level = pedestal_after_trim_mv(values, parameters["p0_mv"], parameters["step_mv"])
        axes.bar(level + (offset - 1.5) * width, counts, width=width, label=corner)
    axes.set_yscale("log")
    axes.axvline(1.0, color="0.3", linewidth=0.8)
    axes.axvline(-1.0, color="0.3", linewidth=0.8)
    axes.set_xlabel("pedestal after trim (mV)")
    axes.set_ylabel("runs of 10 000")
    axes.set_title("Calibration with comparator and sample noise, model")
    axes.legend(fontsize=7)
    save(figure, os.path.join(out_dir, "calibration_spread.png"), "make calibration (model)")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default="build/signoff/richold", help="signoff's output folder of richold.toml")
    parser.add_argument("--model", default="build/model", help="output folder of make calibration")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--label", required=True, help="the run, for example 'clean-clone CI of commit abc1234'")
    args = parser.parse_args()
    plt.rcParams.update(STYLE)
    held_error(args.root, args.out, args.label)
    trim_transfer(args.root, args.out, args.label)
    thd_spectrum(args.root, args.out, args.label)
    calibration_spread(args.model, args.out)


if __name__ == "__main__":
    run(main)
