import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# the values that the known deck puts on its nodes
EXPECTED = {"ron_max_ohm": 750, "settle_uv": 12, "hold_settle_uv": 4, "top_min_v": -0.25, "bottom_min_v": -0.05,
            "vox_max_v": 1.25, "idle_ua": 1.0}


def test_channel_figures_of_known_nodes(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = (ROOT / "tests" / "cases" / "chan_known.sp").read_text()
    deck = deck.replace("CHAN_FIGURES_CTL", str(ROOT / "benches" / "chan_figures.ctl"))
    (tmp_path / "chan.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "chan.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}
    for name, value in EXPECTED.items():
        assert figures[name] == pytest.approx(value, rel=1e-3, abs=1e-6), name
