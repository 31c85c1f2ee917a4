#------------------------------------------------------------------------------
# crossings.py  Row figures of the crossing runs by corner
#------------------------------------------------------------------------------
"""Usage: python3 -m meas.crossings VALUES_CSV CORNER,CORNER,...

VALUES_CSV is the spec/values.csv that signoff sim leaves. Prints one line a
row and one column a corner. A row run at extra points (at = {...}) gets one
line a point, named after it. Exits 1 where a row has no number at a corner."""

import csv
import math
import sys

from .figures import BadData

HEADER = ["row", "where", "value", "unit", "netlist"]
MISSING = "missing"


def read_values(path, corners):
    """Rows in file order, each with its unit and its value at every corner."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise BadData(f"{path}: {error.strerror}") from None
    if not lines or lines[0] != HEADER:
        raise BadData(f"{path}: the header is not {','.join(HEADER)}")
    if len(lines) < 2:
        raise BadData(f"{path}: no values")

    rows = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(HEADER):
            raise BadData(f"{path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
        name, where, value, unit, _ = fields
        where, _, point = where.partition(" ")
        if where not in corners:
            raise BadData(f"{path}:{number}: corner {where!r} was not asked for")
        if point:
            name = f"{name} {point}"
        row = rows.setdefault(name, {"unit": unit, "values": {}})
        if where in row["values"]:
            raise BadData(f"{path}:{number}: {name} at {where} given twice")
        row["values"][where] = _number(value)
    return rows


def _number(field):
    """The value as a float, or None where the run gave no finite number."""
    try:
        value = float(field)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def table(rows, corners):
    """Text lines of the table and the count of cells with no number."""
    cells = [["row", "unit"] + corners]
    holes = 0
    for name, row in rows.items():
        line = [name, row["unit"] or "-"]
        for corner in corners:
            value = row["values"].get(corner)
            if value is None:
                holes += 1
                line.append(MISSING)
            else:
                line.append(f"{value:.4g}")
        cells.append(line)

    widths = [max(len(line[column]) for line in cells) for column in range(len(cells[0]))]
    text = ["  ".join(field.ljust(width) for field, width in zip(line, widths)).rstrip() for line in cells]
    return text, holes


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m meas.crossings VALUES_CSV CORNER,CORNER,...", file=sys.stderr)
        return 2
    corners = [corner for corner in argv[2].split(",") if corner]
    if not corners:
        print("crossings: no corner given", file=sys.stderr)
        return 2
    try:
        rows = read_values(argv[1], corners)
    except BadData as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    text, holes = table(rows, corners)
    print("\n".join(text))
    if holes:
        print(f"crossings: {holes} cells hold no number", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
