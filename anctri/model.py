# ======================================================================
# model.py  model parameters from a stepped-code run, model runs
# ======================================================================
from __future__ import annotations

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from anctri.measure import (PERIOD, PHASES, MeasureError, Waveform, crossings, find_steps,
                            step_moments)

PATHS    = ("swn", "pu", "swp", "pd")
CYCLES   = 8
COMMANDS = {"swn": ("v(swn_cmd)", True), "pu": ("v(pu_cmd)", True),
            "swp": ("v(swp_cmd)", True), "pd": ("v(pd_cmd_n)", False)}
KICK_NS  = 4.0
SAME_DB  = 0.01


class ModelError(RuntimeError):
    pass


# ---------------------------------------------------------------- parameters

@dataclass
class Parameters:
    """One delay for each switch path and 16, one for each code, for each
    trimmed path; a time constant, a turn-off delay and a held offset from
    the rail for each path; seconds and volts"""
    vddh: float
    vmid: float
    delay: dict[str, float | list[float]]
    tau: dict[str, float]
    off: dict[str, float]
    held: dict[str, float]

    def lines(self) -> list[str]:
        """name value, in the order anctri_model.sv reads them; times in ns"""
        ns = 1e9
        rows = [("vddh", self.vddh), ("vmid", self.vmid)]
        rows += [(f"{path}_delay", self.delay[path] * ns) for path in ("swn", "swp")]
        for path in ("pu", "pd"):
            rows += [(f"{path}_delay{code}", value * ns) for code, value in enumerate(self.delay[path])]
        rows += [(f"{path}_tau", self.tau[path] * ns) for path in PATHS]
        rows += [(f"{path}_off", self.off[path] * ns) for path in PATHS]
        rows += [(f"{path}_held", self.held[path]) for path in PATHS]
        return [f"{name} {value:.6f}" for name, value in rows]

    def write(self, path: Path) -> Path:
        path.write_text("\n".join(self.lines()) + "\n")
        return path


def deck_codes(deck: Path) -> dict[str, list[int]]:
    """step_up0 to step_up8 and step_dn0 to step_dn8 of the stepped-code deck"""
    text = deck.read_text()
    codes = {}
    for bank in ("up", "dn"):
        found = re.findall(rf"^\.param step_{bank}(\d+)\s*=\s*(\d+)\s*$", text, flags=re.MULTILINE)
        values = dict(found)
        if len(found) != CYCLES + 1 or sorted(values, key=int) != [str(index) for index in range(CYCLES + 1)]:
            raise ModelError(f"{deck} does not set step_{bank}0 to step_{bank}{CYCLES} once each")
        codes[bank] = [int(values[str(index)]) for index in range(CYCLES + 1)]
        if any(not 0 <= code <= 15 for code in codes[bank]):
            raise ModelError(f"{deck} has a step_{bank} code outside 0 to 15")
    return codes


def delay_table(points: list[tuple[int, float]]) -> list[float]:
    """Delay at each of the 16 codes, straight between the codes measured"""
    measured = sorted({code for code, _ in points})
    if not measured or measured[0] != 0 or measured[-1] != 15:
        raise ModelError(f"the step codes {measured} do not reach both ends of the bank")
    means = [float(np.mean([delay for code, delay in points if code == value])) for value in measured]
    return [float(value) for value in np.interp(np.arange(16), measured, means)]


def command_edges(columns: dict[str, np.ndarray]) -> tuple[dict, dict]:
    """Turn-on and turn-off crossings of each command, and the rising and
    falling crossings of CLK, all at half VDDD"""
    for name in ("v(clk)",) + tuple(name for name, _ in COMMANDS.values()):
        if name not in columns:
            raise ModelError(f"no column {name} in the command record")
    time = columns["time"]
    half = 0.5 * float(np.max(columns["v(clk)"]))
    edges = {path: (crossings(time, columns[name], half, rising),
                    crossings(time, columns[name], half, not rising))
             for path, (name, rising) in COMMANDS.items()}
    clock = {"rise": crossings(time, columns["v(clk)"], half, rising=True),
             "fall": crossings(time, columns["v(clk)"], half, rising=False)}
    return edges, clock


def clock_edge(clock: np.ndarray, command: float, label: str) -> float:
    """The clock edge that set a command, within half a phase ahead of it"""
    ahead = clock[clock <= command]
    if not ahead.size or command - ahead[-1] > PERIOD / PHASES / 2:
        raise ModelError(f"{label} has no clock edge just ahead of its command")
    return float(ahead[-1])


def kick_time(wave: Waveform, start: float, stop: float) -> float:
    """Steepest moment of the output between two times"""
    grid = np.arange(start, stop, 10e-12)
    slope = np.abs(np.gradient(np.interp(grid, wave.time, wave.out), grid))
    return float(grid[int(np.argmax(slope))])


def rail_level(wave: Waveform, level: str, start: float, stop: float) -> float:
    if level == "low":
        return 0.0
    return wave.mean("vmid" if level == "mid" else "vddh", start, stop)


