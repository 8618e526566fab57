from pathlib import Path

from .compare import compare_trees
from .parser import parse_file
from .tree import Group
from .writer import write_file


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
