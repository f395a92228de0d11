"""Yield budget of the tail trim: the worst tail error of sets of mismatch samples, drawn from the error terms."""
import argparse
import math
import pathlib
import sys
import tomllib

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from meas.wrdata import MeasurementError  # noqa: E402

CORNERS = ("tt", "ss_0c", "ss_85c", "ff_0c", "ff_85c")
# Terms shared by the four cells in a sample, with the sign of each in the tail error
SHARED = {"cells": 1, "replica": -1, "outputs": 1, "target": 1, "sense": 1, "collector": 1}
LOW = ("low_share", "low_gain")
TERMS = (*SHARED, "residual", *LOW)
CORNER_KEYS = ("lsb", "high_offset", "low_offset")
CELLS = 4
SAMPLES = 20
LIMIT = 6.0
PERCENTILES = (50, 95, 99)


def number(where, value, least=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasurementError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: {value} is not finite")
    if least is not None and value < least:
        raise MeasurementError(f"{where}: {value} is below {least}")
    return float(value)


def check_keys(where, table, required, optional=()):
    if not isinstance(table, dict):
        raise MeasurementError(f"{where}: not a table")
    missing = [key for key in required if key not in table]
    if missing:
        raise MeasurementError(f"{where}: no {', '.join(missing)}")
    unknown = [key for key in table if key not in required and key not in optional]
    if unknown:
        raise MeasurementError(f"{where}: unknown {', '.join(unknown)}")


def read_terms(where, table, lsb):
    terms = {}
    for name in TERMS:
        check_keys(f"{where}.{name}", table[name], ("shift", "sigma"))
        terms[name] = (number(f"{where}.{name}.shift", table[name]["shift"]),
                       number(f"{where}.{name}.sigma", table[name]["sigma"], 0))
    check_keys(f"{where}.own", table["own"], ("sigma",))
    own = number(f"{where}.own.sigma", table["own"]["sigma"], 0)

    # Residual: quantisation, uniform over one LSB, and a normal rest
    shift, sigma = terms.pop("residual")
    rest = math.sqrt(max(0.0, sigma ** 2 - lsb ** 2 / 12))
    return {"terms": terms, "own": own, "residual_shift": shift, "rest": rest}


def load(path):
    """The budget of each corner, and the records, from a budget file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None
    check_keys(path, data, CORNERS, ("records",))

    budget, carried = {}, {}
    for name in CORNERS:
        where = f"{path}: {name}"
        table = data[name]
        if isinstance(table, dict) and "carry" in table:
            check_keys(where, table, (*CORNER_KEYS, "carry"))
            carried[name] = table["carry"]
        else:
            check_keys(where, table, (*CORNER_KEYS, "own", *TERMS))
        corner = {"lsb": number(f"{where}.lsb", table["lsb"], 0),
                  "high_offset": number(f"{where}.high_offset", table["high_offset"]),
                  "low_offset": number(f"{where}.low_offset", table["low_offset"])}
        if name not in carried:
            corner.update(read_terms(where, table, corner["lsb"]))
        budget[name] = corner

    # A carried corner takes its source's terms and the part of the residual beyond the source's
    # quantisation. The residual's shift stays behind, because it only says where the source's run
    # without mismatch ended in its own last LSB.
    for name, source in carried.items():
        if source not in budget or source in carried:
            raise MeasurementError(f"{path}: {name} carries {source!r}, which is not a corner with its own terms")
        budget[name].update(terms=dict(budget[source]["terms"]), own=budget[source]["own"],
                            residual_shift=0.0, rest=budget[source]["rest"])
        budget[name]["carry"] = source

    records = []
    for index, record in enumerate(data.get("records", []), 1):
        where = f"{path}: record {index}"
        check_keys(where, record, ("construction", "commit", "worst"))
        check_keys(f"{where}.worst", record["worst"], (), CORNERS)
        worst = {corner: number(f"{where}.worst.{corner}", value, 0) for corner, value in record["worst"].items()}
        records.append((str(record["construction"]), str(record["commit"]), worst))
    return budget, records


def errors(corner, sets, samples, rng):
    """Tail errors of every cell, (sets, samples, cells) in each range."""
    shape = (sets, samples)
    shared = np.zeros(shape)
    for name, sign in SHARED.items():
        shift, sigma = corner["terms"][name]
        shared += sign * (shift + sigma * rng.standard_normal(shape))
    half = corner["lsb"] / 2
    shared += corner["residual_shift"] + rng.uniform(-half, half, shape) + corner["rest"] * rng.standard_normal(shape)

    low = np.zeros(shape)
    for name in LOW:
        shift, sigma = corner["terms"][name]
        low += shift + sigma * rng.standard_normal(shape)

    # Each cell's own part is drawn about the mean of its four, which the cells' term already holds
    own = corner["own"] * rng.standard_normal((sets, samples, CELLS))
    own -= own.mean(axis=2, keepdims=True)

    high_error = corner["high_offset"] + shared[..., None] + own
    low_error = high_error + (corner["low_offset"] - corner["high_offset"]) + low[..., None]
    return high_error, low_error


def worst(high_error, low_error):
    """Largest |error| of each set over its samples, cells and both ranges."""
    return np.maximum(np.abs(high_error).max(axis=(1, 2)), np.abs(low_error).max(axis=(1, 2)))


def simulate(budget, sets, samples=SAMPLES, seed=1):
    """Worst |error| of each set at every corner; each corner has its own fixed stream."""
    if sets < 1 or samples < 1:
        raise MeasurementError(f"{sets} sets of {samples} samples")
    return {name: worst(*errors(budget[name], sets, samples, np.random.default_rng([seed, index])))
            for index, name in enumerate(CORNERS)}


def place(worsts, value):
    """Percent of the sets whose worst is below value."""
    return 100.0 * np.count_nonzero(worsts < value) / len(worsts)


def report(budget, records, worsts, sets, samples):
    values = samples * CELLS * 2
    lines = [f"{sets} sets of {samples} samples, worst |tail error| of {values} values a set",
             "",
             "| corner | one LSB | terms from | 50th percentile | 95th percentile | 99th percentile | sets over 6% |",
             "|---|---|---|---|---|---|---|"]
    for name in CORNERS:
        low, middle, high = np.percentile(worsts[name], PERCENTILES)
        over = 100.0 * np.count_nonzero(worsts[name] > LIMIT) / sets
        source = budget[name].get("carry", name)
        lines.append(f"| {name} | {budget[name]['lsb']:.2f}% | {source} | {low:.2f}% | {middle:.2f}% "
                     f"| {high:.2f}% | {over:.2f}% |")
    if records:
        lines += ["", "| construction | commit | corner | worst on record | percentile of the budget |",
                  "|---|---|---|---|---|"]
        for construction, commit, worst_values in records:
            for name in CORNERS:
                if name in worst_values:
                    value = worst_values[name]
                    lines.append(f"| {construction} | {commit} | {name} | {value:.2f}% "
                                 f"| {place(worsts[name], value):.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("budget", help="budget file (TOML)")
    parser.add_argument("--sets", type=int, default=20000)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        budget, records = load(args.budget)
        worsts = simulate(budget, args.sets, args.samples, args.seed)
    except MeasurementError as error:
        print(f"trim_budget: {error}", file=sys.stderr)
        return 1
    print(report(budget, records, worsts, args.sets, args.samples))
    return 0


if __name__ == "__main__":
    sys.exit(main())
