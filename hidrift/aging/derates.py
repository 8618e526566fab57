import csv
import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from hidrift.liberty.tables import Table
from hidrift.liberty.parser import parse_file
from hidrift.liberty.writer import write_atomic, write_csv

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


def _read(library, source, kinds, wanted=lambda timing_type: True):
    _time_unit(library, source)
    tables = {}
    for cell in library.groups("cell"):
        for pin in cell.groups("pin"):
            for timing in pin.groups("timing"):
                if not wanted(_text(timing, "timing_type")):
                    continue
                for group in timing.groups():
                    if group.type not in kinds:
                        continue
                    arc = ArcTable(cell.names[0], pin.names[0], *(_text(timing, key) for key in ARC_KEYS),
                                   group.type)
                    if arc in tables:
                        raise DerateError(f"{source}: {arc.label()} is given twice")
                    try:
                        tables[arc] = Table.from_group(group, library)
                    except ValueError as error:
                        raise DerateError(f"{source}: {arc.label()}: {error}") from None
    return tables


def read_tables(library, source):
    """Every delay and slew table of a library, by cell, pin, related_pin, timing_type, when and kind."""
    tables = _read(library, source, TABLE_KINDS)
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


# VIEWS

DELAY_KINDS = ("cell_rise", "cell_fall")
CHECK_KINDS = ("rise_constraint", "fall_constraint")
CHECK_ROLES = {"setup": "late", "hold": "early"}     # the cell_check derate that OpenSTA applies to each margin
FACTOR_DECIMALS = 6
OPTIMISTIC = "# optimistic: "
VIEW_COLUMNS = ("cell", "pin", "related_pin", "timing_type", "when", "table", "counted", "left_out", "median",
                "smallest", "largest", "shift_ps", "shift_slew_ns", "shift_load_pf", "early", "late",
                "early_optimism_ps", "late_optimism_ps")


@dataclass(frozen=True)
class CellDerate:
    """A cell's delay derates for OpenSTA, and its setup and hold derates where it has constraints."""
    cell: str
    early: float
    late: float
    setup: float | None = None         # -late -cell_check
    hold: float | None = None          # -early -cell_check


@dataclass(frozen=True)
class Uncovered:
    """A table at whose grid points the derated fresh value is optimistic against the aged one."""
    arc: ArcTable
    sense: str                         # early or late
    optimism_ps: float
    at: tuple                          # (slew ns, load pF), or the constraint's (index_1, index_2)

    def line(self):
        when = f" when {self.arc.when}" if self.arc.when else ""
        return (f"{self.arc.cell} {self.arc.related_pin}->{self.arc.pin} {self.arc.timing_type}{when} {self.arc.kind}: "
                f"{self.sense} optimistic by up to {self.optimism_ps:.2f} ps at {self.at[0]:g}, {self.at[1]:g}")


# A factor is scaled to its last decimal and rounded at 1e-6 of that decimal before it is cut, so that float noise
# such as 1.0500000000000003 does not push it a whole decimal out.
def _down(value):
    return math.floor(round(value * 10 ** FACTOR_DECIMALS, 6)) / 10 ** FACTOR_DECIMALS


def _up(value):
    return math.ceil(round(value * 10 ** FACTOR_DECIMALS, 6)) / 10 ** FACTOR_DECIMALS


def _counted_factors(derate, floor_ps):
    return derate.factors[derate.fresh * PS_PER_NS >= floor_ps]


def cell_derates(derates, checks=(), floor_ps=SUMMARY_FLOOR_PS):
    """Each cell's smallest and largest delay derate over points of at least the floor, and for a cell with
    constraints its largest setup and hold derate over points of at least the floor. Hold takes the largest
    too, because a larger hold margin is the pessimistic one. Each factor is rounded at six decimals away
    from the optimistic side, as derates.tcl writes it."""
    found = {}
    for derate in derates:
        if derate.arc.kind in DELAY_KINDS:
            found.setdefault(derate.arc.cell, []).append(_counted_factors(derate, floor_ps))
    cells = {}
    for cell, parts in found.items():
        factors = np.concatenate(parts)
        if not factors.size:
            raise DerateError(f"{cell}: no delay point of {floor_ps:g} ps or more, so it has no derate")
        cells[cell] = CellDerate(cell, _down(float(np.min(factors))), _up(float(np.max(factors))))

    for role in CHECK_ROLES:
        by_cell = {}
        for check in checks:
            if check.arc.timing_type.startswith(role):
                by_cell.setdefault(check.arc.cell, []).append(_counted_factors(check, floor_ps))
        for cell, parts in by_cell.items():
            factors = np.concatenate(parts)
            if cell not in cells:
                raise DerateError(f"{cell}: {role} constraints but no delay table")
            if factors.size:
                cells[cell] = replace(cells[cell], **{role: _up(float(np.max(factors)))})
    return cells


