"""Reading ngspice wrdata tables and sampling them at clock edges."""

import math
import os
import sys

import numpy as np


class MeasurementError(Exception):
    """A simulator output that cannot be measured."""


def run_file(name):
    """A file of the sign-off run folder, or of the current folder outside one."""
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def read_rows(path, what, separator=None):
    """Header and numeric rows of a text table, every row as wide as the header."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: {what} is missing")
    with open(path) as handle:
        header = handle.readline().strip().split(separator)
        rows = []
        for number, line in enumerate(handle, start=2):
            if not line.strip():
                continue
            fields = line.strip().split(separator)
            if len(fields) != len(header):
                raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number: {line.strip()}") from None
    return header, rows


def load_table(path, columns):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    header, rows = read_rows(path, "simulator output")
    if not header or header[0] != "time":
        raise MeasurementError(f"{path}: no header starting with 'time'")
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: holds a value that is not finite")
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    # points closer than the printed precision repeat a time; keep the last
    data = data[np.append(step > 0, True)]
    names = [name.lower() for name in header]
    table = {"time": data[:, 0]}
    for column in columns:
        if column.lower() not in names:
            raise MeasurementError(f"{path}: column {column} is missing")
        table[column] = data[:, names.index(column.lower())]
    return table


def crossings(time, signal, threshold, rising=True):
    """Times at which signal crosses threshold, linearly interpolated."""
    above = signal > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = signal[index], signal[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def logic_threshold(table, clock="v(clk)"):
    """Half the clock's swing, the threshold for every logic-level signal."""
    clk = table[clock]
    swing = clk.max() - clk.min()
    if swing < 0.5:
        raise MeasurementError(f"{clock} swings only {swing:.3g} V")
    return clk.min() + swing / 2


def value_at(time, signal, when):
    """Signal interpolated at the given times."""
    when = np.atleast_1d(when)
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise MeasurementError("sample time outside the simulated interval")
    return np.interp(when, time, signal)


def bits_at(time, bits, when, threshold):
    """Unsigned integer from logic-level waveforms, most significant first."""
    code = np.zeros(len(np.atleast_1d(when)), dtype=int)
    for signal in bits:
        code = 2 * code + (value_at(time, signal, when) > threshold).astype(int)
    return code


def report(figures):
    """Print figures as sign-off reads them."""
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"figure {name} has no finite value")
        print(f"{name} = {value:.6g}")


def run(main):
    """Run a measurement's main, failing with a clear message."""
    try:
        main()
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
