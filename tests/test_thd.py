import numpy as np
import pytest

from meas.held import COLUMNS
from meas.sampling import MeasurementError, load_table
from meas.thd import record_gain, thd_dbc, thd_figures
from helpers import SLOT, scan_table, write_table

N = np.arange(128)


def tone(second_dbc=None, third_dbc=None, fifth_dbc=None, n=N):
    record = 0.55 + 0.25 * np.sin(2 * np.pi * 3 * n / 128 + 0.3)
    if second_dbc is not None:
        record += 0.25 * 10 ** (second_dbc / 20) * np.sin(2 * np.pi * 6 * n / 128)
    if third_dbc is not None:
        record += 0.25 * 10 ** (third_dbc / 20) * np.cos(2 * np.pi * 9 * n / 128)
    if fifth_dbc is not None:
        record += 0.25 * 10 ** (fifth_dbc / 20) * np.sin(2 * np.pi * 15 * n / 128 + 1.1)
    return record


def test_clean_tone_is_far_below_limit():
    assert thd_dbc(tone(), 3) < -200


def test_second_harmonic_level():
    assert thd_dbc(tone(second_dbc=-60), 3) == pytest.approx(-60, abs=0.01)


def test_harmonics_add_in_power():
    assert thd_dbc(tone(-66, -66), 3) == pytest.approx(-66 + 10 * np.log10(2), abs=0.01)


def test_fifth_harmonic_level():
    assert thd_dbc(tone(fifth_dbc=-60), 3) == pytest.approx(-60, abs=0.01)


def test_gain_of_record_against_source():
    source = tone()
    assert record_gain(0.55 + 0.5 * (source - 0.55), source) == pytest.approx(0.5, abs=1e-9)
    assert record_gain(source + 0.001, source) == pytest.approx(1.0, abs=1e-9)


def test_still_source_fails():
    with pytest.raises(MeasurementError, match="does not move"):
        record_gain(tone(), np.full(128, 0.55))


def test_fundamental_elsewhere_fails():
    with pytest.raises(MeasurementError, match="bin 6"):
        thd_dbc(tone(second_dbc=-60), 6)


def held_record(tmp_path, channel, slots=140, gain=1.0, fifth_dbc=None):
    """The source of channel 3 is a tone from slot 12; slot n holds it as sampled at n slots."""
    columns = scan_table(slots, lambda n: channel, lambda n: 0.55, [0.55] * 16, done_from=7)
    time = columns["time"]
    source = np.where(time >= 12 * SLOT, tone(n=time / SLOT - 12), 0.55)
    slot = np.minimum((time // SLOT).astype(int), slots - 1)
    harmonic = tone(-60, fifth_dbc=fifth_dbc, n=np.arange(slots) - 12) - tone(n=np.arange(slots) - 12)
    held = np.where(np.arange(slots) >= 12, tone(n=np.arange(slots) - 12), 0.55)
    held = 0.55 + gain * (held - 0.55) + np.where(np.arange(slots) >= 12, harmonic, 0.0)
    columns["v(out)"] = held[slot]
    columns["v(src3)"] = source
    return load_table(write_table(str(tmp_path / "thd.txt"), columns), COLUMNS)


def test_record_from_held_samples(tmp_path):
    # done from slot 7, five skipped, the tone starts at slot 12
    figures = thd_figures(held_record(tmp_path, 3), 3, 128, 5, 3)
    assert figures["thd_dbc"] == pytest.approx(-60, abs=0.01)
    assert figures["amplitude_mv"] == pytest.approx(250, rel=0.01)


def test_fifth_harmonic_in_held_record(tmp_path):
    figures = thd_figures(held_record(tmp_path, 3, fifth_dbc=-60), 3, 128, 5, 3)
    assert figures["thd_dbc"] == pytest.approx(-60 + 10 * np.log10(2), abs=0.02)


def test_half_amplitude_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="record gain 0.5"):
        thd_figures(held_record(tmp_path, 3, gain=0.5), 3, 128, 5, 3)


def test_gain_within_tolerance_passes(tmp_path):
    figures = thd_figures(held_record(tmp_path, 3, gain=1.005), 3, 128, 5, 3)
    assert figures["gain"] == pytest.approx(1.005, abs=0.001)


def test_samples_of_another_channel_fail(tmp_path):
    with pytest.raises(MeasurementError, match="channel 3"):
        thd_figures(held_record(tmp_path, 4), 3, 128, 5, 3)


def test_short_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="held values"):
        thd_figures(held_record(tmp_path, 3, slots=100), 3, 128, 5, 3)
