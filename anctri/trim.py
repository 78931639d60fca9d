# ======================================================================
# trim.py  best code pair and neighbour search for production trim
# ======================================================================
from __future__ import annotations

import math
import numbers
from dataclasses import dataclass
from typing import Callable, Mapping

CODE_MIN        = 0
CODE_MAX        = 15
CODE_SUM        = 16
NEAR_DB         = 0.2
NEAR_MARGIN     = 1e-9
PREDICT_DB      = 1.0
PREDICT_HD3_DBC = -40.0
MAX_RUNS        = 8

Pair = tuple[int, int]


# ---------------------------------------------------------------- picker

def check_pair(pair) -> Pair:
    try:
        up, dn = pair
    except (TypeError, ValueError):
        raise ValueError(f"code pair {pair!r} is not (up, dn)") from None
    if not all(isinstance(code, numbers.Integral) and CODE_MIN <= code <= CODE_MAX for code in (up, dn)):
        raise ValueError(f"code pair {pair!r} is outside {CODE_MIN} to {CODE_MAX}")
    return int(up), int(dn)


def pick_best(results: Mapping[Pair, float], near: float = NEAR_DB) -> Pair:
    """Lowest HD2, or within near (0.2 dB) of it the code sum nearest 16."""
    if not results:
        raise ValueError("no HD2 results to pick from")
    for pair, hd2 in results.items():
        check_pair(pair)
        if hd2 is None or not math.isfinite(hd2):
            raise ValueError(f"HD2 of code pair {pair} is {hd2}")

    lowest = min(results.values())

    # A small margin keeps a pair exactly 0.2 dB above the lowest inside the group despite rounding.
    group = [pair for pair, hd2 in results.items() if hd2 <= lowest + near + NEAR_MARGIN]
    return min(group, key=lambda pair: (abs(sum(pair) - CODE_SUM), results[pair], pair))


def predict(results: Mapping[Pair, tuple[float, float]]) -> Pair:
    """The model's pair from its (HD2, HD3) of each pair.

    The model's HD2 runs nearly flat along the valley of equal code
    difference, where its own error decides the lowest pair, so the code
    sum nearest 16 is taken within 1 dB, its accuracy. Far along the
    valley the dwell error grows, so pairs whose HD3 lies within 10 dB of
    the -30 dBc row are left out while any other remains.
    """
    allowed = {pair: hd2 for pair, (hd2, hd3) in results.items() if hd3 <= PREDICT_HD3_DBC}
    return pick_best(allowed or {pair: hd2 for pair, (hd2, _) in results.items()}, PREDICT_DB)


# ---------------------------------------------------------------- search

@dataclass
class SearchResult:
    pair: Pair
    results: dict[Pair, float]
    runs: int
    stop: str

    @property
    def hd2_dbc(self) -> float:
        return self.results[self.pair]


def neighbours(pair: Pair) -> list[Pair]:
    up, dn = pair
    candidates = [(up + 1, dn), (up - 1, dn), (up, dn + 1), (up, dn - 1)]
    return [(u, d) for u, d in candidates if CODE_MIN <= u <= CODE_MAX and CODE_MIN <= d <= CODE_MAX]


def search(evaluate: Callable[[int, int], float], start: Pair = (8, 8),
           max_runs: int = MAX_RUNS) -> SearchResult:
    """Move to the best of the centre and its neighbours until the centre is best.

    stop is "centre" when the centre was the choice and "limit" when the next step
    would pass max_runs channel runs, in which case the best pair seen is kept.
    """
    centre = check_pair(start)
    results: dict[Pair, float] = {}

    # Every pass either adds a result or stops, so max_runs + 1 passes always suffice.
    for _ in range(max_runs + 1):
        wanted = [pair for pair in [centre] + neighbours(centre) if pair not in results]
        if len(results) + len(wanted) > max_runs:
            if not results:
                raise ValueError(f"max_runs of {max_runs} cannot cover one centre and its neighbours")
            return SearchResult(pick_best(results), results, len(results), "limit")

        for up, dn in wanted:
            hd2 = evaluate(up, dn)
            if hd2 is None or not math.isfinite(hd2):
                raise ValueError(f"HD2 of code pair {(up, dn)} is {hd2}")
            results[(up, dn)] = float(hd2)

        choice = pick_best(results)
        if choice == centre:
            return SearchResult(centre, results, len(results), "centre")
        centre = choice

    raise RuntimeError("trim search did not settle")
