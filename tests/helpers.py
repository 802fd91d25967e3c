"""Synthetic simulator outputs with known answers."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas.pedestal import PEDESTAL_COLUMNS, TRIM_BITS
from meas.sampling import load_table

SLOT = 1562.5e-9
VDD = 1.2


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def clock(time):
    """CLK low in the first half of each slot, high in the second, 2 ns edges."""
    phase = np.mod(time, SLOT)
    rise = np.clip((phase - (SLOT / 2 - 1e-9)) / 2e-9, 0, 1)
    fall = np.clip((phase - (SLOT - 1e-9)) / 2e-9, 0, 1)
    return VDD * (rise - fall)


def scan_table(slots, channel_of_slot, out_of_slot, source_levels, done_from=0):
    """A frame: in slot n the SAR reads out_of_slot(n) labelled channel_of_slot(n)."""
    time = np.linspace(0, slots * SLOT, slots * 200 + 1)
    index = np.minimum((time // SLOT).astype(int), slots - 1)
    columns = {"time": time, "v(clk)": clock(time)}
    columns["v(out)"] = np.array([out_of_slot(n) for n in index])
    columns["v(cal_done)"] = np.where(index >= done_from, VDD, 0.0)
    channel = np.array([channel_of_slot(n) for n in index])
    for bit in range(3, -1, -1):
        columns[f"v(chan{bit})"] = VDD * ((channel >> bit) & 1)
    for k in range(16):
        columns[f"v(src{k})"] = np.full_like(time, source_levels[k])
    return columns


# PEDESTAL BENCH
LEVELS = [0.3 + 0.5 * k / 15 for k in range(16)]
VREF = 0.5501
FIRST_TRIAL = 4


def first_trial_then(code):
    """Neutral code through the first trial's hold in slot 4, then the given code."""
    return lambda n: 32 if n <= FIRST_TRIAL else code


def pedestal_table(tmp_path, offsets, release_slot=2.25, done_slot=21, code_of_slot=first_trial_then(37),
                   held_of_slot=None, extra_release=False):
    """Calibration from reset release, then a scan whose channel k is held offsets[k] off its source."""
    columns = scan_table(40, lambda n: n % 16, lambda n: LEVELS[n % 16] + offsets.get(n % 16, 0.0),
                         LEVELS, done_from=done_slot)
    time = columns["time"]
    slot = np.minimum((time // SLOT).astype(int), 39)
    if held_of_slot:
        for n, level in held_of_slot.items():
            columns["v(out)"][slot == n] = level
    rst = np.where(time > release_slot * SLOT, VDD, 0.0)
    if extra_release:
        rst = np.where((time > 5 * SLOT) & (time < 6 * SLOT), 0.0, rst)
    columns["v(rst_n)"] = rst
    columns["v(vref)"] = np.full_like(time, VREF)
    code = np.array([code_of_slot(n) for n in slot])
    for bit, name in zip(range(5, -1, -1), TRIM_BITS):
        columns[name] = VDD * ((code >> bit) & 1)
    path = write_table(str(tmp_path / "p.txt"), columns)
    return load_table(path, PEDESTAL_COLUMNS)


# KNOWN-ANSWER DECKS
def run_known_deck(folder, case, placeholder, script):
    """Run tests/cases/<case> with benches/<script> in place of placeholder; return (figures, log)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    root = Path(__file__).resolve().parent.parent
    deck = (root / "tests" / "cases" / case).read_text().replace(placeholder, str(root / "benches" / script))
    (Path(folder) / "known.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        pytest.fail(f"ngspice failed on {case}:\n{text}")
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}
    return figures, text
