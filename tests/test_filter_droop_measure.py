"""Known answers and broken inputs for the droop reading of benches/filter_droop.py."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import filter_droop  # noqa: E402


def result(code, down, up, low="0.205001", high="0.444999"):
    return f"droop code {code} down_mv {down} up_mv {up} ideal_low_v {low} ideal_high_v {high}"


def log(*lines):
    """ngspice output around the echoed results, as the deck prints it."""
    return "\n".join(["Circuit: * loop filter droop", "down_mv             =  2.1e-01 at=  1.2e-06",
                      *lines, "Reset re-loads circuit"]) + "\n"


GOOD = [result(0, "0.210349", "0.154651"), result(8, "0.281148", "0.325527"),
        result(15, "0.235758", "0.24381")]


# known answers

def test_each_code_read():
    droops = filter_droop.read_droop(log(*GOOD))
    assert droops == {0: (0.210349, 0.154651), 8: (0.281148, 0.325527), 15: (0.235758, 0.24381)}
    assert filter_droop.worst(droops) == pytest.approx(0.325527, rel=1e-12)


def test_results_in_any_order():
    droops = filter_droop.read_droop(log(*reversed(GOOD)))
    assert filter_droop.worst(droops) == pytest.approx(0.325527, rel=1e-12)


@pytest.mark.parametrize("largest", [(0, "down"), (0, "up"), (15, "down"), (15, "up")],
                         ids=["first code down", "first code up", "last code down", "last code up"])
def test_worst_over_codes_and_moves(largest):
    code, move = largest
    values = {c: ["0.1", "0.2"] for c in filter_droop.CODES}
    values[code][0 if move == "down" else 1] = "0.9"
    lines = [result(c, *values[c]) for c in filter_droop.CODES]
    assert filter_droop.worst(filter_droop.read_droop(log(*lines))) == pytest.approx(0.9)


def test_exponent_notation():
    lines = [result(0, "1.5e-02", "3e-1"), result(8, "0", "0"), result(15, "0", "0")]
    droops = filter_droop.read_droop(log(*lines))
    assert droops[0] == pytest.approx((0.015, 0.3), rel=1e-12)


def test_deck_loops_over_the_codes_read():
    with open(filter_droop.DECK) as deck:
        assert filter_droop.deck_codes(deck.read()) == filter_droop.CODES


# broken output

@pytest.mark.parametrize("lines", [
    [],
    GOOD[:2],
    GOOD + [GOOD[0]],
    GOOD + [result(4, "0.1", "0.1")],
    [result(0, "", "0.154651")] + GOOD[1:],
    [result(0, "0.21.3", "0.154651")] + GOOD[1:],
    [result(0, "nan", "0.154651")] + GOOD[1:],
    [result(0, "0.21", "inf")] + GOOD[1:],
    [result(0, "-0.21", "0.15")] + GOOD[1:],
    [result(0, "0.21", "0.15", low="0.325")] + GOOD[1:],
    [result(0, "0.21", "0.15", high="0.43")] + GOOD[1:],
    [result(0, "0.21", "0.15", low="0.445", high="0.205")] + GOOD[1:],
    ["droop code 0 down_mv 0.21 up_mv"] + GOOD[1:],
], ids=["empty", "missing code", "twice", "extra code", "failed measure", "garbled number",
        "nan", "inf", "negative", "short move down", "short move up", "moves swapped",
        "cut line"])
def test_broken_output_fails(lines):
    with pytest.raises(filter_droop.MeasureError):
        filter_droop.read_droop(log(*lines))


def test_worst_of_nothing_fails():
    with pytest.raises(filter_droop.MeasureError):
        filter_droop.worst({})


@pytest.mark.parametrize("text", ["", "foreach code 0 8 15\nforeach code 0 8 15\n",
                                  "foreach code 0 eight 15\n"], ids=["none", "two", "garbled"])
def test_deck_loop_must_be_readable(text):
    with pytest.raises(filter_droop.MeasureError):
        filter_droop.deck_codes(text)
