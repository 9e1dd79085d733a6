# ----------------------------------------------------------------------
# test_logic.py    Liberty functions and side-input states
# ----------------------------------------------------------------------

import pytest

from opal_ring.errors import OpalError
from opal_ring.kit.logic import Function, side_states, when_text


def test_kit_spellings_agree():
    forms = ["(!A) | (!B) | (!C)", "!(A*B*C)", "!(A&B&C)", "(A B C)'", "!A+!B+!C"]
    functions = [Function(text) for text in forms]
    for a in (0, 1):
        for b in (0, 1):
            for c in (0, 1):
                levels = {"A": a, "B": b, "C": c}
                assert {function(levels) for function in functions} == {1 - (a & b & c)}


def test_nand3_states():
    states = side_states(Function("!(A*B*C)"), ["A", "B", "C"], "C")
    assert states.sensitizing == ((("A", 1), ("B", 1)),)
    assert len(states.holding) == 3
    assert states.sense == "negative_unate"


def test_a21oi_b1_has_three_sensitizing_states():
    states = side_states(Function("!((A1&A2)|B1)"), ["A1", "A2", "B1"], "B1")
    assert set(states.sensitizing) == {(("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))}
    assert states.holding == ((("A1", 1), ("A2", 1)),)


def test_positive_and_non_unate():
    assert side_states(Function("A&B"), ["A", "B"], "A").sense == "positive_unate"
    assert side_states(Function("A^B"), ["A", "B"], "A").sense == "non_unate"


def test_when_text():
    assert when_text((("A1", 0), ("A2", 1))) == "!A1&A2"


@pytest.mark.parametrize("text", ["!(A*B", "A & & B", "A # B", ""])
def test_garbled_function_fails(text):
    with pytest.raises(OpalError):
        Function(text)


def test_pin_that_never_acts_fails():
    with pytest.raises(OpalError):
        side_states(Function("A"), ["A", "B"], "B")


def test_unknown_pin_fails():
    with pytest.raises(OpalError):
        side_states(Function("!A"), ["A"], "Z")
