"""ngspice wrdata tables, written with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np

from . import MeasurementError


def read_table(path, columns):
    """Columns by position; a complex vector spans two numeric columns of one name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty")

    names = lines[0].split()
    widths = []
    position = 0
    while position < len(names):
        paired = position + 1 < len(names) and names[position + 1] == names[position] and position > 0
        widths.append(2 if paired else 1)
        position += widths[-1]
    if len(widths) != len(columns):
        raise MeasurementError(f"{path}: header {names} does not give {len(columns)} vectors")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(value) for value in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
    if not rows:
        raise MeasurementError(f"{path}: no data rows")

    data = np.array(rows)
    table = {}
    position = 0
    for name, width in zip(columns, widths):
        if width == 2:
            table[name] = data[:, position] + 1j * data[:, position + 1]
        else:
            table[name] = data[:, position]
        position += width
    return table
