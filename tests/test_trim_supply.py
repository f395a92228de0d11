import pathlib
import subprocess
import sys

from meas import trim_supply
from meas.wrdata import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "trim_supply"
SCRIPT = ROOT / "meas" / "trim_supply.py"
SUPPLIES = ["2.0", "2.1", "2.2", "2.375", "2.5"]


def rows(corners, supplies=SUPPLIES):
    return {row[0]: row for row in trim_supply.summarise(CASES, corners, supplies)}


def test_knee_known_answer():
    # Codes 8, 7, 6, 6 going up: the code holds from 2.2 V
    _, reference, lowest, codes = rows(["knee"])["knee"]
    assert reference == 6 and lowest == 2.2
    assert codes[2.0] == 8


def test_code_returning_below_the_knee_does_not_count():
    # 6 at 2.0 V but 7 at 2.1 V, so the code holds only from 2.2 V; 2.5 V is above the reference
    _, reference, lowest, _ = rows(["dip"])["dip"]
    assert reference == 6 and lowest == 2.2


def test_flat_holds_to_the_lowest_run():
    _, reference, lowest, _ = rows(["flat"])["flat"]
    assert reference == 9 and lowest == 2.0


def test_order_of_supplies_and_corners_does_not_matter():
    forward = rows(["knee", "dip", "flat"], SUPPLIES)
    backward = rows(["flat", "dip", "knee"], list(reversed(SUPPLIES)))
    assert forward == backward


def test_bad_runs_fail():
    for corner, supplies in (("garbled", ["2.0", "2.375"]), ("wide", ["2.0", "2.375"]), ("twice", ["2.375"]),
                             ("none", ["2.375"]), ("missing", ["2.375"]), ("knee", ["2.0", "2.1"]),
                             ("knee", ["2.0", "x"])):
        try:
            trim_supply.summarise(CASES, [corner], supplies)
        except MeasurementError:
            continue
        raise AssertionError(f"{corner} at {supplies} was read")


def test_script_exit_status():
    good = subprocess.run([sys.executable, str(SCRIPT), str(CASES), "--corners", "knee,flat",
                           "--supplies", "2.0,2.1,2.2,2.375"], capture_output=True, text=True)
    assert good.returncode == 0
    assert "| knee | 6 | 2.2 V |" in good.stdout
    bad = subprocess.run([sys.executable, str(SCRIPT), str(CASES), "--corners", "garbled",
                          "--supplies", "2.0,2.375"], capture_output=True, text=True)
    assert bad.returncode != 0 and "not a number" in bad.stderr


def test_supply_move_known_answer_and_bad_values():
    assert trim_supply.read_move(CASES / "knee_vdd_2.375" / "run.log") == 0.25
    assert trim_supply.read_move(CASES / "flat_vdd_2.375" / "run.log") == -1.5
    for name in ("dip_vdd_2.375", "twice_vdd_2.375", "missing_vdd_2.375"):
        try:
            trim_supply.read_move(CASES / name / "run.log")
        except MeasurementError:
            continue
        raise AssertionError(f"{name} gave a move")


def test_script_with_moves():
    good = subprocess.run([sys.executable, str(SCRIPT), str(CASES), "--corners", "flat,knee", "--move",
                           "--supplies", "2.0,2.375"], capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert "| knee | 6 | 2.375 V | +0.25% | 8 | 6 |" in good.stdout
    assert "| flat | 9 | 2.0 V | -1.50% | 9 | 9 |" in good.stdout
    bad = subprocess.run([sys.executable, str(SCRIPT), str(CASES), "--corners", "dip", "--move",
                          "--supplies", "2.0,2.375"], capture_output=True, text=True)
    assert bad.returncode != 0
