# ======================================================================
# test_energy_split.py  known-answer tests of the energy split
# ======================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from energy_split import (CYCLES, PERIOD, flag_share, split_netlist, starts,  # noqa: E402
                          window_energy)
from trim_bench import BenchError, last_voltages  # noqa: E402

NETLIST = """* test channel
.subckt anctri_channel PU_CMD OUT VDDH VMID VSS
X0 OUT pu_g VDDH VDDH sg13_hv_pmos w=18u l=0.5u
X1 pu_g xdrv_pu_n1 VDDH VDDH sg13_hv_pmos w=2u l=0.5u
X2 VDDH pu_h pu_hb VDDH sg13_hv_pmos w=0.3u l=1u
X3 pu_active pu_g VDDH VDDH sg13_hv_pmos w=0.5u l=0.5u
X4 xdrv_pd_c2 pu_active VDDH VDDH sg13_hv_pmos w=1.6u l=0.5u
X5 OUT sn_g VMID VSS sg13_hv_nmos w=10u l=0.6u
X6 xdrv_pu_n1 sn_g VSS VSS sg13_hv_nmos w=0.3u l=0.6u
X7 xtd_pu_t xtd_pu_g0 cap_cmim l=1.5u w=1.5u
Cw0 sn_g VSS 2e-15
Cw1 sn_g pu_h 1e-15
.ends anctri_channel
"""


# ---------------------------------------------------------------- netlist
def test_each_vddh_device_moves_to_its_group():
    text, groups, extraction = split_netlist(NETLIST)
    assert groups == ["load", "pd.driver", "pu.flags", "pu.gate", "pu.shifter"]
    assert "X0 OUT pu_g VDDH_load VDDH sg13_hv_pmos" in text
    assert "X2 VDDH_pu_shifter pu_h pu_hb VDDH sg13_hv_pmos" in text
    assert "Vsplit_pu_gate VDDH VDDH_pu_gate 0" in text
    assert "X5 OUT sn_g VMID VSS sg13_hv_nmos" in text
    assert extraction["wire"]["sn_g"] == pytest.approx(3e-15)


def test_flag_share_by_gate_area():
    # the switch's 6 um2 against the interlock's 0.18 um2
    _, _, extraction = split_netlist(NETLIST)
    assert flag_share("sn_g", extraction) == pytest.approx(0.18 / 6.18)


def test_unknown_vddh_net_fails():
    with pytest.raises(BenchError):
        split_netlist(NETLIST.replace("xdrv_pd_c2", "mystery"))


def test_netlist_without_channel_fails():
    with pytest.raises(BenchError):
        split_netlist(NETLIST.replace("anctri_channel", "other"))


# ---------------------------------------------------------------- energies
def columns(current):
    time = np.linspace(0, 12 * PERIOD, 12001)
    start = np.where((time > 0.5 * PERIOD) & (time < 5 * PERIOD), 1.2, 0.0)
    start[time > 6 * PERIOD] = 1.2
    return {"time": time, "v(start)": start, "v(vddh)": np.full(time.size, 3.3),
            "i(v)": np.full(time.size, current)}


def test_window_energy_of_a_steady_current():
    # 1 uA from 3.3 V for one 120 ns cycle is 0.396 pJ
    wave = columns(1e-6)
    assert window_energy(wave, "i(v)", 2 * PERIOD) == pytest.approx(0.396, rel=1e-3)
    assert window_energy(wave, "i(v)", 2 * PERIOD) == pytest.approx(
        window_energy(columns(2e-6), "i(v)", 2 * PERIOD) / 2)


def test_windows_open_two_cycles_after_each_start():
    first, second = starts(columns(0.0))
    assert first == pytest.approx(0.5 * PERIOD + 2 * PERIOD, abs=PERIOD / 1000)
    assert second == pytest.approx(6 * PERIOD + 2 * PERIOD, abs=PERIOD / 1000)


def test_one_start_fails():
    wave = columns(0.0)
    wave["v(start)"][wave["time"] > 5 * PERIOD] = 0.0
    with pytest.raises(BenchError):
        starts(wave)


def test_short_window_fails():
    wave = columns(0.0)
    with pytest.raises(BenchError):
        window_energy(wave, "i(v)", 12 * PERIOD - CYCLES * PERIOD / 100)


# ---------------------------------------------------------------- power-up state
RAW = """Title: test
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vddh)\tvoltage
\t2\tv(xchan.hold)\tvoltage
\t3\tv(n.xchan.x0.nsg13_hv_pmos#di)\tvoltage
Values:
 0\t1.0e-6
\t3.3
\t0.5
\t3.2
 1\t1.1e-6
\t3.3
\t0.01
\t3.25
"""


def test_last_point_of_the_power_up(tmp_path):
    (tmp_path / "state.raw").write_text(RAW)
    assert last_voltages(tmp_path / "state.raw") == {"vddh": 3.3, "xchan.hold": 0.01}


def test_truncated_power_up_fails(tmp_path):
    (tmp_path / "state.raw").write_text(RAW.rsplit("\n", 3)[0])
    with pytest.raises(ValueError):
        last_voltages(tmp_path / "state.raw")
