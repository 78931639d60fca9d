# ======================================================================
# test_stress.py  known-answer tests of the device stress figures
# ======================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from anctri.measure import WaveformError  # noqa: E402
from anctri.stress import (CHANNEL, NETS, Device, NetlistError, describe, device_nets,  # noqa: E402
                           extremes, read_netlist, readings, stress, stress_columns, window,
                           worst)


def write(path, names, rows):
    lines = [" ".join(["time"] + [f"v({name})" for name in names])]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def deck(folder, netlist):
    path = folder / "run.sp"
    path.write_text(f"stress test deck\n.include {netlist}\n"
                    "Vh VDDH 0 3.6\nXchan CMD OUT VDDH 0 chan\nR1 OUT 0 1k\n"
                    ".tran 1n 10n\n.control\nrun\n.endc\n.end\n")
    return path


def device(name, drain, gate, source, bulk="0"):
    return Device(name, "sg13_hv_nmos", drain, gate, source, bulk)


# ---------------------------------------------------------------- known answers

def test_gate_source_and_gate_drain(tmp_path):
    # gate kicked 0.33 V below VSS under a 3.6 V source, drain at 1.2 V
    write(tmp_path / "s.txt", ["d", "g", "vddh"],
          [[0.0, 1.2, 3.6, 3.6], [1e-9, 1.2, -0.33, 3.6], [2e-9, 0.4, 0.2, 3.6]])
    columns = stress_columns(tmp_path / "s.txt")
    [reading] = readings(columns, [device("m1", "d", "g", "vddh")])
    assert reading.vgs == pytest.approx(3.93, abs=1e-6)
    assert reading.vgd == pytest.approx(2.4, abs=1e-6)
    assert reading.vds == pytest.approx(3.2, abs=1e-6)
    assert reading.time == pytest.approx(1e-9)

    # gate and drain swapped
    [swapped] = readings(columns, [device("m1", "g", "d", "vddh")])
    assert swapped.vgs == pytest.approx(3.2, abs=1e-6)
    assert swapped.vgd == pytest.approx(2.4, abs=1e-6)


def test_figures_over_devices(tmp_path):
    write(tmp_path / "s.txt", ["a", "b", "c"], [[0.0, 3.0, 0.0, 1.0], [1e-9, 3.3, 0.1, 1.0]])
    columns = stress_columns(tmp_path / "s.txt")
    found = readings(columns, [device("one", "c", "b", "c"), device("two", "a", "b", "0")])
    assert stress(found) == pytest.approx({"vgs_max_v": 1.0, "vgd_max_v": 3.2,
                                           "vds_max_v": 3.3, "gate_stress_v": 3.2})


def test_worst_device_in_either_order(tmp_path):
    # one device's worst is VGS, the other's VGD
    write(tmp_path / "s.txt", ["a", "b", "c", "d"],
          [[0.0, 0.0, 3.6, 0.0, 3.6], [1e-9, -0.3, 3.6, 0.2, 3.6]])
    columns = stress_columns(tmp_path / "s.txt")
    by_vgs = device("by_vgs", "c", "a", "d")
    by_vgd = device("by_vgd", "b", "c", "c")
    for order in ([by_vgs, by_vgd], [by_vgd, by_vgs]):
        found = worst(readings(columns, order))
        assert found.device.name == "by_vgs"
        assert found.gate_stress == pytest.approx(3.9, abs=1e-6)

    weak = device("a_weak", "c", "a", "c")
    for order in ([weak, by_vgd], [by_vgd, weak]):
        found = worst(readings(columns, order))
        assert found.device.name == "by_vgd"
        assert found.gate_stress == pytest.approx(3.6, abs=1e-6)


def test_tie_goes_to_first_name(tmp_path):
    write(tmp_path / "s.txt", ["a"], [[0.0, 1.0], [1e-9, 2.0]])
    columns = stress_columns(tmp_path / "s.txt")
    for order in (["zeta", "alpha"], ["alpha", "zeta"]):
        found = readings(columns, [device(name, "0", "a", "0") for name in order])
        assert worst(found).device.name == "alpha"


def test_extremes_of_each_net(tmp_path):
    # a node kicked 0.2 V below VSS, its partner 0.1 V above VDDH
    names = [CHANNEL + "pu_h", CHANNEL + "pu_hb"]
    write(tmp_path / "s.txt", names, [[0.0, 0.0, 3.3], [1e-9, -0.2, 3.4], [2e-9, 3.3, 0.05]])
    figures = extremes(stress_columns(tmp_path / "s.txt"), names)
    assert figures == pytest.approx({"pu_h_min_v": -0.2, "pu_h_max_v": 3.3,
                                     "pu_hb_min_v": 0.05, "pu_hb_max_v": 3.4})


