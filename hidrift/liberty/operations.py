import math
import numbers
import re
from pathlib import Path

import numpy as np

from .compare import compare_trees
from .parser import ITEM, NAME, LibertyError, parse_file, parse_text
from .tables import Table
from .tree import Group, _value_text
from .writer import write_file, write_text

_ITEM = re.compile(ITEM)


class OperationError(ValueError):
    pass


def header_of(library):
    """The library group without its cells: every library-level attribute and group."""
    header = Group(library.type, list(library.names),
                   [child for child in library.children if not (isinstance(child, Group) and child.type == "cell")],
                   library.line)
    header.preamble = list(library.preamble)
    return header


def merge(paths, out_path):
    """Join per-cell library files under one header; refuse any header difference and a cell given twice."""
    paths = [Path(path) for path in paths]
    if not paths:
        raise OperationError("merge needs at least one file")
    libraries = [parse_file(path) for path in paths]
    first = header_of(libraries[0])
    first.preamble = []
    cells = []
    seen = {}
    for path, library in zip(paths, libraries):
        header = header_of(library)
        header.preamble = []
        differences = compare_trees(first, header, limit=1)
        if differences:
            raise OperationError(f"headers of {paths[0]} and {path} differ: {differences[0]}")
        for cell in library.groups("cell"):
            name = cell.names[0] if cell.names else ""
            if name in seen:
                raise OperationError(f"cell {name} is given twice, in {seen[name]} and {path}")
            seen[name] = path
            cells.append(cell)
    merged = Group(libraries[0].type, list(libraries[0].names), first.children + cells, libraries[0].line)
    merged.preamble = list(libraries[0].preamble)
    return write_file(merged, out_path)


# SUBSET AND SPLIT

CELL_FILE_LIMIT = 50_000  # bytes; the specification's 50 KB for one cell's file
HEADER_FILE = "library-header.lib"  # a cell file is named after a Liberty identifier, which holds no dash

_IDENTIFIER = re.compile(NAME)


def _cell_name(cell):
    return cell.names[0] if cell.names else ""


def subset(library, names):
    """The library with only the named cells, kept in the order of the file, and its whole header."""
    if isinstance(names, str):
        raise TypeError(f"subset takes a list of cell names, not the string {names!r}")
    names = list(dict.fromkeys(names))
    if not names:
        raise OperationError("subset needs at least one cell name")

    present = {_cell_name(cell) for cell in library.groups("cell")}
    unknown = [name for name in names if name not in present]
    if unknown:
        raise OperationError(f"{library.label} has no cell {', '.join(unknown)}")

    wanted = set(names)
    children = [child for child in library.children
                if not (isinstance(child, Group) and child.type == "cell" and _cell_name(child) not in wanted)]
    kept = Group(library.type, list(library.names), children, library.line)
    kept.preamble = list(library.preamble)
    kept.trailer = list(library.trailer)
    return kept


def split(library, out_dir):
    """Write every cell as a library of its own, CELL.lib, and the header alone as HEADER_FILE.

    Every file is rendered and measured before the first one is written, so a
    cell file of CELL_FILE_LIMIT bytes or more leaves nothing behind. out_dir
    must hold no .lib file, so that the files in it afterwards are exactly this
    library's; a failure while writing removes the files already written.
    Cell names must be Liberty identifiers because they name the files.
    """
    cells = library.groups("cell")
    if not cells:
        raise OperationError(f"{library.label} has no cell to split")
    header = header_of(library)
    header.trailer = list(library.trailer)

    # RENDER AND MEASURE
    files = {}
    lines = {}
    for cell in cells:
        name = _cell_name(cell)
        if not _IDENTIFIER.fullmatch(name):
            raise OperationError(f"cell {name!r} (line {cell.line}) cannot name a file; "
                                 f"split takes cells named by Liberty identifiers")
        if name in files:
            raise OperationError(f"cell {name} is given twice, at lines {lines[name]} and {cell.line}")
        lines[name] = cell.line
        single = Group(library.type, list(library.names), header.children + [cell], library.line)
        single.preamble = list(header.preamble)
        single.trailer = list(header.trailer)
        files[name] = (single, len(write_text(single).encode("utf-8")))

    over = [f"{name} ({size} bytes)" for name, (_, size) in files.items() if size >= CELL_FILE_LIMIT]
    if over:
        raise OperationError(f"{len(over)} of {len(files)} cell files would be at or over the limit of "
                             f"{CELL_FILE_LIMIT} bytes, so nothing was written: {', '.join(over)}")

    # OUTPUT FOLDER
    out_dir = Path(out_dir)
    if out_dir.exists() and not out_dir.is_dir():
        raise OperationError(f"{out_dir} is not a folder")
    if out_dir.is_dir():
        present = sorted(path.name for path in out_dir.glob("*.lib"))
        if present:
            shown = ", ".join(present[:5]) + (f" and {len(present) - 5} more" if len(present) > 5 else "")
            raise OperationError(f"{out_dir} already holds .lib files ({shown}); split writes into a folder "
                                 f"without any, so that no cell of another library is mixed in")
        created = False
    else:
        out_dir.mkdir(parents=True)
        created = True

    # WRITE
    written = []
    finished = False
    try:
        for name, (single, size) in files.items():
            path = write_file(single, out_dir / f"{name}.lib")
            written.append(path)
            if path.stat().st_size != size:
                raise OperationError(f"{path}: {path.stat().st_size} bytes written, {size} measured")
        written.append(write_file(header, out_dir / HEADER_FILE))
        finished = True
    finally:
        if not finished:
            for path in written:
                path.unlink(missing_ok=True)
            if created and not any(out_dir.iterdir()):
                out_dir.rmdir()
    return written


