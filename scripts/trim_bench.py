#!/usr/bin/env python3
# ======================================================================
# trim_bench.py  trim search on the whole channel, one corner
# ======================================================================
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from anctri import model  # noqa: E402
from anctri.measure import (MeasureError, WaveformError, measure_burst, read_columns,  # noqa: E402
                            read_wrdata)
from anctri.trim import predict, search  # noqa: E402

DECK        = ROOT / "benches" / "burst.sp"
STEPS_DECK  = ROOT / "benches" / "model_steps.sp"
RAILS       = ".include $ROOT/benches/include/rails.spice"
POWERED     = ".include $ROOT/benches/include/powered.spice"
MODEL_BUILD = ROOT / "build" / "model"
# ngspice lowers the case of a netlist line, the file name in a .model
# string included, so each run folder holds a link to the project under
# this name and the decks reach the project's files through it.
PROJECT     = "project"
MID         = (8, 8)
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")

# ---------------------------------------------------------------- power-up state
# The power-up run starts the clock 1 us later than the burst deck. At
# ss_hot the clamp's HOLD_N is still 0.26 V low and rising at 1 us, and
# it is within 2 mV of VDDH only after about 1.5 us.
CLOCK_DELAY = "1u"
SETTLE_GAP  = 5e-3
SETTLE_RUN  = 20e-9
SETTLE_MOVE = 0.5e-3
HELD_SHIFT  = 0.3
HELD = ("xchan.hold", "xchan.hold_n",
        "xchan.pu_h", "xchan.pu_hb", "xchan.sn_h", "xchan.sn_hb",
        "xchan.sp_h", "xchan.sp_hb", "xchan.pd_h", "xchan.pd_hb",
        "xchan.pu_active", "xchan.sp_active", "xchan.sn_g", "xchan.pd_g")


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
        self.start_state = None
        self.state = None
        self.shift = (0.0, "", "")
        kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        self.spiceinit = "set num_threads=1\nset ng_nomodcheck\n" + "".join(
            f"osdi {kit / name}.osdi\n" for name in OSDI)

    def deck(self, source: Path, codes: dict[str, int]) -> str:
        title, body = source.read_text().split("\n", 1)
        for name, code in codes.items():
            body, count = re.subn(rf"^\.param {name}\s*=.*$", f".param {name} = {code}", body,
                                  flags=re.MULTILINE)
            if count != 1:
                raise BenchError(f"{source} has {count} lines setting {name}")

        # The search reads no device stress, so its runs save and write
        # none of the burst deck's stress nets.
        body, saves = re.subn(r"^\* terminal nets of every HV device$.*?^save \$stress_nets\n", "",
                              body, flags=re.MULTILINE | re.DOTALL)
        body, writes = re.subn(r"^wrdata stress\.txt .*\n", "", body, flags=re.MULTILINE)
        if saves != writes or saves > 1:
            raise BenchError(f"{source} has {saves} stress-net blocks and {writes} stress writes")

        # After the power-up run, every run starts powered and released,
        # with the operating point held to the state that power-up reached.
        if self.start_state is not None:
            if body.count(RAILS) != 1:
                raise BenchError(f"{source} does not include rails.spice once")
            body = body.replace(RAILS, f"{POWERED}\n.include {self.start_state}")
        return f"{title}\n{self.header}\n.include {self.netlist}\n{expand(body)}"

    def power_up(self, tag: str) -> None:
        """Run the burst deck's power-up alone, with its clock started later,
        up to just before the clock starts, and keep every node's last
        voltage for the later runs."""
        folder = self.work / f"{tag}_power_up"
        self.start_state = None
        self.state = None
        deck = delayed_clock(self.deck(DECK, {}), CLOCK_DELAY)
        deck, saves = re.subn(r"^\.save\b.*$", "", deck, flags=re.MULTILINE)
        deck, trans = re.subn(r"^\.tran\b.*$",
                              f".save all\n.tran 0.5n {{t_clk - 10n}} {{t_clk - 10n - {SETTLE_RUN:g}}} 0.25n",
                              deck, flags=re.MULTILINE)
        deck, controls = re.subn(r"^\.control\s*$.*?^\.endc\s*$",
                                 ".control\nrun\nset filetype=ascii\nwrite state.raw\n.endc",
                                 deck, flags=re.MULTILINE | re.DOTALL)
        if saves < 1 or trans != 1 or controls != 1:
            raise BenchError("the burst deck needs .save lines, one .tran line and one .control block")
        self.transient(folder, deck, "the power-up run")
        try:
            names, rows = read_raw(folder / "state.raw")
            voltages = last_voltages(folder / "state.raw")
        except (OSError, ValueError, StopIteration) as error:
            raise BenchError(f"power-up state: {error}") from error
        if not 0.45 < voltages["vmid"] / voltages["vddh"] < 0.55 or voltages["xchan.hold"] > 0.1:
            raise BenchError("the power-up run ended with VMID unsettled or the clamp holding")
        check_settled(trace(names, rows, "time"), trace(names, rows, "v(xchan.hold_n)"),
                      voltages["vddh"])
        print(f"{tag} power-up: hold_n {voltages['xchan.hold_n']:.5f} V against VDDH "
              f"{voltages['vddh']:.5f} V", file=sys.stderr)
        missing = [net for net in HELD if net not in voltages]
        if missing:
            raise BenchError(f"the power-up run has no {', '.join(missing)}")
        self.state = {net: voltages[net] for net in HELD}
        # .ic without uic holds each node at its value while the
        # operating point is solved and lets go when the transient starts.
        # .nodeset only leads Newton there, and no longer converged once
        # the level shifters' held levels were set by weak-inversion
        # currents (doc/failures.rst 5.23).
        self.start_state = folder / "state.spice"
        self.start_state.write_text("".join(f".ic v({node})={value:.6g}\n"
                                        for node, value in voltages.items()))

    def simulate(self, folder: Path, deck: str) -> tuple[bool, str]:
        (folder / "run.sp").write_text(deck)
        before = child_cpu()
        with open(folder / "run.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT).returncode
        self.cpu.append(child_cpu() - before)
        text = (folder / "run.log").read_text(errors="replace")
        failed = re.search(r"^\s*Error\b|Unable to open|mismatched XSPICE|Timestep too small"
                           r"|Transient op started",
                           text, flags=re.MULTILINE | re.IGNORECASE)
        return status == 0 and not failed, text

    def transient(self, folder: Path, deck: str, what: str) -> None:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(self.spiceinit)
        link = folder / PROJECT
        if not link.is_symlink():
            link.symlink_to(ROOT)

        # A run that stops on 'timestep too small' is made once more at a
        # tenth of the relative tolerance; any other failure, or a second
        # one, fails the bench.
        passed, text = self.simulate(folder, deck)
        if not passed and "timestep too small" in text.lower():
            self.retries += 1
            (folder / "run.log").rename(folder / "first_run.log")
            tighter, count = re.subn(r"^\.options method=gear\s*$", ".options method=gear reltol=1e-4",
                                     deck, flags=re.MULTILINE)
            if count != 1:
                raise BenchError(f"the deck of {what} has {count} '.options method=gear' lines")
            passed, text = self.simulate(folder, tighter)
        self.runs += 1
        if not passed:
            raise BenchError(f"ngspice failed at {what}: see {folder / 'run.log'}")

    def run(self, up: int, dn: int, tag: str) -> dict:
        if (tag, up, dn) in self.figures:
            return self.figures[(tag, up, dn)]
        folder = self.work / f"{tag}_{up:02d}_{dn:02d}"
        self.powered(folder, self.deck(DECK, {"code_up": up, "code_dn": dn}), f"codes {up}, {dn}")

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

    def powered(self, folder: Path, deck: str, what: str) -> None:
        """transient() of a run that starts from the power-up state, with
        its operating point held to that state."""
        if self.state is None:
            raise BenchError(f"{what} has no power-up state to start from")
        saves = " ".join(f"v({net})" for net in HELD)
        echoes = "".join(f"let held_{index} = v({net})[0]\necho \"operating_point {net} $&held_{index}\"\n"
                         for index, net in enumerate(HELD))
        deck, trans = re.subn(r"^\.tran\b", f".save {saves}\n.tran", deck, flags=re.MULTILINE)
        deck, runs = re.subn(r"^run\s*$", f"run\n{echoes}", deck, flags=re.MULTILINE)
        if trans != 1 or runs != 1:
            raise BenchError(f"the deck of {what} needs one .tran line and one run line")
        self.transient(folder, deck, what)

        found = operating_point((folder / "run.log").read_text(errors="replace"))
        net, shift = check_state(self.state, found, what)
        if abs(shift) >= abs(self.shift[0]):
            self.shift = (shift, net, what)
        print(f"{what}: operating point within {abs(shift) * 1e3:.3f} mV of the power-up state "
              f"({net})", file=sys.stderr)


# ---------------------------------------------------------------- model
class Model:
    """Parameters from one stepped-code run, then the sweep over all pairs"""

    def __init__(self, channel: Channel, tag: str):
        folder = channel.work / f"{tag}_steps"
        channel.powered(folder, channel.deck(STEPS_DECK, {}), "the stepped-code run")
        before = child_cpu()
        try:
            self.parameters = model.fit(read_wrdata(folder / "burst.txt"),
                                        read_columns(folder / "commands.txt"),
                                        model.deck_codes(STEPS_DECK))
            work = channel.work / f"{tag}_model"
            work.mkdir(parents=True, exist_ok=True)
            path = self.parameters.write(work / "parameters.txt")
            self.results = model.sweep(MODEL_BUILD, path, work)
            self.predicted = predict(self.results)
            model.agree(self.results, model.pairs(MODEL_BUILD, path, work, sorted({MID, self.predicted})))
        except (WaveformError, MeasureError, model.ModelError) as error:
            raise BenchError(f"model: {error}") from error
        self.cpu = child_cpu() - before

    def hd2(self, pair) -> float:
        return self.results[pair][0]

    def figures(self) -> dict:
        found = {
            "predicted_up":             self.predicted[0],
            "predicted_dn":             self.predicted[1],
            "model_hd2_predicted_dbc":  self.hd2(self.predicted),
            "model_hd2_mid_dbc":        self.hd2(MID),
        }
        for path in ("pu", "pd"):
            table = self.parameters.delay[path]
            found[f"model_{path}_delay_mid_ns"] = table[8] * 1e9
            found[f"model_{path}_span_ns"] = (table[15] - table[0]) * 1e9
            found[f"model_{path}_step_min_ns"] = min(b - a for a, b in zip(table, table[1:])) * 1e9
        for path in ("swn", "swp"):
            found[f"model_{path}_delay_ns"] = self.parameters.delay[path] * 1e9
        for path in model.PATHS:
            found[f"model_{path}_tau_ns"] = self.parameters.tau[path] * 1e9
        for path in model.PATHS:
            found[f"model_{path}_held_mv"] = self.parameters.held[path] * 1e3
        found["model_cpu_s"] = self.cpu
        return found


def read_raw(path: Path) -> tuple[list[str], list[list[float]]]:
    """Variable names and rows of values of an ASCII raw file."""
    lines = path.read_text().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + index].split()[1] for index in range(count)]
    values = " ".join(lines[lines.index("Values:") + 1:]).split()
    if len(values) < count + 1 or len(values) % (count + 1):
        raise ValueError(f"{path} holds {len(values)} values for {count} variables")
    rows = [[float(value) for value in values[first + 1:first + count + 1]]
            for first in range(0, len(values), count + 1)]
    return names, rows


