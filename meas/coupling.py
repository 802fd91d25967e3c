"""Coupling capacitance onto X from the driven nets of the extracted core."""

import argparse
import re
from pathlib import Path

from meas.sampling import MeasurementError, report, run

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "richold_core.spice"
TARGET = "X"

# trim plates with their number of units
PLATES = {"xtrim_b0": 1, "xtrim_b1": 2, "xtrim_b2": 4, "xtrim_b3": 8, "xtrim_b4": 16, "xtrim_b5": 32,
          "xtrim_bf": 32}
CODED = ["xtrim_b0", "xtrim_b1", "xtrim_b2", "xtrim_b3", "xtrim_b4", "xtrim_b5"]
HOLD = "A"  # the metal plates drawn under Ch
WIRES = ["PH1", "PH1E", "xhold_ph1e_b", "PH2", "OUT", "SEL0", "PRE0", "SEL16", "PRE16",
         "xch0_gate", "xch0_top", "xchref_gate", "xchref_top"]
SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)$", re.IGNORECASE)


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise MeasurementError(f"{where}: not a capacitance: {text}")
    number = float(match.group(1)) * SUFFIX.get(match.group(2).lower(), 1.0)
    if number < 0:
        raise MeasurementError(f"{where}: negative capacitance {text}")
    return number


def read_netlist(path):
    """Capacitors of the first subcircuit and every net that any element names."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: extracted netlist is missing")
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip() and not line.startswith("*"):
            lines.append((number, line))

    starts = [index for index, (_, line) in enumerate(lines) if line.lower().startswith(".subckt")]
    if not starts:
        raise MeasurementError(f"{path}: no .subckt")
    ports = lines[starts[0]][1].split()[2:]
    nets = set(ports)
    couplings = {}
    ended = False
    for number, line in lines[starts[0] + 1:]:
        fields = line.split()
        if fields[0].lower() == ".ends":
            ended = True
            break
        if fields[0][0] in "Cc":
            if len(fields) < 4:
                raise MeasurementError(f"{path}:{number}: capacitor with {len(fields)} fields")
            first, second = fields[1], fields[2]
            pair = frozenset((first, second))
            couplings[pair] = couplings.get(pair, 0.0) + value(fields[3], f"{path}:{number}")
            nets.update(pair)
        elif fields[0][0] in "XxMmRr":
            nets.update(field for field in fields[1:] if "=" not in field)
    if not ended:
        raise MeasurementError(f"{path}: subcircuit has no .ends")
    return nets, couplings


def couplings_onto(nets, couplings, target, names):
    """Coupling in fF between target and each of names, which must all exist."""
    if target not in nets:
        raise MeasurementError(f"net {target} is not in the netlist")
    result = {}
    for name in names:
        if name not in nets:
            raise MeasurementError(f"net {name} is not in the netlist")
        result[name] = couplings.get(frozenset((target, name)), 0.0) * 1e15
    return result


def figures(path):
    nets, couplings = read_netlist(path)
    plates = couplings_onto(nets, couplings, TARGET, PLATES)
    wires = couplings_onto(nets, couplings, TARGET, WIRES)
    per_unit = {name: plates[name] / units for name, units in PLATES.items()}
    result = {f"{name.lower()}_ff": coupling for name, coupling in {**plates, **wires}.items()}
    worst = max(wires, key=wires.get)
    result["wiring_worst_ff"] = wires[worst]
    result["plate_unit_max_ff"] = max(per_unit.values())
    result["plate_unit_min_ff"] = min(per_unit.values())

    # the coded bits' fringe a unit sets the step pattern, the fixed array's only the neutral code
    coded = [per_unit[name] for name in CODED]
    mean = sum(coded) / len(coded)
    if mean <= 0:
        raise MeasurementError("the coded trim plates have no coupling onto X")
    result["coded_spread_pct"] = 100 * (max(coded) - min(coded)) / mean
    result["hold_plates_ff"] = couplings_onto(nets, couplings, TARGET, [HOLD])[HOLD]
    return result, worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=str(NETLIST))
    args = parser.parse_args()
    result, worst = figures(args.netlist)
    report(result)
    print(f"worst wiring coupling from {worst}")


if __name__ == "__main__":
    run(main)
