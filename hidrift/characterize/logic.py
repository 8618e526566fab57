import itertools
import re


class ExpressionError(ValueError):
    pass


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|*+^()'01])|(\S))")


def _tokens(text):
    out = []
    for name, symbol, bad in TOKEN.findall(text):
        if bad:
            raise ExpressionError(f"unexpected {bad!r} in {text!r}")
        out.append(name or symbol)
    return out


class _Parser:
    # Liberty function syntax: ! and trailing ' invert, & * and juxtaposition are and, | + are or, ^ is xor
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.pos = 0

    def peek(self):
        return self.tokens[self.pos] if self.pos < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.pos += 1
        return token

    def parse(self):
        if not self.tokens:
            raise ExpressionError("empty expression")
        node = self.parse_or()
        if self.peek() is not None:
            raise ExpressionError(f"unexpected {self.peek()!r} in {self.text!r}")
        return node

    def parse_or(self):
        node = self.parse_xor()
        while self.peek() in ("|", "+"):
            self.take()
            node = ("or", node, self.parse_xor())
        return node

    def parse_xor(self):
        node = self.parse_and()
        while self.peek() == "^":
            self.take()
            node = ("xor", node, self.parse_and())
        return node

    def parse_and(self):
        node = self.parse_not()
        while self.peek() in ("&", "*") or (self.peek() not in (None, "|", "+", "^", ")", "'")):
            if self.peek() in ("&", "*"):
                self.take()
            node = ("and", node, self.parse_not())
        return node

    def parse_not(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.parse_not())
        node = self.parse_atom()
        while self.peek() == "'":
            self.take()
            node = ("not", node)
        return node

    def parse_atom(self):
        token = self.take()
        if token is None:
            raise ExpressionError(f"expression {self.text!r} ends too early")
        if token == "(":
            node = self.parse_or()
            if self.take() != ")":
                raise ExpressionError(f"unbalanced parenthesis in {self.text!r}")
            return node
        if token in ("0", "1"):
            return ("const", token == "1")
        if re.match(r"[A-Za-z_]", token):
            return ("pin", token)
        raise ExpressionError(f"unexpected {token!r} in {self.text!r}")


def parse(text):
    return _Parser(text).parse()


def names(node):
    kind = node[0]
    if kind == "pin":
        return {node[1]}
    if kind == "const":
        return set()
    return set().union(*(names(child) for child in node[1:]))


def evaluate(node, values):
    kind = node[0]
    if kind == "pin":
        if node[1] not in values:
            raise ExpressionError(f"no value for pin {node[1]}")
        return bool(values[node[1]])
    if kind == "const":
        return node[1]
    if kind == "not":
        return not evaluate(node[1], values)
    left, right = evaluate(node[1], values), evaluate(node[2], values)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


def side_states(inputs, related_pin, when=None):
    """Every state of the other inputs that `when` allows, as dicts of 0 and 1."""
    others = [pin for pin in inputs if pin != related_pin]
    condition = parse(when) if when else None
    if condition is not None:
        unknown = names(condition) - set(others)
        if unknown:
            raise ExpressionError(f"when {when!r} names {sorted(unknown)}, which are not other inputs")
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        if condition is None or evaluate(condition, state):
            states.append(state)
    if not states:
        raise ExpressionError(f"when {when!r} allows no state of {others}")
    return states
