# Bench result tables

import math

import numpy as np


class TableError(Exception):
    """A result table that cannot be read"""


def read_columns(path, header):
    """Read a table with the given header into rows of finite numbers; return them with their line numbers"""

    # read the file
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise TableError(f"{path}: not a text file") from None
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise TableError(f"{path}: empty file")

    # check the header
    header_number, header_line = lines[0]
    if header_line.split() != header:
        expected = " ".join(header)
        raise TableError(f"{path} line {header_number}: header is not '{expected}'")

    # parse each row
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise TableError(f"{path} line {number}: {len(fields)} fields, expected {len(header)}")
        row = []
        for column, field in zip(header, fields):
            try:
                value = float(field)
            except ValueError:
                raise TableError(f"{path} line {number}: {column} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path} line {number}: {column} is not finite")
            row.append(value)
        rows.append(row)
    if not rows:
        raise TableError(f"{path}: no data rows")
    return np.array(rows), [number for number, _ in lines[1:]]
