"""Calibration with a known pedestal added at X: the code found against the code that the search aims at."""

import argparse
import math
import os

from meas.pedestal import NEUTRAL, PEDESTAL_COLUMNS, pedestal_figures
from meas.sampling import MeasurementError, load_table, report, run, run_file

STEP_MV = 0.394
INJECTION_TOLERANCE_MV = 1.5


def calibration_figures(table, expected, injected_mv):
    figures = pedestal_figures(table, expected)
    pretrim = figures["pretrim_mv"]
    if abs(pretrim - injected_mv) > INJECTION_TOLERANCE_MV:
        raise MeasurementError(f"pre-trim pedestal {pretrim:.3f} mV, the bench adds {injected_mv:g} mV")
    # each search keeps a bit while the held output does not pass VREF, so
    # it aims at the largest code at or below the crossing
    wanted = math.floor(NEUTRAL - pretrim / STEP_MV)
    figures["expected_code"] = float(wanted)
    figures["code_error"] = float(abs(figures["trim_code"] - wanted))
    return figures


def injection_mv():
    text = os.environ.get("SIGNOFF_INJECTION")
    if text is None:
        raise MeasurementError("SIGNOFF_INJECTION is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_INJECTION is not a number: {text}") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=run_file("calibration.txt"))
    parser.add_argument("--expect", type=int, required=True, help="valid samples the bench must give")
    args = parser.parse_args()
    table = load_table(args.data, PEDESTAL_COLUMNS)
    report(calibration_figures(table, args.expect, injection_mv()))


if __name__ == "__main__":
    run(main)
