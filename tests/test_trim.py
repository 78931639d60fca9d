# ======================================================================
# test_trim.py  known-answer tests of the picker and trim search
# ======================================================================
import itertools
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from anctri.trim import neighbours, pick_best, predict, search  # noqa: E402


def in_every_order(results):
    return {pick_best(dict(order)) for order in itertools.permutations(results.items())}


class Bowl:
    """HD2 rising 2 dB per code squared away from a minimum, with a log of calls."""

    def __init__(self, minimum, floor=-60.0):
        self.minimum, self.floor, self.calls = minimum, floor, []

    def __call__(self, up, dn):
        self.calls.append((up, dn))
        return self.floor + 2.0 * ((up - self.minimum[0]) ** 2 + (dn - self.minimum[1]) ** 2)


# ---------------------------------------------------------------- picker

def test_picker_ignores_order():
    assert in_every_order({(8, 8): -41.0, (9, 8): -44.0}) == {(9, 8)}
    assert in_every_order({(9, 8): -44.0, (8, 8): -41.0}) == {(9, 8)}
    assert in_every_order({(8, 8): -43.0, (9, 8): -44.0, (8, 7): -45.5, (7, 8): -42.0}) == {(8, 7)}


def test_picker_prefers_code_sum_within_margin():
    assert in_every_order({(9, 9): -45.0, (8, 8): -44.85}) == {(8, 8)}
    assert in_every_order({(9, 9): -45.0, (8, 8): -44.7}) == {(9, 9)}
    assert in_every_order({(10, 9): -45.0, (9, 9): -44.9, (8, 8): -44.85}) == {(8, 8)}


def test_picker_ties():
    assert in_every_order({(9, 7): -45.0, (7, 9): -45.0}) == {(7, 9)}
    assert in_every_order({(9, 7): -45.0, (7, 9): -45.1}) == {(7, 9)}
    assert in_every_order({(9, 7): -45.1, (7, 9): -45.0}) == {(9, 7)}


@pytest.mark.parametrize("results", [{}, {(8, 8): math.nan}, {(8, 8): -45.0, (9, 8): None},
                                     {(8, 8): -45.0, (16, 8): -46.0}])
def test_picker_rejects_bad_results(results):
    with pytest.raises(ValueError):
        pick_best(results)


# ---------------------------------------------------------------- search

@pytest.mark.parametrize("minimum", [(10, 8), (8, 6), (9, 9), (7, 7)])
def test_search_finds_minimum_two_codes_away(minimum):
    bowl = Bowl(minimum)
    result = search(bowl, start=(8, 8), max_runs=8)
    assert result.pair == minimum
    assert result.runs == len(bowl.calls) <= 8
    assert len(set(bowl.calls)) == len(bowl.calls)
    assert set(result.results) == set(bowl.calls)


def test_search_stops_at_best_centre():
    bowl = Bowl((10, 8))
    result = search(bowl, start=(9, 8), max_runs=8)
    assert (result.pair, result.stop, result.runs) == ((10, 8), "centre", 8)
    assert result.hd2_dbc == -60.0


def test_search_stops_at_run_limit():
    bowl = Bowl((14, 13))
    result = search(bowl, start=(8, 8), max_runs=8)
    assert result.stop == "limit"
    assert result.runs == len(bowl.calls) <= 8
    assert len(set(bowl.calls)) == len(bowl.calls)
    assert result.hd2_dbc == min(result.results.values())
    assert result.pair == (9, 9)


def test_search_keeps_code_sum_along_valley():
    def valley(up, dn):
        return -50.0 + 3.0 * abs(up - dn - 2)
    result = search(valley, start=(8, 8), max_runs=8)
    assert result.pair == (9, 7)


def test_search_at_code_corner():
    bowl = Bowl((0, 0))
    result = search(bowl, start=(0, 0), max_runs=8)
    assert (result.pair, result.stop, result.runs) == ((0, 0), "centre", 3)
    assert neighbours((15, 0)) == [(14, 0), (15, 1)]


def test_search_raises_on_failed_run():
    def broken(up, dn):
        if (up, dn) == (9, 8):
            raise RuntimeError("channel run failed")
        return -45.0
    with pytest.raises(RuntimeError):
        search(broken)
    with pytest.raises(ValueError):
        search(lambda up, dn: math.nan)
    with pytest.raises(ValueError):
        search(Bowl((8, 8)), start=(8, 16))


# ---------------------------------------------------------------- prediction

def test_prediction_takes_the_code_sum_within_one_db():
    valley = {(14, 12): (-55.8, -45.0), (11, 9): (-55.5, -45.0), (9, 7): (-55.0, -45.0),
              (10, 8): (-53.0, -45.0)}
    assert predict(valley) == (9, 7)
    assert predict(dict(reversed(list(valley.items())))) == (9, 7)
    assert pick_best({pair: hd2 for pair, (hd2, _) in valley.items()}) == (14, 12)


def test_prediction_keeps_a_clear_minimum():
    assert predict({(12, 9): (-61.2, -45.0), (9, 7): (-55.0, -45.0), (8, 8): (-46.0, -45.0)}) == (12, 9)


def test_prediction_leaves_out_pairs_near_the_hd3_row():
    # the deepest pair lies far along the valley with HD3 1.9 dB inside the row
    far = {(3, 1): (-79.9, -31.9), (10, 7): (-78.4, -54.5), (8, 8): (-50.0, -45.0)}
    assert predict(far) == (10, 7)
    assert predict(dict(reversed(list(far.items())))) == (10, 7)


def test_prediction_falls_back_when_every_pair_is_near_the_row():
    assert predict({(3, 1): (-60.0, -35.0), (8, 8): (-50.0, -38.0)}) == (3, 1)
