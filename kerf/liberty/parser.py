# --------------------------------------------------------------------------
# parser.py  Liberty parser on a lark LALR grammar
# --------------------------------------------------------------------------
import functools
import gc
import re
from pathlib import Path

from lark import Lark, Token, Transformer
from lark.exceptions import UnexpectedCharacters, UnexpectedInput

from kerf.liberty import LibertyError
from kerf.liberty.model import Complex, Define, Group, Simple

# A backslash at the end of a line joins it to the next, between values and
# inside strings alike. Strings may not hold a bare newline, so an unclosed
# quote is reported on its own line and not at the next quote in the file.
#
# The lexer costs several microseconds a token, so tokens are made large to
# keep the kit file well under 10 s. A name takes the ':' or '(' after it, a
# simple value takes its ';', a run of quoted strings such as the rows of a
# table is one token, and punctuation takes the blanks that follow it.
#
# A quoted value that ends its line needs no ';', as OpenSTA reads it and as
# ihp-sg13g2's SRAM macros write their when and sdf_cond attributes.
#
# A bare value may end in a bus range such as [8:0], as SRAM macro pins do, but
# a range may not start a value or sit inside one. The runs in BARE are
# possessive, so a long word that lacks its ';' fails at once and does not
# backtrack through every way of splitting it.
GRAMMAR = r"""
start: group

group: OPEN [arguments] _BODY item* _RBRACE
?item: group | simple | complex
simple: ATTRIBUTE VALUE
complex: OPEN [arguments] _END
arguments: (STRINGS | BARE) (_COMMA (STRINGS | BARE))*

ATTRIBUTE: WORD BLANKS ":" BLANKS
OPEN: WORD BLANKS "(" BLANKS
VALUE: (STRING | BARE) BLANKS ";" BLANKS | STRING /[ \t]*\r?\n/ BLANKS
STRINGS: STRING (BLANKS "," BLANKS STRING)*
BARE: /[A-Za-z0-9_.+\-!&|*'\[\]<>=^~](?:[A-Za-z0-9_.+\-!&|*'\]<>=^~]++|\[\d+:\d+\](?![A-Za-z0-9_.+\-!&|*'\[\]<>=^~])|\[)*+/

_BODY: ")" BLANKS "{" BLANKS
_END: ")" BLANKS ";" BLANKS
_RBRACE: "}" BLANKS
_COMMA: "," BLANKS

WORD: /[A-Za-z_][A-Za-z0-9_]*/
STRING: /"[^"\\\n]*(?:\\(?:\r?\n|.)[^"\\\n]*)*"/
BLANKS: /(?:[ \t\f\r\n]|\\\r?\n|\/\*[^*]*\*+(?:[^*\/][^*]*\*+)*\/|\/\/[^\n]*)*+/
GAP: /(?:[ \t\f\r\n]|\\\r?\n|\/\*[^*]*\*+(?:[^*\/][^*]*\*+)*\/|\/\/[^\n]*)++/
%ignore GAP
"""

WORD = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
STRING = re.compile(r'"[^"\\\n]*(?:\\(?:\r?\n|.)[^"\\\n]*)*"')
PLAIN_STRING = re.compile(r'"[^"]*"')
STRING_OR_COMMENT = re.compile(STRING.pattern + r"|/\*[^*]*\*+(?:[^*/][^*]*\*+)*/|//[^\n]*")
BARE = re.compile(r"[A-Za-z0-9_.+\-!&|*'\[\]<>=^~]"
                  r"(?:[A-Za-z0-9_.+\-!&|*'\]<>=^~]++"
                  r"|\[\d+:\d+\](?![A-Za-z0-9_.+\-!&|*'\[\]<>=^~])|\[)*+")
VALUE = re.compile(STRING.pattern + "|" + BARE.pattern)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NUMBER_CHARACTERS = re.compile(r"[0-9eE+\-.,\s]*")
CONTINUED = re.compile(r"\\\r?\n")
INDEX = re.compile(r"index_\d+")

# wording of terminals in errors, in the order they are listed
SYMBOLS = {"ATTRIBUTE": "an attribute", "OPEN": "a group", "VALUE": "a value and ';'",
           "STRINGS": "a string", "BARE": "a value", "_COMMA": "','", "_BODY": "') {'",
           "_END": "');'", "_RBRACE": "'}'", "$END": "the end of the file"}


