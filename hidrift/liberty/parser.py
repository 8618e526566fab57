import gc
import re
from functools import cache
from pathlib import Path

from lark import Lark, Token, Transformer
from lark.exceptions import UnexpectedInput
from lark.lexer import Lexer

from .tree import Attribute, Comment, Define, Group


class LibertyError(ValueError):
    def __init__(self, filename, line, text, message):
        super().__init__(filename, line, text, message)
        self.filename = filename
        self.line = line
        self.text = text
        self.message = message

    def __str__(self):
        return f"{self.filename}:{self.line}: {self.message}: {self.text}"


# STATEMENT SYNTAX

NAME = r"[A-Za-z_][A-Za-z0-9_]*"
STRING = r'"[^"\\\n]*(?:\\.[^"\\\n]*)*"'
BARE = r'[^\s"(),;:{}\\]+'
ITEM = f"(?:{STRING}|{BARE})"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

_GAP = r"[ \t]*(?:\\\r?\n[ \t]*)*"  # blanks and backslash continuations inside a statement
_ITEMS = f"{_GAP}(?:{ITEM}{_GAP}(?:,{_GAP}{ITEM}{_GAP})*)?"
_END = r"[ \t]*(?:;|(?=\r?\n|\Z))"  # a simple attribute may leave out its semicolon at the end of a line

_STATEMENT = re.compile(
    r"\s*(?:"
    r"(/\*(?s:.*?)\*/|//[^\n]*)"
    rf"|({NAME})[ \t]*(?:\(({_ITEMS})\)(?:(\s*\{{)|[ \t]*;)|:[ \t]*({ITEM}){_END})"
    r"|(\})"
    r")"
)
_ITEM_RX = re.compile(ITEM)
_NAME_RX = re.compile(NAME)
_BARE_RX = re.compile(BARE)
_NUMBER_RX = re.compile(NUMBER)
_NUMBER_LIST = re.compile(rf'"[ \t]*{NUMBER}(?:[ \t]*,[ \t]*{NUMBER})*[ \t]*"')
_LOOKS_NUMERIC = re.compile(r"[-+]?\.?\d")

TABLE_ATTRIBUTES = frozenset(("index_1", "index_2", "index_3", "index_4", "values"))


class _Source:
    __slots__ = ("text", "filename", "misaligned")

    def __init__(self, text, filename):
        self.text = text
        self.filename = filename
        self.misaligned = None  # first brace that breaks the indentation, for error messages


# ERROR LOCATION

def _line_of(text, position):
    return text.count("\n", 0, position) + 1


def _line_text(text, position):
    first = text.rfind("\n", 0, position) + 1
    last = text.find("\n", position)
    if last < 0:
        last = len(text)
    line = text[first:last].strip()
    return line if len(line) <= 100 else line[:97] + "..."


def _fault(source, position, message, text=None):
    position = min(position, len(source.text))
    if position == len(source.text) and position > 0:
        position -= 1
    if text is None:
        text = _line_text(source.text, position)
    return LibertyError(source.filename, _line_of(source.text, position), text, message)


def _skip_blanks(text, position):
    while position < len(text) and text[position] in " \t":
        position += 1
    return position


def _skip_gap(text, position):
    while position < len(text):
        if text[position] in " \t":
            position += 1
        elif text.startswith("\\\n", position):
            position += 2
        elif text.startswith("\\\r\n", position):
            position += 3
        else:
            break
    return position


def _scan_item(source, position, statement):
    """Return the end of the string or bare word at position, or raise at its fault."""
    text = source.text
    if position >= len(text):
        raise _fault(source, position, f"the file ends inside {statement}")
    if text[position] == '"':
        cursor = position + 1
        while cursor < len(text):
            char = text[cursor]
            if char == "\\" and cursor + 1 < len(text) and text[cursor + 1] != "\n":
                cursor += 2
            elif char == '"':
                return cursor + 1
            elif char == "\n":
                raise _fault(source, cursor - 1, f"quoted string not closed on its line in {statement}")
            else:
                cursor += 1
        raise _fault(source, cursor, f"the file ends inside a quoted string in {statement}")
    match = _BARE_RX.match(text, position)
    if match is None:
        if text[position] in "\r\n":
            raise _fault(source, position - 1, f"line ends inside {statement} without a continuation backslash")
        raise _fault(source, position, f"expected a value in {statement}")
    return match.end()


