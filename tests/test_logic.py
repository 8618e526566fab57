import pytest

from hidrift.characterize.logic import ExpressionError, evaluate, parse, side_states


def test_side_states_follow_when():
    assert side_states(["A", "SLEEP"], "A", "!SLEEP") == [{"SLEEP": 0}]
    assert side_states(["A", "SLEEP"], "SLEEP", "A") == [{"A": 1}]
    assert side_states(["A", "B", "C"], "A", "B | C") == [{"B": 0, "C": 1}, {"B": 1, "C": 0}, {"B": 1, "C": 1}]
    assert side_states(["A"], "A") == [{}]


def test_liberty_operators():
    assert evaluate(parse("(A) | (SLEEP)"), {"A": 0, "SLEEP": 1})
    assert not evaluate(parse("A & !SLEEP"), {"A": 1, "SLEEP": 1})
    assert evaluate(parse("A' B"), {"A": 0, "B": 1})
    assert evaluate(parse("A ^ B"), {"A": 1, "B": 0})


def test_bad_expressions_fail():
    for text in ("", "A &", "(A | B", "A $ B"):
        with pytest.raises(ExpressionError):
            parse(text)
    with pytest.raises(ExpressionError, match="not other inputs"):
        side_states(["A", "SLEEP"], "A", "!B")
    with pytest.raises(ExpressionError, match="allows no state"):
        side_states(["A", "SLEEP"], "A", "SLEEP & !SLEEP")
