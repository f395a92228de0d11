import math
import pathlib
import subprocess
import sys

from meas import trim_terms
from meas.wrdata import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "trim_terms"
SCRIPT = ROOT / "meas" / "trim_terms.py"


def rows_by_name(rows):
    return {row[0]: row for row in rows}


def test_shift_and_sigma_known_answer():
    rows, _ = trim_terms.summarise(CASES / "nominal.log", [CASES / "sample_low.log", CASES / "sample_high.log"])
    _, _, nominal, mean, shift, spread = rows_by_name(rows)["term_cells_pct"]
    assert nominal == 0.5 and mean == 2.5
    assert abs(shift - 2.0) < 1e-12
    assert abs(spread - math.sqrt(2)) < 1e-12
    _, _, _, _, shift, spread = rows_by_name(rows)["term_replica_pct"]
    assert shift == 0.0 and spread == 0.0


def test_sample_order_does_not_matter():
    forward = trim_terms.summarise(CASES / "nominal.log", [CASES / "sample_low.log", CASES / "sample_high.log"])
    backward = trim_terms.summarise(CASES / "nominal.log", [CASES / "sample_high.log", CASES / "sample_low.log"])
    assert forward[0] == backward[0]
    assert abs(forward[1] - backward[1]) < 1e-12


def test_cells_own_spread():
    # Sample low has cells at +1 and -1 about its mean, sample high none: 4 ones over 8 - 2 degrees
    _, own = trim_terms.summarise(CASES / "nominal.log", [CASES / "sample_low.log", CASES / "sample_high.log"])
    assert abs(own - math.sqrt(4 / 6)) < 1e-12


def test_missing_and_garbled_logs_fail():
    for name in ("missing_term.log", "garbled_value.log", "nan_value.log", "three_cells.log", "no_such.log"):
        try:
            trim_terms.read_log(CASES / name)
        except MeasurementError:
            continue
        raise AssertionError(f"{name} was read")


def test_one_sample_fails():
    try:
        trim_terms.summarise(CASES / "nominal.log", [CASES / "sample_low.log"])
    except MeasurementError:
        return
    raise AssertionError("one sample gave a spread")


def test_script_exits_non_zero_on_a_bad_log():
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "nominal.log"),
                             str(CASES / "sample_low.log"), str(CASES / "garbled_value.log")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and not result.stdout
