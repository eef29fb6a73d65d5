from dataclasses import dataclass

import numpy as np


class MeasureError(Exception):
    pass


@dataclass
class Wave:
    time: np.ndarray
    laser: np.ndarray   # A, high for a one
    vdiff: np.ndarray | None = None   # V, v(inp) - v(inn)
    power: np.ndarray | None = None   # W


VECTORS = ("i_laser", "vdiff", "psupply")


def read_wave(path, vectors=1):
    """Read an ngspice wrdata file with pairs of time and value columns.

    Only the first `vectors` of i_laser, vdiff and psupply are required; later ones are kept
    when present.
    """
    try:
        with open(path) as file:
            text = file.read()
    except FileNotFoundError:
        raise MeasureError(f"wave file {path} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read wave file {path}: {error}") from None

    # SPLIT AND CHECK SHAPE
    rows = []
    numbers = []
    columns = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if columns is None:
            columns = len(fields)
            if columns % 2 or columns < 2 * vectors:
                raise MeasureError(f"{path} line {number}: {columns} columns, expected time and value "
                                   f"pairs for {', '.join(VECTORS[:vectors])}")
        elif len(fields) != columns:
            raise MeasureError(f"{path} line {number}: {len(fields)} columns where line {numbers[0]} "
                               f"has {columns} (truncated or garbled file)")
        rows.append(fields)
        numbers.append(number)
    if not rows:
        raise MeasureError(f"wave file {path} is empty")
    if len(rows) < 2:
        raise MeasureError(f"wave file {path} has too few samples ({len(rows)})")

    # CONVERT
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        for number, fields in zip(numbers, rows):
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise MeasureError(f"{path} line {number}: cannot read {field!r} as a number") from None
        raise
    bad = ~np.isfinite(data).all(axis=1)
    if bad.any():
        row = int(np.argmax(bad))
        raise MeasureError(f"{path} line {numbers[row]}: value is not finite ({' '.join(rows[row])})")

    # TIME AXIS
    time = data[:, 0]
    for column in range(2, columns, 2):
        differ = data[:, column] != time
        if differ.any():
            row = int(np.argmax(differ))
            raise MeasureError(f"{path} line {numbers[row]}: time columns differ")
    backwards = np.diff(time) < 0
    if backwards.any():
        row = int(np.argmax(backwards)) + 1
        raise MeasureError(f"{path} line {numbers[row]}: time goes backwards")

    values = [data[:, column] for column in range(1, columns, 2)][:len(VECTORS)]
    values += [None] * (len(VECTORS) - len(values))
    return Wave(time, *values)
