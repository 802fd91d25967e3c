import os

import numpy as np
import pytest

from meas.calibration_spread import pedestal_after_trim_mv, spread_figures, tail_fraction
from meas.linearity import LSB, inl_lsb, linearity_figures
from meas.records import load_record, run_record
from meas.sampling import MeasurementError
from meas.spectrum import sfdr_dbc, spectrum_figures

CASES = os.path.join(os.path.dirname(__file__), "cases")
LEVELS = np.linspace(0.3, 0.8, 101)


# LINEARITY
def bowed(peak_lsb):
    # the parabola through both end points, peak_lsb below the line at mid-scale
    return 0.001 + 1.002 * LEVELS + peak_lsb * LSB / 0.0625 * (LEVELS - 0.3) * (LEVELS - 0.8)


def test_straight_line_has_no_inl():
    assert np.abs(inl_lsb(LEVELS, 0.001 + 1.002 * LEVELS)).max() < 1e-9


def test_bow_peak_and_sign():
    inl = inl_lsb(LEVELS, bowed(2.0))
    assert inl[50] == pytest.approx(-2.0, abs=1e-6)
    assert np.abs(inl).max() == pytest.approx(2.0, abs=1e-6)


def test_level_order_does_not_matter():
    order = np.random.default_rng(3).permutation(len(LEVELS))
    assert np.abs(inl_lsb(LEVELS[order], bowed(1.5)[order])).max() == pytest.approx(1.5, abs=1e-6)


def scan_record(levels, channels=16, peak_lsb=None, worst_channel=None):
    level = np.repeat(levels, channels)
    channel = np.tile(np.arange(channels), len(levels)).astype(float)
    out = 0.0002 + level
    if peak_lsb is not None:
        bow = peak_lsb * LSB / 0.0625 * (level - 0.3) * (level - 0.8)
        out = out + np.where(channel == worst_channel, bow, bow / 2)
    return {"level_v": level, "channel": channel, "out_v": out}


def test_worst_channel_is_taken_whichever_it_is():
    assert linearity_figures(scan_record(LEVELS, peak_lsb=0.8, worst_channel=2))["inl_max_lsb"] == pytest.approx(0.8)
    assert linearity_figures(scan_record(LEVELS, peak_lsb=0.8, worst_channel=13))["inl_max_lsb"] == pytest.approx(0.8)


def test_too_few_levels_fail():
    with pytest.raises(MeasurementError, match="fewer than 100"):
        linearity_figures(scan_record(np.linspace(0.3, 0.8, 99)))


def test_missing_channel_fails():
    with pytest.raises(MeasurementError, match="15 channels"):
        linearity_figures(scan_record(LEVELS, channels=15))


# SPECTRUM
N = np.arange(1024)


def tone(spurs):
    record = 0.55 + 0.25 * np.sin(2 * np.pi * 24 * N / 1024 + 0.2)
    for bin_index, level_dbc in spurs:
        record += 0.25 * 10 ** (level_dbc / 20) * np.sin(2 * np.pi * bin_index * N / 1024)
    return record


def test_sfdr_takes_the_larger_spur_in_either_order():
    assert sfdr_dbc(tone([(50, -70), (100, -80)]), 24) == pytest.approx(70, abs=0.01)
    assert sfdr_dbc(tone([(50, -80), (100, -70)]), 24) == pytest.approx(70, abs=0.01)


def test_sfdr_fundamental_elsewhere_fails():
    with pytest.raises(MeasurementError, match="bin 48"):
        sfdr_dbc(tone([(48, -70)]), 48)


def test_spectrum_figures_of_a_known_tone():
    record = tone([(48, -66)])
    table = {"out_v": record, "channel": np.full(1024, 3.0)}
    figures = spectrum_figures(table, 1024, 24, 3)
    assert figures["thd_dbc"] == pytest.approx(-66, abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(66, abs=0.01)


def test_spectrum_of_another_channel_or_short_fails():
    table = {"out_v": tone([]), "channel": np.full(1024, 4.0)}
    with pytest.raises(MeasurementError, match="channel 3"):
        spectrum_figures(table, 1024, 24, 3)
    with pytest.raises(MeasurementError, match="needs 2048"):
        spectrum_figures(table, 2048, 24, 4)


# CALIBRATION SPREAD
def test_tail_counts_both_signs_and_not_the_limit():
    assert tail_fraction([0.5, -1.2, 0.9, 1.1, -0.2, 1.0], 1.0) == pytest.approx(2 / 6)


def test_tail_of_nothing_fails():
    with pytest.raises(MeasurementError, match="no values"):
        tail_fraction([], 1.0)


def test_pedestal_at_code_and_sign():
    assert pedestal_after_trim_mv([31, 34], 0.083, 0.3949) == pytest.approx([-0.3119, 0.8728])


def test_code_out_of_range_fails():
    with pytest.raises(MeasurementError, match="outside"):
        pedestal_after_trim_mv([64], 0.0, 0.4)


def test_spread_figures_and_run_count():
    table = {"code": np.array([32, 31, 29, 35]), "clocks": np.array([18, 18, 19, 18])}
    figures = spread_figures(table, 0.1, 0.4, 4)
    assert figures["worst_mv"] == pytest.approx(1.3)
    assert figures["beyond_limit"] == 2
    assert figures["fraction_beyond_limit"] == pytest.approx(0.5)
    assert figures["clocks_max"] == 19
    with pytest.raises(MeasurementError, match="needs 5"):
        spread_figures(table, 0.1, 0.4, 5)


# RECORD FILES
def test_garbled_record_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        load_record(os.path.join(CASES, "record_garbled.csv"), ["level_v", "out_v"])


def test_truncated_record_fails():
    with pytest.raises(MeasurementError, match="3 fields"):
        load_record(os.path.join(CASES, "record_truncated.csv"), ["level_v", "out_v"])


def test_missing_record_and_column_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        load_record(str(tmp_path / "none.csv"), ["level_v"])
    path = tmp_path / "record.csv"
    path.write_text("level_v,out_v\n0.3,0.3\n")
    with pytest.raises(MeasurementError, match="column channel"):
        load_record(str(path), ["level_v", "channel"])


def test_missing_bench_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not compiled"):
        run_record("linearity", str(tmp_path / "x.csv"), {}, vvp=str(tmp_path / "none.vvp"))
