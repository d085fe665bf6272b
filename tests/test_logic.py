import pytest

from spcorner.logic import Expression, ExpressionError, assignments, when_text

NAMES = ["A", "B", "C"]


def truth_table(function) -> list[bool]:
    return [bool(function(**values)) for values in assignments(NAMES)]


def table_of(text: str) -> list[bool]:
    expression = Expression(text)
    return [expression(values) for values in assignments(NAMES)]


# OPERATORS

@pytest.mark.parametrize("text, function", [
    ("!A", lambda A, B, C: not A),
    ("A'", lambda A, B, C: not A),
    ("A''", lambda A, B, C: A),
    ("A&B", lambda A, B, C: A and B),
    ("A*B", lambda A, B, C: A and B),
    ("A B", lambda A, B, C: A and B),
    ("A|B", lambda A, B, C: A or B),
    ("A+B", lambda A, B, C: A or B),
    ("A^B", lambda A, B, C: A != B),
    ("A|B&C", lambda A, B, C: A or (B and C)),
    ("A+B C", lambda A, B, C: A or (B and C)),
    ("!A&B", lambda A, B, C: (not A) and B),
    ("!(A&B)", lambda A, B, C: not (A and B)),
    ("(A B)'", lambda A, B, C: not (A and B)),
    ("(A+B)*C", lambda A, B, C: (A or B) and C),
    ("A^B|C", lambda A, B, C: (A != B) or C),
    ("0", lambda A, B, C: False),
    ("1", lambda A, B, C: True),
    ("A&1", lambda A, B, C: A),
    ("A|0", lambda A, B, C: A),
    ("!0", lambda A, B, C: True),
    (" ( A * B ) ", lambda A, B, C: A and B),
])
def test_operators(text, function):
    assert table_of(text) == truth_table(function)


def test_xor_binds_tighter_than_and():
    assert table_of("A&B^C") == truth_table(lambda A, B, C: A and (B != C))


def test_names():
    assert Expression("(D * !RESET_B * !Q * Q_N)").names() == {"D", "RESET_B", "Q", "Q_N"}
    assert Expression("1").names() == set()


def test_missing_value_fails():
    with pytest.raises(ExpressionError, match="needs a value for B"):
        Expression("A&B")({"A": 1})


# GARBLED EXPRESSIONS

@pytest.mark.parametrize("text", ["", "  ", "A &", "& A", "(A|B", "A|B)", "()", "A $ B", "A!", "A | | B", "A-B"])
def test_garbled_expression_fails(text):
    with pytest.raises(ExpressionError):
        Expression(text)


# WHEN STRINGS

def test_when_text():
    assert when_text({"CLK": 0, "D": 1, "Q": 1}, ["CLK", "D", "Q"]) == "!CLK&D&Q"
