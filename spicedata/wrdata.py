"""The one reader of ngspice wrdata files in the project.

The files are written with wr_singlescale and wr_vecnames: a header line of
vector names, the scale first (time, frequency or a sweep), then one row of
numbers a point. A vector named twice in the header is complex (real, then
imaginary column).
"""

from pathlib import Path

import numpy as np


class WrdataError(ValueError):
    pass


def read_wrdata(path, names, exact=False):
    """Columns by name (case-insensitive), with the scale as "scale" and under its own name.

    exact: the header must hold the scale and names in that order and nothing else.
    """
    path = Path(path)
    if not path.is_file():
        raise WrdataError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()
             if line.strip()]
    if len(lines) < 2:
        raise WrdataError(f"{path}: no data")
    header, rows = lines[0], lines[1:]
    lower = [word.lower() for word in header]
    if exact and lower[1:] != [name.lower() for name in names]:
        raise WrdataError(f"{path}: columns {header[1:]} where {list(names)} were expected")
    if any(len(row) != len(header) for row in rows):
        raise WrdataError(f"{path}: rows do not match the header's {len(header)} columns")
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise WrdataError(f"{path}: garbled row ({error})") from None
    if not np.all(np.isfinite(table)):
        raise WrdataError(f"{path}: value not finite")
    if lower[0] == "time" and np.any(np.diff(table[:, 0]) < 0):
        raise WrdataError(f"{path}: time runs backwards")

    result = {"scale": table[:, 0], header[0]: table[:, 0]}
    for name in names:
        columns = [index for index, word in enumerate(lower) if word == name.lower()]
        if not columns or columns == [0]:
            raise WrdataError(f"{path}: no vector {name}")
        if len(columns) == 1:
            result[name] = table[:, columns[0]]
        elif len(columns) == 2:
            result[name] = table[:, columns[0]] + 1j * table[:, columns[1]]
        else:
            raise WrdataError(f"{path}: vector {name} appears {len(columns)} times")
    return result
