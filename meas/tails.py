"""PA tail currents against their targets, before and after trim."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from meas.wrdata import MeasurementError  # noqa: E402

TARGET_A = {"high": 26e-3, "low": 13e-3}
CELLS = 4


def read_tails(path):
    """Lines 'state cell current_A' for state untrimmed, high and low, cells 1 to 4."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    currents = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            state, cell, current = words[0], int(words[1]), float(words[2])
        except (IndexError, ValueError) as error:
            raise MeasurementError(f"{path}:{number}: unparsed line") from error
        if len(words) != 3 or state not in ("untrimmed", "high", "low") or not 1 <= cell <= CELLS:
            raise MeasurementError(f"{path}:{number}: unparsed line")
        if not current > 0:
            raise MeasurementError(f"{path}:{number}: tail current {current} is not positive")
        currents[(state, cell)] = current
    for state in ("untrimmed", "high", "low"):
        for cell in range(1, CELLS + 1):
            if (state, cell) not in currents:
                raise MeasurementError(f"{path}: no {state} current for cell {cell}")
    return currents


def error_pct(current, target):
    return 100.0 * (current - target) / target


def figures(currents):
    """Trimmed errors of every cell in both ranges, and the largest untrimmed error."""
    trimmed = []
    for state in ("high", "low"):
        for cell in range(1, CELLS + 1):
            trimmed.append(abs(error_pct(currents[(state, cell)], TARGET_A[state])))
    untrimmed = [error_pct(currents[("untrimmed", cell)], TARGET_A["high"]) for cell in range(1, CELLS + 1)]
    worst = max(untrimmed, key=abs)
    return trimmed, worst


def main():
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "tails.dat"
    try:
        trimmed, untrimmed = figures(read_tails(path))
    except MeasurementError as error:
        print(f"tails: {error}", file=sys.stderr)
        return 1
    for value in trimmed:
        print(f"tail_error_pct = {value:.3f}")
    # Signed, so the direction of the untrimmed spread shows in the table
    print(f"untrimmed_error_pct = {untrimmed:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
