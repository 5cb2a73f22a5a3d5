import pytest

from char import boolexpr


def truth(text, pins):
    function = boolexpr.Function(text)
    return [function(state) for state in boolexpr.states(pins)]


# PARSING AND EVALUATION
# Rows run over states in binary order, with the first pin as the most significant bit
@pytest.mark.parametrize("text, pins, rows", [
    ("!A", ["A"], [1, 0]),
    ("A'", ["A"], [1, 0]),
    ("!(A&B)", ["A", "B"], [1, 1, 1, 0]),
    ("A B", ["A", "B"], [0, 0, 0, 1]),
    ("A^B", ["A", "B"], [0, 1, 1, 0]),
    ("(A&S)|(B&!S)", ["A", "B", "S"], [0, 0, 1, 0, 0, 1, 1, 1]),
    ("A&1", ["A"], [0, 1]),
    ("A|0", ["A"], [0, 1]),
    ("A&0", ["A"], [0, 0]),
    ("!0", [], [1]),
])
def test_evaluate(text, pins, rows):
    assert truth(text, pins) == rows


@pytest.mark.parametrize("text, rows", [
    ("A|B&C", [0, 0, 0, 1, 1, 1, 1, 1]),
    ("A&B|C", [0, 1, 0, 1, 0, 1, 1, 1]),
])
def test_and_before_or(text, rows):
    assert truth(text, ["A", "B", "C"]) == rows


# Liberty applies XOR ahead of AND, so A^B&C is (A^B)&C and A B^C is A&(B^C)
@pytest.mark.parametrize("text, rows", [
    ("A^B&C", [0, 0, 0, 1, 0, 1, 0, 0]),
    ("A B^C", [0, 0, 0, 0, 0, 1, 1, 0]),
])
def test_xor_before_and(text, rows):
    assert truth(text, ["A", "B", "C"]) == rows


def test_pins():
    assert boolexpr.Function("(A&S)|(B&!S)").pins == ["A", "B", "S"]
    assert boolexpr.Function("A&1").pins == ["A"]


@pytest.mark.parametrize("text", ["A&", "(A", "A$B", "", "A)", "!"])
def test_garbled(text):
    with pytest.raises(boolexpr.ExpressionError):
        boolexpr.Function(text)


def test_missing_pin_value():
    with pytest.raises(boolexpr.ExpressionError, match="B"):
        boolexpr.Function("A&B")({"A": 1})


# ARCS
def test_nand_sensitising():
    found = boolexpr.sensitising_states(boolexpr.Function("!(A&B)"), "A", ["A", "B"])
    assert found == [({"B": 1}, "negative_unate")]
    assert boolexpr.timing_sense(found) == "negative_unate"


def test_xor_sensitising():
    found = boolexpr.sensitising_states(boolexpr.Function("A^B"), "A", ["A", "B"])
    assert found == [({"B": 0}, "positive_unate"), ({"B": 1}, "negative_unate")]
    assert boolexpr.timing_sense(found) == "non_unate"


def test_when():
    assert boolexpr.when({"A": 1, "B": 0}) == "A&!B"
    assert boolexpr.when({"S": 0}) == "!S"
