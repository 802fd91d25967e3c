from pathlib import Path

import pytest

from meas import coupling
from meas.sampling import MeasurementError

CASES = Path(__file__).parent / "cases"
PORTS = "A X OUT VIN0 VREF SEL0 PRE0 SEL16 PRE16 PH1 PH1E PH2 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD VSS"
INNER = ["xtrim_b0", "xtrim_b1", "xtrim_b2", "xtrim_b3", "xtrim_b4", "xtrim_b5", "xtrim_bf",
         "xhold_ph1e_b", "xch0_gate", "xch0_top", "xchref_gate", "xchref_top"]


def netlist(tmp_path, capacitors, ends=True):
    """An extracted core: one device on each inner net, then the capacitors given as (a, b, text)."""
    lines = ["* richold_core, extracted by Magic", f".subckt richold_core {PORTS}"]
    for index, net in enumerate(INNER):
        lines.append(f"X{index} {net} VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u")
    for index, (first, second, text) in enumerate(capacitors):
        lines.append(f"Cw{index} {first} {second} {text}")
    if ends:
        lines.append(".ends richold_core")
    path = tmp_path / "richold_core.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# KNOWN COUPLINGS
def test_known_couplings_in_either_node_order_and_unit(tmp_path):
    path = netlist(tmp_path, [
        ("X", "xtrim_b5", "6.4e-15"), ("xtrim_b0", "X", "0.25f"), ("X", "OUT", "2e-16"),
        ("OUT", "X", "0.1f"), ("X", "xch0_gate", "40a"), ("VSS", "X", "5e-14"), ("A", "OUT", "1e-15"),
    ])
    result, worst = coupling.figures(path)
    assert result["xtrim_b5_ff"] == pytest.approx(6.4)
    assert result["xtrim_b0_ff"] == pytest.approx(0.25)
    assert result["out_ff"] == pytest.approx(0.3)
    assert result["xch0_gate_ff"] == pytest.approx(0.04)
    assert result["ph1_ff"] == 0.0
    assert result["plate_unit_max_ff"] == pytest.approx(0.25)
    assert result["plate_unit_min_ff"] == 0.0
    assert worst == "OUT"
    assert result["wiring_worst_ff"] == pytest.approx(0.3)


@pytest.mark.parametrize("high", ["xtrim_b0", "xtrim_b5"])
def test_coded_spread_and_hold_plates(tmp_path, high):
    """One coded bit carries 0.26 fF a unit, the others 0.25 fF, the fixed ones 0.2 fF."""
    capacitors = [("A", "X", "0.6p")]
    for plate, units in coupling.PLATES.items():
        per_unit = 0.26e-15 if plate == high else 0.2e-15 if plate == "xtrim_bf" else 0.25e-15
        capacitors.append(("X", plate, f"{per_unit * units:.6e}"))
    result, _ = coupling.figures(netlist(tmp_path, capacitors))
    assert result["coded_spread_pct"] == pytest.approx(100 * 0.01 / (0.26 + 5 * 0.25) * 6)
    assert result["hold_plates_ff"] == pytest.approx(600)
    assert result["plate_unit_min_ff"] == pytest.approx(0.2)


def test_coded_plates_without_coupling_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no coupling"):
        coupling.figures(netlist(tmp_path, [("X", "OUT", "1e-16")]))


@pytest.mark.parametrize("values", [("3e-16", "1e-16"), ("1e-16", "3e-16")], ids=["out", "gate"])
def test_worst_wire_in_either_order(tmp_path, values):
    path = netlist(tmp_path, [("X", "OUT", values[0]), ("X", "xchref_gate", values[1]), ("X", "xtrim_b0", "0.25f")])
    result, worst = coupling.figures(path)
    assert result["wiring_worst_ff"] == pytest.approx(0.3)
    assert worst == ("OUT" if values[0] == "3e-16" else "xchref_gate")


@pytest.mark.parametrize("high", ["xtrim_b5", "xtrim_b0"])
def test_plate_per_unit_in_either_order(tmp_path, high):
    """Every plate carries 0.1 fF a unit but one, which carries 0.2 fF a unit."""
    capacitors = []
    for plate, units in coupling.PLATES.items():
        per_unit = 0.2e-15 if plate == high else 0.1e-15
        capacitors.append(("X", plate, f"{per_unit * units:.6e}"))
    result, _ = coupling.figures(netlist(tmp_path, capacitors))
    assert result["plate_unit_max_ff"] == pytest.approx(0.2)
    assert result["plate_unit_min_ff"] == pytest.approx(0.1)
    assert result[f"{high}_ff"] == pytest.approx(0.2 * coupling.PLATES[high])


# MISSING OR GARBLED
def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        coupling.figures(tmp_path / "none.spice")


def test_garbled_value_fails():
    with pytest.raises(MeasurementError, match="not a capacitance"):
        coupling.figures(CASES / "coupling_garbled.spice")


def test_cut_off_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no .ends"):
        coupling.figures(netlist(tmp_path, [("X", "OUT", "1e-16")], ends=False))


def test_absent_net_fails(tmp_path):
    path = netlist(tmp_path, [("X", "OUT", "1e-16")])
    path.write_text(path.read_text().replace("xch0_gate", "xch0_g"))
    with pytest.raises(MeasurementError, match="xch0_gate"):
        coupling.figures(path)


def test_no_subcircuit_fails(tmp_path):
    path = tmp_path / "flat.spice"
    path.write_text("Cw0 X OUT 1e-16\n")
    with pytest.raises(MeasurementError, match="no .subckt"):
        coupling.figures(path)
