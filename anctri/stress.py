# ======================================================================
# stress.py  terminal voltages of the switching HV devices
# ======================================================================
from pathlib import Path

import numpy as np

from anctri.measure import read_columns

# Devices whose terminals swing rail to rail in a burst: the output
# stage and each level-shifter latch. The drivers' last stages swing the
# same gate nets. Nets are the channel's top-level nets, labelled in its
# layout, as ngspice names them under the bench's instance xchan.
CORE = "xchan."
DEVICES = {
    # name                 drain                gate                   source
    "out.mpu":           ("out",               CORE + "pu_g",         "vddh"),
    "out.mpd":           ("out",               CORE + "pd_g",         "0"),
    "out.msn":           ("out",               CORE + "sn_g",         "vmid"),
    "out.msp":           ("vmid",              CORE + "sp_g",         "out"),
}
for path in ("pu", "sn", "sp", "pd"):
    DEVICES[f"ls_{path}.mp1"] = (CORE + f"{path}_h",  CORE + f"{path}_hb", "vddh")
    DEVICES[f"ls_{path}.mp2"] = (CORE + f"{path}_hb", CORE + f"{path}_h",  "vddh")

# Channel nets whose excursions past the rails the bench prints
NETS = sorted({net for terminals in DEVICES.values() for net in terminals if net.startswith(CORE)})


def stress_columns(path: str | Path) -> dict[str, np.ndarray]:
    """Node voltages of a wrdata file keyed by net name, with ground as "0"."""
    columns = {}
    for name, values in read_columns(path).items():
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        columns[name] = values
    columns["0"] = np.zeros(len(columns["time"]))
    return columns


def stress(columns: dict[str, np.ndarray], devices: dict) -> dict[str, float]:
    """Largest |VGS|, |VGD| and |VDS| over the devices and the whole record."""
    largest = {"vgs_max_v": 0.0, "vgd_max_v": 0.0, "vds_max_v": 0.0}
    for drain, gate, source in devices.values():
        d, g, s = columns[drain], columns[gate], columns[source]
        largest["vgs_max_v"] = max(largest["vgs_max_v"], float(np.max(np.abs(g - s))))
        largest["vgd_max_v"] = max(largest["vgd_max_v"], float(np.max(np.abs(g - d))))
        largest["vds_max_v"] = max(largest["vds_max_v"], float(np.max(np.abs(d - s))))
    return largest


def extremes(columns: dict[str, np.ndarray], nets: list[str]) -> dict[str, float]:
    """Lowest and highest voltage of each net over the whole record."""
    found = {}
    for net in nets:
        name = net.removeprefix(CORE)
        found[f"{name}_min_v"] = float(np.min(columns[net]))
        found[f"{name}_max_v"] = float(np.max(columns[net]))
    return found
