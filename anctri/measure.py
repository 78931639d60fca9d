# ======================================================================
# measure.py  burst waveform figures: HD2, HD3, edges, plateaus
# ======================================================================
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PERIOD             = 120e-9
PHASES             = 12
WINDOW_CYCLES      = 4
SAMPLES_PER_PERIOD = 12000
SETTLE_WINDOW      = 2e-9
SETTLE_TOLERANCE   = 0.03
FLOOR_DBC          = -200.0
COLUMNS            = ("time", "v(out)", "v(vmid)", "v(vddh)")


class WaveformError(ValueError):
    """The waveform file is missing, empty, truncated or garbled."""


class MeasureError(ValueError):
    """A figure cannot be measured from the waveform."""


# ---------------------------------------------------------------- waveform file

@dataclass(frozen=True)
class Waveform:
    time: np.ndarray
    out: np.ndarray
    vmid: np.ndarray
    vddh: np.ndarray
    source: str = "waveform"

    def mean(self, name: str, start: float, stop: float, points: int = 41) -> float:
        grid = np.linspace(start, stop, points)
        return float(np.mean(np.interp(grid, self.time, getattr(self, name))))


def read_columns(path: str | Path, required=()) -> dict[str, np.ndarray]:
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames), by lower-case name."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror or error})") from None

    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    names = [name.lower() for name in lines[0].split()]
    for name in ("time",) + tuple(required):
        if name not in names:
            raise WaveformError(f"{path}: no column {name} in header '{' '.join(names)}'")
    rows = lines[1:]
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows")

    # rows
    data = np.empty((len(rows), len(names)))
    for number, line in enumerate(rows, start=2):
        cells = line.split()
        if len(cells) != len(names):
            raise WaveformError(f"{path}: line {number} has {len(cells)} cells, the header {len(names)}")
        try:
            data[number - 2] = [float(cell) for cell in cells]
        except ValueError:
            raise WaveformError(f"{path}: line {number} has a non-numeric cell") from None
    bad = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if bad.size:
        raise WaveformError(f"{path}: line {bad[0] + 2} holds NaN or infinity")

    # ngspice can print two timepoints closer than its digits resolve, so
    # a repeated time keeps its first row; time that goes back is an error.
    time = data[:, names.index("time")]
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        raise WaveformError(f"{path}: time goes back at line {backwards[0] + 3}")
    keep = np.concatenate([[True], np.diff(time) > 0])
    if np.count_nonzero(keep) < 2:
        raise WaveformError(f"{path}: fewer than two distinct times")
    return {name: data[keep, index] for index, name in enumerate(names)}


def read_wrdata(path: str | Path) -> Waveform:
    columns = read_columns(path, COLUMNS[1:])
    return Waveform(columns["time"], columns["v(out)"], columns["v(vmid)"], columns["v(vddh)"],
                    str(path))


# ---------------------------------------------------------------- crossings

def crossings(time: np.ndarray, values: np.ndarray, level, rising: bool) -> np.ndarray:
    offset = values - level
    if rising:
        hits = np.flatnonzero((offset[:-1] < 0) & (offset[1:] >= 0))
    else:
        hits = np.flatnonzero((offset[:-1] > 0) & (offset[1:] <= 0))
    before, after = offset[hits], offset[hits + 1]
    return time[hits] + (time[hits + 1] - time[hits]) * before / (before - after)


def edge_times(time: np.ndarray, values: np.ndarray, before: float, after: float,
               start: float, stop: float) -> tuple[float | None, float | None, float | None]:
    """10%, 50% and 90% times of one step between start and stop, None where absent."""
    if before == after:
        raise MeasureError("step has no swing")
    rising = after > before
    swing = after - before
    inside = slice(max(int(np.searchsorted(time, start)) - 1, 0),
                   int(np.searchsorted(time, stop, side="right")) + 1)
    time, values = time[inside], values[inside]

    def found(fraction: float, low: float, high: float) -> np.ndarray:
        hits = crossings(time, values, before + fraction * swing, rising)
        return hits[(hits >= low) & (hits <= high)]

    middle = found(0.5, start, stop)
    if not middle.size:
        return None, None, None
    t50 = float(middle[0])
    lower = found(0.1, start, t50)
    upper = found(0.9, t50, stop)
    t10 = float(lower[-1]) if lower.size else None
    t90 = float(upper[0]) if upper.size else None
    return t10, t50, t90


