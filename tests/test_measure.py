# ======================================================================
# test_measure.py  known-answer tests of the burst measurement
# ======================================================================
import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from anctri.measure import (MeasureError, Waveform, WaveformError, distortion,  # noqa: E402
                            edge_times, measure_burst, read_wrdata, schedule)

T     = 120e-9
PHASE = T / 12
VDDH  = 3.3
FIRST = 100e-9
TAIL  = 300e-9


# ---------------------------------------------------------------- waveforms

def grid(stop, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.02e-9, 0.08e-9, int(stop / 0.02e-9) + 2)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def burst(cycles=8, dwell=2, ramp=2.5e-9, shift=None, ramps=None, spoil=None, record=None):
    """Piecewise-linear burst, every linear ramp centred on its step's 50% time.

    shift and ramps are keyed by step name and hold for every cycle. spoil maps
    (cycle, step name) to a voltage added to the plateau after that step.
    """
    shift, ramps, spoil = shift or {}, ramps or {}, spoil or {}
    levels = {"low": 0.0, "mid": VDDH / 2, "high": VDDH}
    time = grid(record or FIRST + cycles * T + TAIL)
    out = np.zeros_like(time)
    previous = 0.0
    for cycle in range(cycles):
        for name, offset, _, after in schedule(dwell):
            centre = FIRST + cycle * T + offset * PHASE + shift.get(name, 0.0)
            width = ramps.get(name, ramp)
            level = levels[after] + spoil.get((cycle, name), 0.0)
            out += (level - previous) * np.clip((time - centre) / width + 0.5, 0, 1)
            previous = level
    flat = np.ones_like(time)
    return Waveform(time, out, flat * VDDH / 2, flat * VDDH)


def sine_burst(cycles=8):
    time = grid(FIRST + cycles * T + TAIL)
    inside = (time >= FIRST) & (time <= FIRST + cycles * T)
    out = np.where(inside, VDDH / 2 * (1 - np.cos(2 * np.pi * (time - FIRST) / T)), 0.0)
    flat = np.ones_like(time)
    return Waveform(time, out, flat * VDDH / 2, flat * VDDH)


def write_wrdata(path, wave):
    rows = np.column_stack([wave.time, wave.out, wave.vmid, wave.vddh])
    with open(path, "w") as handle:
        handle.write(" time            v(out)          v(vmid)         v(vddh)        \n")
        for row in rows:
            handle.write("".join(f" {value: .8e} " for value in row) + "\n")
    return path


def hd2_formula(dsw, dpn):
    return 20 * math.log10(math.pi * abs(dsw + dpn * cmath.exp(-2j * math.pi / 3)) / (math.sqrt(3) * T))


# ---------------------------------------------------------------- harmonics

def test_clean_sine_has_no_harmonics():
    hd2, hd3 = distortion(sine_burst())
    assert hd2 < -90
    assert hd3 < -90


def test_square_wave_duty_error():
    duty = 0.52
    figures = measure_burst(burst(dwell=0, ramp=1e-9, shift={"pd": (duty - 0.5) * T}), dwell=0)
    assert figures.hd2_dbc == pytest.approx(20 * math.log10(abs(math.cos(math.pi * duty))), abs=0.5)
    assert figures.dpn_ns == pytest.approx((duty - 0.5) * T * 1e9, abs=0.02)
    assert figures.dsw_ns is None and figures.dwell_err_ns is None


def test_ideal_three_level_burst():
    figures = measure_burst(burst())
    assert figures.hd2_dbc < -80
    assert abs(figures.dsw_ns) < 0.01 and abs(figures.dpn_ns) < 0.01
    assert abs(figures.dwell_err_ns) < 0.01


