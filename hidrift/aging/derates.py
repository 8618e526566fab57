import csv
import math
from dataclasses import dataclass

import numpy as np

from hidrift.liberty.tables import Table
from hidrift.liberty.writer import write_csv

TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SCALE_KINDS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew"}
ARC_KEYS = ("related_pin", "timing_type", "when")
SUMMARY_FLOOR_PS = 20.0       # summaries count only points whose fresh value is at least this
PS_PER_NS = 1e3
POINT_COLUMNS = ("cell", "pin", "related_pin", "timing_type", "when", "table", "slew_ns", "load_pf", "fresh_ns",
                 "aged_ns", "derate")


class DerateError(RuntimeError):
    pass


@dataclass(frozen=True)
class ArcTable:
    """One delay or slew table, named as Liberty names it."""
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    when: str
    kind: str

    def label(self):
        when = f" when {self.when}" if self.when else ""
        return f"{self.cell} {self.related_pin}->{self.pin} {self.timing_type}{when} {self.kind}"


@dataclass
class Derate:
    arc: ArcTable
    index_1: np.ndarray       # input transition, ns
    index_2: np.ndarray       # output load, pF
    fresh: np.ndarray         # ns
    aged: np.ndarray

    @property
    def factors(self):
        return self.aged / self.fresh

    def factor_table(self):
        return Table(self.arc.kind, None, self.index_1, self.index_2, self.factors)


@dataclass(frozen=True)
class Summary:
    arc: ArcTable
    counted: int              # points whose fresh value is at least the floor
    left_out: int
    median: float | None
    smallest: float | None
    largest: float | None
    shift_ps: float           # the largest change in size over every point, aged - fresh
    shift_at: tuple           # (slew ns, load pF) of that change


# READING

def _time_unit(library, source):
    unit = library.value("time_unit")
    if unit != "1ns":
        raise DerateError(f"{source}: time_unit {unit!r}; derates are taken from libraries in 1ns")


def _text(group, name):
    """A simple attribute's text, or "" where the group has none."""
    found = group.attribute(name)
    return found.text if found is not None else ""


def read_tables(library, source):
    """Every delay and slew table of a library, by cell, pin, related_pin, timing_type, when and kind."""
    _time_unit(library, source)
    tables = {}
    for cell in library.groups("cell"):
        for pin in cell.groups("pin"):
            for timing in pin.groups("timing"):
                for group in timing.groups():
                    if group.type not in TABLE_KINDS:
                        continue
                    arc = ArcTable(cell.names[0], pin.names[0], *(_text(timing, key) for key in ARC_KEYS),
                                   group.type)
                    if arc in tables:
                        raise DerateError(f"{source}: {arc.label()} is given twice")
                    try:
                        tables[arc] = Table.from_group(group, library)
                    except ValueError as error:
                        raise DerateError(f"{source}: {arc.label()}: {error}") from None
    if not tables:
        raise DerateError(f"{source}: no delay or slew table")
    return tables


# DERATES

def _axis_text(axis):
    return ", ".join(f"{value:g}" for value in axis)


def derate_tables(fresh, aged, fresh_source="fresh library", aged_source="aged library"):
    """Aged over fresh at every grid point of every delay and slew table. Both libraries must hold the
    same tables on the same grids; a fresh value of zero has no derate and is refused."""
    fresh_tables = read_tables(fresh, fresh_source)
    aged_tables = read_tables(aged, aged_source)
    for arc in aged_tables:
        if arc not in fresh_tables:
            raise DerateError(f"{arc.label()}: in {aged_source} but not in {fresh_source}")

    derates = []
    for arc, before in fresh_tables.items():
        after = aged_tables.get(arc)
        if after is None:
            raise DerateError(f"{arc.label()}: in {fresh_source} but not in {aged_source}")
        for name in ("index_1", "index_2"):
            ours, theirs = getattr(before, name), getattr(after, name)
            if ours is None or theirs is None:
                raise DerateError(f"{arc.label()}: a derate table needs both indices")
            if ours.shape != theirs.shape or not np.array_equal(ours, theirs):
                raise DerateError(f"{arc.label()}: {name} is ({_axis_text(ours)}) in {fresh_source} and "
                                  f"({_axis_text(theirs)}) in {aged_source}")
        if before.values.shape != after.values.shape:
            raise DerateError(f"{arc.label()}: {after.values.size} aged points against {before.values.size} fresh")
        for side, values in (("fresh", before.values), ("aged", after.values)):
            if not np.all(np.isfinite(values)):
                raise DerateError(f"{arc.label()}: a {side} value is not finite")
        zero = np.argwhere(before.values == 0)
        if len(zero):
            i, j = zero[0]
            raise DerateError(f"{arc.label()}: the fresh value at slew {before.index_1[i]:g} ns and load "
                              f"{before.index_2[j]:g} pF is 0, which has no derate")
        derates.append(Derate(arc, before.index_1, before.index_2, before.values, after.values))
    return derates