# SCALE

SCALE_KINDS = {  # kind: the arc group and its tables
    "delay": ("timing", ("cell_rise", "cell_fall")),
    "slew": ("timing", ("rise_transition", "fall_transition")),
    "constraint": ("timing", ("rise_constraint", "fall_constraint")),
    "power": ("internal_power", ("rise_power", "fall_power")),
}


def _pins(group):
    for child in group.groups():
        if child.type == "pin":
            yield child
        elif child.type in ("bus", "bundle"):
            yield from _pins(child)


def _tables(library, kind, cell=None, pin=None, related_pin=None, narrowing=None):
    """Each selected table of the kind with its place, written as an edit path with the table's line."""
    for place, _, group in _placed_tables(library, kind, cell, pin, related_pin, narrowing):
        yield f"{place} (line {group.line})", group


def _arc_matches(arc, narrowing):
    """An arc's timing_type and when against a narrowing; "" asks for an arc without the attribute."""
    for key, wanted in (narrowing or {}).items():
        if wanted is None:
            continue
        found = arc.attribute(key)
        if (found.text if found is not None else "") != wanted:
            return False
    return True


def _placed_tables(library, kind, cell=None, pin=None, related_pin=None, narrowing=None):
    arc_type, table_types = SCALE_KINDS[kind]
    table = (narrowing or {}).get("table")
    if table is not None:
        if table not in table_types:
            raise OperationError(f"table {table!r} is not of kind {kind} ({', '.join(table_types)})")
        table_types = (table,)
    arc_narrowing = {key: value for key, value in (narrowing or {}).items() if key != "table"}
    cells = library.groups("cell")
    if cell is not None:
        cells = [group for group in cells if _cell_name(group) == cell]
        if not cells:
            raise OperationError(f"{library.label} has no cell {cell}")

    for cell_group in cells:
        for pin_group in _pins(cell_group):
            if pin is not None and pin not in pin_group.names:
                continue
            for number, arc in enumerate(pin_group.groups(arc_type), 1):
                if related_pin is not None:
                    related = arc.attribute("related_pin")
                    if related is None or related.complex or related_pin not in related.text.split():
                        continue
                if not _arc_matches(arc, arc_narrowing):
                    continue
                for table in arc.groups():
                    if table.type in table_types:
                        yield (f"cell({_cell_name(cell_group)})/pin({_cell_name(pin_group)})/"
                               f"{arc_type}[{number}]/{table.type}"), arc, table


ARC_KEYS = ("related_pin", "timing_type", "when")


def _arc_place(place, arc):
    """A table's place with its arc named by related_pin, timing_type and when instead of its position,
    so that two libraries that order their arcs differently still pair the same arcs."""
    head, position, table = place.rsplit("/", 2)
    named = ", ".join(f"{key} {arc.value(key)}" for key in ARC_KEYS if arc.attribute(key) is not None)
    return f"{head}/{position.split('[')[0]}({named})/{table}"


def _check_factor(factor):
    if isinstance(factor, Table):
        for name, array in (("values", factor.values), ("index_1", factor.index_1), ("index_2", factor.index_2)):
            if array is not None and not np.all(np.isfinite(array)):
                raise OperationError(f"the factor table's {name} holds a value that is not finite")
        return
    if isinstance(factor, bool) or not isinstance(factor, numbers.Real):
        raise OperationError(f"a factor is a number or a Table, not {factor!r}")
    if not math.isfinite(factor):
        raise OperationError(f"the factor {factor} is not finite")


def _grid_difference(factor, table):
    """None when the factor table lies on the table's own grid, else where they part."""
    if factor.values.shape != table.values.shape:
        return f"the factor table's shape {factor.values.shape} is not the table's {table.values.shape}"
    for name in ("index_1", "index_2"):
        ours, theirs = getattr(factor, name), getattr(table, name)
        if ours is None or theirs is None:
            continue
        for position, (x, y) in enumerate(zip(ours, theirs), 1):
            if x != y:
                return f"{name} point {position} is {float(x)!r} in the factor table and {float(y)!r} in the table"
    return None


