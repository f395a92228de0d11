import math
import pathlib
import subprocess
import sys

import numpy as np

from meas import trim_budget
from meas.wrdata import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "trim_budget"
SCRIPT = ROOT / "meas" / "trim_budget.py"


def percentiles(worsts):
    return np.percentile(worsts, trim_budget.PERCENTILES)


def close(value, expected, relative=0.03):
    return abs(value / expected - 1) < relative


def test_one_normal_term_gives_half_normal_percentiles():
    # One value a set (all eight are equal here), so the worst is |N(0, 1.5)|
    budget, _ = trim_budget.load(CASES / "normal.toml")
    worsts = trim_budget.simulate(budget, 40000, samples=1)
    for corner in trim_budget.CORNERS:
        p50, p95, p99 = percentiles(worsts[corner])
        assert close(p50, 0.6745 * 1.5) and close(p95, 1.9600 * 1.5) and close(p99, 2.5758 * 1.5), corner


def test_factor_of_two_in_one_sigma():
    budget, _ = trim_budget.load(CASES / "normal.toml")
    base = percentiles(trim_budget.simulate(budget, 40000, samples=1)["tt"])
    budget["tt"]["terms"]["cells"] = (0.0, 3.0)
    doubled = percentiles(trim_budget.simulate(budget, 40000, samples=1)["tt"])
    assert all(close(high / low, 2.0) for low, high in zip(base, doubled))

    # Two equal terms, then one of them doubled: sqrt(2) to sqrt(5) times 1.5
    budget["tt"]["terms"]["cells"] = (0.0, 1.5)
    budget["tt"]["terms"]["replica"] = (0.0, 1.5)
    pair = percentiles(trim_budget.simulate(budget, 40000, samples=1)["tt"])
    budget["tt"]["terms"]["replica"] = (0.0, 3.0)
    wider = percentiles(trim_budget.simulate(budget, 40000, samples=1)["tt"])
    assert close(pair[1], 1.9600 * 1.5 * math.sqrt(2))
    assert close(wider[1] / pair[1], math.sqrt(5 / 2))


def test_quantisation_alone_is_uniform_over_one_lsb():
    # |U(-L/2, L/2)| with 20 samples a set: the worst stays below x with probability (2x/L)^20
    budget, _ = trim_budget.load(CASES / "uniform.toml")
    worsts = trim_budget.simulate(budget, 20000)
    for corner, lsb in (("tt", 4), ("ss_0c", 2), ("ff_85c", 4)):
        for level, value in zip(trim_budget.PERCENTILES, percentiles(worsts[corner])):
            assert close(value, lsb / 2 * (level / 100) ** (1 / 20), 0.005), (corner, level)
        assert worsts[corner].max() <= lsb / 2
    one = trim_budget.simulate(budget, 20000, samples=1)
    assert close(percentiles(one["tt"])[1], 1.9, 0.01) and close(percentiles(one["tt"])[0], 1.0, 0.03)


def test_worst_is_the_largest_magnitude_in_either_order():
    small, large = np.full((1, 1, 4), 3.0), np.full((1, 1, 4), -5.0)
    assert trim_budget.worst(small, large)[0] == 5.0
    assert trim_budget.worst(large, small)[0] == 5.0
    assert trim_budget.worst(-small, -large)[0] == 5.0
    assert trim_budget.worst(-large, -small)[0] == 5.0
    cells = np.array([[[1.0, -4.0, 2.0, 0.5]], [[4.5, -1.0, 0.0, 0.0]]])
    assert list(trim_budget.worst(cells, np.zeros_like(cells))) == [4.0, 4.5]
    assert list(trim_budget.worst(np.zeros_like(cells), cells[::-1])) == [4.5, 4.0]


def test_offsets_of_either_sign_in_either_range():
    budget, _ = trim_budget.load(CASES / "offsets.toml")
    worsts = trim_budget.simulate(budget, 100)
    for corner, expected in (("tt", 3), ("ss_0c", 3), ("ss_85c", 3), ("ff_0c", 3), ("ff_85c", 1)):
        assert np.all(worsts[corner] == expected), corner