def first_step(wave: Waveform) -> float:
    hits = crossings(wave.time, wave.out, wave.vddh / 4, rising=True)
    if not hits.size:
        raise MeasureError(f"{wave.source}: OUT never rises above VDDH/4")
    return float(hits[0])


def count_pulses(wave: Waveform, after: float) -> int:
    """Rising passes of VDDH/4 after a given time, re-armed below VDDH/8."""
    state = np.where(wave.out >= wave.vddh / 4, 1, np.where(wave.out < wave.vddh / 8, -1, 0))
    marked = np.flatnonzero(state)
    rises = marked[1:][(state[marked[:-1]] < 0) & (state[marked[1:]] > 0)]
    return int(np.count_nonzero(wave.time[rises] > after))


# ---------------------------------------------------------------- harmonics

def window_start(wave: Waveform, cycles: int = 8, period: float = PERIOD) -> float:
    """Start of the middle four cycles, half a phase ahead of their first step."""
    if cycles < WINDOW_CYCLES:
        raise MeasureError(f"a burst of {cycles} cycles has no {WINDOW_CYCLES}-cycle middle")
    skipped = (cycles - WINDOW_CYCLES) // 2
    return first_step(wave) - period / PHASES / 2 + skipped * period


def harmonics(wave: Waveform, start: float, period: float = PERIOD,
              orders: tuple[int, ...] = (1, 2, 3)) -> dict[int, complex]:
    points = WINDOW_CYCLES * SAMPLES_PER_PERIOD
    grid = start + np.arange(points) * (period / SAMPLES_PER_PERIOD)
    if grid[0] < wave.time[0] or grid[-1] > wave.time[-1]:
        raise MeasureError(f"{wave.source}: DFT window {grid[0] * 1e9:.1f} to "
                           f"{grid[-1] * 1e9:.1f} ns lies outside the record")
    samples = np.interp(grid, wave.time, wave.out)
    angle = 2 * np.pi * np.arange(points) / SAMPLES_PER_PERIOD
    return {order: complex(2 / points * np.sum(samples * np.exp(-1j * order * angle)))
            for order in orders}


def dbc(amplitude: complex, fundamental: complex) -> float:
    # An ideal waveform can give an exact zero, so the ratio is floored to keep the figure finite.
    if abs(fundamental) == 0:
        raise MeasureError("no fundamental in the DFT window")
    return max(20 * math.log10(max(abs(amplitude) / abs(fundamental), 1e-300)), FLOOR_DBC)


def distortion(wave: Waveform, cycles: int = 8, period: float = PERIOD) -> tuple[float, float]:
    """HD2 and HD3 in dBc over the middle four cycles."""
    tones = harmonics(wave, window_start(wave, cycles, period), period)
    return dbc(tones[2], tones[1]), dbc(tones[3], tones[1])


# ---------------------------------------------------------------- steps

@dataclass
class Step:
    name: str
    cycle: int
    offset: int
    before: str
    after: str
    nominal: float
    start: float
    stop: float
    t10: float | None = None
    t50: float | None = None
    t90: float | None = None
    onset: float | None = None
    level_before: float | None = None
    level_after: float | None = None
    settled: bool = False

    @property
    def edge(self) -> float | None:
        if self.t10 is None or self.t90 is None:
            return None
        return self.t90 - self.t10


def schedule(dwell: int) -> list[tuple[str, int, str, str]]:
    """Steps of one cycle as (name, phase, level before, level after)."""
    if dwell == 0:
        return [("pu", 0, "low", "high"), ("pd", 6, "high", "low")]
    if not 0 < dwell < 6:
        raise MeasureError(f"dwell of {dwell} phases is outside 0 to 5")
    return [("swn", 0, "low", "mid"), ("pu", dwell, "mid", "high"),
            ("swp", 6, "high", "mid"), ("pd", 6 + dwell, "mid", "low")]


def rail(wave: Waveform, level: str, start: float, stop: float) -> float:
    if level == "low":
        return 0.0
    return wave.mean("vmid" if level == "mid" else "vddh", start, stop)