# Dsw is the swp step late against swn, Dpn the pd step late against pu.
@pytest.mark.parametrize("shift, dsw, dpn", [
    ({"swp": 0.5e-9}, 0.5, 0.0),
    ({"swn": 0.5e-9}, -0.5, 0.0),
    ({"pd": 0.5e-9}, 0.0, 0.5),
    ({"pu": 0.5e-9}, 0.0, -0.5),
    ({"swp": 0.5e-9, "pd": 0.5e-9}, 0.5, 0.5),
    ({"swp": 0.5e-9, "pu": 0.5e-9}, 0.5, -0.5),
])
def test_moved_step_gives_phasor_hd2(shift, dsw, dpn):
    figures = measure_burst(burst(shift=shift))
    assert figures.hd2_dbc == pytest.approx(hd2_formula(dsw * 1e-9, dpn * 1e-9), abs=0.5)
    assert figures.dsw_ns == pytest.approx(dsw, abs=0.02)
    assert figures.dpn_ns == pytest.approx(dpn, abs=0.02)


def test_dwell_error_gives_hd3():
    delay = 1e-9
    figures = measure_burst(burst(shift={"pu": delay, "pd": delay}))
    assert figures.hd3_dbc == pytest.approx(20 * math.log10(2 * math.pi * delay / (math.sqrt(3) * T)), abs=0.5)
    assert figures.dwell_err_ns == pytest.approx(1.0, abs=0.02)
    assert figures.hd2_dbc < -80


def test_window_follows_burst_length():
    short = measure_burst(burst(cycles=5, shift={"swp": 0.5e-9}), cycles=5)
    assert short.hd2_dbc == pytest.approx(hd2_formula(0.5e-9, 0.0), abs=0.5)
    with pytest.raises(MeasureError):
        distortion(burst(cycles=3), cycles=3)


# ---------------------------------------------------------------- edges

def test_linear_ramp_edge_times():
    time = grid(40e-9)
    rise = np.clip((time - 10e-9) / 6e-9, 0, 1) * 1.65
    t10, t50, t90 = edge_times(time, rise, 0.0, 1.65, 0.0, 40e-9)
    assert (t10, t50, t90) == pytest.approx((10.6e-9, 13e-9, 15.4e-9), abs=1e-12)
    t10, t50, t90 = edge_times(time, 3.3 - rise, 3.3, 1.65, 0.0, 40e-9)
    assert t90 - t10 == pytest.approx(4.8e-9, abs=1e-12)


def test_edge_is_largest_step_time():
    assert measure_burst(burst(ramp=5e-9)).edge_ns == pytest.approx(4.0, abs=0.01)
    assert measure_burst(burst(ramp=2e-9, ramps={"swp": 10e-9})).edge_ns == pytest.approx(8.0, abs=0.01)


# ---------------------------------------------------------------- good cycles

def test_area_skew_follows_a_shift():
    figures = measure_burst(burst(shift={"swp": 0.4e-9}))
    assert figures.dsw_ns == pytest.approx(0.4, abs=0.02)
    assert figures.dsw_area_ns == pytest.approx(0.4, abs=0.02)


def test_area_skew_sees_a_slow_tail():
    # 50 mV tail of 2 ns from the end of every 2.5 ns SWP ramp: the 50% time
    # stays, the area moves by 0.1 V ns over the 1.65 V swing
    wave = burst()
    tail = np.zeros_like(wave.time)
    for cycle in range(8):
        end = FIRST + cycle * T + 6 * PHASE + 1.25e-9
        late = wave.time >= end
        tail[late] += 0.05 * np.exp(-(wave.time[late] - end) / 2e-9)
    figures = measure_burst(Waveform(wave.time, wave.out + tail, wave.vmid, wave.vddh))
    assert figures.dsw_ns == pytest.approx(0.0, abs=0.01)
    assert figures.dsw_area_ns == pytest.approx(0.1 / (VDDH / 2), abs=0.01)


def test_good_cycles_clean_burst():
    assert measure_burst(burst()).good_cycles == 8


@pytest.mark.parametrize("error, good", [(0.08, 8), (0.12, 7), (-0.12, 7)])
def test_good_cycles_spoiled_plateau(error, good):
    assert measure_burst(burst(spoil={(6, "swn"): error})).good_cycles == good
    assert measure_burst(burst(spoil={(1, "pu"): error})).good_cycles == good


def test_good_cycles_wrong_dwell():
    assert measure_burst(burst(dwell=2), dwell=3).good_cycles == 0


def test_good_cycles_burst_runs_on():
    figures = measure_burst(burst(cycles=10), cycles=8)
    assert (figures.good_cycles, figures.stray_pulses) == (6, 2)