def fit(wave: Waveform, columns: dict[str, np.ndarray], codes: dict[str, list[int]]) -> Parameters:
    """Each step's delay from its commanding clock edge and its time constant,
    then its turn-off delay and the level at which it leaves the output.

    A step is an exponential from t0 with time constant tau; tau is the
    spread of the measured step's slope and t0 its area time less tau,
    so the model's step has the measured area time.
    """
    phase = PERIOD / PHASES
    edges, clock = command_edges(columns)
    steps = find_steps(wave, CYCLES, 2, PERIOD)

    delays = {path: [] for path in PATHS}
    taus = {path: [] for path in PATHS}
    offs = {path: [] for path in PATHS}
    helds = {path: [] for path in PATHS}
    for cycle, row in enumerate(steps):
        for step in row:
            label = f"{wave.source}: cycle {cycle + 1} step {step.name}"
            if step.t50 is None:
                raise ModelError(f"{label} is missing")

            # turn-on: the command's edge within half a period ahead of the
            # step, since the delay can pass a phase at the slow corners
            ons, offs_found = edges[step.name]
            on = ons[(ons < step.t50) & (ons > step.t50 - PERIOD / 2)]
            if on.size != 1:
                raise ModelError(f"{label} has {on.size} command edges in the half period ahead")
            try:
                mean, spread = step_moments(wave, step)
            except MeasureError as error:
                raise ModelError(str(error)) from error
            delays[step.name].append(mean - spread - clock_edge(clock["fall"], on[0], label))
            taus[step.name].append(spread)

            # turn-off, where the burst has one for this step
            later = offs_found[offs_found > on[0]]
            if not later.size or later[0] > step.t50 + 4 * phase or step.level_after is None:
                continue
            edge = clock_edge(clock["rise"], later[0], label)
            offs[step.name].append(kick_time(wave, later[0], later[0] + KICK_NS * 1e-9) - edge)
            helds[step.name].append(step.level_after - rail_level(wave, step.after, step.t50, step.stop))

    for path in PATHS:
        if not offs[path]:
            raise ModelError(f"{wave.source}: no turn-off of {path} in the burst")

    # pull-up of cycle K at step_up K-1, pull-down at step_dn K
    banks = {"pu": list(zip(codes["up"][:CYCLES], delays["pu"])),
             "pd": list(zip(codes["dn"][1:], delays["pd"]))}
    delay = {path: delay_table(points) for path, points in banks.items()}
    for path in ("swn", "swp"):
        delay[path] = float(np.mean(delays[path]))

    # rails over the middle four cycles
    start = steps[2][0].start
    stop = steps[5][-1].stop
    return Parameters(vddh=wave.mean("vddh", start, stop), vmid=wave.mean("vmid", start, stop),
                      delay=delay, tau={path: float(np.mean(taus[path])) for path in PATHS},
                      off={path: float(np.mean(offs[path])) for path in PATHS},
                      held={path: float(np.mean(helds[path])) for path in PATHS})


# ---------------------------------------------------------------- model runs

def parse_pairs(text: str, source: str) -> dict[tuple[int, int], tuple[float, float]]:
    results = {}
    for line in text.splitlines():
        if not line.startswith("pair "):
            continue
        match = re.fullmatch(r"pair (\d+) (\d+) (-?[\d.]+) (-?[\d.]+)", line.strip())
        if not match:
            raise ModelError(f"{source}: unparsed line '{line.strip()}'")
        pair = (int(match.group(1)), int(match.group(2)))
        results[pair] = (float(match.group(3)), float(match.group(4)))
    counts = re.findall(r"^pairs = (\d+)$", text, flags=re.MULTILINE)
    if len(counts) != 1 or int(counts[0]) != len(results):
        raise ModelError(f"{source}: the pair count does not match the pairs printed")
    return results


def run(command: list[str], work: Path, log: str) -> str:
    with open(work / log, "w") as handle:
        status = subprocess.run(command, cwd=work, stdout=handle, stderr=subprocess.STDOUT).returncode
    text = (work / log).read_text(errors="replace")
    if status != 0:
        raise ModelError(f"{command[0]} stopped with status {status}: see {work / log}")
    return text


def sweep(build: Path, parameters: Path, work: Path) -> dict[tuple[int, int], tuple[float, float]]:
    """HD2 and HD3 of all 256 code pairs, Verilator build"""
    binary = build / "verilator" / "anctri_model_sweep"
    if not binary.is_file():
        raise ModelError(f"no model build at {binary}: run make model")
    text = run([str(binary), f"+params={parameters}"], work, "sweep.log")
    results = parse_pairs(text, str(work / "sweep.log"))
    if len(results) != 256:
        raise ModelError(f"the sweep gave {len(results)} pairs of 256")
    return results


def pairs(build: Path, parameters: Path, work: Path,
          wanted: list[tuple[int, int]]) -> dict[tuple[int, int], tuple[float, float]]:
    """HD2 and HD3 of a few code pairs, Icarus build"""
    image = build / "anctri_model_sweep.vvp"
    if not image.is_file():
        raise ModelError(f"no model build at {image}: run make model")
    listing = work / "pairs.txt"
    listing.write_text("".join(f"{up} {dn}\n" for up, dn in wanted))
    text = run(["vvp", "-n", str(image), f"+params={parameters}", f"+pairs={listing}"], work, "pairs.log")
    results = parse_pairs(text, str(work / "pairs.log"))
    if set(results) != set(wanted):
        raise ModelError(f"the Icarus run gave pairs {sorted(results)}, not {sorted(wanted)}")
    return results


def agree(first: dict, second: dict) -> None:
    """The two simulators must give the same figures for the same pairs"""
    for pair, (hd2, hd3) in second.items():
        other = first[pair]
        if abs(other[0] - hd2) > SAME_DB or abs(other[1] - hd3) > SAME_DB:
            raise ModelError(f"Icarus and Verilator differ at codes {pair}: {other} against {(hd2, hd3)}")


def distance_db(model_hd2: float, channel_hd2: float) -> float:
    if not (math.isfinite(model_hd2) and math.isfinite(channel_hd2)):
        raise ModelError("HD2 of the model or the channel is not finite")
    return abs(model_hd2 - channel_hd2)
