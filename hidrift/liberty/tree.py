import math
import numbers


def _unquote(text):
    if len(text) >= 2 and text[0] == '"' and text[-1] == '"':
        return text[1:-1]
    return text


def _value_text(value):
    if isinstance(value, bool):
        raise TypeError("a Liberty value cannot be a bool; give the text, e.g. \"true\"")
    if isinstance(value, numbers.Integral):
        return str(int(value))
    if isinstance(value, numbers.Real):
        number = float(value)
        if not math.isfinite(number):
            raise ValueError(f"a Liberty number must be finite, not {number}")
        return repr(number)
    if isinstance(value, str):
        if '"' in value or "\n" in value:
            raise ValueError(f"a quoted Liberty string cannot hold a quote or a newline: {value!r}")
        return f'"{value}"'
    raise TypeError(f"cannot write {value!r} as a Liberty value")


class Comment:
    __slots__ = ("text", "line")

    def __init__(self, text, line=None):
        self.text = text  # with its delimiters
        self.line = line

    def __repr__(self):
        return f"Comment({self.text!r}, line={self.line})"


class Define:
    __slots__ = ("names", "line")

    def __init__(self, names, line=None):
        self.names = list(names)
        self.line = line

    def __repr__(self):
        return f"Define({self.names!r}, line={self.line})"


class Attribute:
    __slots__ = ("name", "values", "complex", "line")

    def __init__(self, name, values, complex=False, line=None):
        if complex and isinstance(values, str):
            raise TypeError(f"complex attribute {name} takes a list of values, not {values!r}")
        self.name = name
        self.values = list(values) if complex else values
        self.complex = complex
        self.line = line

    @property
    def text(self):
        if self.complex:
            raise ValueError(f"{self.name} (line {self.line}) is a complex attribute")
        return _unquote(self.values)

    def __repr__(self):
        return f"Attribute({self.name!r}, {self.values!r}, complex={self.complex}, line={self.line})"


class Group:
    __slots__ = ("type", "names", "children", "line", "preamble", "trailer")

    def __init__(self, type, names=(), children=None, line=None):
        self.type = type
        self.names = list(names)  # text inside the quotes
        self.children = [] if children is None else list(children)
        self.line = line
        self.preamble = []  # comments before a top-level group
        self.trailer = []  # comments after it

    @property
    def label(self):
        names = ", ".join(f'"{name}"' for name in self.names)
        return f"{self.type}({names})"

    def __repr__(self):
        return f"Group({self.type!r}, {self.names!r}, {len(self.children)} children, line={self.line})"

    # CHILD LOOKUP

    def groups(self, type=None):
        return [child for child in self.children
                if isinstance(child, Group) and (type is None or child.type == type)]

    def group(self, type, name):
        for child in self.children:
            if isinstance(child, Group) and child.type == type and name in child.names:
                return child
        where = f" (line {self.line})" if self.line is not None else ""
        raise KeyError(f"{self.label}{where} has no {type} group named \"{name}\"")

    def attributes(self, name=None):
        return [child for child in self.children
                if isinstance(child, Attribute) and (name is None or child.name == name)]

    def attribute(self, name):
        for child in self.children:
            if isinstance(child, Attribute) and child.name == name:
                return child
        return None

    def value(self, name):
        found = self.attribute(name)
        if found is None:
            where = f" (line {self.line})" if self.line is not None else ""
            raise KeyError(f"{self.label}{where} has no attribute {name}")
        return found.text

    # EDITING

    def set(self, name, value, raw=False):
        """Set a simple attribute, or a complex one when value is a list or tuple.

        Numbers are written as their shortest exact text and strings are quoted;
        with raw=True the given text is stored as it stands.
        """
        complex = isinstance(value, (list, tuple))
        if complex:
            values = [str(item) if raw else _value_text(item) for item in value]
        else:
            values = str(value) if raw else _value_text(value)

        existing = self.attributes(name)
        if len(existing) > 1:
            raise ValueError(f"{self.label} holds {len(existing)} {name} attributes; remove them first")
        if existing:
            existing[0].values = values
            existing[0].complex = complex
            return existing[0]

        attribute = Attribute(name, values, complex)
        position = 0
        for index, child in enumerate(self.children):
            if isinstance(child, (Attribute, Define)):
                position = index + 1
        self.children.insert(position, attribute)
        return attribute

    def remove(self, name):
        kept = [child for child in self.children
                if not (isinstance(child, Attribute) and child.name == name)]
        removed = len(self.children) - len(kept)
        if removed == 0:
            raise KeyError(f"{self.label} has no attribute {name} to remove")
        self.children[:] = kept
        return removed
