"""The THD fixture keeps what richold_top has, apart from the logic and the idle channels."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "richold_top.spice"
CHANNEL = ROOT / "spice" / "richold_chan.spice"
FIXTURE = ROOT / "benches" / "thd.sp"


def statements(path):
    """Netlist lines with continuations joined and blanks squeezed."""
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(" ".join(line.split(";")[0].split()))
    return joined


def subcircuit(lines, name):
    start = lines.index(next(line for line in lines if line.lower().startswith(f".subckt {name} ")))
    end = lines.index(next(line for line in lines[start:] if line.lower().startswith(".ends")))
    return lines[start + 1:end]


def sizes(line):
    return re.findall(r"\b(?:w|l|ng)=\S+", line)


def test_every_block_and_wire_estimate_of_the_top_level_is_in_the_fixture():
    top = subcircuit(statements(TOP), "richold_top")
    fixture = statements(FIXTURE)
    kept = [line for line in top if line.startswith("X") and not re.match(r"XCH\d+ |XCORE ", line)]
    assert kept, "no instances read from richold_top"
    missing = [line for line in kept if line not in fixture]
    assert missing == []


def test_channel_three_and_the_core_are_whole():
    fixture = statements(FIXTURE)
    assert any(line.startswith("XCH3 VIN3 A SEL3 PRE3 PH1 ") and line.endswith("richold_chan_wired") for line in fixture)
    assert any(line.startswith("XCORE ") and line.endswith("richold_core") for line in fixture)


def test_idle_channel_matches_the_cell():
    cell = subcircuit(statements(CHANNEL), "richold_chan")
    wired = subcircuit(statements(CHANNEL), "richold_chan_wired")
    idle = subcircuit(statements(FIXTURE), "idle_channel")
    wanted = {line.split()[0]: sizes(line) for line in cell + wired if line.split()[0] in ("XMS", "XMCC", "XMCL", "XWG")}
    got = {line.split()[0]: sizes(line) for line in idle}
    assert len(wanted) == 4
    assert got == wanted


def test_fourteen_idle_channels_outside_the_core():
    fixture = statements(FIXTURE)
    idle = sorted(int(line.split()[0][2:]) for line in fixture if re.match(r"XI\d+ .* idle_channel$", line))
    assert idle == [1, 2] + list(range(4, 16))
