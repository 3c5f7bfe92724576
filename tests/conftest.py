from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).resolve().parent / "cases"


def write_wrdata(path, columns):
    """A file laid out as ngspice's wrdata writes it under wr_singlescale and wr_vecnames."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in np.column_stack(data):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def wrdata():
    return write_wrdata