def find_steps(wave: Waveform, cycles: int, dwell: int, period: float) -> list[list[Step]]:
    phase = period / PHASES
    reference = first_step(wave)
    plan = schedule(dwell)
    offsets = [offset for _, offset, _, _ in plan]
    previous = [offsets[-1] - PHASES] + offsets[:-1]
    following = offsets[1:] + [offsets[0] + PHASES]

    # nominal places, 50% crossings, then onsets
    steps = []
    for cycle in range(cycles):
        row = []
        for (name, offset, before, after), early, late in zip(plan, previous, following):
            nominal = reference + cycle * period + offset * phase
            step = Step(name, cycle, offset, before, after, nominal,
                        nominal - (offset - early) * phase / 2, nominal + (late - offset) * phase / 2)
            low = rail(wave, before, step.start, step.stop)
            high = rail(wave, after, step.start, step.stop)
            t10, step.t50, t90 = edge_times(wave.time, wave.out, low, high, step.start, step.stop)

            # The 10-90% line is extended back to 0% to place the onset, which is exact for a
            # linear ramp and a little early for an exponential one.
            if t10 is not None and t90 is not None:
                step.onset = t10 - (t90 - t10) / 8
            row.append(step)
        steps.append(row)

    # plateau levels at the end of each plateau
    lead = reference - steps[0][0].onset if steps[0][0].onset is not None else phase / 2
    for cycle, row in enumerate(steps):
        for index, step in enumerate(row):
            if index + 1 < len(row):
                end = row[index + 1].onset
            elif cycle + 1 < cycles and steps[cycle + 1][0].onset is not None:
                end = steps[cycle + 1][0].onset
            else:
                end = reference + (cycle + 1) * period - lead
            if end is None or step.t50 is None or end <= step.t50:
                continue
            step.level_after = wave.mean("out", end - SETTLE_WINDOW, end)
            target = rail(wave, step.after, end - SETTLE_WINDOW, end)
            tolerance = SETTLE_TOLERANCE * wave.mean("vddh", end - SETTLE_WINDOW, end)
            step.settled = bool(abs(step.level_after - target) <= tolerance)

    # level before each step from the plateau ahead of it
    for cycle, row in enumerate(steps):
        for index, step in enumerate(row):
            if index > 0:
                step.level_before = row[index - 1].level_after
            elif cycle > 0:
                step.level_before = steps[cycle - 1][-1].level_after
            elif step.onset is not None:
                step.level_before = wave.mean("out", step.onset - SETTLE_WINDOW, step.onset)
    return steps


def area_time(wave: Waveform, step: Step, points: int = 2001) -> float:
    """Time of the ideal step with the same area as the measured one over its window.

    A linear ramp gives its centre; a slow tail moves the time by its area
    over the swing, which is what the harmonics see.
    """
    if step.level_before is None or step.level_after is None:
        raise MeasureError(f"{wave.source}: step {step.name} of cycle {step.cycle + 1} has no plateau level")
    swing = step.level_after - step.level_before
    if swing == 0:
        raise MeasureError(f"{wave.source}: step {step.name} of cycle {step.cycle + 1} has no swing")
    grid = np.linspace(step.start, step.stop, points)
    done = (np.interp(grid, wave.time, wave.out) - step.level_before) / swing
    return float(step.stop - np.sum((done[1:] + done[:-1]) / 2 * np.diff(grid)))


