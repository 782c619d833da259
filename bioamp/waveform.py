"""Reading of ngspice wrdata tables."""

from pathlib import Path

import numpy as np

from . import MeasurementError


class Table:
    """Columns of one wrdata file, looked up by vector name (any case)."""

    def __init__(self, path, names, columns):
        self.path = Path(path)
        self.names = names
        self._columns = columns

    @property
    def scale_name(self):
        return self.names[0]

    @property
    def scale(self):
        return self._columns[self.names[0]]

    def __len__(self):
        return len(self.scale)

    def __contains__(self, name):
        return name.lower() in self._columns

    def __getitem__(self, name):
        key = name.lower()
        if key not in self._columns:
            raise MeasurementError(
                f"{self.path}: no column {name!r} (columns: {', '.join(self.names)})")
        return self._columns[key]

    def real(self, name):
        values = self[name]
        if np.iscomplexobj(values):
            raise MeasurementError(f"{self.path}: column {name!r} is complex, expected real")
        return values

    def complex(self, name):
        values = self[name]
        if not np.iscomplexobj(values):
            raise MeasurementError(
                f"{self.path}: column {name!r} is real, expected a complex AC vector "
                "(real and imaginary columns under one name)")
        return values


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _group_names(path, header):
    # A complex vector is written as two adjacent columns under one name
    # (real, imaginary). Any other repeat means a bad wrdata setup, most
    # often a missing wr_singlescale, which repeats the scale per vector.
    groups = []
    index = 0
    while index < len(header):
        name = header[index].lower()
        width = 2 if index + 1 < len(header) and header[index + 1].lower() == name else 1
        groups.append((name, index, width))
        index += width

    seen = set()
    for name, _, _ in groups:
        if name in seen:
            hint = " (set wr_singlescale before wrdata)" if name == groups[0][0] else ""
            raise MeasurementError(f"{path}: column name {name!r} repeats{hint}")
        seen.add(name)

    if groups[0][2] != 1:
        raise MeasurementError(f"{path}: the scale column {groups[0][0]!r} must be real")
    return groups


def read_wrdata(path, min_points=2):
    """Read a file written by `wrdata` after `set wr_singlescale` and `set wr_vecnames`.

    Complex vectors come back as complex arrays. The scale must rise. Rows
    with an exactly repeated scale value keep the last one, because at the
    default print precision a step next to a breakpoint can print twice.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from error

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasurementError(f"{path}: empty file")

    header_line, header = numbered[0]
    if any(_is_number(field) for field in header):
        raise MeasurementError(
            f"{path}: line {header_line} is not a header of vector names (set wr_vecnames before wrdata)")
    groups = _group_names(path, header)

    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}: line {number} has {len(fields)} fields, the header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise MeasurementError(f"{path}: line {number}: {bad!r} is not a number") from None
        if not all(np.isfinite(row)):
            raise MeasurementError(f"{path}: line {number} holds a value that is not finite")
        rows.append(row)

    data = np.array(rows, dtype=float).reshape(len(rows), len(header))
    scale = data[:, 0]
    steps = np.diff(scale)
    if np.any(steps < 0):
        first = int(np.argmax(steps < 0))
        raise MeasurementError(
            f"{path}: scale {header[0]!r} falls from {scale[first]:.9g} to {scale[first + 1]:.9g} "
            f"at data row {first + 2}")
    if len(data):
        data = data[np.append(steps > 0, True)]

    if len(data) < min_points:
        raise MeasurementError(f"{path}: {len(data)} points, at least {min_points} needed")

    columns = {}
    for name, start, width in groups:
        if width == 2:
            columns[name] = data[:, start] + 1j * data[:, start + 1]
        else:
            columns[name] = data[:, start].copy()
    return Table(path, [name for name, _, _ in groups], columns)