def scale(library, kind, factor, cell=None, pin=None, related_pin=None, table=None, timing_type=None, when=None):
    """Multiply every selected table of the kind by a number or by a factor Table on its grid.

    Kinds are the keys of SCALE_KINDS. The selection narrows to a cell, to a
    pin of it, to the arcs whose related_pin lists the given pin, to one table
    type of the kind (cell_rise of delay, say) and to the arcs of a timing_type
    and a when ("" for an arc without that attribute). Only the
    values of a table change; its template name and its index text stay as
    written. Every table is checked before any is changed, so a refusal leaves
    the library as it was. Returns the place of each scaled table.
    """
    if kind not in SCALE_KINDS:
        raise OperationError(f"unknown kind {kind!r}; the kinds are {', '.join(SCALE_KINDS)}")
    _check_factor(factor)

    narrowing = dict(table=table, timing_type=timing_type, when=when)
    changes = []
    for where, group in _tables(library, kind, cell, pin, related_pin, narrowing):
        try:
            table = Table.from_group(group, library)
        except ValueError as error:
            raise OperationError(f"{where}: {error}") from None
        if isinstance(factor, Table):
            difference = _grid_difference(factor, table)
            if difference:
                raise OperationError(f"{where}: the factor table does not match its grid: {difference}")
        with np.errstate(over="ignore", invalid="ignore"):
            values = table.values * (factor.values if isinstance(factor, Table) else float(factor))
        if not np.all(np.isfinite(values)):
            raise OperationError(f"{where}: a scaled value is not finite")

        targets = group.attributes("values")
        if len(targets) != 1:
            raise OperationError(f"{where}: {len(targets)} values attributes")
        scaled = Table(table.kind, table.template, table.index_1, table.index_2, values, table.line)
        changes.append((where, targets[0], scaled.to_group().attribute("values").values))

    if not changes:
        selection = ", ".join(f"{name} {value!r}" if name == "when" else f"{name} {value}" for name, value in
                              (("cell", cell), ("pin", pin), ("related_pin", related_pin),
                               ("timing_type", timing_type), ("when", when)) if value is not None)
        tables = table or " or ".join(SCALE_KINDS[kind][1])
        raise OperationError(f"no {kind} table ({tables}) in {selection or library.label}")

    for _, attribute, rows in changes:
        attribute.values = rows
    return [where for where, _, _ in changes]


# SHIFTS

def table_shifts(before, after, kinds=("delay", "slew", "constraint")):
    """The largest change of each table of the kinds from one library to the other, which must hold the
    same tables on the same grids. Returns a row a table: (place, largest change, its index_1 and index_2
    values, the value before, the value after), the change being the largest in size, after - before."""
    rows = []
    for kind in kinds:
        if kind not in SCALE_KINDS:
            raise OperationError(f"unknown kind {kind!r}; the kinds are {', '.join(SCALE_KINDS)}")
        tables = []
        for library in (before, after):
            found = {}
            for position, arc, group in _placed_tables(library, kind):
                place = _arc_place(position, arc)
                if place in found:
                    raise OperationError(f"{library.label}: {place} is given twice")
                try:
                    found[place] = Table.from_group(group, library)
                except ValueError as error:
                    raise OperationError(f"{library.label}: {place}: {error}") from None
            tables.append(found)
        alone = sorted(set(tables[0]) ^ set(tables[1]))
        if alone:
            side = "before" if alone[0] in tables[0] else "after"
            raise OperationError(f"{alone[0]} is only in the library {side}")
        for place, old in tables[0].items():
            new = tables[1][place]
            for name in ("index_1", "index_2"):
                ours, theirs = getattr(old, name), getattr(new, name)
                if (ours is None) != (theirs is None) or (ours is not None and not np.array_equal(ours, theirs)):
                    raise OperationError(f"{place}: {name} differs between the libraries")
            if old.values.shape != new.values.shape:
                raise OperationError(f"{place}: values of shape {old.values.shape} before and {new.values.shape} after")
            change = new.values - old.values
            at = np.unravel_index(np.argmax(np.abs(change)), change.shape)
            axes = [axis[position] if axis is not None else None
                    for axis, position in zip((old.index_1, old.index_2), at + (None,) * (2 - len(at)))]
            rows.append((place, float(change[at]), *[None if value is None else float(value) for value in axes],
                         float(old.values[at]), float(new.values[at])))
    return rows


def read_factor_table(path):
    """The one table group of a small Liberty file, read as a factor Table."""
    library = parse_file(path)
    groups = library.groups()
    if len(groups) != 1:
        raise OperationError(f"{path}: a factor file holds exactly one table group in its library, "
                             f"not {len(groups)}")
    try:
        return Table.from_group(groups[0], library)
    except ValueError as error:
        raise OperationError(f"{path}: {error}") from None


