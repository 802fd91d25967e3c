import numpy as np
import pytest

from meas.held import COLUMNS
from meas.sampling import MeasurementError, load_table
from meas.thd import thd_dbc, thd_figures
from helpers import scan_table, write_table

N = np.arange(128)


def tone(second_dbc=None, third_dbc=None):
    record = 0.55 + 0.25 * np.sin(2 * np.pi * 3 * N / 128 + 0.3)
    if second_dbc is not None:
        record += 0.25 * 10 ** (second_dbc / 20) * np.sin(2 * np.pi * 6 * N / 128)
    if third_dbc is not None:
        record += 0.25 * 10 ** (third_dbc / 20) * np.cos(2 * np.pi * 9 * N / 128)
    return record


def test_clean_tone_is_far_below_limit():
    assert thd_dbc(tone(), 3) < -200


def test_second_harmonic_level():
    assert thd_dbc(tone(second_dbc=-60), 3) == pytest.approx(-60, abs=0.01)


def test_harmonics_add_in_power():
    assert thd_dbc(tone(-66, -66), 3) == pytest.approx(-66 + 10 * np.log10(2), abs=0.01)


def test_fundamental_elsewhere_fails():
    with pytest.raises(MeasurementError, match="bin 6"):
        thd_dbc(tone(second_dbc=-60), 6)


def held_record(tmp_path, channel, slots=140):
    record = np.concatenate([np.full(12, 0.55), tone(second_dbc=-60), np.full(slots, 0.55)])
    columns = scan_table(slots, lambda n: channel, lambda n: record[n], [0.55] * 16, done_from=7)
    return load_table(write_table(str(tmp_path / "thd.txt"), columns), COLUMNS)


def test_record_from_held_samples(tmp_path):
    # done from slot 7, five skipped, the tone starts at slot 12
    figures = thd_figures(held_record(tmp_path, 3), 3, 128, 5, 3)
    assert figures["thd_dbc"] == pytest.approx(-60, abs=0.01)
    assert figures["amplitude_mv"] == pytest.approx(250, rel=0.01)


def test_samples_of_another_channel_fail(tmp_path):
    with pytest.raises(MeasurementError, match="channel 3"):
        thd_figures(held_record(tmp_path, 4), 3, 128, 5, 3)


def test_short_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="held values"):
        thd_figures(held_record(tmp_path, 3, slots=100), 3, 128, 5, 3)
