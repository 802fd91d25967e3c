"""Long records of the logic and the real-number model in Icarus."""

import os
import subprocess

import numpy as np

from meas.sampling import MeasurementError, read_rows

RECORDS_TB = "build/rtl/richold_records_tb.vvp"
SLOT = 1562.5e-9
VREF = 0.55


def run_record(record, path, plusargs, vvp=RECORDS_TB):
    """Run one record of the Icarus bench into a CSV file."""
    if not os.path.isfile(vvp):
        raise MeasurementError(f"{vvp}: the records bench is not compiled")
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    if os.path.exists(path):
        os.remove(path)
    arguments = [f"+{name}={value}" for name, value in plusargs.items()]
    result = subprocess.run(["vvp", "-n", vvp, f"+record={record}", f"+file={path}"] + arguments,
                            capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasurementError(f"vvp {record} record failed: {(result.stdout + result.stderr).strip()}")
    return path


def load_record(path, columns):
    """Read a CSV record with a header line; every named column must be there and numeric."""
    header, rows = read_rows(path, "record", separator=",")
    if not rows:
        raise MeasurementError(f"{path}: no rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: holds a value that is not finite")
    table = {}
    for column in columns:
        if column not in header:
            raise MeasurementError(f"{path}: column {column} is missing")
        table[column] = data[:, header.index(column)]
    return table


def write_summary(path, lines):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# MODEL PARAMETERS
# Per corner from the clean-clone CI run of commit d0fb7a9: the pre-trim
# pedestal (row pedestal_pretrim), the largest trim step (row trim_step)
# and the held-output noise estimate (row noise).
CORNERS = {
    "tt": {"p0_mv": 0.083, "step_mv": 0.3949, "sample_noise_uv": 88.5},
    "ss_cold": {"p0_mv": 0.076, "step_mv": 0.3954, "sample_noise_uv": 84.8},
    "ss_hot": {"p0_mv": 0.076, "step_mv": 0.3953, "sample_noise_uv": 97.0},
    "ff_hot": {"p0_mv": 0.083, "step_mv": 0.3944, "sample_noise_uv": 102.8},
}
GAIN_ERROR = 0.0
COMP_NOISE_UV = 190.0
OFFSET_SIGMA_MV = 1.589

SOURCES = [
    "p0_mv: pre-trim pedestal, row pedestal_pretrim of the clean-clone CI run of commit d0fb7a9, rounded",
    "step_mv: largest step between adjacent trim codes, row trim_step of the same run, used as the step of every code",
    "sample_noise_uv: held-output noise estimate from .noise plus kT/C, row noise of the same run, rounded",
    "gain_error: 0, until the trim bench measures it",
    "comp_noise_uv: 190, the comparator's input-referred noise in design review D2 (158 to 193 uV rms by .noise)",
    "offset sigma: 1.589 mV, row comparator_offset of the same run (30 seeds, tt)",
]


def model_plusargs(corner, noise):
    parameters = CORNERS[corner]
    return {
        "p0_mv": parameters["p0_mv"],
        "step_mv": parameters["step_mv"],
        "sample_noise_uv": parameters["sample_noise_uv"],
        "comp_noise_uv": COMP_NOISE_UV,
        "gain_error": GAIN_ERROR,
        "noise": 1 if noise else 0,
    }
