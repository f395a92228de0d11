#!/usr/bin/env python3
"""Results table for README.md from a signoff run's spec/values.csv and the locked limits."""
import csv
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "eband_pa.limits.toml"
OWN = ROOT / "signoff" / "eband_pa.toml"
DRAWN_CELL_BENCHES = {"system", "sparam", "branch", "kick", "hold"}
OTHER_SOURCES = {"model": "model, from runs with the PA cell extracted", "logic": "RTL", "flow": "routed netlist"}
VALUES = ROOT / "build" / "signoff" / "eband_pa" / "spec" / "values.csv"


def worst(row, values):
    if "min" in row:
        return min(values, key=lambda item: item[1])
    if "max" in row:
        return max(values, key=lambda item: item[1])
    return max(values, key=lambda item: abs(item[1]))


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']}")
    if "max" in row:
        parts.append(f"at most {row['max']}")
    return " and ".join(parts) or "reported"


def main():
    path = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else VALUES
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    own = tomllib.loads(OWN.read_text()).get("spec", [])
    rows += [dict(row, name=row["name"] + " (own)", key=row["name"]) for row in own]
    measured = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            measured.setdefault(record["row"], []).append(
                (record["where"], float(record["value"]), record["netlist"]))

    print("| row | limit | unit | tt | worst (where) | status | from |")
    print("|---|---|---|---|---|---|---|")
    for row in rows:
        name = row["name"]
        unit = row.get("unit", "")
        values = measured.get(row.get("key", name))
        if not values:
            status = "not measured" + (" (stretch)" if row.get("stretch") else "")
            print(f"| {name} | {limit_text(row)} | {unit} | | | {status} | |")
            continue
        typical = [item for item in values if item[0].split()[0] == "tt"]
        typical_text = f"{worst(row, typical)[1]:.4g}" if typical else ""
        where, value, netlist = worst(row, values)
        met = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
        status = "met" if met else "missed"
        if "min" not in row and "max" not in row:
            status = "reported"
        if row.get("stretch"):
            status += " (stretch)"
        # signoff marks a run "schematic" while any block in it is, so name the drawn cell apart
        bench = row["figure"].split(".")[0]
        source = OTHER_SOURCES.get(bench, netlist)
        if bench in DRAWN_CELL_BENCHES:
            source = f"{netlist}, PA cell extracted"
        print(f"| {name} | {limit_text(row)} | {unit} | {typical_text} | {value:.4g} ({where}) | {status} | {source} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
