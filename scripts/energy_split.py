#!/usr/bin/env python3
# ======================================================================
# energy_split.py  VDDH energy of each path, extracted channel
# ======================================================================
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from anctri.measure import read_columns  # noqa: E402
from trim_bench import BenchError, Channel, environment  # noqa: E402

DECK   = ROOT / "benches" / "energy.sp"
PATHS  = {"pu": "PU", "sn": "SWN", "sp": "SWP", "pd": "PD"}
PARTS  = ("gate", "driver", "shifter", "flags")
PERIOD = 120e-9
CYCLES = 4
MOS    = ("sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos")


# ---------------------------------------------------------------- netlist
def channel_block(text: str) -> tuple[int, int]:
    start = re.search(r"^\.subckt anctri_channel\b.*$", text, flags=re.MULTILINE)
    if not start:
        raise BenchError("the netlist has no anctri_channel subcircuit")
    end = re.search(r"^\.ends\b.*$", text[start.end():], flags=re.MULTILINE)
    if not end:
        raise BenchError("anctri_channel has no .ends")
    return start.end(), start.end() + end.start()


# Net that a VDDH device feeds, and the part of its path that it is
RULES = (
    (r"(pu|sn|sp|pd)_g",           "gate"),
    (r"(pu|sp)_active",            "flags"),
    (r"(pu|sn|sp|pd)_hb?",         "shifter"),
    (r"xdrv_(pu|sn|sp|pd)_\w+",    "driver"),
)


def group(node: str) -> str:
    """Supply group of a device by the net it feeds from VDDH."""
    if node == "OUT":
        return "load"
    if node == "hold" or node.startswith("xpor_"):
        return "clamp"
    for pattern, part in RULES:
        match = re.fullmatch(pattern, node)
        if match:
            return f"{match.group(1)}.{part}"
    raise BenchError(f"no group for a VDDH device feeding {node}")


def sensed(name: str) -> str:
    """Name of a group's sensed rail and of its source."""
    return name.replace(".", "_")


def split_netlist(text: str) -> tuple[str, list[str], dict]:
    """Each VDDH device's source or drain moved onto a sensed rail of its group."""
    begin, end = channel_block(text)
    lines = text[begin:end].split("\n")
    groups = set()
    gates = {}
    wire = {}
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        if fields[0].startswith("C") and len(fields) >= 4:
            value = float(fields[3].replace("f", "e-15").replace("p", "e-12"))
            for node in fields[1:3]:
                wire[node] = wire.get(node, 0.0) + value
            continue
        if not fields[0].startswith("X") or len(fields) < 6 or fields[5] not in MOS:
            continue
        drain, gate, source = fields[1:4]
        sizes = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        area = float(sizes["w"].rstrip("u")) * float(sizes["l"].rstrip("u"))
        gates.setdefault(gate, []).append((drain, source, area))
        if "VDDH" not in (drain, source) or drain == source:
            continue
        name = group(source if drain == "VDDH" else drain)
        groups.add(name)
        rail = f"VDDH_{sensed(name)}"
        fields[1 if drain == "VDDH" else 3] = rail
        lines[index] = " ".join(fields)
    sources = [f"Vsplit_{sensed(name)} VDDH VDDH_{sensed(name)} 0"
               for name in sorted(groups)]
    body = "\n".join(sources + lines)
    extraction = {"gates": gates, "wire": wire}
    return text[:begin] + "\n" + body + text[end:], sorted(groups), extraction


def flag_share(net: str, extraction: dict) -> float:
    """Share of a gate net's device gates that belongs to the interlock,
    by gate area. The net's wiring stays with the output device's gate."""
    loads = extraction["gates"].get(net, [])
    output = sum(area for drain, source, area in loads if "OUT" in (drain, source))
    other = sum(area for drain, source, area in loads if "OUT" not in (drain, source))
    if output <= 0:
        raise BenchError(f"{net} drives no output device")
    return other / (output + other)


# ---------------------------------------------------------------- energies
def window_energy(columns: dict, name: str, start: float) -> float:
    time = columns["time"]
    inside = (time >= start) & (time <= start + CYCLES * PERIOD)
    if np.count_nonzero(inside) < 100:
        raise BenchError(f"under 100 points in the window from {start:.3e} s")
    charge = np.trapezoid(columns[name][inside], time[inside])
    return float(np.mean(columns["v(vddh)"][inside])) * charge / CYCLES * 1e12


def starts(columns: dict) -> list[float]:
    time, start = columns["time"], columns["v(start)"]
    half = 0.5 * np.max(start)
    rising = np.flatnonzero((start[:-1] < half) & (start[1:] >= half))
    if len(rising) != 2:
        raise BenchError(f"{len(rising)} START edges, not 2")
    return [float(time[index + 1]) + 2 * PERIOD for index in rising]


def main() -> int:
    work = Path(environment("SIGNOFF_DIR")) / "split"
    work.mkdir(parents=True, exist_ok=True)
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = Path(environment("SIGNOFF_NETLIST"))
    if not netlist.is_file():
        raise BenchError(f"no netlist at {netlist}")

    text, groups, extraction = split_netlist(netlist.read_text())
    split = work / "split.spice"
    split.write_text(text)

    channel = Channel(work, header, split)
    deck = channel.deck(DECK, {})
    currents = " ".join(f"i(v.xchan.vsplit_{sensed(name)})" for name in groups)
    deck, count = re.subn(r"^\.endc\s*$", f"set wr_singlescale\nset wr_vecnames\nwrdata split.txt v(start) v(vddh) {currents}\n.endc",
                          deck, flags=re.MULTILINE)
    saves = f".save {currents}\n.tran"
    deck, found = re.subn(r"^\.tran", saves, deck, count=1, flags=re.MULTILINE)
    if count != 1 or found != 1:
        raise BenchError("the energy deck needs one .endc and one .tran line")
    channel.transient(work / "run", deck, "the split energy run")

    columns = read_columns(work / "run" / "split.txt")
    log = (work / "run" / "run.log").read_text()
    totals = {key: float(value) for key, value in
              re.findall(r"^(e3_pj|e2_pj|ratio)\s*=\s*(\S+)", log, flags=re.MULTILINE)}
    if len(totals) != 3:
        raise BenchError("the energy deck's e3_pj, e2_pj or ratio is missing from its log")

    three, two = starts(columns)
    figures = {}
    for mode, start in (("3level", three), ("2level", two)):
        energy = {name: window_energy(columns, f"i(v.xchan.vsplit_{sensed(name)})", start)
                  for name in groups}
        for path in PATHS:
            parts = {part: energy.get(f"{path}.{part}", 0.0) for part in PARTS}
            if path in ("sn", "pd"):
                moved = parts["gate"] * flag_share(f"{path}_g", extraction)
                parts["gate"] -= moved
                parts["flags"] += moved
            for part, value in parts.items():
                figures[f"{mode}_{path}_{part}_pj"] = value
        figures[f"{mode}_load_pj"] = energy.get("load", 0.0)
        figures[f"{mode}_clamp_pj"] = energy.get("clamp", 0.0)
        figures[f"{mode}_paths_pj"] = sum(value for name, value in energy.items()
                                          if name not in ("load", "clamp"))
    figures.update({f"deck_{key}": value for key, value in totals.items()})
    for net in ("pu_active", "sp_active", "sn_g", "pd_g", "pu_g", "sp_g"):
        figures[f"wire_{net}_ff"] = extraction["wire"].get(net, 0.0) * 1e15
    figures["run_cpu_s"] = channel.cpu[-1]

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"energy_split: {error}", file=sys.stderr)
        sys.exit(1)
