"""Ring-down of each kick of the kick bench, as the envelope late in its window over its peak."""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from meas.wrdata import MeasurementError, read_wrdata  # noqa: E402

# Signals whose peak is under this share of the kick's largest peak are left out, because the
# ratio of two numbers near the solver's noise says nothing about a mode.
MIN_PEAK_SHARE = 0.1
SAMPLES = 4000


def read_kicks(path):
    """Lines 'name file kick_s read_s end_s highpass_s' with times after the kick."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    kicks = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            name, data = words[0], words[1]
            kick, read, end, highpass = (float(word) for word in words[2:])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: unparsed line") from error
        if not 0 < read < end or kick < 0 or highpass < 0:
            raise MeasurementError(f"{path}:{number}: times out of order")
        kicks.append((name, data, kick, read, end, highpass))
    if not kicks:
        raise MeasurementError(f"{path}: no kicks")
    return kicks


def ring(time, signal, kick, read, end, highpass):
    """Peak of the response up to `read` after the kick, and the envelope from there to `end`."""
    # Room before the kick for the baseline, or for half the moving average
    before = highpass if highpass > 0 else 0.1 * end
    start, stop = kick - before, kick + end + highpass / 2
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"the data span {time[0]:.4g} to {time[-1]:.4g} s misses the window of the kick at {kick:.4g} s")

    grid = np.linspace(start, stop, SAMPLES + 1)
    step = grid[1] - grid[0]
    values = np.interp(grid, time, signal)

    if highpass > 0:
        # Subtract a centred moving average, so slow RC recovery of bias nodes does not count as ringing
        width = max(1, int(round(highpass / step)))
        kernel = np.ones(width) / width
        response = values - np.convolve(values, kernel, mode="same")
    else:
        response = values - values[grid <= kick].mean()

    early = (grid >= kick) & (grid < kick + read)
    late = (grid >= kick + read) & (grid <= kick + end)
    return np.abs(response[early]).max(), np.abs(response[late]).max()


def decay(time, signals, kick, read, end, highpass):
    rings = [ring(time, signal, kick, read, end, highpass) for signal in signals]
    largest = max(peak for peak, _ in rings)
    if not largest > 0:
        raise MeasurementError(f"the kick at {kick:.4g} s moved none of its signals")
    return max(late / peak for peak, late in rings if peak >= MIN_PEAK_SHARE * largest)


def figures(folder):
    folder = pathlib.Path(folder)
    results = []
    data = {}
    for name, file, kick, read, end, highpass in read_kicks(folder / "kicks.txt"):
        if file not in data:
            data[file] = read_wrdata(folder / file)
        time, vectors = data[file]
        signals = [vector for key, vector in vectors.items() if key.startswith(name + "_")]
        if not signals:
            raise MeasurementError(f"{file}: no signal of the kick {name}")
        results.append((name, decay(time, signals, kick, read, end, highpass)))
    return results


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        results = figures(folder)
    except MeasurementError as error:
        print(f"kick: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"kick_{name}_decay = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
