import math
import pathlib
import subprocess
import sys

from meas import trim_terms
from meas.wrdata import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "trim_terms"
INTERVAL = CASES / "interval"
SCRIPT = ROOT / "meas" / "trim_terms.py"


def rows_by_name(rows):
    return {row[0]: row for row in rows}


def test_shift_and_sigma_known_answer():
    rows, _, _ = trim_terms.summarise(CASES / "nominal.log", [CASES / "sample_low.log", CASES / "sample_high.log"])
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
    _, own, degrees = trim_terms.summarise(CASES / "nominal.log", [CASES / "sample_low.log", CASES / "sample_high.log"])
    assert abs(own - math.sqrt(4 / 6)) < 1e-12 and degrees == 6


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


def test_chi2_quantiles_against_tables():
    table = {1: (0.000982, 5.024), 10: (3.247, 20.483), 19: (8.907, 32.852), 59: (39.662, 82.117),
             60: (40.482, 83.298)}
    for degrees, (low, high) in table.items():
        assert abs(trim_terms.chi2_quantile(0.025, degrees) / low - 1) < 1e-3, degrees
        assert abs(trim_terms.chi2_quantile(0.975, degrees) / high - 1) < 1e-3, degrees


def test_chi2_quantile_refuses_bad_arguments():
    for p, degrees in ((0.0, 19), (1.0, 19), (0.5, 0)):
        try:
            trim_terms.chi2_quantile(p, degrees)
        except MeasurementError:
            continue
        raise AssertionError(f"quantile {p} at {degrees} degrees")


def interval_logs():
    return INTERVAL / "nominal.log", sorted(INTERVAL.glob("sample_*.log"))


def test_interval_known_answer():
    # Cells term at +1 and -1 in turn over 20 samples: 20 over 19 degrees, so the interval is
    # the square root of 20 over the chi-square 0.975 and 0.025 quantiles; the replica's is twice that
    nominal, samples = interval_logs()
    rows, own, degrees = trim_terms.summarise(nominal, samples)
    rows = rows_by_name(rows)
    low, high = trim_terms.sigma_interval(rows["term_cells_pct"][5], len(samples) - 1)
    assert abs(low - math.sqrt(20 / 32.852)) < 1e-3 and abs(high - math.sqrt(20 / 8.907)) < 1e-3
    low, high = trim_terms.sigma_interval(rows["term_replica_pct"][5], len(samples) - 1)
    assert abs(low - 2 * math.sqrt(20 / 32.852)) < 2e-3 and abs(high - 2 * math.sqrt(20 / 8.907)) < 2e-3

    # Each cell 1 above or below its sample's mean: 80 over 60 degrees
    assert degrees == 60
    low, high = trim_terms.sigma_interval(own, degrees)
    assert abs(low - math.sqrt(80 / 83.298)) < 1e-3 and abs(high - math.sqrt(80 / 40.482)) < 1e-3


def test_interval_column_from_the_script():
    nominal, samples = interval_logs()
    result = subprocess.run([sys.executable, str(SCRIPT), str(nominal)] + [str(path) for path in samples],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].endswith("| one sigma | 95% interval of sigma |")
    assert "| 1.03% | 0.78 to 1.50% |" in lines[2]
    assert "| 2.05% | 1.56 to 3.00% |" in lines[3]
    assert lines[-1] == "| each cell against the mean of its four | | | | 1.15% | 0.98 to 1.41% |"


def test_script_fails_on_a_missing_or_garbled_sample_in_a_set():
    nominal, samples = interval_logs()
    for bad in (CASES / "garbled_value.log", CASES / "no_such.log", CASES / "three_cells.log"):
        result = subprocess.run([sys.executable, str(SCRIPT), str(nominal)] + [str(path) for path in samples[:10]]
                                + [str(bad)] + [str(path) for path in samples[10:]], capture_output=True, text=True)
        assert result.returncode != 0 and not result.stdout and "trim_terms:" in result.stderr, bad.name
