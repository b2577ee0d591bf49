# --------------------------------------------------------------------------
# test_expression.py  Liberty function parser
# --------------------------------------------------------------------------
import itertools

import pytest

from kerf.expression import ExpressionError, evaluate, parse

PINS = ("A", "B", "C")


def levels():
    for values in itertools.product((0, 1), repeat=len(PINS)):
        yield dict(zip(PINS, values))


def same(text, model):
    tree = parse(text, PINS)
    return all(evaluate(tree, level) == int(model(**level)) for level in levels())


# ----------------------------------------------------------------------------
# good forms
# ----------------------------------------------------------------------------
FORMS = {
    "A&B":     lambda A, B, C: A and B,
    "A*B":     lambda A, B, C: A and B,
    "A B":     lambda A, B, C: A and B,
    "(A)(B)":  lambda A, B, C: A and B,
    "A|B":     lambda A, B, C: A or B,
    "A+B":     lambda A, B, C: A or B,
    "A^B":     lambda A, B, C: A != B,
    "!A":      lambda A, B, C: not A,
    "A'":      lambda A, B, C: not A,
    "(A&B)'":  lambda A, B, C: not (A and B),
    "0":       lambda A, B, C: False,
    "1":       lambda A, B, C: True,
    "A&1|0":   lambda A, B, C: A,
    " ( A ) ": lambda A, B, C: A,
}


@pytest.mark.parametrize("text", FORMS)
def test_operator_forms(text):
    assert same(text, FORMS[text])


# OpenSTA's order: inversion, juxtaposition, XOR, AND, OR
ORDER = {
    "A|B&C":   lambda A, B, C: A or (B and C),
    "A+B C":   lambda A, B, C: A or (B and C),
    "A&B^C":   lambda A, B, C: A and (B != C),
    "A^B&C":   lambda A, B, C: (A != B) and C,
    "A B^C":   lambda A, B, C: (A and B) != C,
    "A^B C":   lambda A, B, C: A != (B and C),
    "!A&B":    lambda A, B, C: (not A) and B,
    "A'B":     lambda A, B, C: (not A) and B,
    "!(A|B)C": lambda A, B, C: not (A or B) and C,
}


@pytest.mark.parametrize("text", ORDER)
def test_precedence(text):
    assert same(text, ORDER[text])


def test_any_name_without_pins():
    assert parse("IQ_N & bus[3] | x.y") == (
        "or", ("and", ("pin", "IQ_N"), ("pin", "bus[3]")), ("pin", "x.y"))


# ----------------------------------------------------------------------------
# refused forms
# ----------------------------------------------------------------------------
REFUSED = {
    # brackets
    "(A&B":    "bracket opened at column 1 is never closed",
    "A&(B":    "bracket opened at column 3 is never closed",
    "A&B)":    "closes a bracket at column 4",
    ")A":      "closes a bracket at column 1",
    "A&()":    "empty brackets at column 3",

    # pins
    "A&D":     "names D, which is not one of A, B, C",
    "a":       "names a",
    "10":      "'10' at column 1 is neither a pin nor the constant 0 or 1",
    "2":       "neither a pin nor the constant",

    # operators Liberty lacks
    "~A":      "Liberty has no operator '~'",
    "A&&B":    "Liberty has no operator '&&'",
    "A||B":    "Liberty has no operator '||'",
    "A==B":    "Liberty has no operator '=='",
    "A!=B":    "Liberty has no operator '!='",
    "A-B":     "Liberty has no operator '-'",
    "A\nB":    "Liberty has no operator '\\n'",

    # dangling operators
    "A&":      "ends on operator & at column 2",
    "A|":      "ends on operator |",
    "!":       "ends on operator !",
    "&A":      "operator & at column 1 has no left operand",
    "^A":      "operator ^ at column 1 has no left operand",
    "'A":      "operator ' at column 1 has no left operand",
    "(|A)":    "operator | at column 2 has no left operand",
    "A|&B":    "operator & at column 3 follows operator |",
    "(A+)":    "operator + at column 3 has no right operand",

    # one inversion a term, as OpenSTA reads it
    "!!A":     "inverts a term twice at column 2",
    "A''":     "inverts a term twice at column 3",
    "!A'":     "inverts a term twice at column 3",

    # empty
    "":        "is empty",
    " \t":     "is empty",
}


@pytest.mark.parametrize("text", REFUSED)
def test_refused(text):
    with pytest.raises(ExpressionError) as caught:
        parse(text, PINS)
    assert REFUSED[text] in str(caught.value)
