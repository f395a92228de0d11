#!/usr/bin/env python3
"""Compression of the branch from the stepped-power transient."""
import math
import os
import pathlib
import sys

import numpy as np

WAVE_FILE = "branch_wave.txt"
META_FILE = "branch_meta.txt"
WAVE_COLUMNS = ("time", "vsrc", "vout", "iout", "vcemax", "vcbmax", "vcasc")
META_KEYS = ("f0", "ncyc", "nstep", "pstart", "pstep", "rsource")
WINDOW_CYCLES = 10
POINTS_PER_CYCLE = 64


class MeasurementError(Exception):
    pass


def read_key_values(path, keys):
    """Lines 'key number'; every key asked for must be there and finite."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing {path}")
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasurementError(f"garbled line in {path}: {line!r}")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasurementError(f"garbled value in {path}: {line!r}") from None
    missing = [key for key in keys if key not in values]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    if not all(math.isfinite(value) for value in values.values()):
        raise MeasurementError(f"non-finite value in {path}")
    return values


def read_meta(path):
    meta = read_key_values(path, META_KEYS)
    if meta["f0"] <= 0 or meta["ncyc"] < WINDOW_CYCLES or meta["nstep"] < 3:
        raise MeasurementError(f"unusable step plan in {path}")
    if meta["rsource"] <= 0:
        raise MeasurementError(f"unusable impedance in {path}")
    return meta


def read_wave(path, columns=WAVE_COLUMNS):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"empty {path}")
    header = lines[0].split()
    if any(name not in header for name in columns):
        raise MeasurementError(f"{path} lacks a column of {columns}")
    try:
        table = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise MeasurementError(f"garbled number in {path}") from None
    if table.ndim != 2 or table.shape[0] < 16 or table.shape[1] != len(header):
        raise MeasurementError(f"garbled table in {path}")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"non-finite value in {path}")
    wave = {name: table[:, header.index(name)] for name in columns}
    if np.any(np.diff(wave["time"]) <= 0):
        raise MeasurementError(f"time does not increase in {path}")
    return wave


def fundamental(time, value, f0, t_end, cycles=WINDOW_CYCLES):
    """Complex amplitude of the f0 component over whole periods ending at t_end."""
    period = 1.0 / f0
    t_start = t_end - cycles * period
    if t_start < time[0] - 1e-3 * period or t_end > time[-1] + 1e-3 * period:
        raise MeasurementError("DFT window outside the record")
    count = cycles * POINTS_PER_CYCLE
    grid = t_start + np.arange(count) * (period / POINTS_PER_CYCLE)
    samples = np.interp(grid, time, value)
    return 2.0 / count * np.sum(samples * np.exp(-2j * np.pi * f0 * grid))


def dbm(watts):
    if watts <= 0:
        return -math.inf
    return 10.0 * math.log10(watts / 1e-3)


def step_powers(wave, meta):
    """Available input and delivered output power of every step, in dBm.

    Each step is read over its last cycles only, WINDOW_CYCLES of them unless the plan gives
    its own window. The matching networks and the combiner delay the output by several
    cycles, so a window that starts soon after the step would still hold the previous step's output.
    """
    f0 = meta["f0"]
    window = int(round(meta.get("window", WINDOW_CYCLES)))
    step_time = meta["ncyc"] / f0
    nstep = int(round(meta["nstep"]))
    if wave["time"][-1] < nstep * step_time - 1e-3 / f0:
        raise MeasurementError("record ends before the last step")
    pin, pout = [], []
    for k in range(nstep):
        t_end = (k + 1) * step_time
        source = abs(fundamental(wave["time"], wave["vsrc"], f0, t_end, window))
        voltage = fundamental(wave["time"], wave["vout"], f0, t_end, window)
        current = fundamental(wave["time"], wave["iout"], f0, t_end, window)
        pin.append(dbm(source ** 2 / (8.0 * meta["rsource"])))
        pout.append(dbm(0.5 * (voltage * current.conjugate()).real))
    pin = np.array(pin)
    pout = np.array(pout)
    if not np.all(np.isfinite(pout)):
        raise MeasurementError("the branch delivers no power to its load in some step")
    if not np.all(np.isfinite(pin)) or not np.all(np.diff(pin) > 0):
        raise MeasurementError("input power does not rise from step to step")
    return pin, pout


def compression_point(pin, pout, drop_db):
    """Output power where the gain has fallen drop_db below the first step's."""
    gain = pout - pin
    reference = gain[0]
    target = reference - drop_db
    for k in range(1, len(gain)):
        if gain[k] <= target:
            g_before, g_after = gain[k - 1], gain[k]
            fraction = (g_before - target) / (g_before - g_after)
            pin_point = pin[k - 1] + fraction * (pin[k] - pin[k - 1])
            return pin_point + target, k
    raise MeasurementError(f"gain never falls {drop_db} dB below its small-signal value")


def peak_in_step(time, value, step, step_time):
    """Largest value within one step."""
    inside = (time >= step * step_time) & (time <= (step + 1) * step_time)
    if not np.any(inside):
        raise MeasurementError("no samples in the step")
    return float(np.max(value[inside]))


def measure(folder):
    folder = pathlib.Path(folder)
    meta = read_meta(folder / META_FILE)
    wave = read_wave(folder / WAVE_FILE)
    pin, pout = step_powers(wave, meta)
    op1db, step1db = compression_point(pin, pout, 1.0)
    op3db, _ = compression_point(pin, pout, 3.0)
    step_time = meta["ncyc"] / meta["f0"]
    return {
        "op1db_dbm": op1db,
        "gain_db": pout[0] - pin[0],
        "p3db_dbm": op3db,
        "psat_dbm": float(np.max(pout)),
        "vce_peak_v": peak_in_step(wave["time"], wave["vcemax"], step1db, step_time),
        "vcb_peak_v": peak_in_step(wave["time"], wave["vcbmax"], step1db, step_time),
        "vcasc_v": float(wave["vcasc"][0]),
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(folder)
    except MeasurementError as error:
        print(f"compression: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
