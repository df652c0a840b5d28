"""Reader of a sign-off run's spec/values.csv, shared by the tools that turn a run into pages and plots."""

import csv
import math
from dataclasses import dataclass

COLUMNS = ["row", "where", "value", "unit", "netlist"]


class InputError(Exception):
    pass


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    condition: str
    statistic: str
    value: float
    unit: str
    netlist: str
    where: str
    line: int


def split_where(where):
    """(corner, condition, statistic) of a place such as 'tt vdd=3.0, 3sigma of 30 samples'."""
    head, _, statistic = where.partition(",")
    words = head.split(None, 1)
    return words[0], words[1].strip() if len(words) > 1 else "", statistic.strip()


def read_values(path):
    try:
        with open(path, newline="") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None

    if not lines:
        raise InputError(f"{path} is empty, expected the column line {','.join(COLUMNS)}")

    values = []
    for index, fields in enumerate(csv.reader(lines), 1):
        where = f"{path} line {index}"
        if index == 1:
            if fields != COLUMNS:
                raise InputError(f"{where}: expected the column line {','.join(COLUMNS)}")
            continue
        if len(fields) != len(COLUMNS):
            raise InputError(f"{where}: {len(fields)} fields, expected {len(COLUMNS)}")
        row, place, text, unit, netlist = (field.strip() for field in fields)
        try:
            value = float(text)
        except ValueError:
            raise InputError(f"{where}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise InputError(f"{where}: {row} is {text}")
        if not row or not place or not netlist:
            raise InputError(f"{where}: a row name, a place and a netlist are needed")
        values.append(Value(row, *split_where(place), value, unit, netlist, place, index))
    return values
