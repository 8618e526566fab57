import csv
import io
import os
import re
from pathlib import Path

from .parser import BARE, ITEM, NAME, STRING
from .tree import Attribute, Comment, Define, Group

INDENT = "    "
WIDTH = 120  # a longer complex attribute is split one value a line; values always are

_NAME_RX = re.compile(NAME)
_ITEM_RX = re.compile(ITEM)
_DEFINE_RX = re.compile(f"{STRING}|{BARE}")
_QUOTED_TEXT = re.compile(r'(?:[^"\\\n]|\\.)*')
_BLOCK_COMMENT = re.compile(r"/\*(?:(?!\*/).)*\*/", re.S)
_LINE_COMMENT = re.compile(r"//[^\n]*")


class _Unwritable(Exception):
    def __init__(self, reason):
        super().__init__(reason)
        self.reason = reason
        self.path = []


def _check_name(name, what):
    if not isinstance(name, str) or not _NAME_RX.fullmatch(name):
        raise _Unwritable(f"{what} {name!r} is not a Liberty name")


def _check_item(value, what):
    if not isinstance(value, str) or not _ITEM_RX.fullmatch(value):
        raise _Unwritable(f"{what} holds {value!r}, which is neither a quoted string nor a bare word")


def _group_head(group):
    _check_name(group.type, "group type")
    for name in group.names:
        if not isinstance(name, str) or not _QUOTED_TEXT.fullmatch(name):
            raise _Unwritable(f"{group.type} group name {name!r} cannot be quoted")
    names = ", ".join(f'"{name}"' for name in group.names)
    return f"{group.type} ({names}) {{"


def _comment(comment, pad):
    text = comment.text
    if not isinstance(text, str) or not (_BLOCK_COMMENT.fullmatch(text) or _LINE_COMMENT.fullmatch(text)):
        raise _Unwritable(f"comment {text!r} is not a /* */ or // comment")
    return f"{pad}{text}\n"


def _attribute(attribute, pad):
    name = attribute.name
    _check_name(name, "attribute")
    if not attribute.complex:
        _check_item(attribute.values, name)
        return f"{pad}{name} : {attribute.values};\n"

    values = attribute.values
    if not isinstance(values, (list, tuple)):
        raise _Unwritable(f"complex attribute {name} holds {values!r}, not a list")
    for value in values:
        _check_item(value, name)
    single = f"{pad}{name}({', '.join(values)});"
    if len(values) < 2 or (name != "values" and len(single) <= WIDTH):
        return single + "\n"
    inner = pad + INDENT
    return f"{pad}{name}({values[0]}, \\\n" + "".join(
        f"{inner}{value}, \\\n" for value in values[1:-1]) + f"{inner}{values[-1]});\n"


def _define(define, pad):
    for name in define.names:
        if not isinstance(name, str) or not _DEFINE_RX.fullmatch(name):
            raise _Unwritable(f"define holds {name!r}")
    return f"{pad}define({','.join(define.names)});\n"


def _chunks(group, depth=0):
    """Yield the text of a group in pieces of about one cell."""
    pad = INDENT * depth
    inner = INDENT * (depth + 1)
    try:
        parts = [f"{pad}{_group_head(group)}\n"]
        for child in group.children:
            if isinstance(child, Group):
                if depth == 0:
                    yield "".join(parts)
                    parts = []
                    yield from _chunks(child, depth + 1)
                else:
                    parts.extend(_chunks(child, depth + 1))
            elif isinstance(child, Attribute):
                parts.append(_attribute(child, inner))
            elif isinstance(child, Define):
                parts.append(_define(child, inner))
            elif isinstance(child, Comment):
                parts.append(_comment(child, inner))
            else:
                raise _Unwritable(f"child {child!r} is not a Liberty node")
        parts.append(f"{pad}}}\n")
        yield "".join(parts)
    except _Unwritable as error:
        error.path.insert(0, group.label if isinstance(group, Group) else repr(group))
        raise


def _document(group, header_comment=None):
    if not isinstance(group, Group):
        raise ValueError(f"cannot write {group!r}: the top of a Liberty file is a group")
    if header_comment is not None:
        if "*/" in header_comment:
            raise ValueError("the header comment cannot hold '*/'")
        lines = header_comment.splitlines() or [""]
        yield "/*\n" + "".join(f" * {line}".rstrip() + "\n" for line in lines) + " */\n"
    try:
        for comment in group.preamble:
            yield _comment(comment, "")
        yield from _chunks(group)
        for comment in group.trailer:
            yield _comment(comment, "")
    except _Unwritable as error:
        where = "/".join(error.path) or group.label
        raise ValueError(f"cannot write {where}: {error.reason}") from None


# PUBLIC API

def write_csv(path, columns, rows):
    """A report as CSV, written atomically into a folder made if missing; rows are lists or dicts."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.StringIO()
    rows = list(rows)
    if rows and isinstance(rows[0], dict):
        writer = csv.DictWriter(buffer, fieldnames=columns)
        writer.writeheader()
    else:
        writer = csv.writer(buffer)
        writer.writerow(columns)
    writer.writerows(rows)
    return write_atomic(path, [buffer.getvalue()])


def write_text(group, header_comment=None):
    return "".join(_document(group, header_comment))


def write_atomic(path, chunks, binary=False):
    """Write chunks through a temporary file in the same folder, renamed into place."""
    path = Path(path)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    descriptor = os.open(temporary, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666)
    try:
        mode = {"mode": "wb"} if binary else {"mode": "w", "encoding": "utf-8", "newline": "\n"}
        with os.fdopen(descriptor, **mode) as handle:
            for chunk in chunks:
                handle.write(chunk)
            handle.flush()
            os.fsync(handle.fileno())
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise
    return path


def write_file(group, path, header_comment=None):
    """Write a Liberty tree atomically."""
    return write_atomic(path, _document(group, header_comment))
