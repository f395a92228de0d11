"""Branch figures of the model bench's short runs, and the model's agreement with them."""
import math
import re

import numpy as np

from meas.compression import MeasurementError, compression_point, read_key_values, read_wave, step_powers

WAVE_COLUMNS = ("time", "vsrc", "vout", "iout")
PLAN_KEYS = ("f0", "ncyc", "window", "nstep", "rsource")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_plan(path):
    plan = read_key_values(path, PLAN_KEYS)
    if plan["f0"] <= 0 or plan["nstep"] < 3 or plan["rsource"] <= 0:
        raise MeasurementError(f"unusable plan in {path}")
    if not 1 <= plan["window"] < plan["ncyc"]:
        raise MeasurementError(f"the window of {path} does not fit inside a step")
    return plan


def branch_figures(wave_path, plan_path):
    """Small-signal gain, 1-dB and 3-dB points and largest output of one short run."""
    plan = read_plan(plan_path)
    wave = read_wave(wave_path, WAVE_COLUMNS)
    pin, pout = step_powers(wave, plan)
    op1db, _ = compression_point(pin, pout, 1.0)
    op3db, _ = compression_point(pin, pout, 3.0)
    psat = float(np.max(pout))
    if not op3db < psat:
        raise MeasurementError("the 3-dB point is not below the largest output")
    return {
        "gain_db": float(pout[0] - pin[0]),
        "op1db_dbm": float(op1db),
        "p3db_dbm": float(op3db),
        "psat_dbm": psat,
    }


def read_figures(text, names):
    """The values printed as 'name = number' for every name asked for."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MeasurementError(f"garbled figure: {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"no value printed for {', '.join(missing)}")
    figures = {name: found[name] for name in names}
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise MeasurementError(f"non-finite value for {', '.join(bad)}")
    return figures


def branch_error(model, transistor):
    """Largest distance, in dB, between the model's and the transistor's branch 1-dB points.

    Both arguments map a range name to a 1-dB point in dBm, and every range of the
    transistor runs must have a model value.
    """
    if not transistor:
        raise MeasurementError("no transistor 1-dB point to compare with")
    missing = [name for name in transistor if name not in model]
    if missing:
        raise MeasurementError(f"no model 1-dB point for {', '.join(missing)}")
    return max(abs(model[name] - transistor[name]) for name in transistor)
