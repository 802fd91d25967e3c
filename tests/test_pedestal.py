import importlib.util
from pathlib import Path

import numpy as np
import pytest

from meas.pedestal import PEDESTAL_COLUMNS, check_levels, check_static, pedestal_figures
from meas.sampling import MeasurementError, load_table
from helpers import FIRST_TRIAL, LEVELS, VREF, pedestal_table, scan_table, write_table

@pytest.mark.parametrize("offsets, worst", [({3: 0.0007, 9: -0.0004}, 0.7), ({3: 0.0004, 9: -0.0007}, 0.7)])
def test_worst_pedestal_either_sign(tmp_path, offsets, worst):
    figures = pedestal_figures(pedestal_table(tmp_path, offsets), 19)
    assert figures["worst_mv"] == pytest.approx(worst, rel=1e-3)


def test_calibration_clocks_and_code(tmp_path):
    # CLK rises at 2.5 .. 20.5 slots between release and CAL_DONE at 21
    figures = pedestal_figures(pedestal_table(tmp_path, {}), 19)
    assert figures["cal_clocks"] == 19
    assert figures["trim_code"] == 37


@pytest.mark.parametrize("pretrim", [1.2e-3, -0.45e-3])
def test_pretrim_is_the_first_trial_held_against_vref(tmp_path, pretrim):
    # the holds around the first trial differ, so a neighbouring edge shows
    held = {FIRST_TRIAL - 1: VREF + 0.004, FIRST_TRIAL: VREF + pretrim, FIRST_TRIAL + 1: VREF - 0.003}
    figures = pedestal_figures(pedestal_table(tmp_path, {}, held_of_slot=held), 19)
    assert figures["pretrim_mv"] == pytest.approx(pretrim * 1e3, rel=1e-6)


def test_code_that_never_leaves_neutral_fails(tmp_path):
    with pytest.raises(MeasurementError, match="never leaves 32"):
        pedestal_figures(pedestal_table(tmp_path, {}, code_of_slot=lambda n: 32), 19)


def test_code_other_than_neutral_at_release_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not 32"):
        pedestal_figures(pedestal_table(tmp_path, {}, code_of_slot=lambda n: 31), 19)


def test_second_release_fails(tmp_path):
    with pytest.raises(MeasurementError, match="RST_N rises 2 times"):
        pedestal_figures(pedestal_table(tmp_path, {}, extra_release=True), 19)


def test_missing_samples_fail(tmp_path):
    with pytest.raises(MeasurementError, match="valid samples"):
        pedestal_figures(pedestal_table(tmp_path, {}), 48)


def test_missing_reference_column_fails(tmp_path):
    columns = scan_table(10, lambda n: n % 16, lambda n: LEVELS[n % 16], LEVELS)
    path = write_table(str(tmp_path / "p.txt"), columns)
    with pytest.raises(MeasurementError, match=r"v\(vref\) is missing"):
        load_table(path, PEDESTAL_COLUMNS)


def test_every_channel_at_every_level():
    channel = np.tile(np.arange(16), 3)
    vin = np.repeat([0.3, 0.55, 0.8], 16)
    check_levels(channel, vin, [0.3, 0.55, 0.8])


@pytest.mark.parametrize("missing", [(5, 0.55), (15, 0.8), (0, 0.3)])
def test_channel_missing_a_level_fails(missing):
    channel = np.tile(np.arange(16), 3)
    vin = np.repeat([0.3, 0.55, 0.8], 16)
    name, level = missing
    vin[(channel == name) & np.isclose(vin, level)] = 0.5
    with pytest.raises(MeasurementError, match=f"channel {name} is never held at {level} V"):
        check_levels(channel, vin, [0.3, 0.55, 0.8])


def test_static_levels_held_equally_often():
    channel = np.tile(np.arange(16), 3)
    vin = np.tile(np.linspace(0.3, 0.8, 16), 3)
    check_static(channel, vin, 3)


def test_static_channel_held_unequally_fails():
    channel = np.tile(np.arange(16), 3)
    channel[20] = 3
    vin = np.full(48, 0.55)
    with pytest.raises(MeasurementError, match="channel 3 is held 4 times"):
        check_static(channel, vin, 3)


@pytest.mark.parametrize("step", [0.5e-3, -0.5e-3])
def test_static_channel_that_moves_fails(step):
    channel = np.tile(np.arange(16), 3)
    vin = np.full(48, 0.55)
    vin[(channel == 7)] += [0, step, 0]
    with pytest.raises(MeasurementError, match="channel 7 moves by 0.5 mV"):
        check_static(channel, vin, 3)


def test_static_deck_replaces_every_level():
    root = Path(__file__).resolve().parent.parent
    spec = importlib.util.spec_from_file_location("pedestal_static", root / "benches" / "pedestal_static.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    text = (root / "benches" / "pedestal.sp").read_text()
    levels = [0.3 + 0.03 * k for k in range(16)]
    deck = module.static_deck(text, levels, "test")
    assert deck.startswith("richold pedestal, test levels:")
    assert "PWL(0 0.3 33203.12n" not in deck
    for channel, level in enumerate(levels):
        assert f"\nVS{channel} SRC{channel} 0 {level}\n" in deck
    with pytest.raises(SystemExit, match="no INPUT LEVELS block"):
        module.static_deck(text.replace("* INPUT LEVELS", "* LEVELS"), levels, "test")
