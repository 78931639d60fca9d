#!/usr/bin/env python3
# ======================================================================
# plot_burst.py  PNG of one burst waveform for the datasheet
# ======================================================================
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from anctri.measure import WaveformError, first_step, read_wrdata  # noqa: E402


def main() -> int:
    if len(sys.argv) != 3:
        print("usage: plot_burst.py BURST.TXT OUT.PNG", file=sys.stderr)
        return 2
    try:
        wave = read_wrdata(sys.argv[1])
        start = first_step(wave)
    except WaveformError as error:
        print(f"plot_burst: {error}", file=sys.stderr)
        return 1

    shown = (wave.time > start - 40e-9) & (wave.time < start + 8 * 120e-9 + 60e-9)
    figure, axes = plt.subplots(figsize=(8, 3), dpi=100)
    axes.plot((wave.time[shown] - start) * 1e9, wave.out[shown], linewidth=1.0, label="OUT")
    axes.plot((wave.time[shown] - start) * 1e9, wave.vmid[shown], linewidth=0.8, label="VMID")
    axes.set_xlabel("time from the first step (ns)")
    axes.set_ylabel("V")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(sys.argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main())