def _diagnose(source, position):
    """Find the character at which the statement at position goes wrong."""
    text = source.text
    while position < len(text) and text[position].isspace():
        position += 1
    if text.startswith("/*", position):
        raise _fault(source, position, "comment is not closed")
    name = _NAME_RX.match(text, position)
    if name is None:
        raise _fault(source, position, "expected an attribute, a group or '}'")
    statement = name.group()
    cursor = _skip_blanks(text, name.end())

    if text.startswith(":", cursor):
        cursor = _skip_blanks(text, cursor + 1)
        cursor = _skip_blanks(text, _scan_item(source, cursor, statement))
        raise _fault(source, cursor, f"expected ';' after the value of {statement}")

    if not text.startswith("(", cursor):
        raise _fault(source, cursor, f"expected ':' or '(' after {statement}")
    cursor = _skip_gap(text, cursor + 1)
    if not text.startswith(")", cursor):
        while True:
            cursor = _skip_gap(text, _scan_item(source, cursor, statement))
            if text.startswith(",", cursor):
                cursor = _skip_gap(text, cursor + 1)
            elif text.startswith(")", cursor):
                break
            elif cursor >= len(text):
                raise _fault(source, cursor, f"the file ends inside {statement}")
            elif text[cursor] in "\r\n":
                raise _fault(source, cursor - 1, f"line ends inside {statement} without a continuation backslash")
            else:
                raise _fault(source, cursor, f"expected ',' or ')' in {statement}")
    cursor = _skip_blanks(text, cursor + 1)
    if cursor >= len(text):
        raise _fault(source, cursor, f"the file ends inside {statement}")
    raise _fault(source, cursor, f"expected ';' or '{{' after {statement}(...)")


def _bad_number(source, start, end, statement):
    """Raise at the first malformed number among the items of text[start:end]."""
    text = source.text
    table = statement in TABLE_ATTRIBUTES
    for item in _ITEM_RX.finditer(text, start, end):
        value = item.group()
        if not value.startswith('"'):
            if table:
                raise _fault(source, item.start(), f"{statement} takes quoted lists of numbers", value)
            if not _LOOKS_NUMERIC.match(value) or _NUMBER_RX.fullmatch(value):
                continue
            number = _NUMBER_RX.match(value)
            raise _fault(source, item.start() + number.end(), f"bad number in {statement}", value)
        if not table:
            continue
        offset = item.start() + 1
        for piece in value[1:-1].split(","):
            stripped = piece.strip()
            lead = offset + len(piece) - len(piece.lstrip())
            if not stripped:
                raise _fault(source, lead, f"empty number in {statement}", value)
            if not _NUMBER_RX.fullmatch(stripped):
                number = _NUMBER_RX.match(stripped)
                bad = lead + (number.end() if number else 0)
                raise _fault(source, bad, f"bad number in {statement}", stripped)
            offset += len(piece) + 1
    raise _fault(source, start, f"bad number in {statement}")


# LEXER

class _Statement(Token):
    """A token for one whole statement; value holds its tree node."""

    __slots__ = ()


_new_string = str.__new__


def _token(kind, name, start, line, node):
    token = _new_string(_Statement, name)
    token.type = kind
    token.value = node
    token.start_pos = start
    token.line = line
    token.column = token.end_line = token.end_column = token.end_pos = None
    return token


