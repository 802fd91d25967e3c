import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# each edge of the known deck against its CLK edge
EXPECTED = {"ph1e_fall_ns": 0.7, "ph1_gap_ns": 2.2, "ph2_gap_ns": 4.4, "ph2_hold_ns": 9.0, "ph1e_gap_ns": 3.0,
            "ph1_rise_gap_ns": 4.5, "strobe_ns": 30.0, "strobe_lag_ns": 0.5, "idd_ua": 1.0}


def test_phase_timings_of_known_edges(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = (ROOT / "tests" / "cases" / "phase_known.sp").read_text()
    deck = deck.replace("PHASE_TIMING_CTL", str(ROOT / "benches" / "phase_timing.ctl"))
    (tmp_path / "phase.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "phase.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}
    for name, value in EXPECTED.items():
        assert figures[name] == pytest.approx(value, abs=0.01), name
