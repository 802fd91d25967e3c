import pytest

from helpers import run_known_deck

# each edge of the known deck against its CLK edge
EXPECTED = {"ph1e_fall_ns": 0.7, "ph1_gap_ns": 2.2, "ph2_gap_ns": 4.4, "ph2_hold_ns": 9.0, "ph1e_gap_ns": 3.0,
            "ph1_rise_gap_ns": 4.5, "strobe_ns": 30.0, "strobe_lag_ns": 0.5, "idd_ua": 1.0}


def test_phase_timings_of_known_edges(tmp_path):
    figures, _ = run_known_deck(tmp_path, "phase_known.sp", "PHASE_TIMING_CTL", "phase_timing.ctl")
    for name, value in EXPECTED.items():
        assert figures[name] == pytest.approx(value, abs=0.01), name