def test_printed_nets_hold_latches_gates_and_flags():
    names = {net.removeprefix(CHANNEL) for net in NETS}
    assert len(NETS) == 14
    assert {"pu_h", "pd_hb", "sp_g", "pu_active", "sp_active", "sn_g", "pd_g"} <= names


def test_device_line_is_not_a_figure():
    reading = readings({"time": np.array([0.0, 1e-9]), "0": np.zeros(2), "vddh": np.full(2, 3.6),
                        "xchan.pu_active": np.array([0.0, -0.33])},
                       [device("xchan.x0", "0", "xchan.pu_active", "vddh")])[0]
    line = describe(reading)
    assert line.startswith("stress:")
    assert "=" not in line
    assert "xchan.x0" in line and "xchan.pu_active" in line and "3.930" in line


# ---------------------------------------------------------------- netlist

def test_flat_netlist(tmp_path):
    devices = {found.name: found for found in read_netlist(deck(tmp_path, CASES / "stress_flat.spice"))}
    assert sorted(devices) == ["xchan.x0", "xchan.x1", "xchan.x2", "xchan.x4"]
    assert devices["xchan.x0"] == Device("xchan.x0", "sg13_hv_pmos", "xchan.drv_p0",
                                         "xchan.flag", "xchan.drv_c1", "vddh")
    assert devices["xchan.x1"].nets == ("xchan.flag", "xchan.gate", "0", "0")
    assert devices["xchan.x2"].nets == ("out", "xchan.gate", "vddh", "vddh")
    assert devices["xchan.x4"].nets == ("xchan.drv_c1", "0", "0", "0")


def test_hierarchical_netlist(tmp_path):
    devices = {found.name: found for found in read_netlist(deck(tmp_path, CASES / "stress_hier.spice"))}
    assert sorted(devices) == ["xchan.xdrv.xfirst.xmn", "xchan.xdrv.xfirst.xmp",
                               "xchan.xdrv.xlast.xmn", "xchan.xdrv.xlast.xmp",
                               "xchan.xdrv.xms", "xchan.xmout"]
    assert devices["xchan.xdrv.xfirst.xmp"].nets == ("xchan.xdrv.mid", "xchan.in_b", "vddh", "vddh")
    assert devices["xchan.xdrv.xlast.xmn"].nets == ("xchan.gate", "xchan.xdrv.mid", "0", "0")
    assert devices["xchan.xdrv.xms"].model == "sg13_hv_nmos"
    assert device_nets(list(devices.values())) == ["out", "vddh", "xchan.gate", "xchan.in_b",
                                                   "xchan.xdrv.mid"]



def test_first_definition_wins(tmp_path):
    # the extraction ahead of the hierarchical SPICE, as in the trim bench's decks
    path = tmp_path / "run.sp"
    path.write_text(f"stress test deck\n.include {CASES / 'stress_flat.spice'}\n"
                    f".include {CASES / 'stress_hier.spice'}\n"
                    "Xchan CMD OUT VDDH 0 chan\n.end\n")
    names = [found.name for found in read_netlist(path)]
    assert names == ["xchan.x0", "xchan.x1", "xchan.x2", "xchan.x4"]

def test_save_list_script(tmp_path):
    path = deck(tmp_path, CASES / "stress_hier.spice")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "stress_nets.py"), path.name],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.split() == ["v(out)", "v(vddh)", "v(xchan.gate)", "v(xchan.in_b)",
                                     "v(xchan.xdrv.mid)"]



# ---------------------------------------------------------------- bench deck

STAND_INS = "".join(f".subckt {model} d g s b w=1u l=1u ng=1\nR1 d s 10k\nR2 g b 1meg\n.ends\n"
                    for model in ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos"))


def stress_lines(root=ROOT):
    """The burst deck's own save-list lines, before and after its run,
    with $ROOT as the project's path."""
    lines = (ROOT / "benches" / "burst.sp").read_text().replace("$ROOT", str(root)).splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("setcs stress_script"))
    last = next(index for index, line in enumerate(lines) if line.startswith("save $stress_nets"))
    [write] = [line for line in lines if line.startswith("wrdata stress.txt")]
    return "\n".join(lines[first:last + 1]), write


