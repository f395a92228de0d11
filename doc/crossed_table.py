#!/usr/bin/env python3
"""Table of the crossed corners for doc/corners.md from the spec/values.csv files of `make crossed`."""
import csv
import pathlib
import sys
import tomllib

from results_table import worst

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "eband_pa.limits.toml"
CROSSED = ROOT / "corners" / "crossed.toml"
RUNS = ROOT / "build" / "crossed"
COLUMNS = ("system_corners", "tail_trim", "untrimmed", "s21", "s11", "mu", "branch_op1db",
           "vce_peak", "vcb_peak", "combiner_loss", "startup")


def main():
    runs = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else RUNS
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    locked = [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]
    crossed = [corner["name"] for corner in tomllib.loads(CROSSED.read_text())["corner"]]
    corners = [corner for corner in locked + crossed if (runs / corner).is_dir()]
    if not corners:
        raise SystemExit(f"no corner folders under {runs}")
    measured = {}
    for corner in corners:
        files = sorted((runs / corner).glob("tree/build/signoff/*/spec/values.csv"))
        if not files:
            raise SystemExit(f"no values.csv under {runs / corner}")
        for path in files:
            with open(path, newline="") as handle:
                for record in csv.DictReader(handle):
                    if record["where"].split()[0] != corner:
                        continue
                    measured.setdefault((corner, record["row"]), []).append(
                        (record["where"], float(record["value"]), record["netlist"]))

    columns = [name for name in COLUMNS if any((corner, name) in measured for corner in corners)]
    print("| corner | " + " | ".join(columns) + " |")
    print("|---|" + "---|" * len(columns))
    for corner in corners:
        cells = []
        for name in columns:
            values = measured.get((corner, name))
            if not values:
                cells.append("no value")
                continue
            row = rows[name]
            value = worst(row, values)[1]
            missed = ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])
            cells.append(f"{value:.4g}" + (" (missed)" if missed else ""))
        print(f"| {corner} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
