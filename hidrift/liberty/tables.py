import numpy as np

from .tree import Attribute, Group

NUMBER_FORMAT = "%.10g"  # ten significant digits, read back to the same float


def _numbers(values, what):
    text = ",".join(value[1:-1] if value.startswith('"') else value for value in values)
    try:
        return np.array([float(piece) for piece in text.split(",")], dtype=float)
    except ValueError:
        raise ValueError(f"{what} holds text that is not a number: {values!r}") from None


def _axis(array, what):
    axis = np.asarray(array, dtype=float).reshape(-1)
    if axis.size == 0:
        raise ValueError(f"{what} is empty")
    if not np.all(np.isfinite(axis)):
        raise ValueError(f"{what} holds a value that is not finite")
    if np.any(np.diff(axis) <= 0):
        raise ValueError(f"{what} is not strictly increasing: {axis.tolist()}")
    return axis


def _template(library, template):
    for group in library.groups():
        if group.type.endswith("_template") and template in group.names:
            return group
    raise ValueError(f"no template {template!r} in {library.label}")


class Table:
    def __init__(self, kind, template, index_1=None, index_2=None, values=None, line=None):
        self.kind = kind
        self.template = template
        self.line = line
        self.index_1 = None if index_1 is None else _axis(index_1, f"{kind} index_1")
        self.index_2 = None if index_2 is None else _axis(index_2, f"{kind} index_2")
        if self.index_1 is None and self.index_2 is not None:
            raise ValueError(f"{kind} has index_2 without index_1")

        values = np.asarray(values, dtype=float)
        if self.index_1 is None:
            shape = ()
        elif self.index_2 is None:
            shape = (len(self.index_1),)
        else:
            shape = (len(self.index_1), len(self.index_2))
        if values.size != int(np.prod(shape)):
            where = f" (line {line})" if line is not None else ""
            raise ValueError(f"{kind}{where} has {values.size} values for a grid of {shape or 'one point'}")
        self.values = values.reshape(shape)
        if not np.all(np.isfinite(self.values)):
            raise ValueError(f"{kind} holds a value that is not finite")

    def __repr__(self):
        return f"Table({self.kind!r}, {self.template!r}, shape={self.values.shape})"

    @classmethod
    def from_group(cls, group, library=None):
        """Read a table group; an index it leaves out is taken from its template in library."""
        template = group.names[0] if group.names else None
        where = f"{group.label} (line {group.line})"
        found = {}
        for child in group.children:
            if isinstance(child, Attribute) and child.name in ("index_1", "index_2", "index_3", "values"):
                if not child.complex:
                    raise ValueError(f"{where}: {child.name} is not a complex attribute")
                found[child.name] = child.values
        if "index_3" in found:
            raise ValueError(f"{where}: only 1-D and 2-D tables are read, this one has index_3")
        if "values" not in found:
            raise ValueError(f"{where}: no values")

        values = _numbers(found["values"], f"{where} values")
        indices = [found.get("index_1"), found.get("index_2")]
        if values.size > 1 and indices[0] is None:
            if library is None:
                raise ValueError(f"{where}: the table has no index_1; give the library to read its template")
            source = _template(library, template)
            for position, name in enumerate(("index_1", "index_2")):
                attribute = source.attribute(name)
                if attribute is not None and indices[position] is None:
                    indices[position] = attribute.values
        index_1, index_2 = (None if index is None else _numbers(index, f"{where} index")
                            for index in indices)
        return cls(group.type, template, index_1, index_2, values, group.line)

    def to_group(self, number_format=NUMBER_FORMAT):
        def listed(numbers):
            return '"' + ", ".join(number_format % number for number in numbers) + '"'

        children = []
        if self.index_1 is not None:
            children.append(Attribute("index_1", [listed(self.index_1)], True))
        if self.index_2 is not None:
            children.append(Attribute("index_2", [listed(self.index_2)], True))
        if self.values.ndim == 2:
            rows = [listed(row) for row in self.values]
        else:
            rows = [listed(self.values.reshape(-1))]
        children.append(Attribute("values", rows, True))
        names = [] if self.template is None else [self.template]
        return Group(self.kind, names, children)


# INTERPOLATION

def _bracket(axis, value):
    """Lower point of the interval used for value and the fraction along it.

    Outside the grid the edge interval is used, so the fraction falls below 0
    or above 1 and the result is a linear extrapolation, as in OpenSTA.
    """
    if len(axis) == 1:
        return 0, 0, 0.0
    if value <= axis[0]:
        lower = 0
    elif value >= axis[-1]:
        lower = len(axis) - 2
    else:
        lower = int(np.searchsorted(axis, value, side="right")) - 1
    fraction = (value - axis[lower]) / (axis[lower + 1] - axis[lower])
    return lower, lower + 1, fraction


def interpolate(table, x=None, y=None):
    values = table.values
    if values.ndim == 0:
        return float(values)
    if x is None:
        raise ValueError(f"{table.kind} needs a value on index_1")
    i0, i1, u = _bracket(table.index_1, float(x))
    if values.ndim == 1:
        if y is not None:
            raise ValueError(f"{table.kind} is a 1-D table; it takes no index_2 value")
        return float((1 - u) * values[i0] + u * values[i1])
    if y is None:
        raise ValueError(f"{table.kind} is a 2-D table; it needs a value on index_2")
    j0, j1, v = _bracket(table.index_2, float(y))
    return float((1 - u) * (1 - v) * values[i0, j0]
                 + u * (1 - v) * values[i1, j0]
                 + u * v * values[i1, j1]
                 + (1 - u) * v * values[i0, j1])
