"""Synthetic simulator outputs with known answers."""

import numpy as np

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
