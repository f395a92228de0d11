import os
import pathlib
import subprocess
import sys

from meas import tails
from meas.wrdata import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def _currents(high, low, untrimmed):
    currents = {}
    for cell in range(1, 5):
        currents[("high", cell)] = high[cell - 1]
        currents[("low", cell)] = low[cell - 1]
        currents[("untrimmed", cell)] = untrimmed[cell - 1]
    return currents


def test_errors_against_both_targets():
    trimmed, _ = tails.figures(_currents([27.3e-3, 26e-3, 26e-3, 24.7e-3],
                                         [13e-3, 13.65e-3, 13e-3, 13e-3],
                                         [26e-3] * 4))
    assert [round(value, 6) for value in trimmed] == [5.0, 0.0, 0.0, 5.0, 0.0, 5.0, 0.0, 0.0]


def test_low_range_judged_against_13_ma():
    # A low-range cell at 26 mA is 100% off, not on target
    trimmed, _ = tails.figures(_currents([26e-3] * 4, [26e-3, 13e-3, 13e-3, 13e-3], [26e-3] * 4))
    assert abs(max(trimmed) - 100.0) < 1e-9


def test_worst_untrimmed_in_both_orders():
    for order in ([20e-3, 28e-3, 26e-3, 26e-3], [28e-3, 26e-3, 26e-3, 20e-3]):
        _, worst = tails.figures(_currents([26e-3] * 4, [13e-3] * 4, order))
        assert abs(worst - (-23.0769)) < 1e-3
    for order in ([30e-3, 23e-3, 26e-3, 26e-3], [26e-3, 23e-3, 26e-3, 30e-3]):
        _, worst = tails.figures(_currents([26e-3] * 4, [13e-3] * 4, order))
        assert abs(worst - 15.3846) < 1e-3


def test_reads_deck_output():
    currents = tails.read_tails(CASES / "tails_good.dat")
    assert abs(currents[("low", 3)] - 0.01301) < 1e-9


def _raises(path):
    try:
        tails.read_tails(path)
    except MeasurementError:
        return
    raise AssertionError("no MeasurementError")


def test_missing_and_garbled_files_fail():
    _raises(CASES / "no_such_file.dat")
    _raises(CASES / "tails_garbled.dat")
    _raises(CASES / "tails_missing_cell.dat")


def test_script_exits_non_zero_without_data():
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / "empty"))
    run = subprocess.run([sys.executable, str(ROOT / "meas" / "tails.py")], env=environment,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "=" not in run.stdout
