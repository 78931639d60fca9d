# ======================================================================
# test_model.py  known-answer tests of the model and its fit
# ======================================================================
import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from anctri import model  # noqa: E402
from anctri.measure import MeasureError, Step, Waveform, step_moments  # noqa: E402
from anctri.trim import pick_best  # noqa: E402

BUILD = ROOT / "build" / "model"
T     = 120e-9
VDDH  = 3.3


# ---------------------------------------------------------------- step moments

def one_step(shape, start=0.0, stop=40e-9, points=40001):
    time = np.linspace(start, stop, points)
    out = VDDH * shape(time)
    flat = np.ones_like(time)
    wave = Waveform(time, out, flat * VDDH / 2, flat * VDDH)
    step = Step("pu", 0, 0, "low", "high", 10e-9, start, stop)
    return wave, step


def test_exponential_step_gives_its_onset_and_time_constant():
    t0, tau = 10e-9, 1.2e-9
    wave, step = one_step(lambda t: np.where(t > t0, 1 - np.exp(-(t - t0) / tau), 0.0))
    mean, spread = step_moments(wave, step)
    assert mean == pytest.approx(t0 + tau, abs=5e-12)
    assert spread == pytest.approx(tau, abs=10e-12)


def test_linear_ramp_gives_its_centre_and_width():
    centre, width = 15e-9, 3e-9
    wave, step = one_step(lambda t: np.clip((t - centre) / width + 0.5, 0, 1))
    mean, spread = step_moments(wave, step)
    assert mean == pytest.approx(centre, abs=2e-12)
    assert spread == pytest.approx(width / math.sqrt(12), abs=2e-12)


def test_falling_step_reads_as_rising():
    t0, tau = 12e-9, 0.8e-9
    wave, step = one_step(lambda t: np.where(t > t0, np.exp(-(t - t0) / tau), 1.0))
    mean, spread = step_moments(wave, step)
    assert mean == pytest.approx(t0 + tau, abs=5e-12)
    assert spread == pytest.approx(tau, abs=10e-12)


def test_kick_ahead_of_the_step_is_left_out():
    # the previous device's turn-off lifts the plateau 17 mV, 9 ns ahead
    t0, tau = 20e-9, 1.0e-9
    wave, step = one_step(lambda t: np.where(t > t0, 0.5 + 0.5017 * np.exp(-(t - t0) / tau),
                                             np.where(t > t0 - 9e-9, 1.0017, 1.0)))
    step.onset = t0
    mean, spread = step_moments(wave, step)
    assert mean == pytest.approx(t0 + tau, abs=5e-12)
    assert spread == pytest.approx(tau, abs=10e-12)


def test_flat_window_fails():
    wave, step = one_step(lambda t: np.zeros_like(t))
    with pytest.raises(MeasureError):
        step_moments(wave, step)


# ---------------------------------------------------------------- delay tables

def test_delay_table_is_straight_between_measured_codes():
    points = [(0, 4.0e-9), (4, 4.8e-9), (4, 5.0e-9), (8, 5.6e-9), (15, 6.3e-9)]
    table = model.delay_table(points)
    assert len(table) == 16
    assert table[0] == pytest.approx(4.0e-9, abs=1e-18)
    assert table[2] == pytest.approx(4.45e-9, abs=1e-18)
    assert table[4] == pytest.approx(4.9e-9, abs=1e-18)
    assert table[15] == pytest.approx(6.3e-9, abs=1e-18)


def test_delay_table_needs_both_ends():
    with pytest.raises(model.ModelError):
        model.delay_table([(0, 4e-9), (8, 5e-9), (12, 6e-9)])


def test_deck_codes_of_the_stepped_deck():
    codes = model.deck_codes(ROOT / "benches" / "model_steps.sp")
    assert sorted(set(codes["up"][:8])) == sorted(set(codes["dn"][1:])) == [0, 2, 4, 6, 8, 10, 12, 15]


def test_deck_codes_missing_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n" + "".join(f".param step_up{k} = 3\n.param step_dn{k} = 3\n" for k in range(8)))
    with pytest.raises(model.ModelError):
        model.deck_codes(deck)


# ---------------------------------------------------------------- model output

def pair_lines(*rows, count=None):
    text = "".join(f"pair {up} {dn} {hd2} {hd3}\n" for up, dn, hd2, hd3 in rows)
    return text + f"pairs = {len(rows) if count is None else count}\n"


def test_pairs_parse():
    assert model.parse_pairs(pair_lines((8, 8, -45.5, -60.25)), "log") == {(8, 8): (-45.5, -60.25)}


