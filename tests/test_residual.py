import pytest

from meas.held import COLUMNS
from meas.residual import residual_figures
from meas.sampling import MeasurementError, load_table
from helpers import scan_table, write_table

LEVELS = [0.3 if k % 4 < 2 else 0.8 for k in range(16)]


def two_frames(tmp_path, extra, slots=36):
    """Channel k is held in slots 2 + k and 18 + k; extra[k] is added the second time."""
    def out(n):
        k = (n - 2) % 16
        return LEVELS[k] + (extra.get(k, 0.0) if n >= 18 else 0.0)
    columns = scan_table(slots, lambda n: (n - 2) % 16, out, LEVELS, done_from=2)
    return load_table(write_table(str(tmp_path / "r.txt"), columns), COLUMNS)


@pytest.mark.parametrize("first, second", [(0.0004, -0.0002), (-0.0002, 0.0004)])
def test_worst_change_of_stepped_channels_either_order(tmp_path, first, second):
    figures = residual_figures(two_frames(tmp_path, {2: first, 4: second, 8: 0.00001}), [2, 4], [8])
    assert figures["residual_mv"] == pytest.approx(0.4, rel=1e-3)
    assert figures["steady_mv"] == pytest.approx(0.01, rel=1e-2)


def test_channel_held_once_fails(tmp_path):
    with pytest.raises(MeasurementError, match="held 1 times"):
        residual_figures(two_frames(tmp_path, {}, slots=20), [2, 4], [8])
