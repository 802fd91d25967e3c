import math

import pytest

from helpers import run_known_deck

KT = 1.380649e-23 * 300.15


def band_uv(capacitance, resistance=1e3, low=1e5, high=1e10):
    """rms noise of R into C over the analysis band, in uV."""
    corner = 1 / (2 * math.pi * resistance * capacitance)
    share = (math.atan(high / corner) - math.atan(low / corner)) / (math.pi / 2)
    return 1e6 * math.sqrt(KT / capacitance * share)


def test_noise_sum_of_known_nodes(tmp_path):
    figures, _ = run_known_deck(tmp_path, "noise_known.sp", "NOISE_SUM_CTL", "noise_sum.ctl")
    track, hold, plate = band_uv(1e-12), band_uv(2e-12), band_uv(4e-12)
    assert figures["track_uv"] == pytest.approx(track, rel=0.002)
    assert figures["hold_uv"] == pytest.approx(hold, rel=0.002)
    assert figures["hold_dac_uv"] == pytest.approx(plate, rel=0.002)
    assert figures["estimate_uv"] == pytest.approx(math.hypot(track, hold), rel=0.002)
    assert figures["dac_estimate_uv"] == pytest.approx(math.hypot(track, plate), rel=0.002)
