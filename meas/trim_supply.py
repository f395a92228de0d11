"""Trim codes of the DC trim deck across vcc, and the lowest vcc from which each corner keeps its code."""
import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from meas.wrdata import MeasurementError  # noqa: E402

REFERENCE_VDD = 2.375
CODE = re.compile(r"^trim_code = (\S+)$")
MOVE = re.compile(r"^tail_supply_move_pct = (\S+)$")


def read_figure(path, pattern, name):
    """The one value of a figure in a run.log, as a number."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    found = [match.group(1) for match in map(pattern.match, map(str.strip, path.read_text().splitlines())) if match]
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} {name} lines, one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasurementError(f"{path}: {name} {found[0]!r} is not a number") from None
    if value != value:
        raise MeasurementError(f"{path}: {name} is not a number")
    return value


def read_code(path):
    """The final code of one run, from its run.log."""
    value = read_figure(path, CODE, "trim_code")
    if value != int(value) or not 0 <= value <= 15:
        raise MeasurementError(f"{path}: trim_code {value:g} is not a 4-bit code")
    return int(value)


def read_move(path):
    """The tails' move from 2.375 to 2.625 V at the run's final code, in percent."""
    value = read_figure(path, MOVE, "tail_supply_move_pct")
    if abs(value) > 100:
        raise MeasurementError(f"{path}: tail_supply_move_pct {value:g} is out of range")
    return value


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
    parser.add_argument("--move", action="store_true",
                        help="also give the tails' move over the supply at the code found at 2.375 V")
    args = parser.parse_args(argv)
    corners = [c for c in args.corners.split(",") if c]
    supplies = [s for s in args.supplies.split(",") if s]
    try:
        rows = summarise(args.runs, corners, supplies)
    except MeasurementError as error:
        print(f"trim_supply: {error}", file=sys.stderr)
        return 1
    header = "| corner | code at 2.375 V | lowest vcc holding it | "
    if args.move:
        try:
            moves = [read_move(pathlib.Path(args.runs) / f"{corner}_vdd_2.375" / "run.log") for corner in corners]
        except MeasurementError as error:
            print(f"trim_supply: {error}", file=sys.stderr)
            return 1
        header += "tails 2.375 to 2.625 V at that code | "
    print(header + " | ".join(supplies) + " |")
    print("|---|---|---|" + ("---|" if args.move else "") + "---|" * len(supplies))
    names = {float(supply): supply for supply in supplies}
    for index, (corner, reference, lowest, codes) in enumerate(rows):
        cells = " | ".join(str(codes[float(s)]) for s in supplies)
        move = f"{moves[index]:+.2f}% | " if args.move else ""
        print(f"| {corner} | {reference} | {names[lowest]} V | {move}{cells} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
