from .tree import Attribute, Comment, Define, Group


def _numbers(text):
    """The floats of a bare number or a quoted comma-separated list, else None."""
    if len(text) >= 2 and text[0] == '"' and text[-1] == '"':
        text = text[1:-1]
    try:
        return [float(piece) for piece in text.split(",")]
    except ValueError:
        return None


def _value_difference(a, b):
    """None when equal, else a short note on the first difference."""
    if a == b:
        return None
    if not (isinstance(a, str) and isinstance(b, str)):
        return f"{a!r} in a, {b!r} in b"
    if a.startswith('"') == b.startswith('"'):
        numbers_a = _numbers(a)
        numbers_b = _numbers(b)
        if numbers_a is not None and numbers_b is not None:
            if len(numbers_a) != len(numbers_b):
                return f"{len(numbers_a)} numbers in a, {len(numbers_b)} in b"
            for index, (x, y) in enumerate(zip(numbers_a, numbers_b)):
                if x != y:
                    where = f"number {index + 1}: " if len(numbers_a) > 1 else ""
                    return f"{where}{x!r} in a, {y!r} in b"
            return None
    return f"{a} in a, {b} in b"


def _describe(node):
    if isinstance(node, Group):
        return node.label
    if isinstance(node, Attribute):
        return f"attribute {node.name}"
    if isinstance(node, Define):
        return f"define({','.join(node.names)})"
    if isinstance(node, Comment):
        return "comment"
    return repr(node)


class _Full(Exception):
    pass


class _Report:
    def __init__(self, limit):
        self.lines = []
        self.limit = limit

    def add(self, path, message):
        if self.limit is not None and len(self.lines) >= self.limit:
            raise _Full
        self.lines.append(f"{path}: {message}")


def _compare_attribute(a, b, path, report):
    where = f"{path}/{a.name}"
    if a.complex != b.complex:
        kinds = {True: "complex", False: "simple"}
        report.add(where, f"{kinds[a.complex]} in a, {kinds[b.complex]} in b")
        return
    if not a.complex:
        note = _value_difference(a.values, b.values)
        if note:
            report.add(where, note)
        return
    if len(a.values) != len(b.values):
        report.add(where, f"{len(a.values)} values in a, {len(b.values)} in b")
        return
    for index, (x, y) in enumerate(zip(a.values, b.values)):
        note = _value_difference(x, y)
        if note:
            where_item = f"{where}[{index + 1}]" if len(a.values) > 1 else where
            report.add(where_item, note)


def _compare_comments(a, b, path, what, report):
    if len(a) != len(b):
        report.add(path, f"{len(a)} comments {what} in a, {len(b)} in b")
        return
    for x, y in zip(a, b):
        if x.text != y.text:
            report.add(path, f"comment {what} differs: {x.text!r} in a, {y.text!r} in b")


def _compare_group(a, b, path, report):
    if len(a.children) != len(b.children):
        report.add(path, f"{len(a.children)} children in a, {len(b.children)} in b")

    seen = {}
    for index, (x, y) in enumerate(zip(a.children, b.children)):
        if type(x) is not type(y):
            report.add(path, f"child {index + 1} is {_describe(x)} in a, {_describe(y)} in b")
        elif isinstance(x, Group):
            if x.type != y.type or x.names != y.names:
                report.add(path, f"child {index + 1} is {x.label} in a, {y.label} in b")
                continue
            count = seen.get(x.label, 0)
            seen[x.label] = count + 1
            label = x.label if count == 0 else f"{x.label}[{count}]"
            _compare_group(x, y, f"{path}/{label}", report)
        elif isinstance(x, Attribute):
            if x.name != y.name:
                report.add(path, f"child {index + 1} is attribute {x.name} in a, {y.name} in b")
            else:
                _compare_attribute(x, y, path, report)
        elif isinstance(x, Define):
            if x.names != y.names:
                report.add(path, f"child {index + 1} is {_describe(x)} in a, {_describe(y)} in b")
        elif isinstance(x, Comment):
            if x.text != y.text:
                report.add(path, f"child {index + 1} is comment {x.text!r} in a, {y.text!r} in b")
        else:
            report.add(path, f"child {index + 1} is not a Liberty node: {x!r}")

    for index in range(len(b.children), len(a.children)):
        report.add(path, f"child {index + 1} only in a: {_describe(a.children[index])}")
    for index in range(len(a.children), len(b.children)):
        report.add(path, f"child {index + 1} only in b: {_describe(b.children[index])}")


def compare_trees(a, b, limit=None):
    """Differences between two Liberty trees, empty when they are equal.

    Numbers are compared as floats and other text exactly. With limit, the
    comparison stops after that many differences.
    """
    report = _Report(limit)
    try:
        if a.type != b.type or a.names != b.names:
            report.add("top", f"{a.label} in a, {b.label} in b")
        else:
            _compare_comments(a.preamble, b.preamble, a.label, "before the group", report)
            _compare_group(a, b, a.label, report)
            _compare_comments(a.trailer, b.trailer, a.label, "after the group", report)
    except _Full:
        pass
    return report.lines
