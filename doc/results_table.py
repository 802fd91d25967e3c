"""Print the datasheet's results table from one signoff run's output folders.

Usage: python3 doc/results_table.py build/signoff/richold build/signoff/core

The table is generated: one line a row of the specification and of the
project's configurations, in their order, with the value at each corner from
spec/values.csv, the mismatch run's range or sigma, what was simulated, and
signoff's own status of the row from report.json. A row with no value in the
files is printed as not run, with the pending list's reason if it has one.
"""

import csv
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = [ROOT / "signoff" / "richold.limits.toml", ROOT / "signoff" / "richold.toml",
           ROOT / "signoff" / "core.toml"]
PENDING = ROOT / "signoff" / "pending"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]

# benches whose deck holds the drawn core, extracted; the others are one
# block's schematic, the logic's RTL, or the core alone
SOURCE = {"frame": "core", "residual": "core", "pedestal": "core", "calibration": "core",
          "thd": "core", "trim": "core", "stability": "core", "noise": "core",
          "chan": "schematic", "ota": "schematic", "comparator": "schematic", "phase": "schematic",
          "logic": "RTL and model", "core": "core alone", "flow": "routed logic"}
# rows whose figure compares the transistors with the model
MODEL_ROWS = {"model": "core and model"}


def rows():
    """Every [[spec]] row of the configurations, in order."""
    found = []
    for path in CONFIGS:
        if not path.exists():
            raise SystemExit(f"results_table: missing configuration {path}")
        found += tomllib.loads(path.read_text()).get("spec", [])
    return found


def pending():
    reasons = {}
    for line in PENDING.read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            reasons[key.split(":")[-1]] = reason.strip()
    return reasons


def values(paths):
    table = {}
    for path in paths:
        path = Path(path)
        if not path.exists():
            raise SystemExit(f"results_table: missing {path}")
        with path.open() as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise SystemExit(f"results_table: {path} has no row, where and value columns")
            for record in reader:
                try:
                    number = float(record["value"])
                except ValueError:
                    raise SystemExit(f"results_table: {path}: not a number: {record['value']}")
                table.setdefault(record["row"], []).append((record["where"], number))
    return table


def text(number):
    return f"{number:.4g}"


def limit(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        bound = f"{text(row['min'])} to {text(row['max'])}"
    elif "max" in row:
        bound = f"{text(row['max'])} max"
    elif "min" in row:
        bound = f"{text(row['min'])} min"
    else:
        bound = "reported"
    if row.get("stretch") and bound != "reported":
        bound += " (stretch)"
    return bound, unit


def cells(entries):
    by_corner = {corner: [] for corner in CORNERS}
    mismatch = []
    for where, number in entries:
        corner = where.split()[0].rstrip(",")
        if "sample" in where and "sigma" in where:
            mismatch.append(f"sigma {text(number)} ({where.split('of ')[-1]})")
        elif "sample" in where:
            mismatch.append(number)
        elif corner in by_corner:
            rest = where[len(corner):].strip()
            by_corner[corner].append(f"{text(number)} ({rest})" if rest else text(number))
        else:
            raise SystemExit(f"results_table: unknown place {where}")
    samples = [item for item in mismatch if not isinstance(item, str)]
    spread = [item for item in mismatch if isinstance(item, str)]
    if samples:
        spread.append(f"{text(min(samples))} to {text(max(samples))} ({len(samples)} seeds)")
    return [", ".join(by_corner[corner]) for corner in CORNERS] + ["; ".join(spread)]


def statuses(folders):
    """signoff's status of each judged row, from report.json"""
    found = {}
    for folder in folders:
        path = Path(folder) / "report.json"
        if not path.exists():
            raise SystemExit(f"results_table: missing {path}")
        spec = json.loads(path.read_text()).get("checks", {}).get("spec")
        if spec is None:
            raise SystemExit(f"results_table: {path} has no spec check")
        for item in spec["items"]:
            word = {"pass": "met", "fail": "missed"}.get(item["status"], item["status"])
            if item.get("pending"):
                word += ", pending"
            found[item["name"]] = word
    return found


def verdict(row, entries, judged):
    if row.get("stretch"):
        return "reported" if "max" not in row and "min" not in row else "stretch, gates nothing"
    if row["name"] in judged:
        return judged[row["name"]]
    return "not run" if not entries else "not judged in this run"


def main(folders):
    table = values([Path(folder) / "spec" / "values.csv" for folder in folders])
    judged = statuses(folders)
    reasons = pending()
    print("| row | figure | limit | unit | tt | ss_cold | ss_hot | ff_hot | mismatch | simulated | verdict |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for row in rows():
        bound, unit = limit(row)
        bench = row["figure"].split(".")[0]
        entries = table.get(row["name"])
        if entries:
            line = cells(entries)
        else:
            line = ["not run: " + reasons.get(row["name"], "no value in this run")] + [""] * 4
        print(f"| {row['name']} | {row['about']} | {bound} | {unit} | " + " | ".join(line)
              + f" | {MODEL_ROWS.get(row['name'], SOURCE.get(bench, bench))} | {verdict(row, entries, judged)} |")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    main(sys.argv[1:])
