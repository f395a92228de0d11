import os
import pathlib
import subprocess
import sys

import numpy as np

from meas import sparam
from meas.wrdata import MeasurementError, read_wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def _raises(function, *args):
    try:
        function(*args)
    except MeasurementError:
        return
    raise AssertionError("no MeasurementError")


def _sweep(s11, s21, s12, s22, points=400):
    freq = np.linspace(1e9, 200e9, points)
    ones = np.ones(points, dtype=complex)
    return freq, {"s_1_1": s11 * ones, "s_2_1": s21 * ones, "s_1_2": s12 * ones, "s_2_2": s22 * ones}


def test_pad_of_3_db_has_mu_of_2():
    gain = 10 ** (-3 / 20)
    freq, s = _sweep(0, gain, gain, 0)
    result = sparam.figures(freq, s)
    assert abs(result["mu_min"] - 1 / gain**2) < 1e-6
    assert abs(result["mu_min"] - 2.0) < 0.01
    assert abs(result["s21_min_db"] + 3.0) < 1e-9


def test_feedback_amplifier_is_unstable():
    # Matched, 20 dB forward and 0.2 reverse: mu = 1 / |s12 s21| = 0.5
    assert abs(sparam.mu_factor(0, 10, 0.2, 0) - 0.5) < 1e-12


def test_ports_not_swapped():
    # Unequal reflections: mu = 2.5 from the load port, 1.43 had the ports been swapped
    assert abs(sparam.mu_factor(0.5, 2, 0.1, 0.0) - 2.5) < 1e-12


def test_worst_in_band_found_in_both_orders():
    freq = np.linspace(1e9, 200e9, 1991)
    band = (freq >= 81e9) & (freq <= 86e9)
    for rising in (True, False):
        shape = np.linspace(0.0, 1.0, band.sum())
        if not rising:
            shape = shape[::-1]
        s21 = np.full(freq.size, 10.0 + 0j)
        s21[band] = 10 ** ((12 + 6 * shape) / 20)
        s11 = np.full(freq.size, 0.9 + 0j)
        s11[band] = 10 ** ((-20 + 10 * shape) / 20)
        s = {"s_1_1": s11, "s_2_1": s21, "s_1_2": np.full(freq.size, 1e-3 + 0j), "s_2_2": np.zeros(freq.size, complex)}
        result = sparam.figures(freq, s)
        assert abs(result["s21_min_db"] - 12.0) < 1e-6
        assert abs(result["s11_max_db"] + 10.0) < 1e-6


def test_short_sweep_is_refused():
    freq = np.linspace(1e9, 100e9, 100)
    ones = np.ones(100, dtype=complex)
    _raises(sparam.figures, freq, {"s_1_1": 0 * ones, "s_2_1": ones, "s_1_2": ones, "s_2_2": 0 * ones})


def test_reads_ngspice_file():
    freq, vectors = read_wrdata(CASES / "sparam_pad.dat")
    assert freq[0] == 1e9
    assert abs(vectors["s_2_1"][0] - 0.7079216) < 1e-6


def test_missing_and_garbled_files_fail():
    _raises(read_wrdata, CASES / "no_such_file.dat")
    _raises(read_wrdata, CASES / "sparam_garbled.dat")


def test_script_exits_non_zero_without_data():
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / "empty"))
    run = subprocess.run([sys.executable, str(ROOT / "meas" / "sparam.py")], env=environment,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "=" not in run.stdout