def _largest(excess, derate):
    at = np.unravel_index(np.argmax(excess), excess.shape)
    return float(excess[at]) * PS_PER_NS, (float(derate.index_1[at[0]]), float(derate.index_2[at[1]]))


def optimism(derate, early, late):
    """The largest amounts in ps by which early times fresh exceeds aged, and aged exceeds late times fresh,
    over every point; 0 where none does."""
    early_ps, _ = _largest(early * derate.fresh - derate.aged, derate)
    late_ps, _ = _largest(derate.aged - late * derate.fresh, derate)
    return max(early_ps, 0.0), max(late_ps, 0.0)


def uncovered(derates, checks, cells):
    """Every delay table that a cell's derates leave optimistic at some point, and every constraint table whose
    aged margin exceeds its derated fresh one (1 where the cell has no derate for that role)."""
    found = []
    for derate in derates:
        if derate.arc.kind not in DELAY_KINDS:
            continue
        cell = cells[derate.arc.cell]
        for sense, excess in (("early", cell.early * derate.fresh - derate.aged),
                              ("late", derate.aged - cell.late * derate.fresh)):
            if np.max(excess) > 0:
                found.append(Uncovered(derate.arc, sense, *_largest(excess, derate)))
    for check in checks:
        role = next(role for role in CHECK_ROLES if check.arc.timing_type.startswith(role))
        factor = getattr(cells[check.arc.cell], role)
        excess = check.aged - (1.0 if factor is None else factor) * check.fresh
        if np.max(excess) > 0:
            found.append(Uncovered(check.arc, CHECK_ROLES[role], *_largest(excess, check)))
    return found


def read_checks(library, source):
    """Every setup and hold constraint table of a library, keyed as the delay tables are."""
    return _read(library, source, CHECK_KINDS, lambda timing_type: timing_type.startswith(tuple(CHECK_ROLES)))


def check_pairs(fresh, aged, fresh_source="fresh library", aged_source="aged library"):
    """The setup and hold tables of both libraries side by side, as Derate records of fresh and aged values.
    Both libraries must hold the same constraint tables on the same grids."""
    before, after = read_checks(fresh, fresh_source), read_checks(aged, aged_source)
    if set(before) != set(after):
        odd = sorted(arc.label() for arc in set(before) ^ set(after))
        raise DerateError(f"constraint tables in one of {fresh_source} and {aged_source} only: {'; '.join(odd)}")
    pairs = []
    for arc, table in before.items():
        other = after[arc]
        for name in ("index_1", "index_2"):
            ours, theirs = getattr(table, name), getattr(other, name)
            if ours is None or theirs is None or ours.shape != theirs.shape or not np.array_equal(ours, theirs):
                raise DerateError(f"{arc.label()}: {name} differs between {fresh_source} and {aged_source}")
        pairs.append(Derate(arc, table.index_1, table.index_2, table.values, other.values))
    return pairs


def _fixed(value, decimals):
    return "" if value is None else f"{value:.{decimals}f}"


def view_rows(derates, cells, floor_ps=SUMMARY_FLOOR_PS):
    """The rows of derates.csv: one per cell, arc and table kind."""
    rows = []
    for derate in derates:
        arc, picked = derate.arc, summary(derate, floor_ps)
        row = [arc.cell, arc.pin, arc.related_pin, arc.timing_type, arc.when, arc.kind, str(picked.counted),
               str(picked.left_out), *(_fixed(value, FACTOR_DECIMALS) for value in
                                       (picked.median, picked.smallest, picked.largest)),
               f"{picked.shift_ps:.3f}", repr(picked.shift_at[0]), repr(picked.shift_at[1])]
        if arc.kind in DELAY_KINDS:
            cell = cells[arc.cell]
            early_ps, late_ps = optimism(derate, cell.early, cell.late)
            row += [_fixed(cell.early, FACTOR_DECIMALS), _fixed(cell.late, FACTOR_DECIMALS), f"{early_ps:.3f}",
                    f"{late_ps:.3f}"]
        else:
            row += ["", "", "", ""]
        rows.append(row)
    return rows


# DERATES FOR OPENSTA

def transition_growth(derates, floor_ps=SUMMARY_FLOOR_PS):
    """Each cell's largest aged/fresh output transition by table kind, over points of at least the floor."""
    found = {}
    for derate in derates:
        if derate.arc.kind in DELAY_KINDS:
            continue
        factors = _counted_factors(derate, floor_ps)
        if factors.size:
            kinds = found.setdefault(derate.arc.cell, {})
            kinds[derate.arc.kind] = max(kinds.get(derate.arc.kind, -math.inf), float(np.max(factors)))
    return found


