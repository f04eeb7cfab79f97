"""Reading the tables that ngspice's `wrdata` writes.

The benches write them after `set wr_singlescale` and `set wr_vecnames`: one
header line of names, the scale first, then one row per point. ngspice 45
writes a complex vector as two adjacent columns, real then imaginary, both
headed by the vector's name; a real vector has one column. For example, after
an AC analysis, `wrdata f v(out)` gives

     frequency       v(out)          v(out)
     1.00000000e+09  7.16956800e-01 -4.50477243e-01

and v(out) is read as 0.717 - 0.450j. The scale (frequency, time, ...) is one
real column. A nested sweep appends its blocks with no separator, so a file
holds exactly one header.
"""

import numpy as np

from .errors import MeasureError


def _columns(header, path):
    """(name, first column, is complex) for each vector named in the header."""
    columns = []
    index = 0
    while index < len(header):
        name = header[index]
        run = 1
        while index + run < len(header) and header[index + run] == name:
            run += 1
        if run > 2:
            raise MeasureError(f"{path}: '{name}' heads {run} adjacent columns; "
                               "expected 1 (real) or 2 (complex)")
        if any(name == seen for seen, _, _ in columns):
            raise MeasureError(f"{path}: '{name}' appears twice in the header; "
                               "was the file written without 'set wr_singlescale'?")
        columns.append((name, index, run == 2))
        index += run
    return columns


def read_wrdata(path, names):
    """Vectors `names` (and the scale) from the wrdata file `path`, as numpy arrays.

    Complex vectors come back complex, real ones real. Names match the header
    without regard to case (ngspice lowercases its input); the dict is keyed by
    the names as asked, and by the scale's name as written. `names=None` reads
    every vector.
    """
    try:
        with open(path, encoding="ascii", errors="replace") as stream:
            lines = [line.split() for line in stream]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from None
    lines = [(number, words) for number, words in enumerate(lines, start=1) if words]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = [word.lower() for word in lines[0][1]]
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: header but no data rows")
    columns = _columns(header, path)

    table = np.empty((len(rows), len(header)))
    for row, (number, words) in enumerate(rows):
        if len(words) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(words)} fields, "
                               f"the header names {len(header)}")
        try:
            table[row] = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: "
                               f"{' '.join(words)[:80]!r}") from None
        if not np.all(np.isfinite(table[row])):
            bad = header[int(np.flatnonzero(~np.isfinite(table[row]))[0])]
            raise MeasureError(f"{path}: line {number}: '{bad}' is not finite")

    vectors = {}
    for name, first, is_complex in columns:
        if is_complex:
            vectors[name] = table[:, first] + 1j * table[:, first + 1]
        else:
            vectors[name] = table[:, first].copy()

    if isinstance(names, str):
        names = [names]
    scale = columns[0][0]
    result = {scale: vectors[scale]}
    for name in (vectors if names is None else names):
        key = name.lower()
        if key not in vectors:
            raise MeasureError(f"{path}: no vector '{name}'; the file has "
                               f"{', '.join(vectors)}")
        result[name] = vectors[key]
    return result
