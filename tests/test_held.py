import numpy as np
import pytest

from meas.frame import frame_figures
from meas.held import COLUMNS, held_samples
from meas.sampling import load_table
from helpers import SLOT, VDD, clock, write_table

VREF = 0.55
SLOTS = 20


def bench_like_table(tmp_path, offset_of_channel):
    """OUT holds until PH2 falls 10 ns after the SAR's edge, then returns to VREF.

    Channel k is sampled at the falling CLK edge that starts slot n (n % 16 == k)
    and its source steps by +0.1 V a quarter slot later, before the SAR's edge.
    """
    time = np.linspace(0, SLOTS * SLOT, SLOTS * 400 + 1)
    slot = np.minimum((time // SLOT).astype(int), SLOTS - 1)
    phase = time / SLOT - slot
    channel = slot % 16
    columns = {"time": time, "v(clk)": clock(time)}

    sources = {}
    for k in range(16):
        level = np.full_like(time, 0.3 + 0.02 * k)
        for n in range(k, SLOTS, 16):
            level = np.where(time > (n + 0.25) * SLOT, level + 0.1, level)
        sources[k] = level
    sampled = np.array([0.3 + 0.02 * (n % 16) + 0.1 * (n // 16) for n in range(SLOTS)])
    held = sampled[slot] + np.array([offset_of_channel.get(k, 0.0) for k in range(16)])[channel]
    columns["v(out)"] = np.where(phase < 0.5 + 10e-9 / SLOT, held, VREF)

    columns["v(cal_done)"] = np.where(slot >= 2, VDD, 0.0)
    for bit in range(3, -1, -1):
        columns[f"v(chan{bit})"] = VDD * ((channel >> bit) & 1)
    for k in range(16):
        columns[f"v(src{k})"] = sources[k]
    return load_table(write_table(str(tmp_path / "held.txt"), columns), COLUMNS)


def test_out_read_at_sar_edge_and_source_at_sampling_instant(tmp_path):
    edges, channel, out, vin = held_samples(bench_like_table(tmp_path, {}))
    assert len(edges) == SLOTS - 2
    # OUT is VREF at every falling edge, and each source has moved by the rising one
    assert np.allclose(out, vin, atol=1e-6)
    assert np.allclose(vin, 0.3 + 0.02 * channel + 0.1 * (np.arange(2, SLOTS) // 16), atol=1e-6)


@pytest.mark.parametrize("first, second, worst", [(0.0004, -0.0007, 0.70556), (-0.0007, 0.0004, 0.64444)])
def test_frame_worst_of_two_unequal_errors_either_order(tmp_path, first, second, worst):
    # slots 2 to 19 hold channel 3 twice and channel 11 once, 18 samples in all
    figures = frame_figures(bench_like_table(tmp_path, {3: first, 11: second}), SLOTS - 2)
    assert figures["error_mv"] == pytest.approx(worst, abs=1e-4)