def test_model_terms():
    budget, _ = trim_budget.load(CASES / "model.toml")
    high, low = trim_budget.errors(budget["tt"], 20000, 20, np.random.default_rng(3))

    # Mean: 1.0 - 0.1 - 0.2 (replica, in the denominator) + 0.1 - 0.5
    assert abs(high.mean() - 0.3) < 0.02
    spread = math.sqrt(0.4 ** 2 + 0.3 ** 2 + 0.05 ** 2 + 0.2 ** 2 + 0.1 ** 2 + 1.24 ** 2 + 0.75 * 0.6 ** 2)
    assert close(high.std(), spread, 0.01)

    # Cells differ by their own parts only, and the low-range terms are shared by the four
    assert close((high[..., 0] - high[..., 1]).std(), 0.6 * math.sqrt(2), 0.01)
    step = low - high
    assert np.ptp(step, axis=2).max() < 1e-12
    assert abs(step.mean() - 0.6) < 0.01 and close(step.std(), math.sqrt(0.6 ** 2 + 0.2 ** 2), 0.01)


def test_residual_rest_and_carried_corners():
    budget, _ = trim_budget.load(CASES / "model.toml")
    rest = math.sqrt(1.24 ** 2 - 4.11 ** 2 / 12)
    assert abs(budget["tt"]["rest"] - rest) < 1e-12 and budget["tt"]["residual_shift"] == -0.5
    assert budget["ss_0c"]["rest"] == 0.0

    # Carried: the source's terms and rest, the corner's own LSB and offsets, no residual shift
    carried = budget["ss_85c"]
    assert carried["carry"] == "tt" and carried["terms"] == budget["tt"]["terms"] and carried["own"] == 0.6
    assert carried["lsb"] == 2.89 and carried["rest"] == budget["tt"]["rest"] and carried["residual_shift"] == 0.0
    assert budget["ff_0c"]["rest"] == 0.0 and budget["ff_0c"]["lsb"] == 4.38
    high, _ = trim_budget.errors(carried, 20000, 20, np.random.default_rng(5))
    assert abs(high.mean() - (-0.1 - 0.2 + 0.1)) < 0.02


def test_fixed_seed():
    budget, _ = trim_budget.load(CASES / "model.toml")
    first = trim_budget.simulate(budget, 500, seed=7)
    again = trim_budget.simulate(budget, 500, seed=7)
    other = trim_budget.simulate(budget, 500, seed=8)
    assert all(np.array_equal(first[corner], again[corner]) for corner in trim_budget.CORNERS)
    assert not np.array_equal(first["tt"], other["tt"])


def test_bad_budgets_fail():
    for name in ("missing_corner", "garbled_number", "garbled_toml", "nan_sigma", "negative_sigma",
                 "missing_term", "unknown_term", "chained_carry", "garbled_record", "record_corner", "no_such"):
        try:
            trim_budget.load(CASES / f"{name}.toml")
        except MeasurementError:
            continue
        raise AssertionError(f"{name} was read")


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_script_fails_with_a_message():
    for name, message in (("missing_corner", "no ff_0c"), ("garbled_number", "'2.0o' is not a number"),
                          ("garbled_toml", "garbled_toml.toml"), ("no_such", "no such file")):
        result = run(CASES / f"{name}.toml", "--sets", 100)
        assert result.returncode != 0 and not result.stdout, name
        assert result.stderr.startswith("trim_budget:") and message in result.stderr, (name, result.stderr)
    result = run(CASES / "uniform.toml", "--sets", 0)
    assert result.returncode != 0 and not result.stdout


def test_script_tables_and_records():
    result = run(CASES / "uniform.toml", "--sets", 20000, "--samples", 1)
    assert result.returncode == 0, result.stderr
    rows = {line.split(" | ")[0].lstrip("| "): line for line in result.stdout.splitlines() if line.startswith("| ")}
    assert rows["tt"].startswith("| tt | 4.00% | tt | 1.0")
    assert rows["ss_0c"].startswith("| ss_0c | 2.00% | tt | 0.5") and rows["ss_0c"].endswith("| 0.00% |")
    placed = {tuple(line.split(" | ")[1:3]): float(line.split(" | ")[4].rstrip(" |"))
              for line in result.stdout.splitlines() if line.startswith(("| first", "| second"))}
    assert abs(placed[("0000001", "tt")] - 95) < 1 and abs(placed[("0000001", "ff_85c")] - 50) < 1.5
    assert abs(placed[("0000002", "ss_0c")] - 50) < 1.5 and len(placed) == 3
