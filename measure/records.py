import math
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    """A record file that cannot be used."""


class Record:
    def __init__(self, path, names, data):
        self.path = str(path)
        self.names = list(names)
        self.data = data

    @property
    def time(self):
        return self.data[:, 0]

    def column(self, name):
        if name in self.names:
            return self.data[:, self.names.index(name)]
        folded = [item.lower() for item in self.names]
        if name.lower() in folded:
            return self.data[:, folded.index(name.lower())]
        raise RecordError(
            f"{self.path}: no column '{name}' (columns: {' '.join(self.names)})"
        )

    def signal(self, name, reference=None):
        values = self.column(name)
        if reference:
            values = values - self.column(reference)
        return values


def _parse_row(path, number, fields, width):
    if len(fields) != width:
        raise RecordError(
            f"{path}: line {number} has {len(fields)} columns, header has {width}"
        )
    row = []
    for field in fields:
        try:
            value = float(field)
        except ValueError:
            raise RecordError(
                f"{path}: line {number} holds '{field}', which is not a number"
            ) from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: line {number} holds non-finite '{field}'")
        row.append(value)
    return row


def read_wrdata(path):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: record file not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot be read ({error})") from None

    lines = text.splitlines()
    filled = [index for index, line in enumerate(lines) if line.strip()]
    if not filled:
        raise RecordError(f"{path}: file is empty")

    header_line = filled[0] + 1
    names = lines[filled[0]].split()
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise RecordError(
            f"{path}: line {header_line} is numeric, expected column names "
            "(write the record with wr_vecnames set)"
        )
    if names[0].lower() != "time":
        raise RecordError(f"{path}: first column is '{names[0]}', expected 'time'")
    if len(set(item.lower() for item in names)) != len(names):
        raise RecordError(
            f"{path}: repeated column names in '{' '.join(names)}' "
            "(write the record with wr_singlescale set)"
        )
    if len(filled) < 3:
        raise RecordError(f"{path}: fewer than two data lines")

    width = len(names)
    body = [lines[index] for index in filled[1:]]
    numbers = [index + 1 for index in filled[1:]]
    try:
        data = np.loadtxt(body, comments=None, ndmin=2, dtype=float)
        clean = data.shape == (len(body), width) and bool(np.all(np.isfinite(data)))
    except ValueError:
        clean = False
    if not clean:
        # Slow pass to name the offending line
        data = np.array([_parse_row(path, number, line.split(), width)
                         for number, line in zip(numbers, body)], dtype=float)

    # Repeated time points
    # ngspice prints nine significant digits, so two solver steps closer than
    # that print with the same time. The later sample is kept.
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        index = int(np.argmax(step < 0)) + 1
        raise RecordError(
            f"{path}: time goes backwards at line {numbers[index]} "
            f"({data[index - 1, 0]:.9g} s to {data[index, 0]:.9g} s)"
        )
    keep = np.append(step > 0, True)
    data = data[keep]
    if len(data) < 2:
        raise RecordError(f"{path}: time does not advance")

    return Record(path, names, data)
