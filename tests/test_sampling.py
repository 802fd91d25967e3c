import numpy as np
import pytest

from meas.sampling import MeasurementError, bits_at, crossings, load_table, report
from helpers import write_table


def test_crossings_rising_and_falling_at_known_times():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert crossings(time, signal, 0.25, rising=True) == pytest.approx([0.25])
    assert crossings(time, signal, 0.25, rising=False) == pytest.approx([2.75])


def test_bits_most_significant_first():
    time = np.array([0.0, 1.0])
    high, low = np.array([1.2, 1.2]), np.array([0.0, 0.0])
    assert bits_at(time, [high, low, low, high], [0.5], 0.6)[0] == 9
    assert bits_at(time, [low, low, high, high], [0.5], 0.6)[0] == 3


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        load_table(str(tmp_path / "none.txt"), ["v(out)"])


def test_missing_column_fails(tmp_path):
    path = write_table(str(tmp_path / "t.txt"), {"time": np.array([0.0, 1.0]), "v(a)": np.array([0.0, 1.0])})
    with pytest.raises(MeasurementError, match="v\\(out\\) is missing"):
        load_table(path, ["v(out)"])


@pytest.mark.parametrize("text, message", [
    ("time v(out)\n0 0.1\n1e-9 nonsense\n", "not a number"),
    ("time v(out)\n0 0.1\n1e-9\n", "fields"),
    ("time v(out)\n0 0.1\n2e-9 0.2\n1e-9 0.3\n", "backwards"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        load_table(str(path), ["v(out)"])


def test_report_refuses_nan(capsys):
    with pytest.raises(MeasurementError):
        report({"x_mv": float("nan")})
    report({"x_mv": 1.5})
    assert capsys.readouterr().out == "x_mv = 1.5\n"


def test_repeated_time_keeps_the_later_point(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("time v(out)\n0 0.1\n1e-9 0.2\n1e-9 0.3\n2e-9 0.4\n")
    table = load_table(str(path), ["v(out)"])
    assert list(table["v(out)"]) == [0.1, 0.3, 0.4]
