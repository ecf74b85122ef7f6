import pathlib

import numpy as np


def read_wrdata(path, count, complex_values=False):
    """Read an ngspice wrdata file of count vectors.

    ngspice repeats the scale before every vector, so a real file holds the
    columns x y for each vector and a complex one x re im. Returns the axis
    and a list of count arrays."""
    if not isinstance(count, int) or count < 1:
        raise ValueError(f"vector count must be a positive integer, not {count!r}")
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    width = 3 if complex_values else 2
    columns = count * width

    # PARSE ROWS
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ValueError(f"{path}:{number} has {len(fields)} columns, "
                             f"expected {columns} for {count} vectors")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number} has a non-numeric field") from error
    if not rows:
        raise ValueError(f"{path} is empty")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds NaN or infinite values")

    # SPLIT VECTORS
    axis = table[:, 0]
    vectors = []
    for index in range(count):
        block = table[:, index * width:(index + 1) * width]
        if not np.array_equal(block[:, 0], axis):
            raise ValueError(f"{path}: the axis of vector {index + 1} differs from the first")
        if complex_values:
            vectors.append(block[:, 1] + 1j * block[:, 2])
        else:
            vectors.append(block[:, 1].copy())
    return axis, vectors
