"""S21, S11 and the stability factor mu of the whole amplifier from a .sp run."""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from meas.wrdata import MeasurementError, read_wrdata  # noqa: E402

BAND_HZ = (81e9, 86e9)
STABILITY_SPAN_HZ = (1e9, 200e9)


def mu_factor(s11, s21, s12, s22):
    """Edwards-Sinsky mu, seen from the load port."""
    delta = s11 * s22 - s12 * s21
    return (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def _span(freq, span, what):
    # The sweep must reach both ends of the span, or the figure is not measured
    low, high = span
    tolerance = 1e-6 * high
    if freq.min() > low + tolerance or freq.max() < high - tolerance:
        raise MeasurementError(f"the sweep does not cover {what} ({low:g} to {high:g} Hz)")
    return (freq >= low - tolerance) & (freq <= high + tolerance)


def figures(freq, s):
    band = _span(freq, BAND_HZ, "the band")
    span = _span(freq, STABILITY_SPAN_HZ, "the stability span")
    with np.errstate(divide="ignore"):
        s21_db = 20.0 * np.log10(np.abs(s["s_2_1"][band]))
        s11_db = 20.0 * np.log10(np.abs(s["s_1_1"][band]))
    mu = mu_factor(s["s_1_1"][span], s["s_2_1"][span], s["s_1_2"][span], s["s_2_2"][span])
    return {
        "s21_min_db": float(s21_db.min()),
        "s11_max_db": float(s11_db.max()),
        "mu_min": float(mu.min()),
    }


def main():
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "sparam.dat"
    try:
        freq, vectors = read_wrdata(path)
        missing = [name for name in ("s_1_1", "s_2_1", "s_1_2", "s_2_2") if name not in vectors]
        if missing:
            raise MeasurementError(f"{path}: missing {', '.join(missing)}")
        result = figures(freq, vectors)
    except MeasurementError as error:
        print(f"sparam: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
