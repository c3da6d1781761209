"""nequa.cells: the Liberty Boolean evaluator on each kit function against its truth table written out in this file,
the operators, garbled strings, static states and the strike for a level."""
import itertools

import pytest

from nequa.cells import KINDS, evaluate, static_states, strike_for

# Output Y for each input row, rows in the kit Liberty's pin order, counting up from all zeros.
TRUTH = {
    "INVx1": "10",
    "BUFx4": "01",
    "NAND2xp5": "1110",
    "XOR2xp5": "0110",
    "MAJIxp5": "1110" "1000",                                   # inverted majority of A, B, C
    "AOI22xp33": "1110" "1110" "1110" "0000",                   # !(A1 A2 + B1 B2), rows A1 A2 B1 B2
}


def test_every_kind_has_a_table():
    assert set(TRUTH) == set(KINDS)


@pytest.mark.parametrize("kind", sorted(TRUTH))
def test_kit_function_truth_table(kind):
    cell = KINDS[kind]
    rows = list(itertools.product((False, True), repeat=len(cell.inputs)))
    assert len(rows) == len(TRUTH[kind])
    for row, want in zip(rows, TRUTH[kind]):
        assert evaluate(cell.function, dict(zip(cell.inputs, row))) is (want == "1"), (kind, row)


@pytest.mark.parametrize("expr, a, b, want", [
    ("!A", 1, 0, False), ("A'", 0, 0, True), ("(A B)'", 1, 1, False), ("A'B", 0, 1, True), ("A'B", 1, 1, False),
    ("A * B", 1, 0, False), ("A * B", 1, 1, True), ("A & B", 0, 1, False), ("A & B", 1, 1, True),
    ("A B", 1, 0, False), ("A B", 1, 1, True),
    ("A + B", 0, 0, False), ("A + B", 0, 1, True), ("A | B", 1, 0, True), ("A | B", 0, 0, False),
    ("A ^ B", 1, 1, False), ("A ^ B", 1, 0, True), ("A ^ B", 0, 1, True),
    ("1", 0, 0, True), ("0", 1, 1, False), ("A * 1", 1, 0, True), ("B + 0", 1, 0, False),
])
def test_operators(expr, a, b, want):
    assert evaluate(expr, {"A": bool(a), "B": bool(b)}) is want


@pytest.mark.parametrize("expr, values, want", [
    ("A + B * C", (1, 0, 0), True),     # AND before OR
    ("B * C + A", (1, 0, 0), True),
    ("A + B ^ C", (1, 0, 0), True),     # XOR before OR
    ("B ^ C + A", (1, 0, 0), True),
    # Liberty: "inversion first, then XOR, then AND, then OR" (OpenSTA reads A ^ B * C as (A^B)*C).
    ("A ^ B * C", (1, 0, 0), False),
    ("B * C ^ A", (1, 0, 0), False),
    ("!A * B", (1, 1, 0), False),       # inversion binds to A only
    ("!(A * B)", (1, 0, 0), True),
])
def test_precedence(expr, values, want):
    assert evaluate(expr, dict(zip("ABC", map(bool, values)))) is want


@pytest.mark.parametrize("expr", ["", "A +", "(A", "A )", "A $ B", "!", "* A", "A ++ B"])
def test_garbled_function_raises(expr):
    with pytest.raises(ValueError):
        evaluate(expr, {"A": True, "B": False})


def test_pin_without_a_value_raises():
    with pytest.raises(ValueError, match="C"):
        evaluate("A * C", {"A": True})


def test_static_states_names_and_when():
    states = static_states(KINDS["NAND2xp5"].inputs)
    assert [(s.name, s.when) for s in states] == [
        ("s00", "!A & !B"), ("s01", "!A & B"), ("s10", "A & !B"), ("s11", "A & B")]
    assert states[1].as_dict() == {"A": False, "B": True}
    for s in states:
        assert [evaluate(t.when, s.as_dict()) for t in states] == [t is s for t in states]


def test_static_states_of_four_inputs():
    states = static_states(KINDS["AOI22xp33"].inputs)
    assert len(states) == 16
    assert states[5].name == "s0101" and states[5].when == "!A1 & A2 & !B1 & B2"


def test_strike_for():
    assert strike_for(True) == "n"    # an n-strike discharges a high node
    assert strike_for(False) == "p"   # a p-strike charges a low one
