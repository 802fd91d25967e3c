import pytest

from meas import calibration
from meas.calibration import calibration_figures
from meas.sampling import MeasurementError
from helpers import FIRST_TRIAL, VREF, first_trial_then, pedestal_table


def held(pretrim):
    return {FIRST_TRIAL: VREF + pretrim}


# the search aims at 32 - pretrim / 0.394 mV rounded down: 19, 44, 44 and 19
@pytest.mark.parametrize("pretrim, code, injected, error", [
    (5.1e-3, 19, 5.0, 0),
    (-4.9e-3, 43, -5.0, 1),
    (-4.9e-3, 20, -5.0, 24),
    (-4.9455e-3, 44, -5.0, 0),
    (5.111e-3, 18, 5.0, 1),
    (5.111e-3, 21, 5.0, 2),
])
def test_code_against_the_code_the_pedestal_needs(tmp_path, pretrim, code, injected, error):
    table = pedestal_table(tmp_path, {}, code_of_slot=first_trial_then(code), held_of_slot=held(pretrim))
    figures = calibration_figures(table, 19, injected)
    assert figures["pretrim_mv"] == pytest.approx(pretrim * 1e3, rel=1e-6)
    assert figures["code_error"] == error


def test_injection_that_never_reached_x_fails(tmp_path):
    table = pedestal_table(tmp_path, {}, held_of_slot=held(0.2e-3))
    with pytest.raises(MeasurementError, match="the bench adds 5 mV"):
        calibration_figures(table, 19, 5.0)


@pytest.mark.parametrize("value, message", [(None, "not set"), ("five", "not a number")])
def test_injection_setting_missing_or_garbled_fails(monkeypatch, value, message):
    if value is None:
        monkeypatch.delenv("SIGNOFF_INJECTION", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_INJECTION", value)
    with pytest.raises(MeasurementError, match=message):
        calibration.injection_mv()
