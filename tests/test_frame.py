import pytest

from meas.frame import frame_figures
from meas.held import COLUMNS
from meas.sampling import MeasurementError, load_table
from helpers import scan_table, write_table

LEVELS = [0.3 + 0.5 * k / 15 for k in range(16)]


def frame(tmp_path, out_of_slot, done_from=2, slots=20):
    columns = scan_table(slots, lambda n: n % 16, out_of_slot, LEVELS, done_from)
    return load_table(write_table(str(tmp_path / "frame.txt"), columns), COLUMNS)


def test_common_offset_is_removed_and_reported(tmp_path):
    table = frame(tmp_path, lambda n: LEVELS[n % 16] + 0.002)
    figures = frame_figures(table, 18)
    assert figures["error_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["pretrim_mv"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_one_channel_off_gives_its_error_either_sign(tmp_path, sign):
    def out(n):
        return LEVELS[n % 16] + (sign * 0.0009 if n % 16 == 7 else 0.0)
    figures = frame_figures(frame(tmp_path, out), 18)
    # one sample of 18 is 0.9 mV off, so the mean moves by 0.05 mV
    assert figures["error_mv"] == pytest.approx(0.85, rel=1e-3)
    assert figures["pretrim_mv"] == pytest.approx(sign * 0.05, rel=1e-3)


def test_wrong_channel_label_shows_as_error(tmp_path):
    columns = scan_table(20, lambda n: (n + 1) % 16, lambda n: LEVELS[n % 16], LEVELS, 2)
    table = load_table(write_table(str(tmp_path / "f.txt"), columns), COLUMNS)
    assert frame_figures(table, 18)["error_mv"] > 10


def test_too_few_valid_samples_fail(tmp_path):
    table = frame(tmp_path, lambda n: LEVELS[n % 16], done_from=10)
    with pytest.raises(MeasurementError, match="valid samples"):
        frame_figures(table, 18)