# EDIT

_STEP = re.compile(rf"({NAME})(?:\((.*)\)|\[(\d+)\])?")


def _child(group, step, done):
    match = _STEP.fullmatch(step)
    if match is None:
        raise OperationError(f"{done}: {step!r} is not a step; give type(name), type[N] or type")
    type, name, number = match.groups()
    candidates = group.groups(type)

    if number is not None:
        index = int(number)
        if index < 1:
            raise OperationError(f"{done}: groups are counted from 1")
        if index > len(candidates):
            raise OperationError(f"{done}: {group.label} holds {len(candidates)} {type} groups, not {index}")
        return candidates[index - 1]

    if name is not None:
        name = name.strip()
        if len(name) >= 2 and name[0] == name[-1] == '"':
            name = name[1:-1]
        if not name:
            raise OperationError(f"{done}: an unnamed group is chosen by {type}[N], or by {type} when it is alone")
        found = [child for child in candidates if name in child.names]
        missing = f"{group.label} has no {type} group named \"{name}\""
    else:
        found = candidates
        missing = f"{group.label} has no {type} group"
    if not found:
        raise OperationError(f"{done}: {missing}")
    if len(found) > 1:
        raise OperationError(f"{done}: {group.label} holds {len(found)} such {type} groups; choose one by {type}[N]")
    return found[0]


def _item_text(item):
    """Text is taken as Liberty text as it stands; a number is written as tree.py writes it."""
    if isinstance(item, str):
        return item
    try:
        return _value_text(item)
    except (TypeError, ValueError) as error:
        raise OperationError(str(error)) from None


def _new_attribute(name, value, path):
    """The attribute as the parser reads it back, which refuses text the writer could not write."""
    complex = isinstance(value, (list, tuple))
    items = [_item_text(item) for item in value] if complex else [_item_text(value)]
    if complex and not items:
        raise OperationError(f"{path}: a complex attribute needs at least one value")
    for item in items:
        if not _ITEM.fullmatch(item):
            raise OperationError(f"{path}: {item!r} is neither a quoted string nor a bare word")

    statement = f"{name}({', '.join(items)});" if complex else f"{name} : {items[0]};"
    try:
        parsed = parse_text(f"library (edit) {{\n    {statement}\n}}\n", filename=path)
    except LibertyError as error:
        raise OperationError(f"{path}: {error.message}: {error.text}") from None
    return parsed.children[0]


def edit(library, path, value=None, remove=False):
    """Set or remove one attribute, found by its path from the library group.

    A path is steps separated by '/'. Every step but the last chooses a child
    group: type(name) the one of that type with that name, type[N] the Nth of
    that type counted from 1 (unnamed groups such as timing), or a bare type
    when exactly one group of that type is there. The last step is the
    attribute's name, for example

        cell(sky130_fd_sc_hd__inv_1)/pin(Y)/timing[1]/timing_sense

    A simple value is given as Liberty text as it stands ('"negative_unate"',
    'negative_unate', '1.8') or as a number; a complex attribute takes a list
    of such items (["1.0", '"pf"']). Setting an attribute that is not there
    adds it to the group; an attribute never changes between simple and
    complex. remove=True removes every attribute of that name in the group.
    Returns the attribute set, or the number removed.
    """
    if not isinstance(path, str) or not path:
        raise OperationError(f"an edit path is a non-empty string, not {path!r}")
    steps = path.split("/")
    if any(not step.strip() for step in steps):
        raise OperationError(f"{path}: an empty step")
    steps = [step.strip() for step in steps]
    name = steps[-1]
    if not _IDENTIFIER.fullmatch(name) or name == "define":
        raise OperationError(f"{path}: the last step {name!r} is not an attribute name")
    if remove and value is not None:
        raise OperationError(f"{path}: give a value or remove, not both")
    if not remove and value is None:
        raise OperationError(f"{path}: give a value, or remove")

    group = library
    for position, step in enumerate(steps[:-1], 1):
        group = _child(group, step, "/".join(steps[:position]))

    existing = group.attributes(name)
    if remove:
        if not existing:
            raise OperationError(f"{path}: {group.label} has no attribute {name} to remove")
        return group.remove(name)

    attribute = _new_attribute(name, value, path)
    if len(existing) > 1:
        raise OperationError(f"{path}: {group.label} holds {len(existing)} {name} attributes; remove them first")
    if existing and existing[0].complex != attribute.complex:
        kinds = {True: "complex", False: "simple"}
        raise OperationError(f"{path}: {name} is a {kinds[existing[0].complex]} attribute and the value "
                             f"given is {kinds[attribute.complex]}")
    return group.set(name, attribute.values, raw=True)
