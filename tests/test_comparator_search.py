import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_thresholds_and_kick_of_a_known_comparator(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = (ROOT / "tests" / "cases" / "comparator_known.sp").read_text()
    deck = deck.replace("COMPARATOR_SEARCH_CTL", str(ROOT / "benches" / "comparator_search.ctl"))
    (tmp_path / "comparator.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "comparator.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}
    # nine decisions over 40 mV leave an interval of 0.078 mV
    assert figures["offset_mv"] == pytest.approx(1.3, abs=0.05)
    assert figures["threshold_avg_mv"] == pytest.approx(0.3, abs=0.05)
    assert figures["kick_mv"] == pytest.approx(0.4, abs=0.01)
