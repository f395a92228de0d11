import math
import os
import pathlib
import subprocess
import sys

import numpy as np

from meas import kick
from meas.wrdata import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

TIME = np.arange(0, 600e-12, 0.5e-12)
KICK = 100e-12


def _ring(tau, frequency, amplitude=1.0, offset=0.0):
    elapsed = np.clip(TIME - KICK, 0, None)
    wave = amplitude * np.exp(-elapsed / tau) * np.sin(2 * np.pi * frequency * elapsed)
    return offset + np.where(TIME >= KICK, wave, 0.0)


def test_known_time_constant():
    # 40 GHz crests at 6.25 ps and 156.25 ps after the kick: exp(-1.5) between them
    value = kick.decay(TIME, [_ring(100e-12, 40e9, offset=0.8)], KICK, 150e-12, 350e-12, 100e-12)
    assert abs(value - math.exp(-1.5)) < 0.01


def test_growing_ring_exceeds_one():
    value = kick.decay(TIME, [_ring(-300e-12, 40e9)], KICK, 150e-12, 350e-12, 100e-12)
    assert value > 1.5


def test_slow_recovery_is_not_ringing():
    # A 1 ns RC recovery with no oscillation stays under 5% after the high-pass
    elapsed = np.clip(TIME - KICK, 0, None)
    recovery = np.where(TIME >= KICK, 0.1 * np.exp(-elapsed / 1e-9), 0.0)
    value = kick.decay(TIME, [recovery], KICK, 150e-12, 350e-12, 100e-12)
    assert value < 0.05


def test_baseline_without_high_pass():
    # Bias-style window: baseline taken before the kick, 20 MHz ring of 100 ns time constant
    time = np.arange(0, 500e-9, 0.5e-9)
    elapsed = np.clip(time - 50e-9, 0, None)
    wave = 1.3 + np.where(time >= 50e-9, 0.01 * np.exp(-elapsed / 100e-9) * np.cos(2 * np.pi * 20e6 * elapsed), 0.0)
    value = kick.decay(time, [wave], 50e-9, 150e-9, 350e-9, 0)
    assert abs(value - math.exp(-1.5)) < 0.01


def test_worst_signal_in_both_orders():
    slow = _ring(200e-12, 40e9)
    fast = _ring(50e-12, 40e9)
    for order in ([slow, fast], [fast, slow]):
        value = kick.decay(TIME, order, KICK, 150e-12, 350e-12, 100e-12)
        assert abs(value - math.exp(-0.75)) < 0.01


def test_weak_signal_left_out():
    strong = _ring(50e-12, 40e9)
    weak = _ring(1e-9, 40e9, amplitude=0.005)
    value = kick.decay(TIME, [weak, strong], KICK, 150e-12, 350e-12, 100e-12)
    assert abs(value - math.exp(-3.0)) < 0.01


def test_deck_output():
    results = dict(kick.figures(CASES / "kick_good"))
    assert abs(results["cm"] - math.exp(-1.5)) < 0.01
    assert abs(results["t4"] - math.exp(-3.0)) < 0.01


def _raises(function, *arguments):
    try:
        function(*arguments)
    except MeasurementError:
        return
    raise AssertionError("no MeasurementError")


def test_bad_inputs_fail():
    _raises(kick.read_kicks, CASES / "no_such_file.txt")
    _raises(kick.read_kicks, CASES / "kick_meta_short_line.txt")
    _raises(kick.read_kicks, CASES / "kick_meta_times_swapped.txt")
    _raises(kick.figures, CASES / "empty")
    # Window past the end of the data
    _raises(kick.decay, TIME, [_ring(100e-12, 40e9)], 400e-12, 150e-12, 350e-12, 100e-12)
    # A kick that moves nothing
    _raises(kick.decay, TIME, [np.zeros_like(TIME)], KICK, 150e-12, 350e-12, 100e-12)


def test_script_exits_non_zero_without_data():
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / "empty"))
    run = subprocess.run([sys.executable, str(ROOT / "meas" / "kick.py")], env=environment,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "=" not in run.stdout


def test_script_prints_each_kick():
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / "kick_good"))
    run = subprocess.run([sys.executable, str(ROOT / "meas" / "kick.py")], env=environment,
                         capture_output=True, text=True)
    assert run.returncode == 0
    names = [line.split(" = ")[0] for line in run.stdout.splitlines()]
    assert names == ["kick_cm_decay", "kick_t4_decay"]
