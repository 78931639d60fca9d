# ======================================================================
# test_trim.py  known-answer tests of the picker and trim search
# ======================================================================
import itertools
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import trim_bench  # noqa: E402
from anctri.trim import neighbours, pick_best, predict, search  # noqa: E402
from trim_bench import (HELD, BenchError, check_settled, check_state, delayed_clock,  # noqa: E402
                        operating_point, read_raw, trace)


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


# ---------------------------------------------------------------- power-up state
POWERED = {net: (3.0 if net.endswith(("_n", "_hb", "pd_g")) else 0.0) for net in HELD}


def shifted(**moves):
    state = dict(POWERED)
    for name, move in moves.items():
        state[f"xchan.{name}"] += move
    return state


def test_state_within_the_limit_passes():
    assert check_state(POWERED, shifted(hold_n=-0.29, sn_g=0.12), "run") == ("xchan.hold_n", pytest.approx(-0.29))
    assert check_state(POWERED, shifted(pu_active=0.29), "run") == ("xchan.pu_active", pytest.approx(0.29))
    assert check_state(POWERED, POWERED, "run")[1] == 0.0


@pytest.mark.parametrize("net", ["hold", "hold_n", "pd_hb", "sp_active", "pd_g"])
@pytest.mark.parametrize("move", [0.31, -0.31])
def test_state_off_by_more_than_the_limit_fails(net, move):
    with pytest.raises(BenchError, match=net):
        check_state(POWERED, shifted(**{net: move}), "run")


def test_state_names_the_worst_net_in_either_order():
    assert check_state(POWERED, shifted(sn_h=0.1, sp_hb=-0.2), "run") == ("xchan.sp_hb", pytest.approx(-0.2))
    assert check_state(POWERED, shifted(sn_h=0.2, sp_hb=-0.1), "run") == ("xchan.sn_h", pytest.approx(0.2))


def test_missing_or_garbled_state_fails():
    found = dict(POWERED)
    del found["xchan.pd_hb"]
    with pytest.raises(BenchError, match="pd_hb"):
        check_state(POWERED, found, "run")
    reference = dict(POWERED)
    del reference["xchan.hold"]
    with pytest.raises(BenchError, match="hold"):
        check_state(reference, POWERED, "run")
    with pytest.raises(BenchError):
        check_state(POWERED, shifted(hold=math.nan), "run")


LOG = """Reference value :  0.00000e+00
operating_point xchan.hold 0.000183
operating_point xchan.hold_n 2.99987
operating_point xchan.pd_g
Error: RHS "v(xchan.pd_g)[0]" invalid
"""


def test_operating_point_from_the_log():
    found = operating_point(LOG)
    assert found == {"xchan.hold": 0.000183, "xchan.hold_n": 2.99987}
    with pytest.raises(BenchError, match="pd_g"):
        check_state(POWERED, found, "run")


def approach(end, gap, tau=100e-9, step=0.25e-9, vddh=3.0):
    """HOLD_N rising exponentially to VDDH, gap (V) below it at the end."""
    time = [end - 40e-9 + index * step for index in range(161)]
    return time, [vddh - gap * math.exp((time[-1] - moment) / tau) for moment in time]


def test_settled_clamp_passes():
    check_settled(*approach(1.99e-6, 1e-4), 3.0)
    check_settled(*approach(1.99e-6, -1e-4), 3.0)


def test_unsettled_clamp_fails():
    # the ss_hot run that ended at 1 us: 2.74 V and rising
    with pytest.raises(BenchError, match="2.7400"):
        check_settled(*approach(0.99e-6, 0.26), 3.0)
    # within the gap but still moving 1.8 mV in the last 20 ns
    with pytest.raises(BenchError, match="moving"):
        check_settled(*approach(1.5e-6, 4e-3, tau=50e-9), 3.0)
    with pytest.raises(BenchError):
        check_settled(*approach(1.99e-6, 1e-4), 3.3)


def test_short_power_up_record_fails():
    time, hold_n = approach(1.99e-6, 1e-4)
    with pytest.raises(BenchError, match="under"):
        check_settled(time[-20:], hold_n[-20:], 3.0)


RAW = """Title: test
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vddh)\tvoltage
\t2\tv(xchan.hold_n)\tvoltage
Values:
 0\t1.97e-6
\t3.0
\t2.9991
 1\t1.99e-6
\t3.0
\t2.9996
"""


def test_trace_of_the_power_up(tmp_path):
    (tmp_path / "state.raw").write_text(RAW)
    names, rows = read_raw(tmp_path / "state.raw")
    assert trace(names, rows, "time") == [1.97e-6, 1.99e-6]
    assert trace(names, rows, "v(xchan.hold_n)") == [2.9991, 2.9996]
    with pytest.raises(BenchError):
        trace(names, rows, "v(xchan.hold)")


def test_clock_moves_later():
    deck = ".param t_clk   = 1u\n.param t_rst   = 1.1u\n.param t_start = 1.15u\n"
    assert delayed_clock(deck, "1u") == (".param t_clk = {1u + 1u}\n.param t_rst = {1.1u + 1u}\n"
                                         ".param t_start = {1.15u + 1u}\n")
    with pytest.raises(BenchError):
        delayed_clock(deck.replace(".param t_rst   = 1.1u\n", ""), "1u")
    with pytest.raises(BenchError):
        delayed_clock(deck.replace("1.15u", "{t_rst + 50n}"), "1u")


# ---------------------------------------------------------------- trim decks

def test_trim_decks_save_no_stress_nets(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    channel = trim_bench.Channel(tmp_path, "* header", tmp_path / "netlist.spice")
    deck = channel.deck(trim_bench.DECK, {"code_up": 8, "code_dn": 8})
    assert "stress_nets" not in deck
    assert "stress.txt" not in deck
    assert "wrdata burst.txt" in deck


def test_trim_decks_reach_the_project_through_the_run_folder_link(tmp_path, monkeypatch):
    # ngspice lowers the case of a .model string, so the co-simulation
    # image must not be named by the project's absolute path.
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    channel = trim_bench.Channel(tmp_path, "* header", tmp_path / "netlist.spice")
    deck = channel.deck(trim_bench.DECK, {"code_up": 8, "code_dn": 8})
    assert f'"{trim_bench.PROJECT}/build/rtl/anctri_seq_cosim.vvp"' in deck
    assert "$ROOT" not in deck
    assert [line for line in deck.splitlines()
            if str(ROOT) in line and not line.startswith(".include")] == []


def test_run_folder_links_the_project(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    channel = trim_bench.Channel(tmp_path, "* header", tmp_path / "netlist.spice")
    folder = tmp_path / "Run"
    deck = "link test\nR1 a 0 1k\nV1 a 0 1\n.tran 1n 2n\n.control\nrun\n.endc\n.end\n"
    channel.transient(folder, deck, "the link test")
    link = folder / trim_bench.PROJECT
    assert link.is_symlink() and link.resolve() == ROOT
    channel.transient(folder, deck, "the link test again")


def test_trim_deck_with_half_a_stress_block_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    source = tmp_path / "burst.sp"
    text = trim_bench.DECK.read_text().replace("wrdata stress.txt $stress_nets\n", "")
    source.write_text(text)
    channel = trim_bench.Channel(tmp_path, "* header", tmp_path / "netlist.spice")
    with pytest.raises(trim_bench.BenchError):
        channel.deck(source, {})
