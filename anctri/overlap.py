# ======================================================================
# overlap.py  output devices conducting together, and interlock waits
# ======================================================================
from __future__ import annotations

from pathlib import Path

import numpy as np

from anctri.measure import MeasureError, crossings, read_columns

CORE = "v(xchan."
GATES = {"pu": CORE + "pu_g)", "sn": CORE + "sn_g)", "sp": CORE + "sp_g)", "pd": CORE + "pd_g)"}
COMMANDS = {"pu": "v(pu_cmd)", "sn": "v(swn_cmd)", "sp": "v(swp_cmd)", "pd": "v(pd_cmd_n)"}
HOLD_N = CORE + "hold_n)"
SUPPLIES = ("v(out)", "v(vmid)", "v(vddh)", "v(vtn)", "v(vtp)")

# Pairs on different rails; the two switch halves join the same two nets.
PAIRS = (("pu", "pd"), ("pu", "sn"), ("pu", "sp"), ("pd", "sn"), ("pd", "sp"))

# A commanded device that is not on this long after its request is a miss.
WAIT_LIMIT = 20e-9


def read_overlap(path: str | Path) -> dict[str, np.ndarray]:
    return read_columns(path, SUPPLIES + (HOLD_N,) + tuple(GATES.values()) + tuple(COMMANDS.values()))


def overdrive(columns: dict[str, np.ndarray]) -> dict[str, np.ndarray]:
    """Gate overdrive of each output device past its constant-current threshold."""
    out, vmid, vddh = columns["v(out)"], columns["v(vmid)"], columns["v(vddh)"]
    vtn = columns["v(vtn)"]
    vtp = vddh - columns["v(vtp)"]
    return {
        "pu": vddh - columns[GATES["pu"]] - vtp,
        "sp": np.maximum(out, vmid) - columns[GATES["sp"]] - vtp,
        "sn": columns[GATES["sn"]] - np.minimum(out, vmid) - vtn,
        "pd": columns[GATES["pd"]] - vtn,
    }


def positive_spans(time: np.ndarray, signal: np.ndarray) -> list[tuple[float, float]]:
    """Intervals where signal is above zero, ends interpolated at the crossings."""
    starts = list(crossings(time, signal, 0.0, rising=True))
    stops = list(crossings(time, signal, 0.0, rising=False))
    if signal[0] > 0:
        starts.insert(0, float(time[0]))
    if signal[-1] > 0:
        stops.append(float(time[-1]))
    if len(starts) != len(stops):
        raise MeasureError(f"{len(starts)} rising and {len(stops)} falling crossings")
    return [(float(a), float(b)) for a, b in zip(starts, stops)]


def longest_overlap(columns: dict[str, np.ndarray]) -> tuple[float, str]:
    """Longest time two devices on different rails conduct together, and the pair."""
    time = columns["time"]
    drive = overdrive(columns)
    longest, which = 0.0, "none"
    for first, second in PAIRS:
        for start, stop in positive_spans(time, np.minimum(drive[first], drive[second])):
            if stop - start > longest:
                longest, which = stop - start, f"{first}+{second}"
    return longest, which


def requests(columns: dict[str, np.ndarray], device: str) -> list[tuple[float, float]]:
    """Spans where the device alone is commanded and the clamp has released."""
    time = columns["time"]
    vdd = float(np.max(columns[COMMANDS["pu"]]))
    half = 0.5 * columns["v(vddh)"]
    if vdd <= 0:
        raise MeasureError("the command pins never rise")
    asserted = {name: (columns[pin] > vdd / 2) for name, pin in COMMANDS.items()}
    asserted["pd"] = ~asserted["pd"]
    alone = asserted[device].copy()
    for name, active in asserted.items():
        if name != device:
            alone &= ~active
    alone &= columns[HOLD_N] > half
    return positive_spans(time, np.where(alone, 1.0, -1.0))


def turn_on_waits(columns: dict[str, np.ndarray]) -> tuple[float, int]:
    """Longest wait from a lone request to the device turning on, and the misses."""
    time = columns["time"]
    drive = overdrive(columns)
    longest, misses = 0.0, 0
    for device in GATES:
        on_spans = positive_spans(time, drive[device])
        for start, stop in requests(columns, device):
            if stop - start < WAIT_LIMIT:
                continue
            on_at = [a for a, b in on_spans if b > start and a < stop]
            if not on_at or max(on_at[0], start) - start > WAIT_LIMIT:
                misses += 1
            else:
                longest = max(longest, max(on_at[0], start) - start)
    return longest, misses


def hold_events(columns: dict[str, np.ndarray]) -> tuple[int, int]:
    """Releases and trips of the clamp, from HOLD_N crossing VDDH/2."""
    time = columns["time"]
    level = 0.5 * float(np.median(columns["v(vddh)"]))
    releases = crossings(time, columns[HOLD_N], level, rising=True)
    trips = crossings(time, columns[HOLD_N], level, rising=False)
    return len(releases), len(trips)
