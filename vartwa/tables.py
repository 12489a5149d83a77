# ------------------------------------------------------------------------------
# tables.py    Plain-text data tables that benches leave
# ------------------------------------------------------------------------------

import csv
import math
from pathlib import Path

import numpy as np


class TableError(ValueError):
    pass


def write_table(path, header, columns):
    """Write equal-length numeric columns as CSV under a header line."""
    columns = [np.asarray(column) for column in columns]
    if len(columns) != len(header):
        raise TableError(f"{path}: {len(columns)} columns for {len(header)} names")
    if len({column.size for column in columns}) != 1 or columns[0].size == 0:
        raise TableError(f"{path}: columns are empty or differ in length")
    if any(column.ndim != 1 or column.dtype.kind not in "iuf" for column in columns):
        raise TableError(f"{path}: every column must be a real 1-D vector")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        for row in zip(*columns):
            writer.writerow(f"{value:.10g}" for value in row)


def read_table(path, header):
    """Columns of a CSV file written by write_table, as float vectors keyed by name.

    The header must match exactly, every row must be complete and every value finite.
    """
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            rows = [row for row in csv.reader(handle) if row]
    except (OSError, UnicodeDecodeError, csv.Error) as exc:
        raise TableError(f"{path}: {exc}") from None

    if not rows or [field.strip() for field in rows[0]] != list(header):
        raise TableError(f"{path}: header is not {','.join(header)}")
    if len(rows) < 2:
        raise TableError(f"{path}: no data rows")

    values = []
    for number, row in enumerate(rows[1:], start=1):
        if len(row) != len(header):
            raise TableError(f"{path} data row {number}: expected {len(header)} fields, got {len(row)}")
        try:
            numbers = [float(field) for field in row]
        except ValueError:
            raise TableError(f"{path} data row {number}: {','.join(row)!r} is not numeric") from None
        if not all(math.isfinite(value) for value in numbers):
            raise TableError(f"{path} data row {number}: a value is not finite")
        values.append(numbers)
    array = np.array(values)
    return {name: array[:, index] for index, name in enumerate(header)}


def splice_between(document, begin, end, body, what):
    """Put body between the one pair of marker lines begin and end in a document."""
    text = Path(document).read_text()
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise TableError(f"{document} has no single pair of {what} markers")
    head, rest = text.split(begin, 1)
    tail = rest.split(end, 1)[1]
    Path(document).write_text(head + begin + "\n\n" + body + "\n\n" + end + tail)
