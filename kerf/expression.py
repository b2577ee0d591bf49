# --------------------------------------------------------------------------
# expression.py  Liberty boolean functions, parsed and evaluated
# --------------------------------------------------------------------------
import re


class ExpressionError(ValueError):
    pass


# Pin names take dots and bus brackets as OpenSTA's lexer does. Doubled
# operators from other languages are caught whole so the message quotes them.
_TOKEN = re.compile(r"""
    (?P<blank>[ \t\r]+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_.\[\]]*)
  | (?P<number>[0-9][A-Za-z0-9_.\[\]]*)
  | (?P<foreign>&&|\|\||==|!=|\*\*|\+\+|\^\^)
  | (?P<operator>[()!'&*|+^])
  | (?P<other>.)
""", re.X | re.S)


def _tokens(text):
    tokens = []
    for match in _TOKEN.finditer(text):
        kind = match.lastgroup
        column = match.start() + 1
        if kind == "blank":
            continue
        if kind == "other" and match.group().isalnum():
            raise ExpressionError(f"{match.group()!r} at column {column} cannot stand in a pin "
                                  "name")
        if kind in ("foreign", "other"):
            raise ExpressionError(f"Liberty has no operator {match.group()!r} (column {column})")
        if kind == "number" and match.group() not in ("0", "1"):
            raise ExpressionError(f"{match.group()!r} at column {column} is neither a pin nor "
                                  "the constant 0 or 1")
        tokens.append((kind, match.group(), column))
    return tokens


class _Parser:
    """Recursive descent, loosest first: OR, AND, XOR, juxtaposition, inversion.

    The order is OpenSTA's: XOR binds tighter than an explicit AND, and a
    blank between two terms tighter than either. OpenSTA reads one inversion
    a term, so !!A and A'' are refused although they mean A.
    """

    def __init__(self, text, pins):
        self.tokens = _tokens(text)
        self.index = 0
        self.pins = pins

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def at(self, *texts):
        token = self.peek()
        return token is not None and token[0] == "operator" and token[1] in texts

    def take(self):
        token = self.peek()
        self.index += 1
        return token

    def parse(self):
        if not self.tokens:
            raise ExpressionError("is empty")
        tree = self.either()
        if self.peek() is not None:
            self.stray()
        return tree

    def either(self):
        tree = self.both()
        while self.at("|", "+"):
            self.take()
            tree = ("or", tree, self.both())
        return tree

    def both(self):
        tree = self.differ()
        while self.at("&", "*"):
            self.take()
            tree = ("and", tree, self.differ())
        return tree

    def differ(self):
        tree = self.adjacent()
        while self.at("^"):
            self.take()
            tree = ("xor", tree, self.adjacent())
        return tree

    def adjacent(self):
        tree = self.term()
        while self.peek() is not None and (self.peek()[0] in ("name", "number")
                                           or self.at("(", "!")):
            tree = ("and", tree, self.term())
        return tree

    def term(self):
        if self.at("!"):
            self.take()
            if self.at("!"):
                self.twice()
            tree = ("not", self.primary())
            if self.at("'"):
                self.twice()
            return tree
        tree = self.primary()
        if self.at("'"):
            self.take()
            tree = ("not", tree)
        return tree

    def primary(self):
        token = self.peek()
        if token is None or token[0] == "operator" and token[1] != "(":
            self.missing()
        kind, text, column = self.take()
        if kind == "number":
            return ("constant", int(text))
        if kind == "name":
            if self.pins is not None and text not in self.pins:
                raise ExpressionError(f"names {text}, which is not one of "
                                      f"{', '.join(self.pins)}")
            return ("pin", text)
        tree = self.either()
        if not self.at(")"):
            if self.peek() is None:
                raise ExpressionError(f"bracket opened at column {column} is never closed")
            self.stray()
        self.take()
        return tree

    def missing(self):
        """Raise for an operand wanted where the text ends or an operator stands."""
        before = self.tokens[self.index - 1] if self.index else None
        token = self.peek()
        if token is None:
            if before[1] == "(":
                raise ExpressionError(f"bracket opened at column {before[2]} is never closed")
            raise ExpressionError(f"ends on operator {before[1]} at column {before[2]}")
        if token[1] == ")":
            if before is not None and before[1] == "(":
                raise ExpressionError(f"empty brackets at column {before[2]}")
            if before is None:
                raise ExpressionError(f"closes a bracket at column {token[2]} that none opened")
            raise ExpressionError(f"operator {before[1]} at column {before[2]} has no right "
                                  "operand")
        if before is None or before[1] == "(":
            raise ExpressionError(f"operator {token[1]} at column {token[2]} has no left operand")
        raise ExpressionError(f"operator {token[1]} at column {token[2]} follows operator "
                              f"{before[1]}")

    def stray(self):
        """Raise for a token that no rule takes: a closing bracket or a second '."""
        token = self.peek()
        if token[1] == ")":
            raise ExpressionError(f"closes a bracket at column {token[2]} that none opened")
        self.twice()

    def twice(self):
        raise ExpressionError(f"inverts a term twice at column {self.peek()[2]}, which OpenSTA "
                              "does not read")


def parse(text, pins=None):
    """Tree of the Liberty function TEXT, each name one of PINS when given.

    A tree is ("pin", name), ("constant", 0 or 1), ("not", tree) or
    (operator, left, right) with operator one of and, or, xor.
    """
    return _Parser(text, list(pins) if pins is not None else None).parse()


def evaluate(tree, levels):
    """Level, 0 or 1, of TREE with each pin at its level in LEVELS."""
    kind = tree[0]
    if kind == "pin":
        return int(bool(levels[tree[1]]))
    if kind == "constant":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    left = evaluate(tree[1], levels)
    right = evaluate(tree[2], levels)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right
