#!/usr/bin/env python3
# ======================================================================
# trim_bench.py  trim search on the whole channel, one corner
# ======================================================================
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from anctri.measure import MeasureError, WaveformError, measure_burst, read_wrdata  # noqa: E402
from anctri.trim import search  # noqa: E402

DECK = ROOT / "benches" / "burst.sp"
MID = (8, 8)
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")


class BenchError(RuntimeError):
    pass


def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def child_cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ---------------------------------------------------------------- one channel run
class Channel:
    def __init__(self, work: Path, header: str, netlist: Path):
        self.work = work
        self.header = header
        self.netlist = netlist
        self.runs = 0
        self.retries = 0
        self.cpu = []
        self.figures = {}
        kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        self.spiceinit = "set num_threads=1\nset ng_nomodcheck\n" + "".join(
            f"osdi {kit / name}.osdi\n" for name in OSDI)

    def deck(self, up: int, dn: int) -> str:
        title, body = DECK.read_text().split("\n", 1)
        for name, code in (("code_up", up), ("code_dn", dn)):
            body, count = re.subn(rf"^\.param {name}\s*=.*$", f".param {name} = {code}", body,
                                  flags=re.MULTILINE)
            if count != 1:
                raise BenchError(f"{DECK} has {count} lines setting {name}")
        return f"{title}\n{self.header}\n.include {self.netlist}\n{expand(body)}"

    def simulate(self, folder: Path, deck: str) -> tuple[bool, str]:
        (folder / "run.sp").write_text(deck)
        before = child_cpu()
        with open(folder / "run.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT).returncode
        self.cpu.append(child_cpu() - before)
        text = (folder / "run.log").read_text(errors="replace")
        failed = re.search(r"^\s*Error\b|Unable to open|mismatched XSPICE|Timestep too small",
                           text, flags=re.MULTILINE | re.IGNORECASE)
        return status == 0 and not failed, text

    def run(self, up: int, dn: int, tag: str) -> dict:
        folder = self.work / f"{tag}_{up:02d}_{dn:02d}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(self.spiceinit)

        # A run that stops on 'timestep too small' is made once more at a
        # tenth of the relative tolerance; any other failure, or a second
        # one, fails the bench.
        deck = self.deck(up, dn)
        passed, text = self.simulate(folder, deck)
        if not passed and "timestep too small" in text.lower():
            self.retries += 1
            (folder / "run.log").rename(folder / "first_run.log")
            tighter, count = re.subn(r"^\.options method=gear\s*$", ".options method=gear reltol=1e-4",
                                     deck, flags=re.MULTILINE)
            if count != 1:
                raise BenchError(f"{DECK} has {count} '.options method=gear' lines")
            passed, text = self.simulate(folder, tighter)
        self.runs += 1
        if not passed:
            raise BenchError(f"ngspice failed at codes {up}, {dn}: see {folder / 'run.log'}")

        try:
            figures = measure_burst(read_wrdata(folder / "burst.txt")).figures()
        except (WaveformError, MeasureError) as error:
            raise BenchError(f"codes {up}, {dn}: {error}") from error
        if figures["good_cycles"] != 8:
            raise BenchError(f"codes {up}, {dn}: {figures['good_cycles']} good cycles of 8")
        self.figures[(tag, up, dn)] = figures
        print(f"run {self.runs}: {tag} codes {up:2d} {dn:2d}  HD2 {figures['hd2_dbc']:.2f} dBc",
              file=sys.stderr)
        return figures


def expand(text: str, depth: int = 0) -> str:
    """Inline the project's includes, so that $ROOT resolves inside them too."""
    if depth > 4:
        raise BenchError("includes nest deeper than 4")
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\.include\s+\$ROOT/(\S+)\s*$", line, flags=re.IGNORECASE)
        if match:
            lines.append(expand((ROOT / match.group(1)).read_text(), depth + 1))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def header_at(text: str, temperature: float | None) -> str:
    if temperature is None:
        return text
    text, count = re.subn(r"^\.temp\s+\S+", f".temp {temperature:g}", text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"the corner header has {count} .temp lines")
    return text


def trim(channel: Channel, tag: str, start=MID):
    result = search(lambda up, dn: channel.run(up, dn, tag)["hd2_dbc"], start=start)
    return result, channel.figures[(tag, *result.pair)], channel.figures[(tag, *start)]


def start_pair(text: str):
    match = re.fullmatch(r"\s*(\d+)\s*,\s*(\d+)\s*", text)
    if not match:
        raise BenchError(f"start pair '{text}' is not UP,DN")
    return int(match.group(1)), int(match.group(2))


# ---------------------------------------------------------------- main
def main() -> int:
    parser = argparse.ArgumentParser(description="Trim search on the whole channel.")
    parser.add_argument("--held", action="store_true",
                        help="choose the codes at 27 C, then measure at the corner's temperature")
    parser.add_argument("--start", default=os.environ.get("ANCTRI_TRIM_START", "8,8"),
                        help="first code pair UP,DN (default mid codes, or $ANCTRI_TRIM_START)")
    options = parser.parse_args()
    start = start_pair(options.start)

    work = Path(environment("SIGNOFF_DIR")) / "trim"
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = Path(environment("SIGNOFF_NETLIST"))
    if not netlist.is_file():
        raise BenchError(f"no netlist at {netlist}")

    if options.held:
        channel = Channel(work, header_at(header, 27.0), netlist)
        result, chosen, _ = trim(channel, "at27", start)
        channel.header = header
        held = channel.run(*result.pair, "held")
        figures = {
            "hd2_dbc":       held["hd2_dbc"],
            "hd2_27c_dbc":   chosen["hd2_dbc"],
            "code_up":       result.pair[0],
            "code_dn":       result.pair[1],
            "runs":          channel.runs,
        }
    else:
        channel = Channel(work, header, netlist)
        result, chosen, before = trim(channel, "trim", start)
        figures = {
            "hd2_dbc":        chosen["hd2_dbc"],
            "hd2_before_dbc": before["hd2_dbc"],
            "start_up":       start[0],
            "start_dn":       start[1],
            "hd3_dbc":        chosen["hd3_dbc"],
            "edge_ns":        chosen["edge_ns"],
            "dsw_ns":         chosen["dsw_ns"],
            "dsw_area_ns":    chosen["dsw_area_ns"],
            "dpn_ns":         chosen["dpn_ns"],
            "dwell_err_ns":   chosen["dwell_err_ns"],
            "code_up":        result.pair[0],
            "code_dn":        result.pair[1],
            "runs":           channel.runs,
            "search_centre":  int(result.stop == "centre"),
        }
    figures["numeric_retries"] = channel.retries
    figures["run_cpu_max_s"] = max(channel.cpu)
    figures["cpu_s"] = sum(channel.cpu)

    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.3f}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        sys.exit(1)
