"""Readers for the tables that ngspice writes with print and wrdata."""

from pathlib import Path

import numpy as np

from kolstep.measure import MeasureError


def _number_rows(lines, columns, path):
    rows = []
    for number, line in lines:
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {columns} expected")
        try:
            rows.append([float(f) for f in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    return np.array(rows)


def read_print(path, names):
    """Columns of a `print a b > file` table, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    header = None
    data = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields or set(line.strip()) <= {"-"}:
            continue
        if fields[0] == "Index":
            if header is not None and fields != header:
                raise MeasureError(f"{path}:{number}: a second, different header")
            header = fields
            continue
        if header is None:
            continue
        data.append((number, line))
    if header is None:
        raise MeasureError(f"{path}: no header line")
    table = _number_rows(data, len(header), path)
    if not np.array_equal(table[:, 0], np.arange(len(table))):
        raise MeasureError(f"{path}: row indices are not 0, 1, 2 ...")
    missing = [n for n in names if n not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return {n: table[:, header.index(n)] for n in names}


def read_wrdata(path, names):
    """Columns of a `wrdata` file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    missing = [n for n in names if n not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    table = _number_rows([(k, l) for k, l in enumerate(lines[1:], 2) if l.strip()], len(header), path)
    return {n: table[:, header.index(n)] for n in names} | {"_scale": table[:, 0]}
