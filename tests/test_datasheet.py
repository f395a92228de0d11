import importlib.util
import math
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(datasheet)


def _raises(function, *args):
    try:
        function(*args)
    except datasheet.DatasheetError:
        return
    raise AssertionError(f"{function.__name__} accepted {args}")


def test_largest_input_for_a_stated_peak():
    pin = [-10.0, -9.0, -8.0, -7.0]
    vce = datasheet.np.array([1.5, 1.7, 1.9, 2.1])
    assert datasheet.largest_input(pin, vce, 1.8) == -9.0
    assert datasheet.largest_input(pin, vce, 1.6) == -10.0
    assert datasheet.largest_input(pin, vce, 1.4) == -math.inf
    assert datasheet.largest_input(pin, vce, 2.5) is None


def test_worst_in_both_orders():
    low_limit = {"min": 10}
    high_limit = {"max": 6}
    window = {"min": 1, "max": 14}
    values = [("tt", 24.7), ("ss_85c", 15.7)]
    assert datasheet.worst(low_limit, values)[0] == "ss_85c"
    assert datasheet.worst(low_limit, values[::-1])[0] == "ss_85c"
    values = [("tt", 0.2), ("ff_85c", 1.7)]
    assert datasheet.worst(high_limit, values)[0] == "ff_85c"
    assert datasheet.worst(high_limit, values[::-1])[0] == "ff_85c"
    values = [("tt", 6), ("ff_0c", 2), ("ss_85c", 12)]
    assert datasheet.worst(window, values)[0] == "ff_0c"
    assert datasheet.worst(window, values[::-1])[0] == "ff_0c"


def test_margin_sign():
    assert math.isclose(datasheet.margin({"min": 10}, 15.72), 5.72)
    assert math.isclose(datasheet.margin({"max": 6}, 1.72), 4.28)
    assert datasheet.margin({"max": 1.6}, 1.82) < 0
    assert datasheet.margin({}, 3.0) is None


def test_meas_lines_of_a_run_log():
    figures = datasheet.run_log_figures(CASES / "datasheet_log")
    assert math.isclose(figures["search_end"] - figures["search_start"], 1.999983e-6, rel_tol=1e-6)
    assert figures["trim_code"] == 6
    _raises(datasheet.need, figures, "range_settle_ns", "case")


def test_missing_or_garbled_inputs_fail():
    _raises(datasheet.read_values, CASES / "no_such_values.csv")
    _raises(datasheet.read_values, CASES / "datasheet_values_garbled.csv")
    _raises(datasheet.run_log_figures, CASES / "empty")
    try:
        datasheet.read_sparam(CASES / "sparam_garbled.dat")
    except datasheet.wrdata.MeasurementError:
        pass
    else:
        raise AssertionError("read_sparam accepted a garbled file")


def test_hold_run_known_answer():
    held = datasheet.read_hold(CASES / "hold_good")
    assert held["code"] == 5
    assert held["trim_temp"] == 0 and held["hold_temp"] == 85
    assert math.isclose(held["pdc"], 378.207)
    # the worst is the largest in size, with its sign
    assert held["high"] == 3.1
    assert held["low"] == -4.2


def test_trimmed_worst_in_both_orders():
    high = {("high", 1): 26e-3 * 1.01, ("high", 2): 26e-3 * 0.97, ("high", 3): 26e-3, ("high", 4): 26e-3 * 1.02}
    assert math.isclose(datasheet.trimmed_worst(high, "high"), -3.0)
    swapped = {("high", 1): 26e-3 * 0.97, ("high", 2): 26e-3 * 1.01, ("high", 3): 26e-3 * 1.02, ("high", 4): 26e-3}
    assert math.isclose(datasheet.trimmed_worst(swapped, "high"), -3.0)


def test_hold_run_garbled_or_short_fails():
    _raises(datasheet.read_hold, CASES / "hold_garbled")
    _raises(datasheet.read_hold, CASES / "hold_short")
    _raises(datasheet.read_hold, CASES / "no_such_run")


def test_low_range_offset_known_answer_and_sign():
    figures = datasheet.run_log_figures(CASES / "model_log_good", "command.log")
    offsets = datasheet.low_range_offsets({"tt": figures})
    assert math.isclose(offsets["tt"], 1.3168, abs_tol=1e-4)
    below = {"tt": 1.3168, "ss_85c": 0.9}
    text = datasheet.low_range_sentence(below)
    assert "0.9 to 1.3 dB below" in text and "pessimistic" in text
    assert "0.9 to 1.3 dB below" in datasheet.low_range_sentence(dict(reversed(list(below.items()))))
    above = {"tt": -1.3168, "ss_85c": -0.9}
    assert "0.9 to 1.3 dB above" in datasheet.low_range_sentence(above)
    assert "optimistic" in datasheet.low_range_sentence(above)
    mixed = datasheet.low_range_sentence({"tt": 0.5, "ff_0c": -0.2})
    assert "below" not in mixed and "above" in mixed


def test_low_range_offset_missing_figure_fails():
    figures = datasheet.run_log_figures(CASES / "model_log_good", "command.log")
    del figures["branch_op1db_model_low_dbm"]
    _raises(datasheet.low_range_offsets, {"tt": figures})
    _raises(datasheet.run_log_figures, CASES / "model_log_good", "run.log")


def test_model_agreement_row_names_its_range():
    rows = [{"name": "model_agreement", "figure": "model.branch_error_db", "max": 1, "unit": "dB", "own": False}]
    lines, missing = datasheet.figure_rows(rows, {"model_agreement": [("tt", 0.2556), ("ff_85c", 0.9475)]})
    assert not missing
    assert lines[2].startswith("| model_agreement (high range) |")
    assert "| 0.9475 | ff_85c |" in lines[2]
