# ======================================================================
# test_stress.py  known-answer tests of the device stress figures
# ======================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from anctri.measure import WaveformError  # noqa: E402
from anctri.stress import CORE, DEVICES, NETS, extremes, stress, stress_columns  # noqa: E402


def write(path, names, rows):
    lines = [" ".join(["time"] + [f"v({name})" for name in names])]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- known answers

def test_each_terminal_pair(tmp_path):
    # gate 3.6 V over the source, drain 1.0 V: |VGS| 3.6, |VGD| 2.6, |VDS| 1.0
    write(tmp_path / "s.txt", ["d", "g", "s"],
          [[0.0, 1.0, 0.0, 0.0], [1e-9, 1.0, 3.6, 0.0], [2e-9, 0.5, 0.2, 0.0]])
    figures = stress(stress_columns(tmp_path / "s.txt"), {"m1": ("d", "g", "s")})
    assert figures["vgs_max_v"] == pytest.approx(3.6)
    assert figures["vgd_max_v"] == pytest.approx(2.6)
    assert figures["vds_max_v"] == pytest.approx(1.0)


def test_largest_device_wins_in_either_order(tmp_path):
    write(tmp_path / "s.txt", ["a", "b", "c"], [[0.0, 3.0, 0.0, 1.0], [1e-9, 3.3, 0.1, 1.0]])
    columns = stress_columns(tmp_path / "s.txt")
    small = ("c", "b", "c")
    large = ("a", "b", "0")
    one = stress(columns, {"small": small, "large": large})
    two = stress(columns, {"large": large, "small": small})
    assert one == two
    assert one["vds_max_v"] == pytest.approx(3.3)


def test_ground_is_a_column(tmp_path):
    write(tmp_path / "s.txt", ["out"], [[0.0, -0.2], [1e-9, 3.4]])
    figures = stress(stress_columns(tmp_path / "s.txt"), {"m": ("out", "out", "0")})
    assert figures["vds_max_v"] == pytest.approx(3.4)


def test_extremes_of_each_net(tmp_path):
    # a node kicked 0.2 V below VSS, its partner 0.1 V above VDDH
    names = [CORE + "pu_h", CORE + "pu_hb"]
    write(tmp_path / "s.txt", names, [[0.0, 0.0, 3.3], [1e-9, -0.2, 3.4], [2e-9, 3.3, 0.05]])
    figures = extremes(stress_columns(tmp_path / "s.txt"), names)
    assert figures == pytest.approx({"pu_h_min_v": -0.2, "pu_h_max_v": 3.3,
                                     "pu_hb_min_v": 0.05, "pu_hb_max_v": 3.4})


def test_extremes_cover_every_channel_net():
    assert len(NETS) == 12
    assert all(net.startswith(CORE) for net in NETS)


def test_bench_devices_name_the_saved_nets():
    nets = {net for terminals in DEVICES.values() for net in terminals}
    deck = (ROOT / "benches" / "burst.sp").read_text().lower()
    for net in nets - {"0"}:
        assert f"v({net})" in deck, net


# ---------------------------------------------------------------- bad input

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


def test_missing_net_fails(tmp_path):
    write(tmp_path / "s.txt", ["a"], [[0.0, 1.0], [1e-9, 2.0]])
    with pytest.raises(KeyError):
        stress(stress_columns(tmp_path / "s.txt"), {"m": ("a", "b", "0")})
