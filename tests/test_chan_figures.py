import pytest

from helpers import run_known_deck

# the values that the known deck puts on its nodes
EXPECTED = {"ron_max_ohm": 750, "settle_uv": 12, "hold_settle_uv": 4, "top_min_v": -0.25, "bottom_min_v": -0.05,
            "vox_max_v": 1.25, "idle_ua": 1.0}


def test_channel_figures_of_known_nodes(tmp_path):
    figures, _ = run_known_deck(tmp_path, "chan_known.sp", "CHAN_FIGURES_CTL", "chan_figures.ctl")
    for name, value in EXPECTED.items():
        assert figures[name] == pytest.approx(value, rel=1e-3, abs=1e-6), name