def run_deck(folder, netlist, root=ROOT):
    before, after = stress_lines(root)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "run.sp").write_text(
        f"stand-in channel\n{STAND_INS}.include {netlist}\n"
        "Vh VDDH 0 3.6\nVc CMD 0 PULSE(0 3.6 1n 0.1n 0.1n 2n 5n)\nXchan CMD OUT VDDH 0 chan\n"
        f".save v(OUT)\n.tran 0.1n 5n\n.control\n{before}\nrun\n"
        f"set wr_singlescale\nset wr_vecnames\n{after}\n.endc\n.end\n")
    return subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)


def test_deck_saves_every_device_net(tmp_path):
    result = run_deck(tmp_path, CASES / "stress_hier.spice")
    assert result.returncode == 0, result.stdout + result.stderr
    columns = stress_columns(tmp_path / "stress.txt")
    nets = device_nets(read_netlist(tmp_path / "run.sp"))
    assert sorted(set(columns) - {"time", "0"}) == nets
    assert columns["vddh"][-1] == pytest.approx(3.6)


def test_deck_saves_every_device_net_under_a_path_with_capitals(tmp_path):
    (tmp_path / "Project").symlink_to(ROOT)
    result = run_deck(tmp_path, CASES / "stress_hier.spice", tmp_path / "Project")
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "stress.txt").is_file()


def test_deck_stops_without_device_nets(tmp_path):
    (tmp_path / "plain.spice").write_text(".subckt chan IN OUT VDDH VSS\nR1 IN OUT 1k\n.ends\n")
    result = run_deck(tmp_path, tmp_path / "plain.spice")
    assert result.returncode != 0
    assert "no HV device nets" in result.stdout
    assert not (tmp_path / "stress.txt").exists()

# ---------------------------------------------------------------- bad input

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError):
        read_netlist(deck(tmp_path, tmp_path / "none.spice"))


def test_empty_netlist_fails(tmp_path):
    (tmp_path / "empty.spice").write_text("")
    with pytest.raises(NetlistError, match="no HV device"):
        read_netlist(deck(tmp_path, tmp_path / "empty.spice"))


@pytest.mark.parametrize("line", [
    "X1 d g sg13_hv_nmos w=0.3u l=0.6u",
    "X1 d g sg13_hv_nmos s b w=0.3u l=0.6u",
    "X1 d g s b VSS sg13_hv_pmos w=0.3u l=0.5u",
    "X1 sg13_hv_nmos",
])
def test_garbled_device_line_fails(tmp_path, line):
    (tmp_path / "bad.spice").write_text(f".subckt chan IN OUT VDDH VSS\n{line}\n.ends\n")
    with pytest.raises(NetlistError):
        read_netlist(deck(tmp_path, tmp_path / "bad.spice"))


def test_wrong_port_count_fails(tmp_path):
    (tmp_path / "bad.spice").write_text(".subckt chan IN OUT VDDH VSS\nXinv IN OUT VDDH inv\n.ends\n"
                                        ".subckt inv A Y VDDH VSS\n"
                                        "XM Y A VSS VSS sg13_hv_nmos w=0.3u l=0.6u\n.ends\n")
    with pytest.raises(NetlistError, match="ports"):
        read_netlist(deck(tmp_path, tmp_path / "bad.spice"))


def test_unclosed_subcircuit_fails(tmp_path):
    (tmp_path / "bad.spice").write_text(".subckt chan IN OUT VDDH VSS\n"
                                        "XM OUT IN VSS VSS sg13_hv_nmos w=0.3u l=0.6u\n")
    with pytest.raises(NetlistError, match="no .ends"):
        read_netlist(deck(tmp_path, tmp_path / "bad.spice"))


def test_missing_net_fails(tmp_path):
    write(tmp_path / "s.txt", ["a"], [[0.0, 1.0], [1e-9, 2.0]])
    with pytest.raises(WaveformError, match="lacks 1 nets"):
        readings(stress_columns(tmp_path / "s.txt"), [device("m", "a", "b", "0")])


def test_no_device_fails(tmp_path):
    write(tmp_path / "s.txt", ["a"], [[0.0, 1.0], [1e-9, 2.0]])
    with pytest.raises(NetlistError):
        readings(stress_columns(tmp_path / "s.txt"), [])


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        stress_columns(tmp_path / "none.txt")