@pytest.mark.parametrize("text", [
    pair_lines((8, 8, -45.5, -60.25), count=2),
    pair_lines((8, 8, -45.5, -60.25)).replace("-45.5", "nan"),
    "",
])
def test_pairs_garbled_fail(text):
    with pytest.raises(model.ModelError):
        model.parse_pairs(text, "log")


def parameters(pu=3.0, pd=3.0, swn=3.0, swp=3.0, tau=0.4):
    return model.Parameters(vddh=VDDH, vmid=VDDH / 2,
                            delay={"swn": swn * 1e-9, "swp": swp * 1e-9,
                                   "pu": [pu * 1e-9] * 16, "pd": [pd * 1e-9] * 16},
                            tau={path: tau * 1e-9 for path in model.PATHS},
                            off={path: 1e-9 for path in model.PATHS},
                            held={path: 0.0 for path in model.PATHS})


def hd2_formula(dsw, dpn):
    return 20 * math.log10(math.pi * abs(dsw + dpn * cmath.exp(-2j * math.pi / 3)) / (math.sqrt(3) * T))


@pytest.mark.parametrize("dsw, dpn", [(0.0, 0.5), (0.4, 0.0), (0.3, -0.3)])
def test_model_hd2_follows_the_phasor_formula(tmp_path, dsw, dpn):
    path = parameters(swp=3.0 + dsw, pd=3.0 + dpn).write(tmp_path / "parameters.txt")
    hd2, _ = model.pairs(BUILD, path, tmp_path, [(8, 8)])[(8, 8)]
    assert hd2 == pytest.approx(hd2_formula(dsw * 1e-9, dpn * 1e-9), abs=0.3)


def test_model_balanced_steps_have_no_hd2(tmp_path):
    path = parameters().write(tmp_path / "parameters.txt")
    hd2, _ = model.pairs(BUILD, path, tmp_path, [(8, 8)])[(8, 8)]
    assert hd2 < -70


def test_icarus_and_verilator_agree(tmp_path):
    path = parameters(swp=3.2, pd=3.3).write(tmp_path / "parameters.txt")
    swept = model.sweep(BUILD, path, tmp_path)
    model.agree(swept, model.pairs(BUILD, path, tmp_path, [(8, 8), (3, 12)]))


def test_model_fails_on_a_short_parameter_file(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("\n".join(parameters().lines()[:-1]) + "\n")
    with pytest.raises(model.ModelError):
        model.pairs(BUILD, path, tmp_path, [(8, 8)])


def test_sweep_finds_the_balanced_pair(tmp_path):
    # The pull-up delay rises 0.1 ns a code and meets the pull-down's at code 9
    values = parameters(pd=3.4)
    values.delay["pu"] = [(2.5 + 0.1 * code) * 1e-9 for code in range(16)]
    path = values.write(tmp_path / "parameters.txt")
    results = model.sweep(BUILD, path, tmp_path)
    best = pick_best({pair: hd2 for pair, (hd2, _) in results.items()})
    assert best == (9, 7)
    assert results[best][0] < -70


def held_hd2(tmp_path, swn_held, swp_held):
    values = parameters()
    values.held.update(swn=swn_held, swp=swp_held)
    path = values.write(tmp_path / "parameters.txt")
    return model.pairs(BUILD, path, tmp_path, [(8, 8)])[(8, 8)][0]


def test_mid_levels_held_apart_give_hd2(tmp_path):
    # Both mid plateaus held 20 mV high from 1 ns after the withdrawing
    # edge to the next step, which starts 5 + 3 ns after that edge and
    # sheds the offset with its 0.4 ns time constant: two pulses of about
    # 7.4 ns a period, in phase at the second harmonic.
    hd2 = held_hd2(tmp_path, 0.02, 0.02)
    phase = np.arange(12)
    levels = np.select([phase < 2, phase < 6, phase < 8], [VDDH / 2, VDDH, VDDH / 2], 0.0)
    fundamental = abs(2 / 12 * np.sum(levels * np.exp(-2j * np.pi * (phase + 0.5) / 12))
                      * np.sinc(1 / 12))
    expected = 20 * math.log10(4 * 0.02 * 7.4e-9 / T / fundamental)
    assert hd2 == pytest.approx(expected, abs=0.5)


def test_mid_levels_held_opposite_give_no_hd2(tmp_path):
    assert held_hd2(tmp_path, -0.02, 0.02) < -70
