import math

import pytest

from tavis_meas.worst import worst

RUNS = [("ss_cold", 3.41), ("ff_hot", 1.92)]


@pytest.mark.parametrize("pairs", [RUNS, RUNS[::-1]], ids=["forward", "reversed"])
def test_max_bad_picks_highest(pairs):
    assert worst(pairs, "max") == ("ss_cold", 3.41)


@pytest.mark.parametrize("pairs", [RUNS, RUNS[::-1]], ids=["forward", "reversed"])
def test_min_bad_picks_lowest(pairs):
    assert worst(pairs, "min") == ("ff_hot", 1.92)


@pytest.mark.parametrize("bad, pairs", [
    ("max", [("ff", 1.0), ("tt", 3.0), ("ss", 2.0)]),
    ("min", [("ff", 2.0), ("tt", 1.0), ("ss", 3.0)]),
])
def test_worst_in_the_middle(bad, pairs):
    assert worst(pairs, bad)[0] == "tt"


def test_negative_values():
    tails = [("tt", -0.21), ("ss", -0.34), ("ff", -0.08)]
    assert worst(tails, "min") == ("ss", -0.34)
    assert worst(tails, "max") == ("ff", -0.08)


@pytest.mark.parametrize("pairs, bad", [
    ([], "max"),
    ([("tt", 1.0), ("ss", math.nan)], "max"),
    ([("tt", None), ("ss", 1.0)], "min"),
    ([("tt", 1.0)], "worst"),
])
def test_unusable_input_raises(pairs, bad):
    with pytest.raises(ValueError):
        worst(pairs, bad)
