import csv
import math
import re
import statistics
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path
from typing import NamedTuple

from hidrift.liberty.parser import parse_file
from hidrift.liberty.tables import Table

COLUMNS = ("cell", "pin", "related_pin", "timing_type", "when", "table", "counted", "left_out", "median", "smallest",
           "largest", "shift_ps", "shift_slew_ns", "shift_load_pf", "early", "late", "early_optimism_ps",
           "late_optimism_ps")
KEY_COLUMNS = COLUMNS[:6]
COUNT_COLUMNS = ("counted", "left_out")
DECIMALS = {"median": 6, "smallest": 6, "largest": 6, "early": 6, "late": 6,
            "shift_ps": 3, "early_optimism_ps": 3, "late_optimism_ps": 3}
INDEX_COLUMNS = ("shift_slew_ns", "shift_load_pf")
TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELAY_KINDS = ("cell_rise", "cell_fall")
ARC_ATTRIBUTES = ("related_pin", "timing_type", "when")
FLOOR_PS = 20.0           # a point counts in the factors when its fresh value is at least this
PS_PER_NS = 1000.0
INDEX_SLACK = 1e-9        # index values are written as repr(float) and read back exactly
SLACK = 1e-9
EMPTY = '""'

_NUMBER = re.compile(r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")
_COUNT = re.compile(r"\d+")


class DerateRowError(ValueError):
    pass


class Key(NamedTuple):
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    when: str
    table: str


@dataclass
class Grid:
    index_1: list
    index_2: list
    values: list              # row-major, index_1 then index_2
    line: int


@dataclass
class Row:
    line: int
    fields: dict              # column to its text


def _label(key):
    when = f" when {key.when}" if key.when else ""
    return f"{key.cell} {key.related_pin}->{key.pin} {key.timing_type}{when} {key.table}"


# LIBRARIES

def _simple(group, name, path):
    attribute = group.attribute(name)
    if attribute is None:
        return ""
    try:
        return attribute.text
    except ValueError as error:
        raise DerateRowError(f"{path}: {error}") from None


def read_grids(path):
    """Every delay and slew table of a written library, by cell, pin, related_pin, timing_type, when and
    table, as plain lists."""
    path = Path(path)
    try:
        library = parse_file(path)
    except OSError as error:
        raise DerateRowError(f"{path}: {error.strerror}") from None
    unit = _simple(library, "time_unit", path)
    if unit != "1ns":
        raise DerateRowError(f"{path}: time_unit {unit!r}, not \"1ns\"")

    grids = {}
    for cell in library.groups("cell"):
        for pin in cell.groups("pin"):
            for timing in pin.groups("timing"):
                arc = tuple(_simple(timing, name, path) for name in ARC_ATTRIBUTES)
                for group in timing.groups():
                    if group.type not in TABLE_KINDS:
                        continue
                    key = Key(cell.names[0], pin.names[0], *arc, group.type)
                    if key in grids:
                        raise DerateRowError(f"{path}:{group.line}: {_label(key)} also at line {grids[key].line}")
                    try:
                        table = Table.from_group(group, library)
                    except ValueError as error:
                        raise DerateRowError(f"{path}:{group.line}: {_label(key)}: {error}") from None
                    if table.values.ndim != 2:
                        raise DerateRowError(f"{path}:{group.line}: {_label(key)} is not a table of slew and load")
                    grids[key] = Grid(table.index_1.tolist(), table.index_2.tolist(),
                                      table.values.reshape(-1).tolist(), group.line)
    return grids


def _paired(fresh, aged, fresh_path, aged_path):
    for key in sorted(fresh.keys() ^ aged.keys()):
        found, missing = (fresh_path, aged_path) if key in fresh else (aged_path, fresh_path)
        raise DerateRowError(f"{_label(key)}: in {found} but not in {missing}")
    for key, before in fresh.items():
        after = aged[key]
        for name in ("index_1", "index_2"):
            if getattr(before, name) != getattr(after, name):
                raise DerateRowError(f"{_label(key)}: {name} differs between {fresh_path}:{before.line} and "
                                     f"{aged_path}:{after.line}")
    return {key: (before, aged[key]) for key, before in fresh.items()}


# RECOMPUTED ROWS

def _counted_factors(before, after):
    return [new / old for old, new in zip(before.values, after.values) if old * PS_PER_NS >= FLOOR_PS]


def _cut(factor, direction):
    """A cell's factor as derates.tcl writes it, cut at six decimals away from the optimistic side (early down,
    late up) after rounding at 1e-6 of the last decimal, so that float noise does not move it a decimal."""
    return direction(round(factor * 1e6, 6)) / 1e6


def expected_rows(pairs):
    """Each table's row as derates.csv must hold it, in numbers; None where the row is empty."""
    bounds = {}
    for key, (before, after) in pairs.items():
        if key.table in DELAY_KINDS:
            bounds.setdefault(key.cell, []).extend(_counted_factors(before, after))

    rows = {}
    for key, (before, after) in pairs.items():
        factors = _counted_factors(before, after)
        row = {"counted": len(factors), "left_out": len(before.values) - len(factors),
               "median": statistics.median(factors) if factors else None,
               "smallest": min(factors, default=None), "largest": max(factors, default=None)}

        # largest shift, the first in row-major order on ties
        at = 0
        for k, (old, new) in enumerate(zip(before.values, after.values)):
            if abs(new - old) > abs(after.values[at] - before.values[at]):
                at = k
        width = len(before.index_2)
        row["shift_ps"] = (after.values[at] - before.values[at]) * PS_PER_NS
        row["shift_slew_ns"] = before.index_1[at // width]
        row["shift_load_pf"] = before.index_2[at % width]

        cell_factors = bounds.get(key.cell, []) if key.table in DELAY_KINDS else []
        if cell_factors:
            early, late = _cut(min(cell_factors), math.floor), _cut(max(cell_factors), math.ceil)
            points = list(zip(before.values, after.values))
            row.update(early=early, late=late,
                       early_optimism_ps=max(0.0, *((early * old - new) * PS_PER_NS for old, new in points)),
                       late_optimism_ps=max(0.0, *((new - late * old) * PS_PER_NS for old, new in points)))
        else:
            row.update(early=None, late=None, early_optimism_ps=None, late_optimism_ps=None)
        rows[key] = row
    return rows


# CSV

def read_rows(path):
    """The rows of derates.csv by key, as text, refused when a column, a number or a row is wrong."""
    path = Path(path)
    rows = {}
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            reader = csv.reader(handle, strict=True)
            header = next(reader, None)
            if header is None:
                raise DerateRowError(f"{path}:1: the file is empty, with no header")
            if tuple(header) != COLUMNS:
                missing = [name for name in COLUMNS if name not in header]
                extra = [name for name in header if name not in COLUMNS]
                detail = "".join([f"; missing {', '.join(missing)}" if missing else "",
                                  f"; unexpected {', '.join(extra)}" if extra else ""])
                raise DerateRowError(f"{path}:1: columns {','.join(header)}, not {','.join(COLUMNS)}{detail}")
            for fields in reader:
                line = reader.line_num
                if len(fields) != len(COLUMNS):
                    raise DerateRowError(f"{path}:{line}: {len(fields)} fields, not {len(COLUMNS)}")
                row = Row(line, dict(zip(COLUMNS, fields)))
                _check_numbers(row, path)
                key = Key(*fields[:len(KEY_COLUMNS)])
                if key in rows:
                    raise DerateRowError(f"{path}:{line}: {_label(key)} also at line {rows[key].line}")
                rows[key] = row
    except OSError as error:
        raise DerateRowError(f"{path}: {error.strerror}") from None
    except csv.Error as error:
        raise DerateRowError(f"{path}:{reader.line_num}: {error}") from None
    if not rows:
        raise DerateRowError(f"{path}:2: no rows after the header")
    return rows


def _check_numbers(row, path):
    for name, text in row.fields.items():
        if name in KEY_COLUMNS or text == "":
            continue
        pattern = _COUNT if name in COUNT_COLUMNS else _NUMBER
        if not pattern.fullmatch(text):
            raise DerateRowError(f"{path}:{row.line}: {name} {text!r} is not a number")


def _shown(name, value):
    if value is None:
        return EMPTY
    if name in DECIMALS:
        return f"{value:.{DECIMALS[name]}f}"
    if name in INDEX_COLUMNS:
        return repr(float(value))
    return str(value)


def agrees(name, text, value):
    """Whether the CSV text of a column holds the recomputed value: counts exactly, factors and ps within
    half a unit of their last decimal, and written with exactly their column's decimals."""
    if text == "" or value is None:
        return text == "" and value is None
    if name in COUNT_COLUMNS:
        return int(text) == value
    if name in INDEX_COLUMNS:
        return abs(float(text) - value) <= INDEX_SLACK
    written = Decimal(text)
    places = -written.as_tuple().exponent
    return places == DECIMALS[name] and abs(float(written) - value) <= 0.5 * 10.0 ** -places + SLACK


def compare(rows, expected, csv_path):
    """A line for each column of a row that disagrees, each table without a row and each row without a
    table."""
    failures = []
    for key, row in sorted(rows.items(), key=lambda item: item[1].line):
        values = expected.get(key)
        if values is None:
            failures.append(f"{csv_path}:{row.line}: {_label(key)}: no such table in the libraries")
            continue
        for name in COLUMNS[len(KEY_COLUMNS):]:
            text = row.fields[name]
            if not agrees(name, text, values[name]):
                failures.append(f"{csv_path}:{row.line}: {_label(key)}: {name} {text or EMPTY} in the CSV, "
                                f"{_shown(name, values[name])} recomputed")
    for key in expected:
        if key not in rows:
            failures.append(f"{csv_path}: {_label(key)}: no row for this table")
    return failures


def check_derate_rows(fresh_path, aged_path, csv_path, out=print):
    pairs = _paired(read_grids(fresh_path), read_grids(aged_path), fresh_path, aged_path)
    rows = read_rows(csv_path)
    failures = compare(rows, expected_rows(pairs), csv_path)
    for failure in failures:
        out(failure)
    if failures:
        out(f"derate rows: {len(failures)} disagreements of {csv_path} with {fresh_path} and {aged_path}")
        return 1
    out(f"derate rows: {len(rows)} rows of {csv_path} agree with {fresh_path} and {aged_path}")
    return 0