def test_stray_pulse_after_seven_good_cycles():
    wave = burst(cycles=7, record=FIRST + 8 * T + TAIL)
    start = FIRST + 8.5 * T
    pulse = np.clip((wave.time - start) / 2.5e-9, 0, 1) - np.clip((wave.time - start - 20e-9) / 2.5e-9, 0, 1)
    wave = Waveform(wave.time, wave.out + VDDH * pulse, wave.vmid, wave.vddh)
    figures = measure_burst(wave, cycles=8)
    assert (figures.good_cycles, figures.stray_pulses) == (6, 1)


def test_good_cycles_missing_cycle():
    assert measure_burst(burst(cycles=7, record=FIRST + 8 * T + TAIL), cycles=8).good_cycles == 7


# ---------------------------------------------------------------- waveform file

def test_file_round_trip(tmp_path):
    wave = read_wrdata(write_wrdata(tmp_path / "burst.txt", burst(shift={"swp": 0.5e-9})))
    assert measure_burst(wave).dsw_ns == pytest.approx(0.5, abs=0.02)


@pytest.mark.parametrize("damage", ["empty", "header", "cut_row", "cut_burst", "column",
                                    "nan", "text", "time"])
def test_damaged_file_fails(tmp_path, damage):
    path = write_wrdata(tmp_path / "burst.txt", burst())
    lines = path.read_text().splitlines(keepends=True)
    if damage == "empty":
        lines = []
    elif damage == "header":
        lines = lines[:1]
    elif damage == "cut_row":
        lines[-1] = lines[-1][:30]
    elif damage == "cut_burst":
        lines = lines[:len(lines) // 2]
    elif damage == "column":
        lines[0] = lines[0].replace("v(vmid)", "v(mid) ")
    elif damage == "nan":
        lines[500] = lines[500].replace(lines[500].split()[1], "nan", 1)
    elif damage == "text":
        lines[500] = lines[500].replace(lines[500].split()[1], "1.2.3", 1)
    elif damage == "time":
        lines[500], lines[501] = lines[501], lines[500]
    path.write_text("".join(lines))
    with pytest.raises(WaveformError):
        measure_burst(read_wrdata(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "burst.txt")


def test_repeated_time_keeps_first_row(tmp_path):
    # ngspice prints timepoints closer than its digits as equal times
    path = write_wrdata(tmp_path / "burst.txt", burst(shift={"swp": 0.5e-9}))
    lines = path.read_text().splitlines(keepends=True)
    lines.insert(501, lines[500])
    path.write_text("".join(lines))
    wave = read_wrdata(path)
    assert np.all(np.diff(wave.time) > 0)
    assert measure_burst(wave).dsw_ns == pytest.approx(0.5, abs=0.02)


# ---------------------------------------------------------------- post script

def run_post(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "burst_post.py"), *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def test_post_prints_figures(tmp_path):
    write_wrdata(tmp_path / "burst.txt", burst(shift={"pd": 0.5e-9}))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["good_cycles", "stray_pulses", "hd2_dbc", "hd3_dbc", "edge_ns", "dsw_ns", "dsw_area_ns", "dpn_ns", "dwell_err_ns"]
    assert figures["good_cycles"] == "8"
    assert float(figures["dpn_ns"]) == pytest.approx(0.5, abs=0.02)
    assert float(figures["hd2_dbc"]) == pytest.approx(hd2_formula(0.0, 0.5e-9), abs=0.5)


def test_post_two_level_leaves_out_switch_figures(tmp_path):
    write_wrdata(tmp_path / "square.txt", burst(dwell=0))
    result = run_post(tmp_path, "--file", "square.txt", "--dwell", "0")
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["good_cycles", "stray_pulses", "hd2_dbc", "hd3_dbc", "edge_ns", "dpn_ns"]


@pytest.mark.parametrize("damage", ["missing", "truncated"])
def test_post_fails_on_bad_file(tmp_path, damage):
    if damage == "truncated":
        path = write_wrdata(tmp_path / "burst.txt", burst())
        lines = path.read_text().splitlines(keepends=True)
        path.write_text("".join(lines[:len(lines) // 2]))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
