# ----------------------------------------------------------------------------
# test_logic.py  Liberty functions, senses and side states
# ----------------------------------------------------------------------------
import inspect
import itertools

import pytest

from vulpine import VulpineError
from vulpine.drivers.logic import Function, sense, side_states

WHERE = "test_cell pin Y"


def truth(function):
    return [function(dict(zip(function.inputs, levels))) for levels in itertools.product((0, 1), repeat=len(function.inputs))]


# Parsing and evaluation
@pytest.mark.parametrize("text, expected", [
    ("!A",                lambda A: not A),
    ("A'",                lambda A: not A),
    ("(A)''",             lambda A: A),
    ("A & B",             lambda A, B: A and B),
    ("A * B",             lambda A, B: A and B),
    ("A B",               lambda A, B: A and B),
    ("A (B)",             lambda A, B: A and B),
    ("A !B",              lambda A, B: A and not B),
    ("A | B",             lambda A, B: A or B),
    ("A + B",             lambda A, B: A or B),
    ("A ^ B",             lambda A, B: A != B),
    ("A | B & C",         lambda A, B, C: A or (B and C)),
    ("A B + C",           lambda A, B, C: (A and B) or C),
    ("A ^ B & C",         lambda A, B, C: (A != B) and C),
    ("!A ^ B",            lambda A, B: (not A) != B),
    ("(A | B) & C",       lambda A, B, C: (A or B) and C),
    ("!((A1&A2) | B1)",   lambda A1, A2, B1: not ((A1 and A2) or B1)),
    ("(A0&!S) | (A1&S)",  lambda A0, S, A1: A1 if S else A0),
    ("(A+B)'*C",          lambda A, B, C: (not (A or B)) and C),
    ("  A_1   &B2  ",     lambda A_1, B2: A_1 and B2),
])
def test_parses_and_evaluates(text, expected):
    function = Function(text, WHERE)

    assert function.inputs == tuple(inspect.signature(expected).parameters)
    assert truth(function) == [bool(expected(*levels)) for levels in itertools.product((0, 1), repeat=len(function.inputs))]


def test_a_missing_level_raises():
    with pytest.raises(VulpineError, match=f"{WHERE}.*B"):
        Function("A & B", WHERE)({"A": 1})


# Senses
@pytest.mark.parametrize("text, pin, expected", [
    ("!A",                 "A",  "negative_unate"),
    ("A",                  "A",  "positive_unate"),
    ("A & B",              "B",  "positive_unate"),
    ("!((A1&A2) | B1)",    "A2", "negative_unate"),
    ("!((A1&A2) | B1)",    "B1", "negative_unate"),
    ("(A0&!S) | (A1&S)",   "S",  "non_unate"),
    ("(A0&!S) | (A1&S)",   "A0", "positive_unate"),
    ("A ^ B",              "A",  "non_unate"),
])
def test_sense(text, pin, expected):
    function = Function(text, WHERE)

    assert sense(function, pin, function.inputs) == expected


def test_sense_of_a_pin_the_output_ignores_raises():
    function = Function("A & (B | !B)", WHERE)

    with pytest.raises(VulpineError, match=f"{WHERE}.*B"):
        sense(function, "B", function.inputs)


# Side states
@pytest.mark.parametrize("pin, expected", [
    ("A1", [{"A2": 1, "B1": 0}]),
    ("A2", [{"A1": 1, "B1": 0}]),
    ("B1", [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]),
])
def test_side_states_of_a21oi(pin, expected):
    function = Function("!((A1 & A2) | B1)", WHERE)

    assert side_states(function, pin, function.inputs) == expected


# Garbled functions
@pytest.mark.parametrize("text", [
    "(A & B",
    "((A | B) & C",
    "A & $B",
    "",
    "   ",
    "A &",
    "A |",
    "A ^",
    "!",
    "A)",
    "& A",
    "A & () ",
], ids=["unclosed", "unclosed nested", "stray character", "empty", "blank",
        "trailing and", "trailing or", "trailing xor", "lone not", "extra close", "leading and", "empty parentheses"])
def test_garbled_functions_raise_naming_where(text):
    with pytest.raises(VulpineError, match=WHERE):
        Function(text, WHERE)