# ----------------------------------------------------------------------------
# values
# ----------------------------------------------------------------------------
def _name(token):
    return WORD.match(token).group()


def _content(text):
    """Text between the quotes, with line continuations taken out."""
    inner = text[1:-1]
    return CONTINUED.sub("", inner) if "\\" in inner else inner


def _word(text):
    return _content(text) if text[0] == '"' else text


def _value(text):
    """Parsed value and quoting of one quoted or bare value."""
    if text[0] == '"':
        return _content(text), True
    if NUMBER.fullmatch(text):
        return float(text), False
    return text, False


def _numbers(text):
    """Floats of a quoted number list, or None if any entry is not a number."""
    if text[0] != '"':
        return None
    # float() alone would also take nan, inf and 1_000
    inner = _content(text)
    if not NUMBER_CHARACTERS.fullmatch(inner):
        return None
    try:
        return [float(entry) for entry in inner.split(",")]
    except ValueError:
        return None


def _table(name, texts):
    """Values of index_N and values attributes as numbers, where they are."""
    rows = [_numbers(text) for text in texts]
    if not rows or any(row is None for row in rows):
        return None
    if name == "values":
        return rows
    if len(rows) == 1:
        return rows[0]
    return None


# ----------------------------------------------------------------------------
# tree to model, called by the parser as each rule closes
# ----------------------------------------------------------------------------
class _Build(Transformer):
    def start(self, children):
        return children[0]

    def arguments(self, tokens):
        texts = []
        for token in tokens:
            if token.type == "STRINGS" and ('\\"' in token or "/" in token):
                pieces = STRING_OR_COMMENT.findall(token)
                texts.extend(piece for piece in pieces if piece[0] == '"')
            elif token.type == "STRINGS":
                texts.extend(PLAIN_STRING.findall(token))
            else:
                texts.append(str(token))
        return texts

    def group(self, children):
        opening, texts, *items = children
        names = [_word(text) for text in texts or ()]
        name = None if not names else names[0] if len(names) == 1 else names
        return Group(_name(opening), name, items, opening.line)

    def simple(self, children):
        attribute, token = children
        text = VALUE.match(token).group()
        value, quoted = _value(text)
        return Simple(_name(attribute), value, quoted, text)

    def complex(self, children):
        name, texts = _name(children[0]), children[1] or []

        if name == "define" and len(texts) == 3:
            return Define(*(_word(text) for text in texts))

        if name == "values" or INDEX.fullmatch(name):
            values = _table(name, texts)
            if values is not None:
                return Complex(name, values, True, texts)

        parsed = [_value(text) for text in texts]
        quoted = all(quoted for value, quoted in parsed if isinstance(value, str))
        return Complex(name, [value for value, _ in parsed], quoted, texts)


@functools.cache
def _lark():
    return Lark(GRAMMAR, parser="lalr", lexer="contextual", transformer=_Build(),
                maybe_placeholders=True)


# ----------------------------------------------------------------------------
# errors
# ----------------------------------------------------------------------------
def _describe(names):
    words = [word for name, word in SYMBOLS.items() if name in names]
    words += sorted(name for name in names if name not in SYMBOLS)
    return ", ".join(words[:-1]) + " or " + words[-1] if len(words) > 1 else "".join(words)


def _owner(stack):
    """Name of the group or attribute the parser was reading."""
    for item in reversed(stack):
        if isinstance(item, Token) and item.type in ("ATTRIBUTE", "OPEN"):
            return _name(item)
    return "the library"


def _open_group(stack):
    """Name and line of the innermost group still open on the parser stack."""
    for position in range(len(stack) - 1, -1, -1):
        item = stack[position]
        if isinstance(item, Token) and item.type == "_BODY":
            break
    else:
        return None, None

    # the opening, then the argument list when there is one
    header = stack[max(position - 2, 0):position]
    opening = next(item for item in header if isinstance(item, Token) and item.type == "OPEN")
    arguments = next((item for item in header if isinstance(item, list)), [])
    return f"{_name(opening)} ({', '.join(arguments)})", opening.line