def trace(names: list[str], rows: list[list[float]], name: str) -> list[float]:
    if name not in names:
        raise BenchError(f"the power-up run saved no {name}")
    index = names.index(name)
    return [row[index] for row in rows]


def last_voltages(path: Path) -> dict[str, float]:
    """Node voltages at the last point of an ASCII raw file, without the
    devices' internal nodes and the bench's sources."""
    names, rows = read_raw(path)
    voltages = {}
    for name, value in zip(names, rows[-1]):
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else None
        if node and not node.startswith("n.") and "#" not in node and not node.endswith("_src"):
            voltages[node] = value
    return voltages


def delayed_clock(deck: str, delay: str) -> str:
    """The deck with its clock, reset and START all moved later by delay.
    Each must be a plain number, since one given from another would move twice."""
    for name in ("t_clk", "t_rst", "t_start"):
        deck, count = re.subn(rf"^\.param\s+{name}\s*=\s*([0-9.]+[a-z]*)[ \t]*$",
                              lambda match: f".param {name} = {{{match.group(1)} + {delay}}}",
                              deck, flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            raise BenchError(f"the deck has {count} lines setting {name} to a number")
    return deck


def check_settled(time: list[float], hold_n: list[float], vddh: float) -> None:
    """The clamp's HOLD_N must end at VDDH and have stopped moving."""
    window = [value for moment, value in zip(time, hold_n) if moment >= time[-1] - SETTLE_RUN]
    if len(window) < 2 or time[-1] - time[0] < 0.9 * SETTLE_RUN:
        raise BenchError(f"the power-up run saved under {SETTLE_RUN * 1e9:g} ns of hold_n")
    gap = vddh - hold_n[-1]
    move = max(window) - min(window)
    if not (abs(gap) <= SETTLE_GAP and move <= SETTLE_MOVE):
        raise BenchError(f"the power-up run ended with hold_n {hold_n[-1]:.4f} V against VDDH "
                         f"{vddh:.4f} V, moving {move * 1e3:.2f} mV in its last "
                         f"{SETTLE_RUN * 1e9:g} ns: the clamp has not settled")


def operating_point(log: str) -> dict[str, float]:
    """Voltages at the first time point, as the run's control block echoes them."""
    found = {}
    for net, value in re.findall(r"^operating_point (\S+)[ \t]*(\S*)[ \t]*$", log, flags=re.MULTILINE):
        try:
            found[net] = float(value)
        except ValueError:
            pass
    return found


def state_shift(reference: dict, found: dict) -> tuple[str, float]:
    """The held net furthest from its power-up value, and its shift (V)."""
    missing = [net for net in HELD if net not in reference or net not in found]
    if missing:
        raise BenchError(f"no voltage of {', '.join(missing)}")
    shifts = {net: found[net] - reference[net] for net in HELD}
    odd = [net for net, shift in shifts.items() if not math.isfinite(shift)]
    if odd:
        raise BenchError(f"no finite voltage of {', '.join(odd)}")
    net = max(HELD, key=lambda name: abs(shifts[name]))
    return net, shifts[net]


def check_state(reference: dict, found: dict, what: str) -> tuple[str, float]:
    try:
        net, shift = state_shift(reference, found)
    except BenchError as error:
        raise BenchError(f"{what}: operating point: {error}") from error
    if abs(shift) > HELD_SHIFT:
        raise BenchError(f"{what}: the operating point has {net} at {found[net]:.3f} V, "
                         f"{shift:+.3f} V from its power-up value: the run did not start "
                         f"in the power-up state")
    return net, shift


def expand(text: str, depth: int = 0) -> str:
    """Inline the project's includes, so that $ROOT resolves inside them
    too; what is left of $ROOT names the run folder's link to the project."""
    if depth > 4:
        raise BenchError("includes nest deeper than 4")
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\.include\s+\$ROOT/(\S+)\s*$", line, flags=re.IGNORECASE)
        if match:
            lines.append(expand((ROOT / match.group(1)).read_text(), depth + 1))
        else:
            lines.append(line.replace("$ROOT", PROJECT))
    return "\n".join(lines)


def header_at(text: str, temperature: float | None) -> str:
    if temperature is None:
        return text
    text, count = re.subn(r"^\.temp\s+\S+", f".temp {temperature:g}", text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"the corner header has {count} .temp lines")
    return text


def trim(channel: Channel, tag: str, start):
    result = search(lambda up, dn: channel.run(up, dn, tag)["hd2_dbc"], start=start)
    return result, channel.figures[(tag, *result.pair)]


def start_pair(text: str | None):
    if text is None:
        return None
    match = re.fullmatch(r"\s*(\d+)\s*,\s*(\d+)\s*", text)
    if not match:
        raise BenchError(f"start pair '{text}' is not UP,DN")
    return int(match.group(1)), int(match.group(2))


# ---------------------------------------------------------------- main
def main() -> int:
    parser = argparse.ArgumentParser(description="Trim search on the whole channel.")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--held", action="store_true",
                      help="choose the codes at 27 C, then measure at the corner's temperature")
    mode.add_argument("--sweep", action="store_true",
                      help="the model's sweep and its error at mid codes, no search")
    parser.add_argument("--start", default=os.environ.get("ANCTRI_TRIM_START"),
                        help="first code pair UP,DN (default the model's prediction, or $ANCTRI_TRIM_START)")
    options = parser.parse_args()
    start = start_pair(options.start)

    work = Path(environment("SIGNOFF_DIR")) / "trim"
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = Path(environment("SIGNOFF_NETLIST"))
    if not netlist.is_file():
        raise BenchError(f"no netlist at {netlist}")

    if options.held:
        channel = Channel(work, header_at(header, 27.0), netlist)
        channel.power_up("at27")
        predicted = Model(channel, "at27")
        result, chosen = trim(channel, "at27", start or predicted.predicted)
        channel.header = header
        channel.power_up("held")
        held = channel.run(*result.pair, "held")
        figures = {
            "hd2_dbc":       held["hd2_dbc"],
            "hd2_27c_dbc":   chosen["hd2_dbc"],
            "predicted_up":  predicted.predicted[0],
            "predicted_dn":  predicted.predicted[1],
            "code_up":       result.pair[0],
            "code_dn":       result.pair[1],
            "runs":          result.runs,
            "channel_runs":  channel.runs,
        }
    else:
        channel = Channel(work, header, netlist)
        channel.power_up("model")
        predicted = Model(channel, "model")
        before = channel.run(*MID, "trim")
        figures = {
            "hd2_before_dbc":  before["hd2_dbc"],
            "model_error_db":  model.distance_db(predicted.hd2(MID), before["hd2_dbc"]),
        }
        figures.update(predicted.figures())
        if not options.sweep:
            first = start or predicted.predicted
            result, chosen = trim(channel, "trim", first)
            figures.update({
                "hd2_dbc":        chosen["hd2_dbc"],
                "start_up":       first[0],
                "start_dn":       first[1],
                "hd3_dbc":        chosen["hd3_dbc"],
                "edge_ns":        chosen["edge_ns"],
                "dsw_ns":         chosen["dsw_ns"],
                "dsw_area_ns":    chosen["dsw_area_ns"],
                "dpn_ns":         chosen["dpn_ns"],
                "dwell_err_ns":   chosen["dwell_err_ns"],
                "code_up":        result.pair[0],
                "code_dn":        result.pair[1],
                "runs":           result.runs,
                "channel_runs":   channel.runs,
                "search_centre":  int(result.stop == "centre"),
            })
    figures["op_shift_max_mv"] = abs(channel.shift[0]) * 1e3
    print(f"largest operating point shift {channel.shift[0] * 1e3:+.3f} mV on {channel.shift[1]} "
          f"at {channel.shift[2]}", file=sys.stderr)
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
