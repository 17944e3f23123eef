"""worst.py: order-free worst-case picking."""

import math
import random

import pytest

from westhermsense.worst import worst_case


def test_worst_picks_the_largest_magnitude():
    assert worst_case({"tt": 0.4, "ss": -1.7, "ff": 1.2}) == ("ss", -1.7)
    assert worst_case([("a", 3), ("b", -2)]) == ("a", 3.0)


def test_worst_same_worst_case_whatever_the_order():
    rng = random.Random(20240601)
    pairs = [(f"corner{k}", rng.uniform(-3.0, 3.0)) for k in range(40)]
    expected = max(pairs, key=lambda p: abs(p[1]))
    for _ in range(500):
        rng.shuffle(pairs)
        assert worst_case(pairs) == expected
        assert worst_case(dict(pairs)) == expected


def test_worst_ties_break_by_signed_value_then_label_whatever_the_order():
    pairs = [("b", -2.0), ("c", 2.0), ("a", 2.0), ("d", -2.0), ("e", 1.0)]
    rng = random.Random(7)
    for _ in range(200):
        rng.shuffle(pairs)
        assert worst_case(pairs) == ("a", 2.0)
    assert worst_case([("z", -2.0), ("y", -2.0)]) == ("y", -2.0)


def test_worst_numeric_labels():
    assert worst_case({-40.0: 1.1, 125.0: -1.1, 27.0: 0.2}) == (-40.0, 1.1)


def test_worst_empty_input_is_an_error():
    with pytest.raises(ValueError):
        worst_case({})
    with pytest.raises(ValueError):
        worst_case([])


def test_worst_nan_is_an_error():
    with pytest.raises(ValueError, match="NaN"):
        worst_case({"tt": 1.0, "ss": math.nan})
