import numpy as np
import pytest

from helpers import run_known_deck

FREQUENCY = np.logspace(4, 9, 200001)


def margins(a0, p1, p2, p3=1e12):
    """Unity crossover (MHz), phase margin and gain margin of a0 over three real poles."""
    loop = a0 / ((1 + 1j * FREQUENCY / p1) * (1 + 1j * FREQUENCY / p2) * (1 + 1j * FREQUENCY / p3))
    gain_db = 20 * np.log10(np.abs(loop))
    phase = 180 + np.unwrap(np.angle(loop)) * 180 / np.pi
    crossover = np.argmax(gain_db < 0)
    below = np.flatnonzero(phase < 0)
    gain_margin = -gain_db[below[0]] if len(below) else None
    return FREQUENCY[crossover] / 1e6, phase[crossover], gain_margin


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    return run_known_deck(tmp_path_factory.mktemp("loops"), "loop_known.sp", "LOOP_GAIN_CTL", "loop_gain.ctl")


def test_two_pole_phase_margin(printed):
    figures, _ = printed
    crossover, phase_margin, _ = margins(1000, 1e3, 2e6)
    assert figures["pm_two_deg"] == pytest.approx(phase_margin, abs=0.05)
    assert figures["ugf_two_mhz"] == pytest.approx(crossover, rel=1e-3)


def test_three_pole_phase_and_gain_margin(printed):
    figures, _ = printed
    crossover, phase_margin, gain_margin = margins(1000, 1e3, 3e6, 6e6)
    assert figures["pm_three_deg"] == pytest.approx(phase_margin, abs=0.05)
    assert figures["gm_three_db"] == pytest.approx(gain_margin, abs=0.05)


def test_second_crossing_fails_the_margin(printed):
    figures, text = printed
    assert "loop bump rises above unity again" in text
    assert figures["pm_bump_deg"] == -1
    assert figures["pm_deg"] == -1
