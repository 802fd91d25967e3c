import pytest

from meas.held import COLUMNS
from meas.residual import residual_figures
from meas.sampling import MeasurementError, load_table
import numpy as np

from helpers import SLOT, scan_table, write_table

# even channels keep their level, odd ones equal their successor in frame 1
LEVELS = [0.3 if k % 4 < 2 else 0.8 for k in range(16)]
STEPPED = [2, 4, 6, 10, 12, 14]


def two_frames(tmp_path, extra, slots=36, stepped=STEPPED):
    """Channel k is held in slots 2 + k and 18 + k; extra[k] is added the second time.

    The source of channel k - 1 moves by 0.5 V in slot 10 + k for each stepped k.
    """
    sources = {k: LEVELS[k + 1] if k % 2 else LEVELS[k] for k in range(15)}
    sources[15] = LEVELS[0]
    columns = scan_table(slots, lambda n: (n - 2) % 16, lambda n: 0.0, [sources[k] for k in range(16)], done_from=2)
    time = columns["time"]
    for k in stepped:
        level = sources[k - 1]
        columns[f"v(src{k - 1})"] = np.where(time > (10 + k) * SLOT, 1.1 - level, level)

    def out(n):
        k = (n - 2) % 16
        return sources[k] + (extra.get(k, 0.0) if n >= 18 else 0.0)
    slot = np.minimum((time // SLOT).astype(int), slots - 1)
    columns["v(out)"] = np.array([out(n) for n in range(slots)])[slot]
    return load_table(write_table(str(tmp_path / "r.txt"), columns), COLUMNS)


@pytest.mark.parametrize("first, second", [(0.0004, -0.0002), (-0.0002, 0.0004)])
def test_worst_change_of_stepped_channels_either_order(tmp_path, first, second):
    figures = residual_figures(two_frames(tmp_path, {2: first, 4: second, 8: 0.00001}), [2, 4], [8])
    assert figures["residual_mv"] == pytest.approx(0.4, rel=1e-3)
    assert figures["residual_mv"] == pytest.approx(0.4, rel=1e-3)
    assert figures["steady_mv"] == pytest.approx(0.01, rel=1e-2)


def test_channel_held_once_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no held predecessor in two frames"):
        residual_figures(two_frames(tmp_path, {}, slots=20), [2, 4], [8])


def test_missing_step_fails(tmp_path):
    with pytest.raises(MeasurementError, match="before channel 4 in frame 2"):
        residual_figures(two_frames(tmp_path, {}, stepped=[2, 6]), [2, 4], [8])


def test_step_before_steady_channel_fails(tmp_path):
    with pytest.raises(MeasurementError, match="before channel 8 in frame 2"):
        residual_figures(two_frames(tmp_path, {}, stepped=[2, 4, 8]), [2, 4], [8])
