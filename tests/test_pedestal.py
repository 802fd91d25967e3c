import numpy as np
import pytest

from meas.held import COLUMNS
from meas.pedestal import TRIM_BITS, pedestal_figures
from meas.sampling import MeasurementError, load_table
from helpers import SLOT, VDD, scan_table, write_table

LEVELS = [0.3 + 0.5 * k / 15 for k in range(16)]


def bench(tmp_path, offsets, release_slot=2.25, done_slot=21, code=37, extra_release=False):
    columns = scan_table(40, lambda n: n % 16, lambda n: LEVELS[n % 16] + offsets.get(n % 16, 0.0),
                         LEVELS, done_from=done_slot)
    time = columns["time"]
    rst = np.where(time > release_slot * SLOT, VDD, 0.0)
    if extra_release:
        rst = np.where((time > 5 * SLOT) & (time < 6 * SLOT), 0.0, rst)
    columns["v(rst_n)"] = rst
    for bit, name in zip(range(5, -1, -1), TRIM_BITS):
        columns[name] = np.full_like(time, VDD * ((code >> bit) & 1))
    path = write_table(str(tmp_path / "p.txt"), columns)
    return load_table(path, COLUMNS + ["v(rst_n)"] + TRIM_BITS)


@pytest.mark.parametrize("offsets, worst", [({3: 0.0007, 9: -0.0004}, 0.7), ({3: 0.0004, 9: -0.0007}, 0.7)])
def test_worst_pedestal_either_sign(tmp_path, offsets, worst):
    figures = pedestal_figures(bench(tmp_path, offsets), 19)
    assert figures["worst_mv"] == pytest.approx(worst, rel=1e-3)


def test_calibration_clocks_and_code(tmp_path):
    # CLK rises at 2.5 .. 20.5 slots between release and CAL_DONE at 21
    figures = pedestal_figures(bench(tmp_path, {}), 19)
    assert figures["cal_clocks"] == 19
    assert figures["trim_code"] == 37


def test_second_release_fails(tmp_path):
    with pytest.raises(MeasurementError, match="RST_N rises 2 times"):
        pedestal_figures(bench(tmp_path, {}, extra_release=True), 19)


def test_missing_samples_fail(tmp_path):
    with pytest.raises(MeasurementError, match="valid samples"):
        pedestal_figures(bench(tmp_path, {}), 48)
