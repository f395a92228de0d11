"""Reading ngspice wrdata files written with wr_singlescale and wr_vecnames."""
import math
import pathlib

import numpy as np


class MeasurementError(Exception):
    pass


def read_wrdata(path):
    """Return (scale, {name: vector}); complex vectors come as two columns of one name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data rows")
    header, rows = lines[0], lines[1:]
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasurementError(f"{path}: unparsed line ({error})") from error
    if any(len(row) != len(header) for row in rows):
        raise MeasurementError(f"{path}: a row does not match the header")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not finite")

    vectors = {}
    column = 1
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    return table[:, 0], vectors


def db20(value):
    return 20.0 * math.log10(value)