def _characters(error, text, owner):
    position, line = error.pos_in_stream, error.line
    allowed = error.allowed or set()
    char = text[position]
    if char == '"' and not STRING.match(text, position):
        return line, "string is not closed on its line"
    if "VALUE" in allowed and VALUE.match(text, position):
        found = VALUE.match(text, position).group()
        return line + found.count("\n"), f"';' missing after {owner}"
    if char == ")" and "_END" in allowed:
        return line, f"';' or '{{' missing after {owner}"
    if text.startswith("/*", position):
        return line, "comment is not closed"
    if char == "\\":
        return line, "backslash is not at the end of a line"
    junk = (text[position:position + 40].split() or [char])[0]
    return line, f"unexpected text {junk!r}"


def _message(error, text):
    """Line and wording of a lark error."""
    stack = getattr(error.state, "value_stack", None) or []
    owner = _owner(stack)
    if isinstance(error, UnexpectedCharacters):
        return _characters(error, text, owner)

    token = error.token
    line = token.line if isinstance(token.line, int) else 1
    if token.type == "$END":
        group, opened = _open_group(stack)
        if group:
            return opened, f"group {group} is not closed at the end of the file"
        return line, "no library group"

    found = _name(token) if token.type in ("ATTRIBUTE", "OPEN") else token.strip()
    if "VALUE" in error.expected:
        return token.end_line, f"';' missing after {owner}"
    if error.expected == {"$END"}:
        return line, f"text after the end of the library group: {found!r}"
    return line, f"unexpected {found!r}, expected {_describe(error.expected)}"


# ----------------------------------------------------------------------------
# table sizes
# ----------------------------------------------------------------------------
def _label(group):
    names = group.name if isinstance(group.name, list) else [group.name or ""]
    return f"{group.kind} ({', '.join(names)})"


def _check_table(group, axes, values, where):
    if any(not all(isinstance(value, float) for value in axis) for axis in axes):
        raise LibertyError(f"{where}:{group.line}: {_label(group)} index is not all numbers")
    if not all(isinstance(row, list) for row in values):
        raise LibertyError(f"{where}:{group.line}: {_label(group)} values are not all numbers")

    sizes = [len(axis) for axis in axes]
    if len(sizes) == 1:
        rows, length = 1, sizes[0]
    else:
        rows, length = 1, sizes[-1]
        for size in sizes[:-1]:
            rows *= size
    shape = " by ".join(str(size) for size in sizes)

    if len(values) != rows:
        raise LibertyError(f"{where}:{group.line}: {_label(group)} has {len(values)} rows "
                           f"of values for an index of {shape}")
    for number, row in enumerate(values, 1):
        if len(row) != length:
            raise LibertyError(f"{where}:{group.line}: {_label(group)} values row {number} "
                               f"has length {len(row)} for an index of {shape}")


def check_tables(library, where="<string>"):
    """Every table with index_1 and values must match its index in size."""
    stack = [library]
    while stack:
        group = stack.pop()
        index = {}
        values = None
        for item in group.items:
            if isinstance(item, Group):
                stack.append(item)
            elif isinstance(item, Complex):
                if item.name == "values":
                    values = item.values
                elif INDEX.fullmatch(item.name):
                    index[item.name] = item.values
        if values is None or "index_1" not in index:
            continue
        axes = []
        for number in range(1, 4):
            if f"index_{number}" not in index:
                break
            axes.append(index[f"index_{number}"])
        _check_table(group, axes, values, where)


# ----------------------------------------------------------------------------
# entry points
# ----------------------------------------------------------------------------
def parse(text, path=None):
    """Library group of Liberty TEXT; PATH names the file in errors."""
    where = str(path) if path is not None else "<string>"

    # The collector is held off while the model grows. Its full passes walk
    # every object made so far, which adds about a sixth to a kit file parse.
    collecting = gc.isenabled()
    gc.disable()
    try:
        library = _lark().parse(text)
    except UnexpectedInput as error:
        line, message = _message(error, text)
        raise LibertyError(f"{where}:{line}: {message}") from None
    finally:
        if collecting:
            gc.enable()

    check_tables(library, where)
    return library


def read(path):
    """Library group of the Liberty file at PATH, which must be UTF-8."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise LibertyError(f"{path}:{line}: byte 0x{data[error.start]:02x} is not UTF-8") from None
    return parse(text.removeprefix("\ufeff"), path)