def test_garbled_row_fails(tmp_path):
    (tmp_path / "s.txt").write_text("time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(WaveformError):
        stress_columns(tmp_path / "s.txt")


def test_short_row_fails(tmp_path):
    (tmp_path / "s.txt").write_text("time v(a) v(b)\n0 1 2\n1e-9 1\n")
    with pytest.raises(WaveformError):
        stress_columns(tmp_path / "s.txt")


# ---------------------------------------------------------------- post script

def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "stress_post.py")],
                          env=environment, capture_output=True, text=True)


def post_folder(tmp_path, drop=None, release=None):
    deck(tmp_path, CASES / "stress_flat.spice")
    nets = ["out", "vddh", "xchan.drv_p0", "xchan.flag", "xchan.drv_c1", "xchan.gate"] + NETS
    rows = []
    for time, flag in ((0.0, 0.0), (1e-9, -0.33), (2e-9, 3.6), (3e-9, -0.12), (4e-9, 3.6)):
        values = {net: 1.0 for net in nets}
        values.update({"vddh": 3.6, "xchan.flag": flag, "xchan.drv_p0": 1.2, "xchan.drv_c1": 3.6})
        rows.append([time] + [values[net] for net in nets])
    if drop:
        index = nets.index(drop)
        nets.pop(index)
        rows = [row[:index + 1] + row[index + 2:] for row in rows]
    write(tmp_path / "stress.txt", nets, rows)
    log = "Total analysis time (seconds) = 101.5\n"
    if release is not None:
        log = f"release_ns = {release}\n" + log
    (tmp_path / "run.log").write_text(log)


def test_post_script_prints_figures_and_device(tmp_path):
    post_folder(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.MULTILINE))
    assert float(figures["vgs_max_v"]) == pytest.approx(3.93, abs=1e-3)
    assert float(figures["gate_stress_v"]) == pytest.approx(3.93, abs=1e-3)
    assert float(figures["pu_active_min_v"]) == pytest.approx(1.0)
    assert float(figures["cpu_s"]) == pytest.approx(101.5)
    [line] = [line for line in result.stdout.splitlines() if "largest gate voltage" in line]
    assert line.startswith("stress: largest gate voltage on xchan.x0 ")


def test_post_script_fails_on_a_missing_net(tmp_path):
    post_folder(tmp_path, drop="xchan.drv_c1")
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert "xchan.drv_c1" in result.stderr


def test_post_script_fails_on_a_missing_flag(tmp_path):
    post_folder(tmp_path, drop=CHANNEL + "sp_active")
    assert run_post(tmp_path).returncode == 1


# ---------------------------------------------------------------- power-up apart

def test_window_keeps_its_span(tmp_path):
    write(tmp_path / "s.txt", ["a"], [[0.0, 5.0], [1e-9, 1.0], [2e-9, 2.0], [3e-9, 3.0]])
    columns = stress_columns(tmp_path / "s.txt")
    late = window(columns, 1e-9, float("inf"))
    assert list(late["a"]) == [1.0, 2.0, 3.0]
    early = window(columns, 0.0, 2e-9)
    assert list(early["a"]) == [5.0, 1.0]
    with pytest.raises(WaveformError):
        window(columns, 2.5e-9, 2.9e-9)


def test_post_script_reads_power_up_apart(tmp_path):
    # the -0.33 V kick comes before the release at 1.5 ns, the -0.12 V one after
    post_folder(tmp_path, release=1.5)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.MULTILINE))
    assert float(figures["gate_stress_v"]) == pytest.approx(3.72, abs=1e-3)
    assert float(figures["power_up_gate_stress_v"]) == pytest.approx(3.93, abs=1e-3)
    assert any(line.startswith("stress before the release:") for line in result.stdout.splitlines())
    assert any(line.startswith("stress after the release:") for line in result.stdout.splitlines())


def test_post_script_without_release_reads_everything(tmp_path):
    post_folder(tmp_path)
    result = run_post(tmp_path)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.MULTILINE))
    assert "power_up_gate_stress_v" not in figures
    assert float(figures["gate_stress_v"]) == pytest.approx(3.93, abs=1e-3)


def test_post_script_fails_on_two_releases(tmp_path):
    post_folder(tmp_path, release=1.5)
    log = tmp_path / "run.log"
    log.write_text("release_ns = 1.2\n" + log.read_text())
    assert run_post(tmp_path).returncode == 1
