# ======================================================================
# stress.py  terminal voltages of the switching HV devices
# ======================================================================
from pathlib import Path

import numpy as np

from anctri.measure import WaveformError

# Devices whose terminals swing rail to rail in a burst: the output
# stage, the last stage of each gate driver and each level-shifter latch.
# Nets are as ngspice names them under the bench's instance xchan.
CORE = "xchan.xcore."
DEVICES = {
    # name                 drain                gate                   source
    "out.mpu":           ("out",               CORE + "pu_g",         "vddh"),
    "out.mpd":           ("out",               CORE + "pd_g",         "0"),
    "out.msn":           ("out",               CORE + "sn_g",         "vmid"),
    "out.msp":           ("vmid",              CORE + "sp_g",         "out"),
    "drv_pu.mp3":        (CORE + "pu_g",       CORE + "xdrv_pu.n1",   "vddh"),
    "drv_pu.mn3":        (CORE + "pu_g",       CORE + "xdrv_pu.n1",   "0"),
    "drv_sp.mp3":        (CORE + "sp_g",       CORE + "xdrv_sp.n1",   "vddh"),
    "drv_sp.mn3":        (CORE + "sp_g",       CORE + "xdrv_sp.n1",   "0"),
    "drv_sn.mp5":        (CORE + "sn_g",       CORE + "xdrv_sn.n3",   "vddh"),
    "drv_sn.mn5":        (CORE + "sn_g",       CORE + "xdrv_sn.n3",   "0"),
    "drv_pd.mp5":        (CORE + "pd_g",       CORE + "xdrv_pd.n3",   "vddh"),
    "drv_pd.mn5":        (CORE + "pd_g",       CORE + "xdrv_pd.n3",   "0"),
}
for path in ("pu", "sn", "sp", "pd"):
    DEVICES[f"ls_{path}.mp1"] = (CORE + f"{path}_h",  CORE + f"{path}_hb", "vddh")
    DEVICES[f"ls_{path}.mp2"] = (CORE + f"{path}_hb", CORE + f"{path}_h",  "vddh")


def read_columns(path: str | Path) -> dict[str, np.ndarray]:
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from error
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two rows")
    names = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(cell) for cell in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: rows do not match the {len(names)} columns")
    columns = {}
    for index, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        columns[name] = data[:, index]
    columns["0"] = np.zeros(len(data))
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