def derates_tcl(library_name, cells, gaps, note, growth=None, floor_ps=SUMMARY_FLOOR_PS):
    """set_timing_derate commands for OpenSTA on the fresh library, with every table that a cell's derates
    leave optimistic named in a comment beside the cell."""
    lines = [f"# {note}",
             f"# Each cell's -late delay derate is its largest aged/fresh delay and its -early derate its smallest, "
             f"over grid points whose fresh delay is at least {floor_ps:g} ps.",
             f"# The -late -cell_check derate scales setup margins and the -early one hold margins, each the "
             f"largest aged/fresh constraint of at least {floor_ps:g} ps.",
             "# A table named as optimistic below is one that no multiplier of the cell follows, because its aged "
             "value moves by a nearly fixed amount through zero;",
             "# setup (late) or hold (early) through it must be timed on the aged library.",
             "# Output transitions stay fresh under these derates, so a cell driven by an aged cell sees the fresh "
             "slew; each cell's largest aged/fresh transition is given beside it."]
    for name in sorted(cells):
        cell = cells[name]
        target = f"[get_lib_cells {{{library_name}/{name}}}]"
        lines += ["", f"# {name}"]
        lines.append(f"set_timing_derate -cell_delay -late {cell.late:.{FACTOR_DECIMALS}f} {target}")
        lines.append(f"set_timing_derate -cell_delay -early {cell.early:.{FACTOR_DECIMALS}f} {target}")
        if cell.setup is not None:
            lines.append(f"set_timing_derate -cell_check -late {cell.setup:.{FACTOR_DECIMALS}f} {target}")
        if cell.hold is not None:
            lines.append(f"set_timing_derate -cell_check -early {cell.hold:.{FACTOR_DECIMALS}f} {target}")
        for kind, factor in sorted((growth or {}).get(name, {}).items()):
            lines.append(f"# transitions: {kind} up to {factor:.4f} times fresh")
        for gap in gaps:
            if gap.arc.cell == name:
                lines.append(f"{OPTIMISTIC}{gap.line()}")
    return "\n".join(lines) + "\n"


_NAMED = re.compile(r"(\S+) (\S+->\S+ .+): (early|late) optimistic by up to (\d+\.\d+) ps at \S+, \S+")


def read_optimistic(path):
    """The tables that a derates.tcl names as optimistic, as (cell, table, sense, optimism in ps) in file order."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DerateError(f"{path}: {error}") from None
    if not any(line.startswith("set_timing_derate ") for line in lines):
        raise DerateError(f"{path}: no set_timing_derate command, so it is no derates.tcl")
    named = []
    for number, line in enumerate(lines, start=1):
        if line.startswith(OPTIMISTIC):
            match = _NAMED.fullmatch(line[len(OPTIMISTIC):])
            if not match:
                raise DerateError(f"{path} line {number}: unparsed line {line!r}")
            named.append((match.group(1), match.group(2), match.group(3), float(match.group(4))))
    return named


# WRITING THE VIEWS

VIEW_FILES = ("derates.csv", "derates.tcl")


def write_views(fresh_path, aged_path, out, png=None, run=None, shown=str, log=print):
    """derates.csv and derates.tcl in out, and the plot of every cell_rise and cell_fall derate where png is
    given, all from the fresh and aged libraries read back from their files. Everything is worked out before
    the first file is written, and a failure leaves none of the three behind."""
    out = Path(out)
    written = [out / name for name in VIEW_FILES] + ([Path(png)] if png else [])
    for path in written:
        path.unlink(missing_ok=True)
    fresh, aged = parse_file(fresh_path), parse_file(aged_path)
    derates = derate_tables(fresh, aged, shown(fresh_path), shown(aged_path))
    checks = check_pairs(fresh, aged, shown(fresh_path), shown(aged_path))
    cells = cell_derates(derates, checks)
    gaps = uncovered(derates, checks, cells)
    rows = view_rows(derates, cells)
    note = (f"Generated by `hidrift age views` from {shown(fresh_path)} (fresh) and {shown(aged_path)} (aged); "
            f"do not edit.")
    text = derates_tcl(fresh.names[0], cells, gaps, note, transition_growth(derates))

    try:
        if png:
            from hidrift.report.derate_plots import render_png
            render_png(derates, run, png)
        write_csv(out / VIEW_FILES[0], VIEW_COLUMNS, rows)
        write_atomic(out / VIEW_FILES[1], [text])
    except BaseException:
        for path in written:
            path.unlink(missing_ok=True)
        raise

    log(f"derate views of {len(cells)} cells and {len(rows)} tables: {', '.join(shown(path) for path in written)}")
    for name in sorted(cells):
        cell = cells[name]
        checks_text = "".join(f", {role} {getattr(cell, role):.4f}" for role in CHECK_ROLES
                              if getattr(cell, role) is not None)
        log(f"  {name}: early {cell.early:.4f}, late {cell.late:.4f}{checks_text}")
    for gap in gaps:
        log(f"  optimistic: {gap.line()}")
    return rows, cells, gaps
