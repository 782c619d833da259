import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


def write_wrdata(path, columns, digits=12):
    """Write columns the way ngspice's wrdata does, complex ones as two columns."""
    names = []
    data = []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    width = digits + 8
    lines = [" " + "".join(f"{name:<{width}}" for name in names)]
    for row in zip(*data):
        lines.append(" " + "".join(f"{value: .{digits}e}  " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


@pytest.fixture
def wrdata(tmp_path):
    def write(columns, name="data.txt", **keywords):
        return write_wrdata(tmp_path / name, columns, **keywords)
    return write