def _statements(source):
    text = source.text
    match = _STATEMENT.match
    findall = _ITEM_RX.findall
    number_list = _NUMBER_LIST.fullmatch
    looks_numeric = _LOOKS_NUMERIC.match
    number = _NUMBER_RX.fullmatch
    names = {}
    stack = []  # open groups with the indentation of their heads

    line = 1
    counted = 0
    position = 0
    size = len(text)
    while True:
        found = match(text, position)
        if found is None:
            rest = text[position:]
            if rest.strip():
                raise _diagnose(source, position)
            break
        comment, name, items, opened, value, close = found.groups()
        start = found.start(2) if name else found.start(1) if comment else found.start(6)
        line += text.count("\n", counted, start)
        counted = start
        position = found.end()

        if name:
            name = names.setdefault(name, name)
            if value is not None:
                if value[0] != '"' and looks_numeric(value) and not number(value):
                    raise _bad_number(source, found.start(5), found.end(5), name)
                token = _token("SIMPLE", name, start, line, Attribute(name, value, False, line))
            elif opened:
                group = Group(name, [item[1:-1] if item[0] == '"' else item for item in findall(items)],
                              None, line)
                indent = _indent(text, start)
                if source.misaligned is None and stack and indent is not None:
                    parent, parent_indent = stack[-1]
                    if parent_indent is not None and indent <= parent_indent:
                        source.misaligned = _fault(
                            source, start,
                            f"braces do not balance; {group.label} opens inside {parent.label} from line "
                            f"{parent.line} but is indented like it, so a '}}' is missing before it")
                stack.append((group, indent))
                token = _token("GROUP", name, start, line, group)
            else:
                arguments = findall(items)
                if name in TABLE_ATTRIBUTES:
                    if not arguments:
                        raise _fault(source, start, f"{name} needs at least one quoted list of numbers")
                    for argument in arguments:
                        if not number_list(argument):
                            raise _bad_number(source, found.start(3), found.end(3), name)
                else:
                    for argument in arguments:
                        if argument[0] != '"' and looks_numeric(argument) and not number(argument):
                            raise _bad_number(source, found.start(3), found.end(3), name)
                if name == "define":
                    token = _token("DEFINE", name, start, line, Define(arguments, line))
                else:
                    token = _token("COMPLEX", name, start, line, Attribute(name, arguments, True, line))
        elif close:
            if not stack:
                if source.misaligned:
                    raise source.misaligned
                raise _fault(source, start, "closing brace with no open group")
            group, indent = stack.pop()
            if source.misaligned is None:
                here = _indent(text, start)
                if indent is not None and here is not None and here != indent:
                    source.misaligned = _fault(
                        source, start,
                        f"braces do not balance; this '}}' closes {group.label} from line {group.line}, "
                        f"which is indented differently")
            token = _token("RBRACE", "}", start, line, None)
        else:
            token = _token("COMMENT", "comment", start, line, Comment(comment, line))
        yield token

    if stack:
        if source.misaligned:
            raise source.misaligned
        group = stack[-1][0]
        raise LibertyError(source.filename, group.line, group.label,
                           f"{group.type} group is not closed before the end of the file")
    if size == 0:
        raise LibertyError(source.filename, 1, "", "the file is empty")


def _indent(text, start):
    """Column of a statement that opens its line, else None."""
    first = text.rfind("\n", 0, start) + 1
    if text[first:start].strip():
        return None
    return start - first


class _StatementLexer(Lexer):
    __future_interface__ = 2

    def __init__(self, lexer_conf):
        pass

    def lex(self, lexer_state, parser_state):
        return _statements(lexer_state.text)


class _Builder(Transformer):
    def body(self, children):
        if len(children) == 1:
            item = children[0]
            return [item.value if item.__class__ is _Statement else item]
        members, item = children
        members.append(item.value if item.__class__ is _Statement else item)
        return members

    def group(self, children):
        group = children[0].value
        if len(children) == 3:
            group.children = children[1]
        return group

    def start(self, children):
        library = next(child for child in children if isinstance(child, Group))
        position = children.index(library)
        library.preamble = [child.value for child in children[:position]]
        library.trailer = [child.value for child in children[position + 1:]]
        return library


@cache
def _parser():
    grammar = (Path(__file__).with_name("grammar.lark")).read_text()
    return Lark(grammar, parser="lalr", lexer=_StatementLexer, transformer=_Builder())


# PUBLIC API

def parse_text(text, filename="<text>"):
    source = _Source(text, str(filename))
    # The tree holds no cycles, and the collector would rescan every node many
    # times while a large file is read, so it is held off during the parse.
    collecting = gc.isenabled()
    gc.disable()
    try:
        return _parser().parse(source)
    except UnexpectedInput as error:
        if source.misaligned:
            raise source.misaligned from None
        token = getattr(error, "token", None)
        if token is None or token.type in ("$END", "<EOF>"):
            raise LibertyError(source.filename, _line_of(text, len(text.rstrip())), "",
                               "no library group in the file") from None
        kinds = {"SIMPLE": "attribute", "COMPLEX": "attribute", "DEFINE": "define",
                 "GROUP": "group", "RBRACE": "closing brace", "COMMENT": "comment"}
        kind = kinds.get(token.type, token.type)
        raise LibertyError(source.filename, token.line, _line_text(text, token.start_pos),
                           f"{kind} outside the library group") from None
    finally:
        if collecting:
            gc.enable()


def parse_file(path):
    path = Path(path)
    data = path.read_bytes()
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise LibertyError(str(path), line, repr(data[error.start:error.start + 8]),
                           "bytes that are not UTF-8") from None
    return parse_text(text, filename=str(path))
