from pathlib import Path

import numpy as np

from cenra import MeasurementError


def read_columns(path, names):
    """Return one real array for each of names, in order, from a wrdata file.

    Names match the header case-insensitively. Every row must have one number for each header
    name. A complex vector (its name twice in adjacent columns) is read as real only when its
    imaginary part is zero. A name repeated in separate places (the scale without wr_singlescale)
    must hold the same data each time.
    """
    path = Path(path)
    header, table = _read_table(path)

    columns = []
    for name in names:
        columns.append(_select(path, header, table, name))
    return tuple(columns)


def _read_table(path):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasurementError(f"{path}: can't be read ({error.strerror})") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    # wrdata ends every row with a newline, so a missing one means the writer was cut off
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: last line has no newline, the file is truncated")

    header = [name.lower() for name in lines[0].split()]
    if not header or any(_is_number(name) for name in header):
        raise MeasurementError(f"{path}:1: no vector names in the first line (set wr_vecnames before wrdata)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise MeasurementError(f"{path}:{number}: blank line inside the data (several sweeps in one file?)")
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields where the header names {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if not rows:
        raise MeasurementError(f"{path}: header but no data rows")

    return header, np.array(rows)


def _select(path, header, table, name):
    wanted = name.lower()
    positions = [index for index, column in enumerate(header) if column == wanted]
    if not positions:
        raise MeasurementError(f"{path}: no column '{name}' (header: {' '.join(header)})")

    # group adjacent positions: one column is real, two are a complex pair
    groups = []
    for position in positions:
        if groups and position == groups[-1][-1] + 1:
            groups[-1].append(position)
        else:
            groups.append([position])

    candidates = []
    for group in groups:
        if len(group) > 2:
            raise MeasurementError(f"{path}: {len(group)} adjacent columns named '{name}'")
        if len(group) == 2:
            imaginary = table[:, group[1]]
            if np.any(imaginary != 0):
                raise MeasurementError(
                    f"{path}: '{name}' is complex with a nonzero imaginary part, a real vector is expected")
        candidates.append(table[:, group[0]])

    column = candidates[0]
    for other in candidates[1:]:
        if not np.array_equal(column, other, equal_nan=True):
            raise MeasurementError(f"{path}: several different columns named '{name}'")

    bad = np.flatnonzero(~np.isfinite(column))
    if bad.size:
        raise MeasurementError(f"{path}:{bad[0] + 2}: '{name}' is {column[bad[0]]}")

    return column.copy()


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