def summary(derate, floor_ps=SUMMARY_FLOOR_PS):
    """Median, smallest and largest derate over points whose fresh value is at least the floor, and the
    largest shift in size over every point."""
    counted = derate.fresh * PS_PER_NS >= floor_ps
    factors = derate.factors[counted]
    change = derate.aged - derate.fresh
    at = np.unravel_index(np.argmax(np.abs(change)), change.shape)
    picked = dict(median=float(np.median(factors)), smallest=float(np.min(factors)),
                  largest=float(np.max(factors))) if factors.size else dict(median=None, smallest=None, largest=None)
    return Summary(derate.arc, int(factors.size), int(counted.size - factors.size), shift_ps=float(change[at]) * PS_PER_NS,
                   shift_at=(float(derate.index_1[at[0]]), float(derate.index_2[at[1]])), **picked)


# POINT FILE

def write_points(derates, path):
    rows = []
    for derate in derates:
        arc = derate.arc
        for i, slew in enumerate(derate.index_1):
            for j, load in enumerate(derate.index_2):
                rows.append([arc.cell, arc.pin, arc.related_pin, arc.timing_type, arc.when, arc.kind, repr(float(slew)),
                             repr(float(load)), repr(float(derate.fresh[i, j])), repr(float(derate.aged[i, j])),
                             repr(float(derate.factors[i, j]))])
    return write_csv(path, POINT_COLUMNS, rows)


def read_points(path):
    """The factor table of each arc and kind from a point file, checked to be whole: every slew with
    every load, once each, and each factor equal to aged over fresh."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if tuple(reader.fieldnames or ()) != POINT_COLUMNS:
                raise DerateError(f"{path}: columns {reader.fieldnames}, not {list(POINT_COLUMNS)}")
            records = list(enumerate(reader, start=2))
    except OSError as error:
        raise DerateError(f"{path}: {error}") from None
    if not records:
        raise DerateError(f"{path}: no derate points")

    points = {}
    for line, row in records:
        try:
            arc = ArcTable(*(row[name] for name in POINT_COLUMNS[:6]))
            slew, load, fresh, aged, factor = (float(row[name]) for name in POINT_COLUMNS[6:])
        except (TypeError, ValueError) as error:
            raise DerateError(f"{path}:{line}: {error}") from None
        if arc.kind not in TABLE_KINDS:
            raise DerateError(f"{path}:{line}: table {arc.kind!r} is not one of {', '.join(TABLE_KINDS)}")
        if not all(math.isfinite(value) for value in (slew, load, fresh, aged, factor)) or fresh == 0:
            raise DerateError(f"{path}:{line}: {arc.label()}: values that give no finite derate")
        if not math.isclose(factor, aged / fresh, rel_tol=1e-12, abs_tol=0.0):
            raise DerateError(f"{path}:{line}: {arc.label()}: derate {factor!r} is not aged over fresh")
        entries = points.setdefault(arc, {})
        if (slew, load) in entries:
            raise DerateError(f"{path}:{line}: {arc.label()} at slew {slew:g} and load {load:g} is given twice")
        entries[(slew, load)] = (fresh, aged)

    derates = []
    for arc, entries in points.items():
        slews = sorted({slew for slew, _ in entries})
        loads = sorted({load for _, load in entries})
        missing = [(s, c) for s in slews for c in loads if (s, c) not in entries]
        if missing:
            raise DerateError(f"{path}: {arc.label()} has no point at slew {missing[0][0]:g} and load "
                              f"{missing[0][1]:g}")
        fresh = np.array([[entries[(s, c)][0] for c in loads] for s in slews])
        aged = np.array([[entries[(s, c)][1] for c in loads] for s in slews])
        derates.append(Derate(arc, np.array(slews), np.array(loads), fresh, aged))
    return derates
