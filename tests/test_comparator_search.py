import pytest

from helpers import run_known_deck


def test_thresholds_and_kick_of_a_known_comparator(tmp_path):
    figures, _ = run_known_deck(tmp_path, "comparator_known.sp", "COMPARATOR_SEARCH_CTL", "comparator_search.ctl")
    # nine decisions over 40 mV leave an interval of 0.078 mV
    assert figures["offset_mv"] == pytest.approx(1.3, abs=0.05)
    assert figures["threshold_avg_mv"] == pytest.approx(0.3, abs=0.05)
    assert figures["kick_mv"] == pytest.approx(0.4, abs=0.01)
