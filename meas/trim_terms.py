"""Mean shift and spread of the trim loop's error terms over mismatch samples."""
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from meas.wrdata import MeasurementError  # noqa: E402

TERMS = [
    ("term_cells_pct", "PA cells, mean of the four (pair and mirror)"),
    ("term_replica_pct", "replica (pair and mirror)"),
    ("term_outputs_pct", "PMOS outputs, cells against replica"),
    ("term_target_pct", "target mirror and half-unit leg"),
    ("term_sense_pct", "sense units against the target unit"),
    ("term_residual_pct", "search residual (quantisation, comparator offset)"),
    ("term_collector_pct", "replica tail against its collectors"),
    ("term_low_share_pct", "low-range share (8 units and PTAT)"),
    ("term_low_gain_pct", "cells' gain at the low-range current"),
    ("high_mean_error_pct", "high-range tail, mean of the four"),
    ("low_mean_error_pct", "low-range tail, mean of the four"),
]
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")
CELL = re.compile(r"^cell ([1-4]) gain (\S+) %, output ratio (\S+) %$")


def read_log(path):
    """The figures and the per-cell gain and output-ratio lines of one run of the DC trim deck."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    figures, cells = {}, {}
    for line in path.read_text().splitlines():
        line = line.strip()
        match = FIGURE.match(line)
        if match and match.group(1) in dict(TERMS):
            figures[match.group(1)] = parse(path, match.group(2))
        match = CELL.match(line)
        if match:
            cells[int(match.group(1))] = (parse(path, match.group(2)), parse(path, match.group(3)))
    missing = [name for name, _ in TERMS if name not in figures]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    if sorted(cells) != [1, 2, 3, 4]:
        raise MeasurementError(f"{path}: per-cell lines for cells {sorted(cells)}, not 1 to 4")
    return figures, cells


def parse(path, text):
    try:
        value = float(text)
    except ValueError as error:
        raise MeasurementError(f"{path}: unparsed value {text!r}") from error
    if not math.isfinite(value):
        raise MeasurementError(f"{path}: value {text}")
    return value


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def gamma_ratio(a, x):
    """Regularised lower incomplete gamma function P(a, x)."""
    if x <= 0:
        return 0.0
    scale = math.exp(-x + a * math.log(x) - math.lgamma(a))

    # Series below a + 1, continued fraction for the upper part above it
    if x < a + 1:
        term = total = 1.0 / a
        n = a
        for _ in range(10000):
            n += 1
            term *= x / n
            total += term
            if abs(term) < abs(total) * 1e-15:
                break
        return min(1.0, total * scale)
    tiny = 1e-300
    b = x + 1 - a
    c = 1 / tiny
    d = 1 / b
    h = d
    for i in range(1, 10000):
        an = -i * (i - a)
        b += 2
        d = an * d + b
        d = 1 / (d if abs(d) > tiny else tiny)
        c = b + an / c
        c = c if abs(c) > tiny else tiny
        h *= d * c
        if abs(d * c - 1) < 1e-15:
            break
    return max(0.0, 1.0 - scale * h)


def chi2_quantile(p, degrees):
    """The p quantile of the chi-square distribution, by bisection on its distribution function."""
    if not 0 < p < 1 or degrees < 1:
        raise MeasurementError(f"no chi-square quantile for p = {p} and {degrees} degrees of freedom")
    low, high = 0.0, degrees + 10.0
    while gamma_ratio(degrees / 2, high / 2) < p:
        low, high = high, 2 * high
    while high - low > 1e-12 * high:
        middle = (low + high) / 2
        if gamma_ratio(degrees / 2, middle / 2) < p:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sigma_interval(spread, degrees, level=0.95):
    """Confidence interval of a one-sigma spread found with the given degrees of freedom."""
    tail = (1 - level) / 2
    return (spread * math.sqrt(degrees / chi2_quantile(1 - tail, degrees)),
            spread * math.sqrt(degrees / chi2_quantile(tail, degrees)))


def summarise(nominal_log, sample_logs):
    """Rows (name, label, nominal, mean, shift, sigma) for each term, the cells' own spread and its degrees."""
    if len(sample_logs) < 2:
        raise MeasurementError("fewer than two mismatch samples")
    nominal, _ = read_log(nominal_log)
    samples = [read_log(path) for path in sample_logs]
    rows = []
    for name, label in TERMS:
        values = [figures[name] for figures, _ in samples]
        mean = sum(values) / len(values)
        rows.append((name, label, nominal[name], mean, mean - nominal[name], sigma(values)))

    # Each cell's own part: its gain and ratio less the mean of the four in the same sample
    own = []
    for _, cells in samples:
        total = [cells[k][0] + cells[k][1] for k in cells]
        mean = sum(total) / len(total)
        own.extend(value - mean for value in total)
    own_degrees = len(own) - len(samples)
    own_sigma = math.sqrt(sum(value ** 2 for value in own) / own_degrees)
    return rows, own_sigma, own_degrees


def interval_text(spread, degrees):
    low, high = sigma_interval(spread, degrees)
    return f"{low:.2f} to {high:.2f}%"


def table(rows, own_sigma, own_degrees, count):
    lines = [f"| term | without mismatch | mean of {count} samples | shift | one sigma | 95% interval of sigma |",
             "|---|---|---|---|---|---|"]
    for _, label, nominal, mean, shift, spread in rows:
        lines.append(f"| {label} | {nominal:+.2f}% | {mean:+.2f}% | {shift:+.2f}% | {spread:.2f}% "
                     f"| {interval_text(spread, count - 1)} |")
    lines.append(f"| each cell against the mean of its four | | | | {own_sigma:.2f}% "
                 f"| {interval_text(own_sigma, own_degrees)} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 4:
        print("usage: trim_terms.py NOMINAL_LOG SAMPLE_LOG SAMPLE_LOG ...", file=sys.stderr)
        return 2
    try:
        rows, own_sigma, own_degrees = summarise(argv[1], argv[2:])
        text = table(rows, own_sigma, own_degrees, len(argv) - 2)
    except MeasurementError as error:
        print(f"trim_terms: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
