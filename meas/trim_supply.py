"""Trim codes of the DC trim deck across vcc, and the lowest vcc from which each corner keeps its code."""
import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from meas.wrdata import MeasurementError  # noqa: E402

REFERENCE_VDD = 2.375
CODE = re.compile(r"^trim_code = (\S+)$")


def read_code(path):
    """The final code of one run, from its run.log."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    codes = []
    for line in path.read_text().splitlines():
        match = CODE.match(line.strip())
        if match:
            try:
                value = float(match.group(1))
            except ValueError:
                raise MeasurementError(f"{path}: trim_code {match.group(1)!r} is not a number") from None
            if value != int(value) or not 0 <= value <= 15:
                raise MeasurementError(f"{path}: trim_code {match.group(1)} is not a 4-bit code")
            codes.append(int(value))
    if len(codes) != 1:
        raise MeasurementError(f"{path}: {len(codes)} trim_code lines, one expected")
    return codes[0]


def lowest_holding(codes):
    """Lowest supply from which every supply up to the reference gives the reference's code.

    codes maps supply to code. The walk goes down from the reference and stops at the first
    supply with another code, so a code that returns lower down does not count.
    """
    if REFERENCE_VDD not in codes:
        raise MeasurementError(f"no run at the reference supply of {REFERENCE_VDD} V")
    reference = codes[REFERENCE_VDD]
    lowest = REFERENCE_VDD
    for supply in sorted((s for s in codes if s < REFERENCE_VDD), reverse=True):
        if codes[supply] != reference:
            break
        lowest = supply
    return reference, lowest


def summarise(runs, corners, supplies):
    """One row a corner: the reference code, the lowest holding supply and the code at each supply.

    supplies are the strings given to signoff's --at, which names each run's folder after them.
    """
    rows = []
    for corner in corners:
        codes = {}
        for supply in supplies:
            path = pathlib.Path(runs) / f"{corner}_vdd_{supply}" / "run.log"
            try:
                codes[float(supply)] = read_code(path)
            except ValueError:
                raise MeasurementError(f"supply {supply!r} is not a number") from None
        reference, lowest = lowest_holding(codes)
        rows.append((corner, reference, lowest, codes))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of the sweep's runs, one CORNER_vdd_V folder each")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--supplies", required=True)
    args = parser.parse_args(argv)
    corners = [c for c in args.corners.split(",") if c]
    supplies = [s for s in args.supplies.split(",") if s]
    try:
        rows = summarise(args.runs, corners, supplies)
    except MeasurementError as error:
        print(f"trim_supply: {error}", file=sys.stderr)
        return 1
    print("| corner | code at 2.375 V | lowest vcc holding it | " + " | ".join(supplies) + " |")
    print("|---|---|---|" + "---|" * len(supplies))
    for corner, reference, lowest, codes in rows:
        cells = " | ".join(str(codes[float(s)]) for s in supplies)
        print(f"| {corner} | {reference} | {lowest:g} V | {cells} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