def step_moments(wave: Waveform, step: Step, points: int = 2001,
                 ends: float = 1e-9, lead: float = 2e-9) -> tuple[float, float]:
    """Mean and standard deviation of the step's slope taken as a density.

    An exponential step from t0 with time constant tau gives t0 + tau and
    tau. The window opens 2 ns ahead of the step's onset, after the kick
    of the device that turned off before it, and the step is scaled
    between the output's own levels over the first and last nanosecond of
    the window, because a plateau error of 0.1% at the far end of the
    window already moves the spread by tens of ps.
    """
    start = step.start if step.onset is None else max(step.start, step.onset - lead)
    before = wave.mean("out", start, start + ends)
    after = wave.mean("out", step.stop - ends, step.stop)
    if before == after:
        raise MeasureError(f"{wave.source}: step {step.name} of cycle {step.cycle + 1} has no swing")
    grid = np.linspace(start, step.stop, points)
    done = (np.interp(grid, wave.time, wave.out) - before) / (after - before)
    done[grid < start + ends] = 0.0
    done[grid > step.stop - ends] = 1.0

    # moments by parts, about the window's start
    offset = grid - start
    span = step.stop - start

    def integral(values):
        return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(offset)))

    mean = span - integral(done)
    variance = span ** 2 - 2 * integral(offset * done) - mean ** 2
    if not variance > 0:
        raise MeasureError(f"{wave.source}: step {step.name} of cycle {step.cycle + 1} has no spread")
    return start + mean, math.sqrt(variance)


def cycle_good(row: list[Step], phase: float) -> bool:
    """Every step found within half a phase of its place and every plateau settled."""
    return all(step.t50 is not None and step.onset is not None and step.settled
               and abs(step.t50 - step.nominal) <= phase / 2 for step in row)


# ---------------------------------------------------------------- burst figures

@dataclass
class BurstFigures:
    good_cycles: int
    stray_pulses: int
    hd2_dbc: float
    hd3_dbc: float
    edge_ns: float
    dsw_ns: float | None
    dpn_ns: float
    dwell_err_ns: float | None
    dsw_area_ns: float | None = None

    def figures(self) -> dict[str, float | int]:
        names = ("good_cycles", "stray_pulses", "hd2_dbc", "hd3_dbc", "edge_ns", "dsw_ns",
                 "dsw_area_ns", "dpn_ns", "dwell_err_ns")
        return {name: getattr(self, name) for name in names if getattr(self, name) is not None}


def measure_burst(wave: Waveform, cycles: int = 8, dwell: int = 2,
                  period: float = PERIOD) -> BurstFigures:
    phase = period / PHASES
    reference = first_step(wave)
    end = reference - phase / 2 + cycles * period
    if wave.time[-1] < end:
        raise WaveformError(f"{wave.source}: record ends at {wave.time[-1] * 1e9:.1f} ns, "
                            f"before the end of cycle {cycles} at {end * 1e9:.1f} ns")

    hd2, hd3 = distortion(wave, cycles, period)
    steps = find_steps(wave, cycles, dwell, period)

    # Good cycles, less one for each pulse past the burst, so that a
    # stray pulse can never make up for a missing cycle.
    stray = count_pulses(wave, end)
    good = sum(cycle_good(row, phase) for row in steps) - stray

    # edges against their own swing
    first = (cycles - WINDOW_CYCLES) // 2
    window = steps[first:first + WINDOW_CYCLES]
    edges = []
    for row in window:
        for step in row:
            label = f"cycle {step.cycle + 1} step {step.name}"
            if step.t50 is None:
                raise MeasureError(f"{wave.source}: {label} is missing")
            if step.level_before is None or step.level_after is None:
                raise MeasureError(f"{wave.source}: {label} has no plateau on one side")
            step.t10, step.t50, step.t90 = edge_times(wave.time, wave.out, step.level_before,
                                                      step.level_after, step.start, step.stop)
            if step.edge is None:
                raise MeasureError(f"{wave.source}: {label} has no 10% or 90% crossing")
            edges.append(step.edge)

    # timing differences, mean over the window
    times = [{step.name: step.t50 for step in row} for row in window]
    dpn = np.mean([t["pd"] - t["pu"] - 6 * phase for t in times])
    dsw = dsw_area = dwell_err = None
    if dwell:
        dsw = np.mean([t["swp"] - t["swn"] - 6 * phase for t in times])
        areas = [{step.name: area_time(wave, step) for step in row} for row in window]
        dsw_area = np.mean([a["swp"] - a["swn"] - 6 * phase for a in areas])
        dwell_err = np.mean([(t["pu"] - t["swn"] + t["pd"] - t["swp"]) / 2 - dwell * phase
                             for t in times])

    def ns(value):
        return None if value is None else float(value) * 1e9

    return BurstFigures(good, stray, hd2, hd3, ns(max(edges)), ns(dsw), ns(dpn), ns(dwell_err),
                       ns(dsw_area))
